v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDD, VREF and IBIAS ramp together from 0 in 1 us. The load is Rload, 240 ohm for 5 mA and
open at no load, so that no current is forced before the regulator is up.
t_settle_us is the time from the ramp's start after which VOUT stays within 1 % of its final value,
vout_peak the peak of VOUT. The run fails (prints no figure) when its last 10 us move by more than 0.1 %.} -460 -340 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -400 300 0 0 {name=Vsup value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 230 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 330 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} -280 300 0 0 {name=Vref value="pwl(0 0 \{ramp\} 0.6)" savecurrent=false}
C {devices/lab_pin.sym} -280 230 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -280 330 0 0 {name=l11 lab=GND}
C {devices/isource.sym} -160 300 0 0 {name=Ibias value="pwl(0 0 \{ramp\} 1u)"}
C {devices/lab_pin.sym} -160 230 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/gnd.sym} -160 330 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} -40 300 0 0 {name=Vfba value=0 savecurrent=false}
C {devices/lab_pin.sym} -40 230 0 0 {name=l14 sig_type=std_logic lab=fba}
C {devices/lab_pin.sym} -40 370 0 0 {name=l15 sig_type=std_logic lab=fb}
C {devices/res.sym} 80 300 0 0 {name=Rload value=\{rload\} m=1 footprint=1206 device=resistor}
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
C {devices/code_shown.sym} -460 640 0 0 {name=NGSPICE only_toplevel=true
value="
.param iload=0 cload=0 ramp=1u
.param rload=\{iload > 0 ? 1.2/iload : 1e12\}

.control
set num_threads=1
let tstop = 60e-6
tran 2n $&tstop 0 10n

* final value, the mean of the last 0.5 us, and the band round it
let final_from = tstop - 0.5e-6
meas tran vfinal avg v(vout) from=$&final_from to=$&tstop
let outside = abs(v(vout) - vfinal) gt 0.01*vfinal
let outside_us = 1e6*time*outside

* the last 10 us must be flat within 0.1 %
let tail_from = tstop - 10e-6
meas tran tail_lo min v(vout) from=$&tail_from to=$&tstop
meas tran tail_hi max v(vout) from=$&tail_from to=$&tstop
let drift = (tail_hi - tail_lo)/vfinal
if drift gt 1e-3
  echo startup: VOUT still moves by $&drift of its value in the last 10 us, so no figure is printed
else
  meas tran t_settle_us max outside_us
  meas tran vout_peak max v(vout)
end
.endc
"}
