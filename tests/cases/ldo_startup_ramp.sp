pass device alone at start-up, supply and gate ramped together, the rest current out of VOUT
.lib cornerMOShv.lib mos_ff
.temp 125
Vd d 0 pwl(0 0 {ramp} {vdd})
Vg g 0 pwl(0 0 {ramp} {gate})
XM d g vout 0 sg13_hv_nmos w={w}u l={l}u ng={fingers} m=1
Cout vout 0 {capacitance}
Irest vout 0 {rest}
* from VOUT = 0: an operating point would let the rest current pull VOUT below ground
.ic v(vout)=0
.control
set num_threads=1
tran 2n 40u 0 2n uic
meas tran vfinal find v(vout) at=40u
let error = abs(v(vout) / vfinal - 1)
meas tran settle when error=0.01 cross=last
.endc
.end
