set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/caps.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_caps

# left to right, so that the banks on VSS share one sheet and Cint's bus runs on into Cc's
set plan {
    Csettle DL VSS
    Cready RC VSS
    Cout VOUT VSS
    C2 FBH VSS
    Cint X FBH
    Cc X CZ
}
set bank_gap 2.0
set max_width 550.0

# channel below the banks: pins, then the FBH track, then the banks' buses
set pin_height 2.0
set track {3.0 6.0}
set bank_y 8.5
set power_width 20.0
set signal_width 2.0

set sections {}
foreach {device top bottom} $plan {
    dict set section_of $device [capacitor $device $top $bottom]
    lappend sections [dict get $section_of $device]
}
set rows [field_rows $sections $bank_gap $max_width]

set x 0.0
set area 0.0
foreach {device top bottom} $plan {
    set section [dict get $section_of $device]
    set bank [cap_bank $device $section $x $bank_y [bank_columns $section $rows]]
    dict set banks $device $bank
    set area [expr {$area + [mim_area $bank]}]
    set x [expr {[lindex [dict get $bank bounds] 2] + $bank_gap}]
}

# VSS sheets joined across the gaps
foreach {left right} {Csettle Cready Cready Cout Cout C2} {
    lassign [dict get $banks $left bottom] - y1 x1
    lassign [dict get $banks $right bottom] x2
    set height [expr {min([dict get $banks $left height], [dict get $banks $right height])}]
    rect m5 $x1 $y1 $x2 [expr {$y1 + $height}]
}

# X: Cint's bus carried on into Cc's
lassign [dict get $banks Cint top] - y1 x1 y2
lassign [dict get $banks Cc top] x2
rect m6 $x1 $y1 $x2 $y2

proc bank_edge {device side} {
    lassign [dict get $::banks $device bounds] x1 - x2
    return [expr {$side eq "left" ? $x1 : $x2}]
}

proc edge_pin {net drop} {
    lassign $drop x1 y1 x2
    pin $net m5 $x1 $y1 $x2 [expr {$y1 + $::pin_height}]
}

# single capacitors to VSS: their top plates only
foreach {device net} {Csettle DL Cready RC} {
    lassign [dict get $banks $device bounds] x1 - x2
    set xc [expr {($x1 + $x2) / 2.0}]
    edge_pin $net [top_drop [dict get $banks $device] [expr {$xc - $signal_width / 2.0}] \
                         [expr {$xc + $signal_width / 2.0}] 0]
}

# output capacitor
set left [bank_edge Cout left]
edge_pin VSS [bottom_drop [dict get $banks Cout] [expr {$left + 10.0}] [expr {$left + 10.0 + $power_width}] 0]
edge_pin VOUT [top_drop [dict get $banks Cout] [expr {$left + 40.0}] [expr {$left + 40.0 + $power_width}] 0]

# FBH: C2's top plates down to the track, over to Cint's bottom plates and their pin
lassign $track track_y1 track_y2
set from [expr {[bank_edge C2 right] - 6.0}]
set to [expr {[bank_edge Cint left] + 4.0}]
top_drop [dict get $banks C2] $from [expr {$from + $signal_width}] $track_y1
topvia_field $from $track_y1 [expr {$from + $signal_width}] $track_y2
rect m6 $from $track_y1 [expr {$to + $signal_width}] $track_y2
edge_pin FBH [bottom_drop [dict get $banks Cint] $to [expr {$to + $signal_width}] 0]
topvia_field $to $track_y1 [expr {$to + $signal_width}] $track_y2

# compensation capacitor
set left [bank_edge Cc left]
set right [bank_edge Cc right]
edge_pin X [top_drop [dict get $banks Cc] [expr {$left + 4.0}] [expr {$left + 4.0 + $signal_width}] 0]
edge_pin CZ [bottom_drop [dict get $banks Cc] [expr {$right - 4.0 - $signal_width}] [expr {$right - 4.0}] 0]

puts "caps rows $rows"
puts "caps mim area [format %.1f $area] um2"
write_cell ldo_caps
quit -noprompt
