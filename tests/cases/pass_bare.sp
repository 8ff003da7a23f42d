bare pass device, gate voltage for 5 mA at VOUT = 1.2 V and VDS = 2.1 V
.lib cornerMOShv.lib mos_tt
Vd d 0 3.3
Vs s 0 1.2
Vg g 0 0
XM d g s 0 sg13_hv_nmos w={w}u l={l}u ng={fingers} m=1
.control
set num_threads=1
dc Vg 0 3.5 1m
meas dc vg_5ma find v(g) when i(Vs)=5e-3
.endc
.end
