v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Each copy of the regulator has its loop broken once. In xsense, Vprobe_sense runs from VOUT (plus) to SENSE
and Iprobe_sense drives VOUT, while FB is joined to FBA. In xfba, Vprobe_fba runs from FB (plus) to FBA and
Iprobe_fba drives FB, while SENSE is joined to VOUT. The voltage is injected in the first ac run and the current
in the second.
pm_deg is the least margin over every crossing of unity and ugf_hz the last crossing, as in thumbrule.loop.margins.
Each break prints them after its line "loop broken at sense" or "loop broken at fba", SENSE first, and
benches/tian_post.py tells the breaks apart by those lines. Where the return ratio never crosses unity, the
measures find no crossing and fail, so that break prints no figure.
The operating point comes first: aid_state (AID over VDD) and holdoff_state (QB over VDD) of each copy must be near
0 and 1, or the run stops with no loop figure.} -560 -420 0 0 0.3 0.3 {}
C {ldo.sym} 0 0 0 0 {name=xsense}
N 0 -100 0 -140 {lab=vdd}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=GND}
N -100 -40 -160 -40 {lab=vref}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l3 sig_type=std_logic lab=vref}
N -100 0 -160 0 {lab=ibias_sense}
C {devices/lab_pin.sym} -160 0 0 0 {name=l4 sig_type=std_logic lab=ibias_sense}
N -100 40 -160 40 {lab=fb_sense}
C {devices/lab_pin.sym} -160 40 0 0 {name=l5 sig_type=std_logic lab=fb_sense}
N 100 -40 160 -40 {lab=vout_sense}
C {devices/lab_pin.sym} 160 -40 0 1 {name=l6 sig_type=std_logic lab=vout_sense}
N 100 0 160 0 {lab=sense}
C {devices/lab_pin.sym} 160 0 0 1 {name=l7 sig_type=std_logic lab=sense}
N 100 40 160 40 {lab=fb_sense}
C {devices/lab_pin.sym} 160 40 0 1 {name=l8 sig_type=std_logic lab=fb_sense}
N -200 270 -200 230 {lab=ibias_sense}
C {devices/isource.sym} -200 300 0 0 {name=Ibias_sense value=1u}
C {devices/lab_pin.sym} -200 230 0 0 {name=l9 sig_type=std_logic lab=ibias_sense}
C {devices/gnd.sym} -200 330 0 0 {name=l10 lab=GND}
N -80 270 -80 230 {lab=vout_sense}
C {devices/isource.sym} -80 300 0 0 {name=Iload_sense value=\{iload\}}
C {devices/lab_pin.sym} -80 230 0 0 {name=l11 sig_type=std_logic lab=vout_sense}
C {devices/gnd.sym} -80 330 0 0 {name=l12 lab=GND}
N 40 270 40 230 {lab=vout_sense}
C {devices/capa.sym} 40 300 0 0 {name=Cpad_sense value=4p m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 40 230 0 0 {name=l13 sig_type=std_logic lab=vout_sense}
C {devices/gnd.sym} 40 330 0 0 {name=l14 lab=GND}
N 160 270 160 230 {lab=vout_sense}
C {devices/res.sym} 160 300 0 0 {name=Rbond_sense value=0.155 m=1 footprint=1206 device=resistor}
C {devices/lab_pin.sym} 160 230 0 0 {name=l15 sig_type=std_logic lab=vout_sense}
N 160 330 160 370 {lab=bond_sense}
C {devices/lab_pin.sym} 160 370 0 0 {name=l16 sig_type=std_logic lab=bond_sense}
N 160 370 160 390 {lab=bond_sense}
C {devices/ind.sym} 160 420 0 0 {name=Lbond_sense value=1.7n m=1 footprint=1206 device=inductor}
N 160 450 160 490 {lab=ext_sense}
C {devices/lab_pin.sym} 160 490 0 1 {name=l17 sig_type=std_logic lab=ext_sense}
N 160 490 160 510 {lab=ext_sense}
C {devices/capa.sym} 160 540 0 0 {name=Cext_sense value=\{cload\} m=1 footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 160 570 0 0 {name=l18 lab=GND}
N 280 270 280 230 {lab=vout_sense}
C {devices/vsource.sym} 280 300 0 0 {name=Vprobe_sense value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 280 230 0 0 {name=l19 sig_type=std_logic lab=vout_sense}
N 280 330 280 370 {lab=sense}
C {devices/lab_pin.sym} 280 370 0 0 {name=l20 sig_type=std_logic lab=sense}
N 400 270 400 230 {lab=vout_sense}
C {devices/isource.sym} 400 300 2 0 {name=Iprobe_sense value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 230 0 0 {name=l21 sig_type=std_logic lab=vout_sense}
C {devices/gnd.sym} 400 330 0 0 {name=l22 lab=GND}
C {ldo.sym} 900 0 0 0 {name=xfba}
N 900 -100 900 -140 {lab=vdd}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 900 100 0 0 {name=l24 lab=GND}
N 800 -40 740 -40 {lab=vref}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l25 sig_type=std_logic lab=vref}
N 800 0 740 0 {lab=ibias_fba}
C {devices/lab_pin.sym} 740 0 0 0 {name=l26 sig_type=std_logic lab=ibias_fba}
N 800 40 740 40 {lab=fba}
C {devices/lab_pin.sym} 740 40 0 0 {name=l27 sig_type=std_logic lab=fba}
N 1000 -40 1060 -40 {lab=vout_fba}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l28 sig_type=std_logic lab=vout_fba}
N 1000 0 1060 0 {lab=vout_fba}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l29 sig_type=std_logic lab=vout_fba}
N 1000 40 1060 40 {lab=fb_fba}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l30 sig_type=std_logic lab=fb_fba}
N 700 270 700 230 {lab=ibias_fba}
C {devices/isource.sym} 700 300 0 0 {name=Ibias_fba value=1u}
C {devices/lab_pin.sym} 700 230 0 0 {name=l31 sig_type=std_logic lab=ibias_fba}
C {devices/gnd.sym} 700 330 0 0 {name=l32 lab=GND}
N 820 270 820 230 {lab=vout_fba}
C {devices/isource.sym} 820 300 0 0 {name=Iload_fba value=\{iload\}}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=vout_fba}
C {devices/gnd.sym} 820 330 0 0 {name=l34 lab=GND}
N 940 270 940 230 {lab=vout_fba}
C {devices/capa.sym} 940 300 0 0 {name=Cpad_fba value=4p m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 940 230 0 0 {name=l35 sig_type=std_logic lab=vout_fba}
C {devices/gnd.sym} 940 330 0 0 {name=l36 lab=GND}
N 1060 270 1060 230 {lab=vout_fba}
C {devices/res.sym} 1060 300 0 0 {name=Rbond_fba value=0.155 m=1 footprint=1206 device=resistor}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l37 sig_type=std_logic lab=vout_fba}
N 1060 330 1060 370 {lab=bond_fba}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l38 sig_type=std_logic lab=bond_fba}
N 1060 370 1060 390 {lab=bond_fba}
C {devices/ind.sym} 1060 420 0 0 {name=Lbond_fba value=1.7n m=1 footprint=1206 device=inductor}
N 1060 450 1060 490 {lab=ext_fba}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l39 sig_type=std_logic lab=ext_fba}
N 1060 490 1060 510 {lab=ext_fba}
C {devices/capa.sym} 1060 540 0 0 {name=Cext_fba value=\{cload\} m=1 footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 1060 570 0 0 {name=l40 lab=GND}
N 1180 270 1180 230 {lab=fb_fba}
C {devices/vsource.sym} 1180 300 0 0 {name=Vprobe_fba value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l41 sig_type=std_logic lab=fb_fba}
N 1180 330 1180 370 {lab=fba}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l42 sig_type=std_logic lab=fba}
N 1300 270 1300 230 {lab=fb_fba}
C {devices/isource.sym} 1300 300 2 0 {name=Iprobe_fba value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l43 sig_type=std_logic lab=fb_fba}
C {devices/gnd.sym} 1300 330 0 0 {name=l44 lab=GND}
N -560 270 -560 230 {lab=vdd}
C {devices/vsource.sym} -560 300 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -560 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -560 330 0 0 {name=l46 lab=GND}
N -440 270 -440 230 {lab=vref}
C {devices/vsource.sym} -440 300 0 0 {name=Vref value=0.6 savecurrent=false}
C {devices/lab_pin.sym} -440 230 0 0 {name=l47 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -440 330 0 0 {name=l48 lab=GND}
C {devices/code_shown.sym} -560 680 0 0 {name=NGSPICE only_toplevel=true
value="
.param iload=0 cload=0

* the pass gate's only DC path is Rs, and the field dependence of the rhigh model lets the
* operating point settle with G near 1e17 V in some mismatch samples, so start both copies near regulation
.nodeset v(xsense.x)=2 v(xsense.g)=2 v(vout_sense)=1.2
.nodeset v(xfba.x)=2 v(xfba.g)=2 v(vout_fba)=1.2

.control
set num_threads=1

* state of the aid (AID low) and of the hold-off latch (QB high) in both copies, as fractions of VDD
op
let aid_state = v(xsense.aid)/v(vdd)
let holdoff_state = v(xsense.qb)/v(vdd)
let aid_state_fba = v(xfba.aid)/v(vdd)
let holdoff_state_fba = v(xfba.qb)/v(vdd)
print aid_state holdoff_state aid_state_fba holdoff_state_fba
if (aid_state gt 0.1) | (holdoff_state lt 0.9) | (aid_state_fba gt 0.1) | (holdoff_state_fba lt 0.9)
  echo tian: the aid or the hold-off latch is not in its normal state, so no figure is printed
  quit 1
end

* voltage injection, then current injection
alter @vprobe_sense[acmag]=1
alter @vprobe_fba[acmag]=1
ac dec 50 10 1g
alter @vprobe_sense[acmag]=0
alter @vprobe_fba[acmag]=0
alter @iprobe_sense[acmag]=1
alter @iprobe_fba[acmag]=1
ac dec 50 10 1g

* Middlebrook's return ratio, as thumbrule.loop.return_ratios takes it
let tv = -ac1.v(vout_sense)/ac1.v(sense)
let into = i(vprobe_sense)
let t_sense = (tv*(1 - into) - into)/(1 + into + tv*into)
let tv = -ac1.v(fb_fba)/ac1.v(fba)
let into = i(vprobe_fba)
let t_fba = (tv*(1 - into) - into)/(1 + into + tv*into)

foreach cut sense fba
  echo loop broken at $cut

  * phase within a turn of zero at the first point, as thumbrule.loop.margins takes it
  let gain_db = db(t_$cut)
  let phase = 180/pi*cph(t_$cut)
  let phase = phase - 360*nint(phase[0]/360)
  let margin = 180 + phase

  * crossings of unity
  let above = gain_db ge 0
  let span = length(above) - 1
  let crossings = nint(mean(abs(above[1,span] - above[0,span-1]))*span)

  * least margin over the crossings
  let crossing = 0
  let least = 1
  while crossing lt crossings
    let crossing = crossing + 1
    meas ac crossing_hz when gain_db=0 cross=$&crossing
    meas ac crossing_deg find margin when gain_db=0 cross=$&crossing
    if crossing eq 1
      let least_deg = crossing_deg
    end
    if crossing_deg lt least_deg
      let least = crossing
      let least_deg = crossing_deg
    end
  end

  meas ac pm_deg find margin when gain_db=0 cross=$&least
  meas ac ugf_hz when gain_db=0 cross=last
end
.endc
"}
