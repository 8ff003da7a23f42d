pass stage cell, replica current over its width share of the pass current at the rest current and at the greatest load more
.lib cornerMOShv.lib mos_{process}
.lib cornerRES.lib res_{res}
.temp {temp}
.include ldo_pass.spice
Vdd vdd 0 {vdd}
Vout vout 0 {vout}
Vrep rep 0 {rep}
Vg g 0 0
Xpass vdd sns g vout rep 0 ldo_pass
.control
set num_threads=1
dc Vg 1.5 2.6 0.1m
let replica = -i(Vrep)
let pass = i(Vout) - replica
let share = {ratio} * replica / pass
meas dc share_rest find share when pass={rest}
meas dc share_full find share when pass={full}
.endc
.end
