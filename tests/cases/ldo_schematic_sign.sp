transistor netlist of the regulator, loop sign at tt: VOUT before and after 1 mV more on FBA
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ldo.spice
Vdd VDD 0 {vdd}
Vref VREF 0 0.6
Ibias IBIAS 0 1u
Iload VOUT 0 {iload}
Vfba FBA FB 0
Xdut VDD 0 VREF IBIAS VOUT VOUT FB FBA ldo
.control
set num_threads=1
op
let before = v(vout)
alter Vfba dc={step}
op
let after = v(vout)
* the second operating point is a new plot, so the first value is fetched from op1
let before = op1.before
print before after
.endc
.end
