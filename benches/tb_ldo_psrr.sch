v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDD carries 1 V of AC on its DC value. psrr_10k_db and psrr_16m_db are the rejection from VDD to VOUT
in positive dB at 10 kHz and 16 MHz, at iload (1 mA unless set).
aid_state (AID over VDD) and holdoff_state (QB over VDD) must be near 0 and 1; otherwise no other figure is printed.} -460 -340 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -400 300 0 0 {name=Vsup value="\{vdd\} ac 1" savecurrent=false}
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
C {devices/isource.sym} 80 300 0 0 {name=Iload value="\{iload\}"}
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
.param iload=1m cload=0

* the pass gate's only DC path is Rs, and the field dependence of the rhigh model lets the
* operating point settle with G near 1e17 V in some mismatch samples, so start it near regulation
.nodeset v(xdut.x)=2 v(xdut.g)=2 v(vout)=1.2

.control
set num_threads=1
op

* state of the aid (AID low) and of the hold-off latch (QB high), as fractions of VDD
let aid_state = v(xdut.aid)/v(vdd)
let holdoff_state = v(xdut.qb)/v(vdd)
print aid_state
print holdoff_state
if (aid_state gt 0.1) | (holdoff_state lt 0.9)
  echo psrr: the aid or the hold-off latch is not in its normal state, so no figure is printed
else
  ac lin 3 9k 11k
  let rejection = -db(v(vout))
  meas ac psrr_10k_db find rejection at=10k
  ac lin 3 15meg 17meg
  let rejection = -db(v(vout))
  meas ac psrr_16m_db find rejection at=16meg
end
.endc
"}
