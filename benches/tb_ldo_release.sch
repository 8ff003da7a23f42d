v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sshort (0.05 ohm) joins VOUT to VSS from 2 us to 40 us, at no load. With powerup = 1 it is closed from the start,
while VDD, VREF and IBIAS ramp from 0 in 1 us. vout_peak is the peak of VOUT from the release to the end,
and t_recover_us the time from the release until VOUT stays within 1 % of its final value.
No figure is printed when the hold-off latch has not ended (QB below 0.9 VDD) or VOUT moves by more than 0.1 %
in the last 10 us.} -460 -340 0 0 0.3 0.3 {}
N 0 -100 0 -140 {lab=vdd}
N -100 -40 -160 -40 {lab=vref}
N -100 0 -160 0 {lab=ibias}
N -100 40 -160 40 {lab=fba}
N 100 -40 130 -40 {lab=vout}
N 130 -40 160 -40 {lab=vout}
N 100 0 130 0 {lab=vout}
N 130 0 130 -40 {lab=vout}
N 100 40 160 40 {lab=fb}
N -400 270 -400 230 {lab=vdd}
N -280 270 -280 230 {lab=vref}
N -160 270 -160 230 {lab=ibias}
N -40 270 -40 230 {lab=fba}
N -40 330 -40 370 {lab=fb}
N 80 270 80 230 {lab=vout}
N 200 270 200 230 {lab=vout}
N 320 270 320 230 {lab=vout}
N 320 330 320 360 {lab=bond}
N 320 360 320 390 {lab=bond}
N 320 450 320 480 {lab=vext}
N 320 480 320 510 {lab=vext}
C {ldo.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -160 0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -160 40 0 0 {name=l5 sig_type=std_logic lab=fba}
C {devices/lab_pin.sym} 160 -40 0 1 {name=l6 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 160 40 0 1 {name=l7 sig_type=std_logic lab=fb}
C {devices/vsource.sym} -400 300 0 0 {name=Vsup value="pwl(0 \{vdd*(1-powerup)\} \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 230 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 330 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} -280 300 0 0 {name=Vref value="pwl(0 \{0.6*(1-powerup)\} \{ramp\} \{0.6\})" savecurrent=false}
C {devices/lab_pin.sym} -280 230 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -280 330 0 0 {name=l11 lab=GND}
C {devices/isource.sym} -160 300 0 0 {name=Ibias value="pwl(0 \{1u*(1-powerup)\} \{ramp\} \{1u\})"}
C {devices/lab_pin.sym} -160 230 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/gnd.sym} -160 330 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} -40 300 0 0 {name=Vfba value=0 savecurrent=false}
C {devices/lab_pin.sym} -40 230 0 0 {name=l14 sig_type=std_logic lab=fba}
C {devices/lab_pin.sym} -40 370 0 0 {name=l15 sig_type=std_logic lab=fb}
C {devices/isource.sym} 80 300 0 0 {name=Iload value="0"}
C {devices/lab_pin.sym} 80 230 0 0 {name=l16 sig_type=std_logic lab=vout}
C {devices/gnd.sym} 80 330 0 0 {name=l17 lab=GND}
C {devices/capa.sym} 200 300 0 0 {name=Cpad value=4p m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 230 0 0 {name=l18 sig_type=std_logic lab=vout}
C {devices/gnd.sym} 200 330 0 0 {name=l19 lab=GND}
C {devices/res.sym} 320 300 0 0 {name=Rbond value=0.155 m=1 footprint=1206 device=resistor}
C {devices/lab_pin.sym} 320 230 0 0 {name=l20 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 320 360 0 1 {name=l22 sig_type=std_logic lab=bond}
C {devices/ind.sym} 320 420 0 0 {name=Lbond value=1.7n m=1 footprint=1206 device=inductor}
C {devices/lab_pin.sym} 320 480 0 1 {name=l23 sig_type=std_logic lab=vext}
C {devices/capa.sym} 320 540 0 0 {name=Cext value=\{cload\} m=1 footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 320 570 0 0 {name=l21 lab=GND}
N 440 230 440 270 {lab=vout}
N 440 330 440 370 {lab=GND}
N 360 300 400 300 {lab=short}
N 360 320 400 320 {lab=GND}
C {devices/switch_ngspice.sym} 440 300 0 0 {name=Sshort model=swshort device_model=""}
C {devices/lab_pin.sym} 440 230 0 0 {name=l30 sig_type=std_logic lab=vout}
C {devices/gnd.sym} 440 370 0 0 {name=l31 lab=GND}
C {devices/lab_pin.sym} 360 300 0 0 {name=l32 sig_type=std_logic lab=short}
C {devices/gnd.sym} 360 320 0 0 {name=l33 lab=GND}
C {devices/vsource.sym} 560 300 0 0 {name=Vshort value="pwl(0 \{powerup\} 2u \{powerup\} 2.01u 1 40u 1 40.01u 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 230 0 0 {name=l34 sig_type=std_logic lab=short}
C {devices/gnd.sym} 560 330 0 0 {name=l35 lab=GND}
N 560 270 560 230 {lab=short}
C {devices/code_shown.sym} -460 640 0 0 {name=NGSPICE only_toplevel=true
value="
.param cload=0 powerup=0 ramp=1u
.model swshort sw vt=0.5 vh=0.1 ron=0.05 roff=1e12

* the pass gate's only DC path is Rs, and the field dependence of the rhigh model lets the
* operating point settle with G near 1e17 V in some mismatch samples, so start it near regulation
.nodeset v(xdut.x)=2 v(xdut.g)=2 v(vout)=1.2

.control
set num_threads=1
let tstop = 200e-6
let release = 40e-6
tran 2n $&tstop 0 10n

* final value, the mean of the last 0.5 us, and the band round it
let final_from = tstop - 0.5e-6
meas tran vfinal avg v(vout) from=$&final_from to=$&tstop
let outside = abs(v(vout) - vfinal) gt 0.01*vfinal
let outside_us = 1e6*(time - release)*outside

* hold-off before the release and over the last 0.5 us, QB over VDD (VDD starts at 0 with powerup = 1)
let before = release - 0.1e-6
meas tran qb_short find v(xdut.qb) at=$&before
meas tran vdd_short find v(vdd) at=$&before
meas tran qb_end avg v(xdut.qb) from=$&final_from to=$&tstop
meas tran vdd_end avg v(vdd) from=$&final_from to=$&tstop
let holdoff_short = qb_short/vdd_short
let holdoff_end = qb_end/vdd_end
print holdoff_short
print holdoff_end

* the last 10 us must be flat within 0.1 %
let tail_from = tstop - 10e-6
meas tran tail_low min v(vout) from=$&tail_from to=$&tstop
meas tran tail_high max v(vout) from=$&tail_from to=$&tstop
let drift = (tail_high - tail_low)/vfinal
if holdoff_end lt 0.9
  echo release: the hold-off has not ended by the end of the run, so no figure is printed
else
  if drift gt 1e-3
    echo release: VOUT still moves by $&drift of its value in the last 10 us, so no figure is printed
  else
    meas tran t_recover_us max outside_us from=$&release to=$&tstop
    meas tran vout_peak max v(vout) from=$&release to=$&tstop
  end
end
.endc
"}
