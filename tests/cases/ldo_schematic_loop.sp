transistor netlist of the regulator, loop broken at SENSE, tt, VDD {vdd} V, load {iload} A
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
Vprobe VOUT SENSE dc 0 ac 0
Iprobe 0 VOUT dc 0 ac 0
Xdut VDD 0 VREF IBIAS VOUT SENSE FB FB ldo
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vprobe[acmag] = 1
ac dec 30 10 1g
wrdata voltage.txt v(vout) v(sense)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 30 10 1g
wrdata current.txt i(vprobe)
.endc
.end
