v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass template: sizes are placeholders.
thumbrule schematic writes w, l, ng from ip/ldo/sizing.toml
(section named by each instance's sizing attribute) into build/sch/ldo_pass.sch.} -120 -300 0 0 0.3 0.3 {}
N -100 -200 20 -200 {lab=VDD}
N 20 -200 20 -150 {lab=VDD}
N 20 -90 20 -30 {lab=SNS}
N 20 -60 100 -60 {lab=SNS}
N -100 0 -20 0 {lab=G}
N 20 0 60 0 {lab=VSS}
N 20 30 20 60 {lab=VOUT}
N 20 60 100 60 {lab=VOUT}
N -100 120 -60 120 {lab=VSS}
N 220 -60 220 -30 {lab=REP}
N 220 0 260 0 {lab=VSS}
N 220 30 220 60 {lab=VOUT}
C {sg13g2_pr/rsil.sym} 20 -120 0 0 {name=Rsense
w=1e-6
l=1e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
sizing=sense
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mpass
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=pass
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mreplica
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=replica
}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -60 0 0 {name=p2 lab=SNS}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=G}
C {devices/iopin.sym} 100 60 0 0 {name=p4 lab=VOUT}
C {devices/opin.sym} 220 -60 3 0 {name=p5 lab=REP}
C {devices/iopin.sym} -100 120 0 1 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VOUT}
