transistor netlist of the regulator, pull-up cap at tt: X held at {x} V, FBA at 0 V, the hold-off latch held clear
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ldo.spice
Vdd VDD 0 {vdd}
Vref VREF 0 0.6
Ibias IBIAS 0 1u
Vfba FBA 0 0
Rload VOUT 0 1k
Xdut VDD 0 VREF IBIAS VOUT VOUT FB FBA ldo
.control
set num_threads=1
op
let cap = @v.xdut.vclamp[i]
print cap
.endc
.end
