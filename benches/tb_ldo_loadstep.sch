v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Iload steps from 0.1 to 2 mA at 2 us and back at 82 us, with 100 ns edges. dv_up_mv and dv_down_mv are the largest
excursions of VOUT from the settled value after each edge, dv_mv the larger. dump_rest_ua is Mdump's current at 0.1 mA
before the step, dump_peak_ua its peak after the release, dump_ratio the peak over the rest. Mdump_replica reads that
current from DOUT alone, so the bench holds on the extracted netlist: Edump_drain holds its drain at VOUT through the
ammeter Vdump, and Edump_gate copies DOUT onto its gate, since a second gate on DOUT moves Mdump's peak by up to 5 %.
xdut.dout is an input pin only because xschem refuses a net that nothing on this sheet drives.
aid_state and holdoff_state at the operating point must be near 0 and 1, and the last 5 us of each phase must move
by less than 1 mV; otherwise no other figure is printed.} -460 -340 0 0 0.3 0.3 {}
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
N 500 250 460 250 {lab=xdut.dout}
N 540 240 580 240 {lab=#net1}
N 540 300 540 320 {lab=GND}
N 500 290 500 320 {lab=GND}
N 620 270 620 320 {lab=GND}
N 620 240 660 240 {lab=GND}
N 660 240 660 320 {lab=GND}
N 620 180 620 210 {lab=#net2}
N 740 180 620 180 {lab=#net2}
N 740 300 740 180 {lab=#net2}
N 740 390 740 360 {lab=#net3}
N 700 400 660 400 {lab=vout}
N 700 440 700 470 {lab=GND}
N 740 450 740 470 {lab=GND}
C {ldo.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -160 0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -160 40 0 0 {name=l5 sig_type=std_logic lab=fba}
C {devices/lab_pin.sym} 160 -40 0 1 {name=l6 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 160 40 0 1 {name=l7 sig_type=std_logic lab=fb}
C {devices/vsource.sym} -400 300 0 0 {name=Vsup value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 230 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 330 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} -280 300 0 0 {name=Vref value="0.6" savecurrent=false}
C {devices/lab_pin.sym} -280 230 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/gnd.sym} -280 330 0 0 {name=l11 lab=GND}
C {devices/isource.sym} -160 300 0 0 {name=Ibias value="1u"}
C {devices/lab_pin.sym} -160 230 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/gnd.sym} -160 330 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} -40 300 0 0 {name=Vfba value=0 savecurrent=false}
C {devices/lab_pin.sym} -40 230 0 0 {name=l14 sig_type=std_logic lab=fba}
C {devices/lab_pin.sym} -40 370 0 0 {name=l15 sig_type=std_logic lab=fb}
C {devices/isource.sym} 80 300 0 0 {name=Iload value="pwl(0 0.1m 2u 0.1m 2.1u 2m 82u 2m 82.1u 0.1m)"}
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
C {devices/vcvs.sym} 540 270 0 0 {name=Edump_gate value=1}
C {devices/ipin.sym} 460 250 0 0 {name=p1 lab=xdut.dout}
C {devices/gnd.sym} 540 320 0 0 {name=l24 lab=GND}
C {devices/gnd.sym} 500 320 0 0 {name=l25 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=Mdump_replica
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/gnd.sym} 620 320 0 0 {name=l26 lab=GND}
C {devices/gnd.sym} 660 320 0 0 {name=l27 lab=GND}
C {devices/ammeter.sym} 740 330 2 0 {name=Vdump savecurrent=false spice_ignore=0}
C {devices/vcvs.sym} 740 420 0 0 {name=Edump_drain value=1}
C {devices/lab_pin.sym} 660 400 0 0 {name=l28 sig_type=std_logic lab=vout}
C {devices/gnd.sym} 700 470 0 0 {name=l29 lab=GND}
C {devices/gnd.sym} 740 470 0 0 {name=l30 lab=GND}
C {devices/code_shown.sym} -460 640 0 0 {name=NGSPICE only_toplevel=true
value="
.param cload=0

* the pass gate's only DC path is Rs, and the field dependence of the rhigh model lets the
* operating point settle with G near 1e17 V in some mismatch samples, so start it near regulation
.nodeset v(xdut.x)=2 v(xdut.g)=2 v(vout)=1.2

.control
set num_threads=1
let tstop = 162e-6
let up_at = 2e-6
let down_at = 82e-6
tran 2n $&tstop 0 10n

* state of the aid (AID low) and of the hold-off latch (QB high), as fractions of VDD, at the operating point
let aid_v = v(xdut.aid)/v(vdd)
let holdoff_v = v(xdut.qb)/v(vdd)
meas tran aid_state find aid_v at=0
meas tran holdoff_state find holdoff_v at=0
if (aid_state gt 0.1) | (holdoff_state lt 0.9)
  echo loadstep: the aid or the hold-off latch is not in its normal state, so no figure is printed
else

  * each phase's settled value is the mean of its last 0.5 us, and its last 5 us must move by less than 1 mV
  let before_from = up_at - 0.5e-6
  meas tran v_before avg v(vout) from=$&before_from to=$&up_at
  let high_from = down_at - 0.5e-6
  meas tran v_high avg v(vout) from=$&high_from to=$&down_at
  let back_from = tstop - 0.5e-6
  meas tran v_back avg v(vout) from=$&back_from to=$&tstop
  let high_tail = down_at - 5e-6
  meas tran high_low min v(vout) from=$&high_tail to=$&down_at
  meas tran high_high max v(vout) from=$&high_tail to=$&down_at
  let back_tail = tstop - 5e-6
  meas tran back_low min v(vout) from=$&back_tail to=$&tstop
  meas tran back_high max v(vout) from=$&back_tail to=$&tstop
  let moving = (1e3*(high_high - high_low) gt 1) | (1e3*(back_high - back_low) gt 1)
  if moving
    echo loadstep: VOUT still moves by more than 1 mV in the last 5 us of a phase, so no figure is printed
  else
    let away_up = 1e3*abs(v(vout) - v_high)
    let away_down = 1e3*abs(v(vout) - v_back)
    meas tran dv_up_mv max away_up from=$&up_at to=$&down_at
    meas tran dv_down_mv max away_down from=$&down_at to=$&tstop
    let away = (time lt down_at)*away_up + (time ge down_at)*away_down
    meas tran dv_mv max away from=$&up_at to=$&tstop

    * dump current at 0.1 mA before the step and after the release
    let dump_ua = 1e6*i(Vdump)
    meas tran dump_rest_ua avg dump_ua from=$&before_from to=$&up_at
    meas tran dump_peak_ua max dump_ua from=$&down_at to=$&tstop
    if dump_rest_ua gt 0
      let dump_relative = dump_ua/dump_rest_ua
      meas tran dump_ratio max dump_relative from=$&down_at to=$&tstop
    else
      echo loadstep: the dump's rest current is not positive, so no ratio is printed
    end
  end
end
.endc
"}
