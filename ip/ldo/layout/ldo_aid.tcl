set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/rows.tcl
source $here/shields.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_aid

# the start-up aid's switches; their sources on VREF and FB drop below the row to shielded wires
set rows {{Mplate Mlead_off Mjoin Mlead_on}}
set sensitive {VREF FB}
set external {}
foreach net [external_nets $rows] {
    if {[lsearch -exact $sensitive $net] < 0} {
        lappend external $net
    }
}
set bounds [route_rows $rows $external $sensitive]

set row_bottom 1e9
foreach device [concat {*}$rows] {
    set row_bottom [expr {min($row_bottom, [lindex [dict get $::tiles $device bbox] 1])}]
}
set drop_y [g [expr {$row_bottom - 1.6}]]
set bottom [g [expr {$drop_y - 4.0}]]

# straps down from the source bands to the drops
set points [dict create]
foreach entry $::skipped {
    lassign $entry device terminal net band
    lassign $band x1 y1 x2 y2
    set x [g [expr {($x1 + $x2) / 2.0}]]
    rect m2 [expr {$x - 0.2}] [expr {$drop_y - 0.2}] [expr {$x + 0.2}] $y2
    dict lappend points $net $x
}
set drops {}
dict for {net xs} $points {
    foreach x $xs {
        lappend drops [list $x $drop_y]
    }
}

# each net runs along its drops and then down to the bottom edge
dict for {net xs} $points {
    set xs [lsort -real $xs]
    set path {}
    foreach x $xs {
        lappend path [list $x $drop_y]
    }
    lappend path [list [lindex $xs end] $bottom]
    shielded_path $path
    set x [lindex $xs end]
    pin $net m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}
foreach drop $drops {
    shield_drop {*}$drop
}

# the plane reaches VSS through the switches' rings, tied off the straps' column and clear of the holes
foreach device {Mplate Mjoin} {
    lassign [dict get $::tiles $device ring] rx1 ry1 rx2
    set centre [expr {($rx1 + $rx2) / 2.0}]
    set nearest [lindex [lsort -real -command {apply {{a b} {
        expr {abs($a - $::centre) < abs($b - $::centre) ? -1 : 1}}}} [lmap drop $drops {lindex $drop 0}]] 0]
    set x [expr {$rx1 + 0.6}]
    rect m1 [expr {$x - 0.3}] [expr {$ry1 - 0.15}] [expr {$x + 0.3}] [expr {$ry1 + 0.15}]
    via via1 $x $ry1 0.3
    via via2 $x $ry1
    rect m3 [expr {$x - 0.3}] [expr {$drop_y + 0.8}] [expr {$x + 0.3}] [expr {$ry1 + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$drop_y + 0.8}] [expr {$nearest - 0.7}] [expr {$drop_y + 1.1}]
}

write_cell ldo_aid
quit -noprompt
