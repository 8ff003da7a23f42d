set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/rows.tcl
source $here/resistors.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_divider

# common-centroid row: R1 on A and R2 on B as A B B A A B B A, a dummy at each end
set order {dummy R1_1 R2_4 R2_3 R1_2 R1_3 R2_2 R2_1 R1_4 dummy}
set bottom_nets {R1M2 FB R2M2}
set bars {}
set index 0
foreach device $order {
    if {$device eq "dummy"} {
        lappend bars [list Rdummy$index rhigh [size r1 w_um] [size r1 l_um] VSS VSS]
    } else {
        set nets [dict get $devices $device nets]
        # the end on SENSE, FB or a bottom join goes down
        if {[lsearch -exact [list SENSE VSS {*}$bottom_nets] [lindex $nets 1]] >= 0} {
            set nets [lreverse $nets]
        }
        set section [dict get $devices $device section]
        lappend bars [list $device rhigh [size $section w_um] [size $section l_um] {*}$nets]
    }
    incr index
}

set left 1.2
set base 4.6
set vss_x [expr {$left - 1.0}]
set array [bar_array $bars $left $base [list [list VSS bottom $vss_x] [list VSS top $vss_x]]]

# both ends of the array on the bottom edge's side must stay clear of the pads
set pad 0.6
set keepout 2.0
if {[dict get $array bottom outer] - $pad < $keepout} {
    error "the bottom tracks reach [g [dict get $array bottom outer]] um, within $keepout um of the pads"
}

# sense and feedback pads, each under its own bar end
foreach {net device} {SENSE R1_1 FB R1_4} {
    set index [lsearch -exact $order $device]
    set x [expr {$left + $index * $bar_pitch + 0.5}]
    lassign [lindex [dict get $array bottom ends] $index] end_net
    if {$end_net ne $net} {
        error "$device has $end_net at its bottom, not $net"
    }
    vwire m2 $x [dict get $array bottom outer] [expr {$pad / 2.0}]
    pin $net m2 [expr {$x - $pad / 2.0}] 0 [expr {$x + $pad / 2.0}] $pad
}

# compensation resistors beside the array
set right [expr {$left + ([llength $order] - 1) * $bar_pitch + 1.0}]
set rc_x [expr {$right + 2.5}]
set rz_x [expr {$rc_x + 3.5}]
set low 1.0
set resistors {}
foreach {device x} [list Rc $rc_x Rz $rz_x] {
    set section [dict get $devices $device section]
    lappend resistors [resistor $device [dict get $devices $device model] [size $section w_um] [size $section l_um] $x $low]
}
set top 0
foreach tile $resistors {
    set top [expr {max($top, [lindex [dict get $tile bbox] 3])}]
}
set top [g [expr {$top + 1.0}]]

# pins: the bottom terminal's riser beside its bar, the top terminal's over it
foreach tile $resistors {
    set device [dict get $tile name]
    lassign [dict get $tile terminals A] a1 a2 a3 a4
    lassign [dict get $tile terminals B] b1 b2 b3 b4
    set centre [expr {($a1 + $a3) / 2.0}]
    set beside [expr {$centre + 1.5}]
    rect m2 $a1 $a2 [expr {$beside + 0.2}] $a4
    riser [net_of $device A] $beside [expr {($a2 + $a4) / 2.0}] $top
    riser [net_of $device B] $centre [expr {($b2 + $b4) / 2.0}] $top
}
riser VSS $vss_x [dict get $array bottom tracks VSS] $top
cut via2 $vss_x [dict get $array top tracks VSS]

write_cell ldo_divider
quit -noprompt
