set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/caps.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_caps_sense

# both banks have their top plates on SENSE, so their buses run on into each other
set bank_gap 2.0
set bank_y 4.0
set pin_height 2.0
set signal_width 2.0

set x 0.0
foreach {device top bottom columns} {Cp SENSE CP 4 Clead SENSE FBL 2} {
    set section [capacitor $device $top $bottom]
    set bank [cap_bank $device $section $x $bank_y $columns]
    dict set banks $device $bank
    set x [expr {[lindex [dict get $bank bounds] 2] + $bank_gap}]
}
lassign [dict get $banks Cp top] - y1 x1 y2
lassign [dict get $banks Clead top] x2
rect m6 $x1 $y1 $x2 $y2

# SENSE down from the bus to the bottom edge
lassign [dict get $banks Cp top] bx1
set sense_x [expr {$bx1 + 4.0}]
top_drop [dict get $banks Cp] $sense_x [expr {$sense_x + $signal_width}] 0
pin SENSE m5 $sense_x 0 [expr {$sense_x + $signal_width}] $pin_height

# bottom plates up from the first column's last unit to the top edge
set top 0
foreach device {Cp Clead} {
    set top [expr {max($top, [lindex [dict get $banks $device bounds] 3])}]
}
set top [expr {$top + $pin_height + 1.0}]
foreach {device net} {Cp CP Clead FBL} {
    lassign [dict get $banks $device bounds] x1 - - y2
    set px [expr {$x1 + $mim_margin + 2.0}]
    rect m5 $px [expr {$y2 - $mim_margin}] [expr {$px + $signal_width}] $top
    pin $net m5 $px [expr {$top - $pin_height}] [expr {$px + $signal_width}] $top
}

write_cell ldo_caps_sense
quit -noprompt
