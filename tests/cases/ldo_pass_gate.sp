pass device alone, gate voltage at the rest current and at the greatest load more, VOUT = {vout} V
.lib cornerMOShv.lib mos_{process}
.temp {temp}
Vd d 0 {vdd}
Vs s 0 {vout}
Vg g 0 0
XM d g s 0 sg13_hv_nmos w={w}u l={l}u ng={fingers} m=1
.control
set num_threads=1
dc Vg 0.5 3 0.1m
meas dc vg_rest find v(g) when i(Vs)={rest}
meas dc vg_full find v(g) when i(Vs)={full}
.endc
.end
