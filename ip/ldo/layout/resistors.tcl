set bar_pitch 2.0
set stub_width 0.5

# pack the joins of one side onto metal1 tracks, shortest first: net -> track index
proc pack_tracks {spans} {
    set order [lsort -real -index 3 [lmap {net span} $spans {
        lassign $span low high
        list $net $low $high [expr {$high - $low}]
    }]]
    set tracks {}
    set result [dict create]
    foreach entry $order {
        lassign $entry net low high
        set index 0
        foreach track $tracks {
            set free 1
            foreach used $track {
                lassign $used a b
                if {$low < $b + $::pitch && $high > $a - $::pitch} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr index
        }
        if {$index == [llength $tracks]} {
            lappend tracks {}
        }
        lset tracks $index [concat [lindex $tracks $index] [list [list $low $high]]]
        dict set result $net $index
    }
    return $result
}

# a row of equal resistor bars from (x, y) at bar_pitch; every end gets the same metal2 stub
# out to the last track of its side, and the ends of one net on one side are joined on metal1
# bars: {name model w l bottom_net top_net}; taps: {net side x}, more points on a side's join
proc bar_array {bars x y {taps {}}} {
    set tiles [dict create]
    set ends [dict create bottom {} top {}]
    set height ""
    set index 0
    foreach bar $bars {
        lassign $bar name model w l bottom top
        set tile [resistor $name $model $w $l [expr {$x + $index * $::bar_pitch}] $y]
        lassign [dict get $tile bbox] bx1 by1 bx2 by2
        if {$height eq ""} {
            set height [expr {$by2 - $by1}]
        } elseif {abs($by2 - $by1 - $height) > 0.001} {
            error "$name is [g [expr {$by2 - $by1}]] um tall, not [g $height] um as the first bar"
        }
        set centre [expr {($bx1 + $bx2) / 2.0}]
        dict lappend ends bottom [list $bottom $centre [dict get $tile terminals A]]
        dict lappend ends top [list $top $centre [dict get $tile terminals B]]
        dict set tiles $name $tile
        incr index
    }
    set top_edge [expr {$y + $height}]

    # joins per side: the points of each net, then their tracks
    set result [dict create tiles $tiles]
    foreach side {bottom top} {
        set points [dict create]
        foreach end [dict get $ends $side] {
            lassign $end net centre
            dict lappend points $net $centre
        }
        foreach tap $taps {
            lassign $tap net tap_side centre
            if {$tap_side eq $side} {
                dict lappend points $net $centre
            }
        }
        set spans [dict create]
        dict for {net xs} $points {
            if {[llength $xs] > 1} {
                dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        }
        set assigned [pack_tracks $spans]
        set count [expr {max(1, [llength [lsort -unique [dict values $assigned]]])}]
        set direction [expr {$side eq "bottom" ? -1 : 1}]
        set base [expr {$side eq "bottom" ? $y : $top_edge}]
        set track_y [dict create]
        dict for {net track} $assigned {
            dict set track_y $net [g [expr {$base + $direction * (0.5 + $track * $::pitch)}]]
        }
        set outer [g [expr {$base + $direction * (0.5 + ($count - 1) * $::pitch + 0.2)}]]

        foreach end [dict get $ends $side] {
            lassign $end net centre band
            lassign $band - b1 - b2
            set half [expr {$::stub_width / 2.0}]
            rect m2 [expr {$centre - $half}] [expr {$side eq "bottom" ? $b2 : $b1}] [expr {$centre + $half}] $outer
            if {[dict exists $track_y $net]} {
                cut via1 $centre [dict get $track_y $net]
            }
        }
        foreach tap $taps {
            lassign $tap net tap_side centre
            if {$tap_side eq $side} {
                via via1 $centre [dict get $track_y $net]
            }
        }
        dict for {net span} $spans {
            hwire m1 {*}$span [dict get $track_y $net]
        }
        dict set result $side tracks $track_y
        dict set result $side outer $outer
        dict set result $side ends [dict get $ends $side]
    }
    return $result
}

# a metal3 riser from a via2 at (x, y) up to a pin at the top edge
proc riser {net x y top} {
    cut via2 $x $y
    vwire m3 $x $y [expr {$top - 0.15}]
    pin $net m3 [expr {$x - 0.15}] [expr {$top - 0.75}] [expr {$x + 0.15}] $top
}
