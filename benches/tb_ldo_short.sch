v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDD, VREF and IBIAS ramp from 0 in 1 us with VOUT joined to VSS by Sshort (0.05 ohm), a power-up into a short.
The short is removed at 100 us, so that the regulator settles, and closed again at 140 us until 200 us.
ilim_ma is printed four times, the least and the greatest supply current over the last 20 us of each short.
No figure is printed when the mean of the last 10 us of a short differs from that of the 10 us before by more than 0.1 mA.} -460 -340 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 560 300 0 0 {name=Vshort value="pwl(0 1 100u 1 100.01u 0 140u 0 140.01u 1)" savecurrent=false}
C {devices/lab_pin.sym} 560 230 0 0 {name=l34 sig_type=std_logic lab=short}
C {devices/gnd.sym} 560 330 0 0 {name=l35 lab=GND}
N 560 270 560 230 {lab=short}
C {devices/code_shown.sym} -460 640 0 0 {name=NGSPICE only_toplevel=true
value="
.param cload=0 ramp=1u
.model swshort sw vt=0.5 vh=0.1 ron=0.05 roff=1e12

* the pass gate's only DC path is Rs, and the field dependence of the rhigh model lets the
* operating point settle with G near 1e17 V in some mismatch samples, so start it near regulation
.nodeset v(xdut.x)=2 v(xdut.g)=2 v(vout)=1.2

.control
set num_threads=1
let tstop = 200e-6
let released = 100e-6
tran 2n $&tstop 0 10n

* the last 20 us of each short, in two halves
let isup = -1e3*i(Vsup)
let first_from = released - 20e-6
let first_middle = released - 10e-6
let second_from = tstop - 20e-6
let second_middle = tstop - 10e-6
meas tran first_early avg isup from=$&first_from to=$&first_middle
meas tran first_late avg isup from=$&first_middle to=$&released
meas tran second_early avg isup from=$&second_from to=$&second_middle
meas tran second_late avg isup from=$&second_middle to=$&tstop
let drift = abs(first_late - first_early)
if abs(second_late - second_early) gt drift
  let drift = abs(second_late - second_early)
end
if drift gt 0.1
  echo short: the supply current still moves by $&drift mA over the last 20 us of a short, so no figure is printed
else
  meas tran ilim_ma min isup from=$&first_from to=$&released
  meas tran ilim_ma max isup from=$&first_from to=$&released
  meas tran ilim_ma min isup from=$&second_from to=$&tstop
  meas tran ilim_ma max isup from=$&second_from to=$&tstop
end
.endc
"}
