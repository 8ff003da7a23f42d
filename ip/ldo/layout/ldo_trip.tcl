set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/rows.tcl
source $here/resistors.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_trip

# equal bars of at most 70 um on the grid, an even count so that both ends come out at the top
set device Rtrip
set section [dict get $devices $device section]
set model [dict get $devices $device model]
set length [size $section l_um]
set longest 70.0
set steps [expr {round($length / $grid)}]
if {abs($steps * $grid - $length) > 1e-6} {
    error "$device: l = $length um is off the $grid um grid"
}
set count [expr {int(ceil($length / $longest))}]
while {$count % 2 || $steps % $count} {
    incr count
    if {$count > 4 * ceil($length / $longest)} {
        error "$device: no even count of bars of at most $longest um adds up to $length um on the grid"
    }
}
set bar [g [expr {$steps / $count * $grid}]]
puts "trip bars $count x $bar um"

# in series, joined at the bottom after the first bar and then alternately
set first [net_of $device A]
set last [net_of $device B]
set nodes [list $first]
for {set index 1} {$index < $count} {incr index} {
    lappend nodes trip$index
}
lappend nodes $last
set bars {}
for {set index 0} {$index < $count} {incr index} {
    set ends [lrange $nodes $index [expr {$index + 1}]]
    if {$index % 2 == 0} {
        set ends [lreverse $ends]
    }
    lappend bars [list ${device}_$index $model [size $section w_um] $bar {*}$ends]
}
set array [bar_array $bars 0 0.7]

set top [g [expr {[dict get $array top outer] + 1.0}]]
set via_y [expr {[dict get $array top outer] - 0.2}]
foreach end [dict get $array top ends] {
    lassign $end net x
    if {$net eq $first || $net eq $last} {
        riser $net $x $via_y $top
    }
}

write_cell ldo_trip
quit -noprompt
