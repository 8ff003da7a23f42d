transistor netlist of the regulator, operating point at tt, VDD {vdd} V, load {iload} A
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ldo.spice
Vdd VDD 0 {vdd}
Vref VREF 0 0.6
Ibias IBIAS 0 1u
Iload VOUT 0 {iload}
Rbond VOUT PK {r_bond}
Lbond PK EXT {l_bond}
Cext EXT 0 {cload}
Cpad VOUT 0 {c_pad}
Xdut VDD 0 VREF IBIAS VOUT VOUT FB FB ldo
.control
set num_threads=1
op
print i(vdd)
{currents}
.endc
.end
