pass device alone, gate voltage for the rest current at VOUT = {vout} V
.lib cornerMOShv.lib mos_ff
.temp 125
Vd d 0 {vdd}
Vs s 0 {vout}
Vg g 0 0
XM d g s 0 sg13_hv_nmos w={w}u l={l}u ng={fingers} m=1
.control
set num_threads=1
dc Vg 0.5 3 0.1m
meas dc vgate find v(g) when i(Vs)={rest}
.endc
.end
