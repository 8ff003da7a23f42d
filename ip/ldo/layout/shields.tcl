set shield_offset 0.6

# a shielded wire on metal4: a path of points, the wire 0.3 wide, a VSS wire on each side at
# shield_offset and a VSS plane on metal3 below; the points turn at right angles only
proc shielded_path {points {plane_margin 1.2}} {
    set count [llength $points]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $points $index] x1 y1
        lassign [lindex $points [expr {$index + 1}]] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "shielded path turns off the axes at ($x1, $y1) to ($x2, $y2)"
        }
        rect m4 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
                [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
        rect m3 [expr {min($x1, $x2) - $plane_margin}] [expr {min($y1, $y2) - $plane_margin}] \
                [expr {max($x1, $x2) + $plane_margin}] [expr {max($y1, $y2) + $plane_margin}]
    }
    foreach side {-1 1} {
        set offset [offset_path $points [expr {$side * $::shield_offset}]]
        for {set index 0} {$index < $count - 1} {incr index} {
            lassign [lindex $offset $index] x1 y1
            lassign [lindex $offset [expr {$index + 1}]] x2 y2
            rect m4 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
                    [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]

            # the shield ties down to the plane away from the ends
            set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
            for {set along 1.5} {$along <= $length - 1.5} {set along [expr {$along + 10.0}]} {
                set fraction [expr {$along / $length}]
                set vx [expr {$x1 + $fraction * ($x2 - $x1)}]
                set vy [expr {$y1 + $fraction * ($y2 - $y1)}]
                if {![near_drop $vx $vy]} {
                    cut via3 $vx $vy
                }
            }
        }
    }
}

# the path moved sideways by `distance` (left of the direction of travel is positive)
proc offset_path {points distance} {
    set count [llength $points]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set normals {}
        foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$neighbour < 0 || $neighbour >= $count} {
                continue
            }
            lassign [lindex $points [expr {min($index, $neighbour)}]] ax ay
            lassign [lindex $points [expr {max($index, $neighbour)}]] bx by
            set length [expr {hypot($bx - $ax, $by - $ay)}]
            lappend normals [list [expr {-($by - $ay) / $length}] [expr {($bx - $ax) / $length}]]
        }
        lassign [lindex $points $index] x y
        set nx 0.0
        set ny 0.0
        foreach normal $normals {
            lassign $normal px py
            if {abs($px) > 0.5} {
                set nx $px
            } else {
                set ny $py
            }
        }
        lappend result [list [expr {$x + $distance * $nx}] [expr {$y + $distance * $ny}]]
    }
    return $result
}

# drops are listed before the paths are drawn, so that no shield via lands in a plane hole
set drops {}

proc near_drop {x y} {
    foreach drop $::drops {
        lassign $drop dx dy
        if {abs($x - $dx) < 2.0 && abs($y - $dy) < 2.0} {
            return 1
        }
    }
    return 0
}

# a via stack from a metal2 terminal up to the shielded metal4 wire; the metal3 plane is opened round it
proc shield_drop {x y} {
    set hole 0.65
    box [g [expr {$x - $hole}]] [g [expr {$y - $hole}]] [g [expr {$x + $hole}]] [g [expr {$y + $hole}]]
    erase m3
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y
    cut via3 $x $y
}
