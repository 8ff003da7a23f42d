v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ldo: the regulator. Placed by ip/ldo/xschem/place_ldo.py from its device table; edit the table there.
Sizes are placeholders: thumbrule schematic writes w, l and ng from ip/ldo/sizing.toml
(section named by each instance's sizing attribute).} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VDD}
N -300 -200 -260 -200 {lab=VDD}
C {devices/lab_pin.sym} -260 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 -160 0 1 {name=p2 lab=VSS}
N -300 -160 -260 -160 {lab=VSS}
C {devices/lab_pin.sym} -260 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=VREF}
N -300 -120 -260 -120 {lab=VREF}
C {devices/lab_pin.sym} -260 -120 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=IBIAS}
N -300 -80 -260 -80 {lab=IBIAS}
C {devices/lab_pin.sym} -260 -80 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=VOUT}
N -300 -40 -260 -40 {lab=VOUT}
C {devices/lab_pin.sym} -260 -40 0 1 {name=l5 sig_type=std_logic lab=VOUT}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=SENSE}
N -300 0 -260 0 {lab=SENSE}
C {devices/lab_pin.sym} -260 0 0 1 {name=l6 sig_type=std_logic lab=SENSE}
C {devices/iopin.sym} -300 40 0 1 {name=p7 lab=FB}
N -300 40 -260 40 {lab=FB}
C {devices/lab_pin.sym} -260 40 0 1 {name=l7 sig_type=std_logic lab=FB}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=FBA}
N -300 80 -260 80 {lab=FBA}
C {devices/lab_pin.sym} -260 80 0 1 {name=l8 sig_type=std_logic lab=FBA}
C {ldo_pass.sym} -200 300 0 0 {name=xpass}
N -200 220 -160 220 {lab=VDD}
C {devices/lab_pin.sym} -160 220 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -120 260 -80 260 {lab=SNS}
C {devices/lab_pin.sym} -80 260 0 1 {name=l10 sig_type=std_logic lab=SNS}
N -280 300 -320 300 {lab=G}
C {devices/lab_pin.sym} -320 300 0 0 {name=l11 sig_type=std_logic lab=G}
N -120 300 -80 300 {lab=VOUT}
C {devices/lab_pin.sym} -80 300 0 1 {name=l12 sig_type=std_logic lab=VOUT}
N -120 340 -80 340 {lab=REP}
C {devices/lab_pin.sym} -80 340 0 1 {name=l13 sig_type=std_logic lab=REP}
N -200 380 -160 380 {lab=VSS}
C {devices/lab_pin.sym} -160 380 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {bias from IBIAS} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=Mbias
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=bias_diode
}
N 120 30 160 30 {lab=IBIAS}
C {devices/lab_pin.sym} 160 30 0 1 {name=l15 sig_type=std_logic lab=IBIAS}
N 80 0 40 0 {lab=IBIAS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
N 120 -30 160 -30 {lab=VDD}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 120 0 200 0 {lab=VDD}
C {devices/lab_pin.sym} 200 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=tail
}
N 340 30 380 30 {lab=T}
C {devices/lab_pin.sym} 380 30 0 1 {name=l19 sig_type=std_logic lab=T}
N 300 0 260 0 {lab=IBIAS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
N 340 -30 380 -30 {lab=VDD}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 340 0 420 0 {lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=M10
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=source_p
}
N 560 30 600 30 {lab=P}
C {devices/lab_pin.sym} 600 30 0 1 {name=l23 sig_type=std_logic lab=P}
N 520 0 480 0 {lab=IBIAS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
N 560 -30 600 -30 {lab=VDD}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 560 0 640 0 {lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=Mfeed_fixed
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=feed
}
N 780 30 820 30 {lab=NB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=NB}
N 740 0 700 0 {lab=IBIAS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
N 780 -30 820 -30 {lab=VDD}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 780 0 860 0 {lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=Mfeed_track
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=feed
}
N 1000 30 1040 30 {lab=NT}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l31 sig_type=std_logic lab=NT}
N 960 0 920 0 {lab=IBIAS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
N 1000 -30 1040 -30 {lab=VDD}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1000 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mfeed_stack
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=feed
}
N 1220 30 1260 30 {lab=VBN}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l35 sig_type=std_logic lab=VBN}
N 1180 0 1140 0 {lab=IBIAS}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
N 1220 -30 1260 -30 {lab=VDD}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1220 0 1300 0 {lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=Mweak
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=holdoff
}
N 1440 30 1480 30 {lab=XS}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l39 sig_type=std_logic lab=XS}
N 1400 0 1360 0 {lab=IBIAS}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
N 1440 -30 1480 -30 {lab=VDD}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1440 0 1520 0 {lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 0 0 0 {name=Mstarve_q
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=starve
}
N 1660 30 1700 30 {lab=LS}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l43 sig_type=std_logic lab=LS}
N 1620 0 1580 0 {lab=IBIAS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
N 1660 -30 1700 -30 {lab=VDD}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1660 0 1740 0 {lab=VDD}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 0 0 0 {name=Mstarve_qb
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=starve
}
N 1880 30 1920 30 {lab=LSB}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l47 sig_type=std_logic lab=LSB}
N 1840 0 1800 0 {lab=IBIAS}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
N 1880 -30 1920 -30 {lab=VDD}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1880 0 1960 0 {lab=VDD}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=Mready
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=feed
}
N 2100 30 2140 30 {lab=RC}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l51 sig_type=std_logic lab=RC}
N 2060 0 2020 0 {lab=IBIAS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
N 2100 -30 2140 -30 {lab=VDD}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 2100 0 2180 0 {lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {NMOS lines: NB fixed, NT load-tracking} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=Mline_fixed
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=line
}
N 120 230 160 230 {lab=NB}
C {devices/lab_pin.sym} 160 230 0 1 {name=l55 sig_type=std_logic lab=NB}
N 80 260 40 260 {lab=NB}
C {devices/lab_pin.sym} 40 260 0 0 {name=l56 sig_type=std_logic lab=NB}
N 120 290 160 290 {lab=VSS}
C {devices/lab_pin.sym} 160 290 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 120 260 200 260 {lab=VSS}
C {devices/lab_pin.sym} 200 260 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=Mline_track
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=line
}
N 340 230 380 230 {lab=NT}
C {devices/lab_pin.sym} 380 230 0 1 {name=l59 sig_type=std_logic lab=NT}
N 300 260 260 260 {lab=NT}
C {devices/lab_pin.sym} 260 260 0 0 {name=l60 sig_type=std_logic lab=NT}
N 340 290 380 290 {lab=VSS}
C {devices/lab_pin.sym} 380 290 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 340 260 420 260 {lab=VSS}
C {devices/lab_pin.sym} 420 260 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 260 0 0 {name=M11
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=sink_n
}
N 560 230 600 230 {lab=A}
C {devices/lab_pin.sym} 600 230 0 1 {name=l63 sig_type=std_logic lab=A}
N 520 260 480 260 {lab=NT}
C {devices/lab_pin.sym} 480 260 0 0 {name=l64 sig_type=std_logic lab=NT}
N 560 290 600 290 {lab=VSS}
C {devices/lab_pin.sym} 600 290 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 560 260 640 260 {lab=VSS}
C {devices/lab_pin.sym} 640 260 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 260 0 0 {name=Mstack_sink
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=line
}
N 780 230 820 230 {lab=VBP}
C {devices/lab_pin.sym} 820 230 0 1 {name=l67 sig_type=std_logic lab=VBP}
N 740 260 700 260 {lab=NT}
C {devices/lab_pin.sym} 700 260 0 0 {name=l68 sig_type=std_logic lab=NT}
N 780 290 820 290 {lab=VSS}
C {devices/lab_pin.sym} 820 290 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 780 260 860 260 {lab=VSS}
C {devices/lab_pin.sym} 860 260 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 260 0 0 {name=Mbleed
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=bleed
}
N 1000 230 1040 230 {lab=VOUT}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l71 sig_type=std_logic lab=VOUT}
N 960 260 920 260 {lab=NB}
C {devices/lab_pin.sym} 920 260 0 0 {name=l72 sig_type=std_logic lab=NB}
N 1000 290 1040 290 {lab=VSS}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 1000 260 1080 260 {lab=VSS}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=Mcap_sink
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=line
}
N 1220 230 1260 230 {lab=HC}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l75 sig_type=std_logic lab=HC}
N 1180 260 1140 260 {lab=NB}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l76 sig_type=std_logic lab=NB}
N 1220 290 1260 290 {lab=VSS}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1220 260 1300 260 {lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 260 0 0 {name=Mlimit_bias
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=limit_sink
}
N 1440 230 1480 230 {lab=GA}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l79 sig_type=std_logic lab=GA}
N 1400 260 1360 260 {lab=NB}
C {devices/lab_pin.sym} 1360 260 0 0 {name=l80 sig_type=std_logic lab=NB}
N 1440 290 1480 290 {lab=VSS}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 1440 260 1520 260 {lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 0 {name=Mlimit_sink
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=limit_sink
}
N 1660 230 1700 230 {lab=L}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l83 sig_type=std_logic lab=L}
N 1620 260 1580 260 {lab=NB}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l84 sig_type=std_logic lab=NB}
N 1660 290 1700 290 {lab=VSS}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 1660 260 1740 260 {lab=VSS}
C {devices/lab_pin.sym} 1740 260 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {load tracking from the replica} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 520 0 0 {name=Mtrack
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=track_diode
}
N 120 550 160 550 {lab=REP}
C {devices/lab_pin.sym} 160 550 0 1 {name=l87 sig_type=std_logic lab=REP}
N 80 520 40 520 {lab=REP}
C {devices/lab_pin.sym} 40 520 0 0 {name=l88 sig_type=std_logic lab=REP}
N 120 490 160 490 {lab=VDD}
C {devices/lab_pin.sym} 160 490 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 120 520 200 520 {lab=VDD}
C {devices/lab_pin.sym} 200 520 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=Mtrack_tail
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=track_tail
}
N 340 550 380 550 {lab=T}
C {devices/lab_pin.sym} 380 550 0 1 {name=l91 sig_type=std_logic lab=T}
N 300 520 260 520 {lab=REP}
C {devices/lab_pin.sym} 260 520 0 0 {name=l92 sig_type=std_logic lab=REP}
N 340 490 380 490 {lab=VDD}
C {devices/lab_pin.sym} 380 490 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 340 520 420 520 {lab=VDD}
C {devices/lab_pin.sym} 420 520 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 520 0 0 {name=Mtrack_float
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=track_float
}
N 560 550 600 550 {lab=P}
C {devices/lab_pin.sym} 600 550 0 1 {name=l95 sig_type=std_logic lab=P}
N 520 520 480 520 {lab=REP}
C {devices/lab_pin.sym} 480 520 0 0 {name=l96 sig_type=std_logic lab=REP}
N 560 490 600 490 {lab=VDD}
C {devices/lab_pin.sym} 600 490 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 560 520 640 520 {lab=VDD}
C {devices/lab_pin.sym} 640 520 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 520 0 0 {name=Mtrack_stack
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=track_stack
}
N 780 550 820 550 {lab=VBN}
C {devices/lab_pin.sym} 820 550 0 1 {name=l99 sig_type=std_logic lab=VBN}
N 740 520 700 520 {lab=REP}
C {devices/lab_pin.sym} 700 520 0 0 {name=l100 sig_type=std_logic lab=REP}
N 780 490 820 490 {lab=VDD}
C {devices/lab_pin.sym} 820 490 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 780 520 860 520 {lab=VDD}
C {devices/lab_pin.sym} 860 520 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 520 0 0 {name=Mtrack_line
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=track_stack
}
N 1000 550 1040 550 {lab=NT}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l103 sig_type=std_logic lab=NT}
N 960 520 920 520 {lab=REP}
C {devices/lab_pin.sym} 920 520 0 0 {name=l104 sig_type=std_logic lab=REP}
N 1000 490 1040 490 {lab=VDD}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 1000 520 1080 520 {lab=VDD}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {error amplifier: FBA on the diode side} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 780 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=pair
}
N 120 810 160 810 {lab=N1}
C {devices/lab_pin.sym} 160 810 0 1 {name=l107 sig_type=std_logic lab=N1}
N 80 780 40 780 {lab=FBA}
C {devices/lab_pin.sym} 40 780 0 0 {name=l108 sig_type=std_logic lab=FBA}
N 120 750 160 750 {lab=T}
C {devices/lab_pin.sym} 160 750 0 1 {name=l109 sig_type=std_logic lab=T}
N 120 780 200 780 {lab=T}
C {devices/lab_pin.sym} 200 780 0 1 {name=l110 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=M2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=pair
}
N 340 810 380 810 {lab=A}
C {devices/lab_pin.sym} 380 810 0 1 {name=l111 sig_type=std_logic lab=A}
N 300 780 260 780 {lab=VREF}
C {devices/lab_pin.sym} 260 780 0 0 {name=l112 sig_type=std_logic lab=VREF}
N 340 750 380 750 {lab=T}
C {devices/lab_pin.sym} 380 750 0 1 {name=l113 sig_type=std_logic lab=T}
N 340 780 420 780 {lab=T}
C {devices/lab_pin.sym} 420 780 0 1 {name=l114 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 780 0 0 {name=M3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=mirror
}
N 560 750 600 750 {lab=N1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l115 sig_type=std_logic lab=N1}
N 520 780 480 780 {lab=N1}
C {devices/lab_pin.sym} 480 780 0 0 {name=l116 sig_type=std_logic lab=N1}
N 560 810 600 810 {lab=VSS}
C {devices/lab_pin.sym} 600 810 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 560 780 640 780 {lab=VSS}
C {devices/lab_pin.sym} 640 780 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 780 0 0 {name=M4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=mirror
}
N 780 750 820 750 {lab=A}
C {devices/lab_pin.sym} 820 750 0 1 {name=l119 sig_type=std_logic lab=A}
N 740 780 700 780 {lab=N1}
C {devices/lab_pin.sym} 700 780 0 0 {name=l120 sig_type=std_logic lab=N1}
N 780 810 820 810 {lab=VSS}
C {devices/lab_pin.sym} 820 810 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 780 780 860 780 {lab=VSS}
C {devices/lab_pin.sym} 860 780 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {class AB with translinear stacks, pull-up referred to VDD} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1040 0 0 {name=Mstack_pd
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=stack_pulldown
}
N 120 1010 160 1010 {lab=TN}
C {devices/lab_pin.sym} 160 1010 0 1 {name=l123 sig_type=std_logic lab=TN}
N 80 1040 40 1040 {lab=TN}
C {devices/lab_pin.sym} 40 1040 0 0 {name=l124 sig_type=std_logic lab=TN}
N 120 1070 160 1070 {lab=VSS}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 120 1040 200 1040 {lab=VSS}
C {devices/lab_pin.sym} 200 1040 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=Mstack_fn
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=stack_float_n
}
N 340 1010 380 1010 {lab=VBN}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l127 sig_type=std_logic lab=VBN}
N 300 1040 260 1040 {lab=VBN}
C {devices/lab_pin.sym} 260 1040 0 0 {name=l128 sig_type=std_logic lab=VBN}
N 340 1070 380 1070 {lab=TN}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l129 sig_type=std_logic lab=TN}
N 340 1040 420 1040 {lab=VSS}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1040 0 0 {name=Mstack_pu
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=stack_pullup
}
N 560 1070 600 1070 {lab=TP}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l131 sig_type=std_logic lab=TP}
N 520 1040 480 1040 {lab=TP}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l132 sig_type=std_logic lab=TP}
N 560 1010 600 1010 {lab=VDD}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l133 sig_type=std_logic lab=VDD}
N 560 1040 640 1040 {lab=VDD}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1040 0 0 {name=Mstack_fp
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=stack_float_p
}
N 780 1070 820 1070 {lab=VBP}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l135 sig_type=std_logic lab=VBP}
N 740 1040 700 1040 {lab=VBP}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l136 sig_type=std_logic lab=VBP}
N 780 1010 820 1010 {lab=TP}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l137 sig_type=std_logic lab=TP}
N 780 1040 860 1040 {lab=VDD}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1040 0 0 {name=M8
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=float_p
}
N 1000 1070 1040 1070 {lab=A}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l139 sig_type=std_logic lab=A}
N 960 1040 920 1040 {lab=VBP}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l140 sig_type=std_logic lab=VBP}
N 1000 1010 1040 1010 {lab=P}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l141 sig_type=std_logic lab=P}
N 1000 1040 1080 1040 {lab=VDD}
C {devices/lab_pin.sym} 1080 1040 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=M9
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=float_n
}
N 1220 1010 1260 1010 {lab=P}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l143 sig_type=std_logic lab=P}
N 1180 1040 1140 1040 {lab=VBN}
C {devices/lab_pin.sym} 1140 1040 0 0 {name=l144 sig_type=std_logic lab=VBN}
N 1220 1070 1260 1070 {lab=A}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l145 sig_type=std_logic lab=A}
N 1220 1040 1300 1040 {lab=VSS}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1040 0 0 {name=M6
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=pullup
}
N 1440 1070 1480 1070 {lab=X}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l147 sig_type=std_logic lab=X}
N 1400 1040 1360 1040 {lab=P}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=l148 sig_type=std_logic lab=P}
N 1440 1010 1480 1010 {lab=XS}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=l149 sig_type=std_logic lab=XS}
N 1440 1040 1520 1040 {lab=VDD}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1040 0 0 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=pulldown
}
N 1660 1010 1700 1010 {lab=X}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l151 sig_type=std_logic lab=X}
N 1620 1040 1580 1040 {lab=A}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l152 sig_type=std_logic lab=A}
N 1660 1070 1700 1070 {lab=VSS}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l153 sig_type=std_logic lab=VSS}
N 1660 1040 1740 1040 {lab=VSS}
C {devices/lab_pin.sym} 1740 1040 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1040 0 0 {name=Mdump
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=dump
}
N 1880 1010 1920 1010 {lab=VOUT}
C {devices/lab_pin.sym} 1920 1010 0 1 {name=l155 sig_type=std_logic lab=VOUT}
N 1840 1040 1800 1040 {lab=A}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l156 sig_type=std_logic lab=A}
N 1880 1070 1920 1070 {lab=VSS}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l157 sig_type=std_logic lab=VSS}
N 1880 1040 1960 1040 {lab=VSS}
C {devices/lab_pin.sym} 1960 1040 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {pull-up cap and hold-off} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1300 0 0 {name=Mcap
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=pullup
}
N 120 1330 160 1330 {lab=XS}
C {devices/lab_pin.sym} 160 1330 0 1 {name=l159 sig_type=std_logic lab=XS}
N 80 1300 40 1300 {lab=HC}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l160 sig_type=std_logic lab=HC}
N 120 1270 160 1270 {lab=VDD}
C {devices/lab_pin.sym} 160 1270 0 1 {name=l161 sig_type=std_logic lab=VDD}
N 120 1300 200 1300 {lab=VDD}
C {devices/lab_pin.sym} 200 1300 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=Mcap_diode
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=cap_diode
}
N 340 1330 380 1330 {lab=HC}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l163 sig_type=std_logic lab=HC}
N 300 1300 260 1300 {lab=HC}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l164 sig_type=std_logic lab=HC}
N 340 1270 380 1270 {lab=VDD}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l165 sig_type=std_logic lab=VDD}
N 340 1300 420 1300 {lab=VDD}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1300 0 0 {name=Mhold
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=hold
}
N 560 1330 600 1330 {lab=HC}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l167 sig_type=std_logic lab=HC}
N 520 1300 480 1300 {lab=QB}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l168 sig_type=std_logic lab=QB}
N 560 1270 600 1270 {lab=VDD}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l169 sig_type=std_logic lab=VDD}
N 560 1300 640 1300 {lab=VDD}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {current limit: only the excess over the reference drives Mlimiter} 0 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 1560 0 0 {name=Rtrip
w=1e-6
l=1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
sizing=trip
}
N 100 1530 140 1530 {lab=VDD}
C {devices/lab_pin.sym} 140 1530 0 1 {name=l171 sig_type=std_logic lab=VDD}
N 100 1590 140 1590 {lab=RB}
C {devices/lab_pin.sym} 140 1590 0 1 {name=l172 sig_type=std_logic lab=RB}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=Mlimit_ref
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=limit_pair
}
N 340 1590 380 1590 {lab=GA}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l173 sig_type=std_logic lab=GA}
N 300 1560 260 1560 {lab=GA}
C {devices/lab_pin.sym} 260 1560 0 0 {name=l174 sig_type=std_logic lab=GA}
N 340 1530 380 1530 {lab=SNS}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l175 sig_type=std_logic lab=SNS}
N 340 1560 420 1560 {lab=SNS}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l176 sig_type=std_logic lab=SNS}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1560 0 0 {name=Mlimit_sense
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=limit_pair
}
N 560 1590 600 1590 {lab=L}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l177 sig_type=std_logic lab=L}
N 520 1560 480 1560 {lab=GA}
C {devices/lab_pin.sym} 480 1560 0 0 {name=l178 sig_type=std_logic lab=GA}
N 560 1530 600 1530 {lab=RB}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l179 sig_type=std_logic lab=RB}
N 560 1560 640 1560 {lab=RB}
C {devices/lab_pin.sym} 640 1560 0 1 {name=l180 sig_type=std_logic lab=RB}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1560 0 0 {name=Mexcess
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=excess
}
N 780 1530 820 1530 {lab=L}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l181 sig_type=std_logic lab=L}
N 740 1560 700 1560 {lab=L}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l182 sig_type=std_logic lab=L}
N 780 1590 820 1590 {lab=VSS}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l183 sig_type=std_logic lab=VSS}
N 780 1560 860 1560 {lab=VSS}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1560 0 0 {name=Mlimiter
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=limiter
}
N 1000 1530 1040 1530 {lab=X}
C {devices/lab_pin.sym} 1040 1530 0 1 {name=l185 sig_type=std_logic lab=X}
N 960 1560 920 1560 {lab=L}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l186 sig_type=std_logic lab=L}
N 1000 1590 1040 1590 {lab=VSS}
C {devices/lab_pin.sym} 1040 1590 0 1 {name=l187 sig_type=std_logic lab=VSS}
N 1000 1560 1080 1560 {lab=VSS}
C {devices/lab_pin.sym} 1080 1560 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {hold-off latch: set by the limit once the aid has ended (AIDB), reset when A leaves its rail} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1820 0 0 {name=Mlatch_qp
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 120 1850 160 1850 {lab=Q}
C {devices/lab_pin.sym} 160 1850 0 1 {name=l189 sig_type=std_logic lab=Q}
N 80 1820 40 1820 {lab=QB}
C {devices/lab_pin.sym} 40 1820 0 0 {name=l190 sig_type=std_logic lab=QB}
N 120 1790 160 1790 {lab=LS}
C {devices/lab_pin.sym} 160 1790 0 1 {name=l191 sig_type=std_logic lab=LS}
N 120 1820 200 1820 {lab=VDD}
C {devices/lab_pin.sym} 200 1820 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1820 0 0 {name=Mlatch_qn
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 340 1790 380 1790 {lab=Q}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l193 sig_type=std_logic lab=Q}
N 300 1820 260 1820 {lab=QB}
C {devices/lab_pin.sym} 260 1820 0 0 {name=l194 sig_type=std_logic lab=QB}
N 340 1850 380 1850 {lab=VSS}
C {devices/lab_pin.sym} 380 1850 0 1 {name=l195 sig_type=std_logic lab=VSS}
N 340 1820 420 1820 {lab=VSS}
C {devices/lab_pin.sym} 420 1820 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1820 0 0 {name=Mlatch_qbp
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 560 1850 600 1850 {lab=QB}
C {devices/lab_pin.sym} 600 1850 0 1 {name=l197 sig_type=std_logic lab=QB}
N 520 1820 480 1820 {lab=Q}
C {devices/lab_pin.sym} 480 1820 0 0 {name=l198 sig_type=std_logic lab=Q}
N 560 1790 600 1790 {lab=LSB}
C {devices/lab_pin.sym} 600 1790 0 1 {name=l199 sig_type=std_logic lab=LSB}
N 560 1820 640 1820 {lab=VDD}
C {devices/lab_pin.sym} 640 1820 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1820 0 0 {name=Mlatch_qbn
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 780 1790 820 1790 {lab=QB}
C {devices/lab_pin.sym} 820 1790 0 1 {name=l201 sig_type=std_logic lab=QB}
N 740 1820 700 1820 {lab=Q}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l202 sig_type=std_logic lab=Q}
N 780 1850 820 1850 {lab=VSS}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l203 sig_type=std_logic lab=VSS}
N 780 1820 860 1820 {lab=VSS}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1820 0 0 {name=Mset
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=latch_set
}
N 1000 1790 1040 1790 {lab=QB}
C {devices/lab_pin.sym} 1040 1790 0 1 {name=l205 sig_type=std_logic lab=QB}
N 960 1820 920 1820 {lab=L}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l206 sig_type=std_logic lab=L}
N 1000 1850 1040 1850 {lab=ARM}
C {devices/lab_pin.sym} 1040 1850 0 1 {name=l207 sig_type=std_logic lab=ARM}
N 1000 1820 1080 1820 {lab=VSS}
C {devices/lab_pin.sym} 1080 1820 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=Marm
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=latch_set
}
N 1220 1790 1260 1790 {lab=ARM}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l209 sig_type=std_logic lab=ARM}
N 1180 1820 1140 1820 {lab=AIDB}
C {devices/lab_pin.sym} 1140 1820 0 0 {name=l210 sig_type=std_logic lab=AIDB}
N 1220 1850 1260 1850 {lab=VSS}
C {devices/lab_pin.sym} 1260 1850 0 1 {name=l211 sig_type=std_logic lab=VSS}
N 1220 1820 1300 1820 {lab=VSS}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1820 0 0 {name=Mreset
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=latch_reset
}
N 1440 1790 1480 1790 {lab=Q}
C {devices/lab_pin.sym} 1480 1790 0 1 {name=l213 sig_type=std_logic lab=Q}
N 1400 1820 1360 1820 {lab=A}
C {devices/lab_pin.sym} 1360 1820 0 0 {name=l214 sig_type=std_logic lab=A}
N 1440 1850 1480 1850 {lab=VSS}
C {devices/lab_pin.sym} 1480 1850 0 1 {name=l215 sig_type=std_logic lab=VSS}
N 1440 1820 1520 1820 {lab=VSS}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {during the aid the limit holds the pull-up weak without latching} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2080 0 0 {name=Mlimit_up
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=starve
}
N 120 2110 160 2110 {lab=LN}
C {devices/lab_pin.sym} 160 2110 0 1 {name=l217 sig_type=std_logic lab=LN}
N 80 2080 40 2080 {lab=IBIAS}
C {devices/lab_pin.sym} 40 2080 0 0 {name=l218 sig_type=std_logic lab=IBIAS}
N 120 2050 160 2050 {lab=VDD}
C {devices/lab_pin.sym} 160 2050 0 1 {name=l219 sig_type=std_logic lab=VDD}
N 120 2080 200 2080 {lab=VDD}
C {devices/lab_pin.sym} 200 2080 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2080 0 0 {name=Mlimit_aid
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=latch_set
}
N 340 2050 380 2050 {lab=LN}
C {devices/lab_pin.sym} 380 2050 0 1 {name=l221 sig_type=std_logic lab=LN}
N 300 2080 260 2080 {lab=L}
C {devices/lab_pin.sym} 260 2080 0 0 {name=l222 sig_type=std_logic lab=L}
N 340 2110 380 2110 {lab=LM}
C {devices/lab_pin.sym} 380 2110 0 1 {name=l223 sig_type=std_logic lab=LM}
N 340 2080 420 2080 {lab=VSS}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 2080 0 0 {name=Mlimit_on
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=latch_set
}
N 560 2050 600 2050 {lab=LM}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l225 sig_type=std_logic lab=LM}
N 520 2080 480 2080 {lab=AID}
C {devices/lab_pin.sym} 480 2080 0 0 {name=l226 sig_type=std_logic lab=AID}
N 560 2110 600 2110 {lab=VSS}
C {devices/lab_pin.sym} 600 2110 0 1 {name=l227 sig_type=std_logic lab=VSS}
N 560 2080 640 2080 {lab=VSS}
C {devices/lab_pin.sym} 640 2080 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2080 0 0 {name=Mlimit_hold
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=hold
}
N 780 2110 820 2110 {lab=HC}
C {devices/lab_pin.sym} 820 2110 0 1 {name=l229 sig_type=std_logic lab=HC}
N 740 2080 700 2080 {lab=LN}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l230 sig_type=std_logic lab=LN}
N 780 2050 820 2050 {lab=VDD}
C {devices/lab_pin.sym} 820 2050 0 1 {name=l231 sig_type=std_logic lab=VDD}
N 780 2080 860 2080 {lab=VDD}
C {devices/lab_pin.sym} 860 2080 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {aid timing: A off its rail (DA low) for the settling delay, or the timeout from power-up} 0 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2340 0 0 {name=Mrail_up
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=starve
}
N 120 2370 160 2370 {lab=DA}
C {devices/lab_pin.sym} 160 2370 0 1 {name=l233 sig_type=std_logic lab=DA}
N 80 2340 40 2340 {lab=IBIAS}
C {devices/lab_pin.sym} 40 2340 0 0 {name=l234 sig_type=std_logic lab=IBIAS}
N 120 2310 160 2310 {lab=VDD}
C {devices/lab_pin.sym} 160 2310 0 1 {name=l235 sig_type=std_logic lab=VDD}
N 120 2340 200 2340 {lab=VDD}
C {devices/lab_pin.sym} 200 2340 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2340 0 0 {name=Mrail
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=latch_reset
}
N 340 2310 380 2310 {lab=DA}
C {devices/lab_pin.sym} 380 2310 0 1 {name=l237 sig_type=std_logic lab=DA}
N 300 2340 260 2340 {lab=A}
C {devices/lab_pin.sym} 260 2340 0 0 {name=l238 sig_type=std_logic lab=A}
N 340 2370 380 2370 {lab=VSS}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l239 sig_type=std_logic lab=VSS}
N 340 2340 420 2340 {lab=VSS}
C {devices/lab_pin.sym} 420 2340 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 2340 0 0 {name=Msettle
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=feed
}
N 560 2370 600 2370 {lab=DL}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l241 sig_type=std_logic lab=DL}
N 520 2340 480 2340 {lab=IBIAS}
C {devices/lab_pin.sym} 480 2340 0 0 {name=l242 sig_type=std_logic lab=IBIAS}
N 560 2310 600 2310 {lab=VDD}
C {devices/lab_pin.sym} 600 2310 0 1 {name=l243 sig_type=std_logic lab=VDD}
N 560 2340 640 2340 {lab=VDD}
C {devices/lab_pin.sym} 640 2340 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 760 2340 0 0 {name=Csettle
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=settle_cap
}
N 760 2310 800 2310 {lab=DL}
C {devices/lab_pin.sym} 800 2310 0 1 {name=l245 sig_type=std_logic lab=DL}
N 760 2370 800 2370 {lab=VSS}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2340 0 0 {name=Mrestart
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 1000 2310 1040 2310 {lab=DL}
C {devices/lab_pin.sym} 1040 2310 0 1 {name=l247 sig_type=std_logic lab=DL}
N 960 2340 920 2340 {lab=DA}
C {devices/lab_pin.sym} 920 2340 0 0 {name=l248 sig_type=std_logic lab=DA}
N 1000 2370 1040 2370 {lab=DR}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=l249 sig_type=std_logic lab=DR}
N 1000 2340 1080 2340 {lab=VSS}
C {devices/lab_pin.sym} 1080 2340 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2340 0 0 {name=Mrestart_on
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 1220 2310 1260 2310 {lab=DR}
C {devices/lab_pin.sym} 1260 2310 0 1 {name=l251 sig_type=std_logic lab=DR}
N 1180 2340 1140 2340 {lab=AID}
C {devices/lab_pin.sym} 1140 2340 0 0 {name=l252 sig_type=std_logic lab=AID}
N 1220 2370 1260 2370 {lab=VSS}
C {devices/lab_pin.sym} 1260 2370 0 1 {name=l253 sig_type=std_logic lab=VSS}
N 1220 2340 1300 2340 {lab=VSS}
C {devices/lab_pin.sym} 1300 2340 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1420 2340 0 0 {name=Cready
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=ready_cap
}
N 1420 2310 1460 2310 {lab=RC}
C {devices/lab_pin.sym} 1460 2310 0 1 {name=l255 sig_type=std_logic lab=RC}
N 1420 2370 1460 2370 {lab=VSS}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 2340 0 0 {name=Mready_p1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 1660 2370 1700 2370 {lab=RDB}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l257 sig_type=std_logic lab=RDB}
N 1620 2340 1580 2340 {lab=RC}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l258 sig_type=std_logic lab=RC}
N 1660 2310 1700 2310 {lab=VDD}
C {devices/lab_pin.sym} 1700 2310 0 1 {name=l259 sig_type=std_logic lab=VDD}
N 1660 2340 1740 2340 {lab=VDD}
C {devices/lab_pin.sym} 1740 2340 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 2340 0 0 {name=Mready_n1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 1880 2310 1920 2310 {lab=RDB}
C {devices/lab_pin.sym} 1920 2310 0 1 {name=l261 sig_type=std_logic lab=RDB}
N 1840 2340 1800 2340 {lab=RC}
C {devices/lab_pin.sym} 1800 2340 0 0 {name=l262 sig_type=std_logic lab=RC}
N 1880 2370 1920 2370 {lab=VSS}
C {devices/lab_pin.sym} 1920 2370 0 1 {name=l263 sig_type=std_logic lab=VSS}
N 1880 2340 1960 2340 {lab=VSS}
C {devices/lab_pin.sym} 1960 2340 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2340 0 0 {name=Msettled_p
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 2100 2370 2140 2370 {lab=DLB}
C {devices/lab_pin.sym} 2140 2370 0 1 {name=l265 sig_type=std_logic lab=DLB}
N 2060 2340 2020 2340 {lab=DL}
C {devices/lab_pin.sym} 2020 2340 0 0 {name=l266 sig_type=std_logic lab=DL}
N 2100 2310 2140 2310 {lab=VDD}
C {devices/lab_pin.sym} 2140 2310 0 1 {name=l267 sig_type=std_logic lab=VDD}
N 2100 2340 2180 2340 {lab=VDD}
C {devices/lab_pin.sym} 2180 2340 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2340 0 0 {name=Msettled_n
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 2320 2310 2360 2310 {lab=DLB}
C {devices/lab_pin.sym} 2360 2310 0 1 {name=l269 sig_type=std_logic lab=DLB}
N 2280 2340 2240 2340 {lab=DL}
C {devices/lab_pin.sym} 2240 2340 0 0 {name=l270 sig_type=std_logic lab=DL}
N 2320 2370 2360 2370 {lab=VSS}
C {devices/lab_pin.sym} 2360 2370 0 1 {name=l271 sig_type=std_logic lab=VSS}
N 2320 2340 2400 2340 {lab=VSS}
C {devices/lab_pin.sym} 2400 2340 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2340 0 0 {name=Mnand_p1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 2540 2370 2580 2370 {lab=AIDB}
C {devices/lab_pin.sym} 2580 2370 0 1 {name=l273 sig_type=std_logic lab=AIDB}
N 2500 2340 2460 2340 {lab=DLB}
C {devices/lab_pin.sym} 2460 2340 0 0 {name=l274 sig_type=std_logic lab=DLB}
N 2540 2310 2580 2310 {lab=VDD}
C {devices/lab_pin.sym} 2580 2310 0 1 {name=l275 sig_type=std_logic lab=VDD}
N 2540 2340 2620 2340 {lab=VDD}
C {devices/lab_pin.sym} 2620 2340 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 2340 0 0 {name=Mnand_p2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 2760 2370 2800 2370 {lab=AIDB}
C {devices/lab_pin.sym} 2800 2370 0 1 {name=l277 sig_type=std_logic lab=AIDB}
N 2720 2340 2680 2340 {lab=RDB}
C {devices/lab_pin.sym} 2680 2340 0 0 {name=l278 sig_type=std_logic lab=RDB}
N 2760 2310 2800 2310 {lab=VDD}
C {devices/lab_pin.sym} 2800 2310 0 1 {name=l279 sig_type=std_logic lab=VDD}
N 2760 2340 2840 2340 {lab=VDD}
C {devices/lab_pin.sym} 2840 2340 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 2340 0 0 {name=Mnand_n1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 2980 2310 3020 2310 {lab=AIDB}
C {devices/lab_pin.sym} 3020 2310 0 1 {name=l281 sig_type=std_logic lab=AIDB}
N 2940 2340 2900 2340 {lab=DLB}
C {devices/lab_pin.sym} 2900 2340 0 0 {name=l282 sig_type=std_logic lab=DLB}
N 2980 2370 3020 2370 {lab=NA}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l283 sig_type=std_logic lab=NA}
N 2980 2340 3060 2340 {lab=VSS}
C {devices/lab_pin.sym} 3060 2340 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 2340 0 0 {name=Mnand_n2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 3200 2310 3240 2310 {lab=NA}
C {devices/lab_pin.sym} 3240 2310 0 1 {name=l285 sig_type=std_logic lab=NA}
N 3160 2340 3120 2340 {lab=RDB}
C {devices/lab_pin.sym} 3120 2340 0 0 {name=l286 sig_type=std_logic lab=RDB}
N 3200 2370 3240 2370 {lab=VSS}
C {devices/lab_pin.sym} 3240 2370 0 1 {name=l287 sig_type=std_logic lab=VSS}
N 3200 2340 3280 2340 {lab=VSS}
C {devices/lab_pin.sym} 3280 2340 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 2340 0 0 {name=Maid_p
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=logic_p
}
N 3420 2370 3460 2370 {lab=AID}
C {devices/lab_pin.sym} 3460 2370 0 1 {name=l289 sig_type=std_logic lab=AID}
N 3380 2340 3340 2340 {lab=AIDB}
C {devices/lab_pin.sym} 3340 2340 0 0 {name=l290 sig_type=std_logic lab=AIDB}
N 3420 2310 3460 2310 {lab=VDD}
C {devices/lab_pin.sym} 3460 2310 0 1 {name=l291 sig_type=std_logic lab=VDD}
N 3420 2340 3500 2340 {lab=VDD}
C {devices/lab_pin.sym} 3500 2340 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 2340 0 0 {name=Maid_n
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 3640 2310 3680 2310 {lab=AID}
C {devices/lab_pin.sym} 3680 2310 0 1 {name=l293 sig_type=std_logic lab=AID}
N 3600 2340 3560 2340 {lab=AIDB}
C {devices/lab_pin.sym} 3560 2340 0 0 {name=l294 sig_type=std_logic lab=AIDB}
N 3640 2370 3680 2370 {lab=VSS}
C {devices/lab_pin.sym} 3680 2370 0 1 {name=l295 sig_type=std_logic lab=VSS}
N 3640 2340 3720 2340 {lab=VSS}
C {devices/lab_pin.sym} 3720 2340 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {start-up aid: the FB plates (FBH) held at VREF and a lead capacitor on FB while AID is high, on VREF after} 0 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2600 0 0 {name=Mjoin
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=aid_switch
}
N 120 2570 160 2570 {lab=FBH}
C {devices/lab_pin.sym} 160 2570 0 1 {name=l297 sig_type=std_logic lab=FBH}
N 80 2600 40 2600 {lab=AIDB}
C {devices/lab_pin.sym} 40 2600 0 0 {name=l298 sig_type=std_logic lab=AIDB}
N 120 2630 160 2630 {lab=FB}
C {devices/lab_pin.sym} 160 2630 0 1 {name=l299 sig_type=std_logic lab=FB}
N 120 2600 200 2600 {lab=VSS}
C {devices/lab_pin.sym} 200 2600 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2600 0 0 {name=Mplate
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=aid_switch
}
N 340 2570 380 2570 {lab=FBH}
C {devices/lab_pin.sym} 380 2570 0 1 {name=l301 sig_type=std_logic lab=FBH}
N 300 2600 260 2600 {lab=AID}
C {devices/lab_pin.sym} 260 2600 0 0 {name=l302 sig_type=std_logic lab=AID}
N 340 2630 380 2630 {lab=VREF}
C {devices/lab_pin.sym} 380 2630 0 1 {name=l303 sig_type=std_logic lab=VREF}
N 340 2600 420 2600 {lab=VSS}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 540 2600 0 0 {name=Clead
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=lead_cap
}
N 540 2570 580 2570 {lab=SENSE}
C {devices/lab_pin.sym} 580 2570 0 1 {name=l305 sig_type=std_logic lab=SENSE}
N 540 2630 580 2630 {lab=FBL}
C {devices/lab_pin.sym} 580 2630 0 1 {name=l306 sig_type=std_logic lab=FBL}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2600 0 0 {name=Mlead_on
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 780 2570 820 2570 {lab=FBL}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l307 sig_type=std_logic lab=FBL}
N 740 2600 700 2600 {lab=AID}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l308 sig_type=std_logic lab=AID}
N 780 2630 820 2630 {lab=FB}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l309 sig_type=std_logic lab=FB}
N 780 2600 860 2600 {lab=VSS}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2600 0 0 {name=Mlead_off
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=logic_n
}
N 1000 2570 1040 2570 {lab=FBL}
C {devices/lab_pin.sym} 1040 2570 0 1 {name=l311 sig_type=std_logic lab=FBL}
N 960 2600 920 2600 {lab=AIDB}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l312 sig_type=std_logic lab=AIDB}
N 1000 2630 1040 2630 {lab=VREF}
C {devices/lab_pin.sym} 1040 2630 0 1 {name=l313 sig_type=std_logic lab=VREF}
N 1000 2600 1080 2600 {lab=VSS}
C {devices/lab_pin.sym} 1080 2600 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {compensation, divider and output capacitor} 0 2760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 2860 0 0 {name=Cc
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=cc
}
N 100 2830 140 2830 {lab=X}
C {devices/lab_pin.sym} 140 2830 0 1 {name=l315 sig_type=std_logic lab=X}
N 100 2890 140 2890 {lab=CZ}
C {devices/lab_pin.sym} 140 2890 0 1 {name=l316 sig_type=std_logic lab=CZ}
C {sg13g2_pr/rhigh.sym} 320 2860 0 0 {name=Rz
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=rz
}
N 320 2830 360 2830 {lab=CZ}
C {devices/lab_pin.sym} 360 2830 0 1 {name=l317 sig_type=std_logic lab=CZ}
N 320 2890 360 2890 {lab=A}
C {devices/lab_pin.sym} 360 2890 0 1 {name=l318 sig_type=std_logic lab=A}
C {sg13g2_pr/cap_cmim.sym} 540 2860 0 0 {name=Cint
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=cint
}
N 540 2830 580 2830 {lab=X}
C {devices/lab_pin.sym} 580 2830 0 1 {name=l319 sig_type=std_logic lab=X}
N 540 2890 580 2890 {lab=FBH}
C {devices/lab_pin.sym} 580 2890 0 1 {name=l320 sig_type=std_logic lab=FBH}
C {sg13g2_pr/rhigh.sym} 760 2860 0 0 {name=Rs
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=rs
}
N 760 2830 800 2830 {lab=X}
C {devices/lab_pin.sym} 800 2830 0 1 {name=l321 sig_type=std_logic lab=X}
N 760 2890 800 2890 {lab=G}
C {devices/lab_pin.sym} 800 2890 0 1 {name=l322 sig_type=std_logic lab=G}
C {sg13g2_pr/cap_cmim.sym} 980 2860 0 0 {name=Cp
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=cp
}
N 980 2830 1020 2830 {lab=SENSE}
C {devices/lab_pin.sym} 1020 2830 0 1 {name=l323 sig_type=std_logic lab=SENSE}
N 980 2890 1020 2890 {lab=CP}
C {devices/lab_pin.sym} 1020 2890 0 1 {name=l324 sig_type=std_logic lab=CP}
C {sg13g2_pr/rhigh.sym} 1200 2860 0 0 {name=Rc
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=rc
}
N 1200 2830 1240 2830 {lab=CP}
C {devices/lab_pin.sym} 1240 2830 0 1 {name=l325 sig_type=std_logic lab=CP}
N 1200 2890 1240 2890 {lab=FBH}
C {devices/lab_pin.sym} 1240 2890 0 1 {name=l326 sig_type=std_logic lab=FBH}
C {sg13g2_pr/cap_cmim.sym} 1420 2860 0 0 {name=C2
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=c2
}
N 1420 2830 1460 2830 {lab=FBH}
C {devices/lab_pin.sym} 1460 2830 0 1 {name=l327 sig_type=std_logic lab=FBH}
N 1420 2890 1460 2890 {lab=VSS}
C {devices/lab_pin.sym} 1460 2890 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1640 2860 0 0 {name=Cout
model=cap_cmim
w=1e-6
l=1e-6
m=1
spiceprefix=X
sizing=cout
}
N 1640 2830 1680 2830 {lab=VOUT}
C {devices/lab_pin.sym} 1680 2830 0 1 {name=l329 sig_type=std_logic lab=VOUT}
N 1640 2890 1680 2890 {lab=VSS}
C {devices/lab_pin.sym} 1680 2890 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {divider: R1 and R2 in equal units} 0 3020 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 3120 0 0 {name=R1_1
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r1
}
N 100 3090 140 3090 {lab=SENSE}
C {devices/lab_pin.sym} 140 3090 0 1 {name=l331 sig_type=std_logic lab=SENSE}
N 100 3150 140 3150 {lab=R1M1}
C {devices/lab_pin.sym} 140 3150 0 1 {name=l332 sig_type=std_logic lab=R1M1}
C {sg13g2_pr/rhigh.sym} 320 3120 0 0 {name=R1_2
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r1
}
N 320 3090 360 3090 {lab=R1M1}
C {devices/lab_pin.sym} 360 3090 0 1 {name=l333 sig_type=std_logic lab=R1M1}
N 320 3150 360 3150 {lab=R1M2}
C {devices/lab_pin.sym} 360 3150 0 1 {name=l334 sig_type=std_logic lab=R1M2}
C {sg13g2_pr/rhigh.sym} 540 3120 0 0 {name=R1_3
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r1
}
N 540 3090 580 3090 {lab=R1M2}
C {devices/lab_pin.sym} 580 3090 0 1 {name=l335 sig_type=std_logic lab=R1M2}
N 540 3150 580 3150 {lab=R1M3}
C {devices/lab_pin.sym} 580 3150 0 1 {name=l336 sig_type=std_logic lab=R1M3}
C {sg13g2_pr/rhigh.sym} 760 3120 0 0 {name=R1_4
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r1
}
N 760 3090 800 3090 {lab=R1M3}
C {devices/lab_pin.sym} 800 3090 0 1 {name=l337 sig_type=std_logic lab=R1M3}
N 760 3150 800 3150 {lab=FB}
C {devices/lab_pin.sym} 800 3150 0 1 {name=l338 sig_type=std_logic lab=FB}
C {sg13g2_pr/rhigh.sym} 980 3120 0 0 {name=R2_1
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r2
}
N 980 3090 1020 3090 {lab=FB}
C {devices/lab_pin.sym} 1020 3090 0 1 {name=l339 sig_type=std_logic lab=FB}
N 980 3150 1020 3150 {lab=R2M1}
C {devices/lab_pin.sym} 1020 3150 0 1 {name=l340 sig_type=std_logic lab=R2M1}
C {sg13g2_pr/rhigh.sym} 1200 3120 0 0 {name=R2_2
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r2
}
N 1200 3090 1240 3090 {lab=R2M1}
C {devices/lab_pin.sym} 1240 3090 0 1 {name=l341 sig_type=std_logic lab=R2M1}
N 1200 3150 1240 3150 {lab=R2M2}
C {devices/lab_pin.sym} 1240 3150 0 1 {name=l342 sig_type=std_logic lab=R2M2}
C {sg13g2_pr/rhigh.sym} 1420 3120 0 0 {name=R2_3
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r2
}
N 1420 3090 1460 3090 {lab=R2M2}
C {devices/lab_pin.sym} 1460 3090 0 1 {name=l343 sig_type=std_logic lab=R2M2}
N 1420 3150 1460 3150 {lab=R2M3}
C {devices/lab_pin.sym} 1460 3150 0 1 {name=l344 sig_type=std_logic lab=R2M3}
C {sg13g2_pr/rhigh.sym} 1640 3120 0 0 {name=R2_4
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=r2
}
N 1640 3090 1680 3090 {lab=R2M3}
C {devices/lab_pin.sym} 1680 3090 0 1 {name=l345 sig_type=std_logic lab=R2M3}
N 1640 3150 1680 3150 {lab=VSS}
C {devices/lab_pin.sym} 1680 3150 0 1 {name=l346 sig_type=std_logic lab=VSS}
