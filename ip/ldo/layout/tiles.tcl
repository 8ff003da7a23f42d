set pad 0.4
set track 0.3
set pitch 0.6

array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set metal_of {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5 m6 metal6}

proc box_of {x1 y1 x2 y2} {
    return [list [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
                [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]]
}

proc paint_box {layer corners} {
    box {*}$corners
    paint $layer
}

# one via cut; the metals round it are the caller's
proc cut {kind x y} {
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a via cut with square landing pads on both metals
proc via {kind x y {size 0.4}} {
    lassign $::via_metals($kind) lower upper
    set half [expr {$size / 2.0}]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    cut $kind $x $y
}

# a stack of vias from metal `from` up to metal `to` (numbers)
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# top via from metal5 to TopMetal1, with the kit's enclosures
proc topvia {x y} {
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# horizontal and vertical wires on one metal, `width` across, centred on the line
proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# geometry of a generated cell, read back from its .mag in um: layer -> list of rectangles
proc cell_geometry {def} {
    if {[info exists ::geometry($def)]} {
        return $::geometry($def)
    }
    # one folder per cell being drawn, so that parallel runs never share a file
    set folder [file normalize [file join devices $::cell_name]]
    file mkdir $folder
    cellname filepath $def $folder
    writeall force $def
    set stream [open [file join $folder $def.mag]]
    set text [read $stream]
    close $stream

    set unit 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set shapes fixed_bbox [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                             [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    set ::geometry($def) $shapes
    return $shapes
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    if {$x1 > $x2} {
        error "no shapes to bound"
    }
    return [list $x1 $y1 $x2 $y2]
}

# generate a kit device as instance `name`, its FIXED_BBOX corner at (x, y); returns its tile record
proc generate {name kind x y parameters} {
    box [g $x] [g $y] [g $x] [g $y]
    magic::gencell sg13g2::$kind $name {*}$parameters
    set def [instance list celldef $name]
    set shapes [cell_geometry $def]
    if {[dict exists $shapes fixed_bbox]} {
        lassign [dict get $shapes fixed_bbox] fx1 fy1
    } else {
        # without FIXED_BBOX the generator places the drawn extent
        set drawn {}
        dict for {layer rects} $shapes {
            if {$layer ne "checkpaint"} {
                lappend drawn {*}$rects
            }
        }
        lassign [extent $drawn] fx1 fy1
    }
    select cell $name
    set bounds [box values]
    select clear
    return [dict create name $name def $def kind $kind dx [expr {$x - $fx1}] dy [expr {$y - $fy1}] \
                bbox $bounds shapes $shapes terminals [dict create]]
}

proc shift {tile rect} {
    lassign $rect x1 y1 x2 y2
    set dx [dict get $tile dx]
    set dy [dict get $tile dy]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc shapes_of {tile layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $tile shapes $layer]} {
            foreach rect [dict get $tile shapes $layer] {
                lappend result [shift $tile $rect]
            }
        }
    }
    return $result
}

# terminal access: a band of metal2 from x1 to x2 at y1..y2 that the router may stretch sideways
proc add_terminal {tileVar terminal x1 y1 x2 y2} {
    upvar $tileVar tile
    dict set tile terminals $terminal [list $x1 $y1 $x2 $y2]
}

# contact columns of a MOS device, left to right, merged per x
proc columns {tile layers} {
    set found [dict create]
    foreach rect [shapes_of $tile $layers] {
        lassign $rect x1 y1 x2 y2
        set key [format %.3f $x1]
        if {[dict exists $found $key]} {
            lassign [dict get $found $key] a b c d
            dict set found $key [list $a [expr {min($b, $y1)}] $c [expr {max($d, $y2)}]]
        } else {
            dict set found $key $rect
        }
    }
    return [lsort -real -index 0 [dict values $found]]
}

# a MOS device inside its own guard ring; terminals S, D, G and B as metal2 bands
proc mos {name model w l fingers x y} {
    set parameters [list w $w l $l nf $fingers guard 0 viasrc 0 viadrn 0 viagate 100 conn_gates 1 \
                        topc 1 botc 0 doports 0]
    set tile [generate $name $model $x $y $parameters]
    set contacts [expr {$model eq "sg13_hv_nmos" ? "hvndiffc" : "hvpdiffc"}]
    set cols [columns $tile $contacts]
    if {[llength $cols] != $fingers + 1} {
        error "$name: expected [expr {$fingers + 1}] contact columns, found [llength $cols]"
    }
    lassign [extent [shapes_of $tile metal2]] gx1 gy1 gx2 gy2
    lassign [extent $cols] cx1 cy1 cx2 cy2
    lassign [extent [shapes_of $tile {poly polycont hvndiff hvpdiff hvnmos hvpmos metal1 metal2}]] dx1 dy1 dx2 dy2
    set low 0

    # source and drain: pads on one finger, bars across several
    if {$fingers == 1} {
        set yc [expr {min($cy2 - 0.16, $gy1 - 0.25 - $::pad / 2.0)}]
        set low [expr {$yc < $cy1 + 0.16}]
        foreach col $cols terminal {S D} {
            lassign $col x1 - x2
            set xc [expr {($x1 + $x2) / 2.0}]
            if {$low} {
                # a narrow finger: its contact strip is carried below the diffusion to the pad
                set yc [expr {$cy1 - 0.3}]
                rect m1 [expr {$xc - 0.13}] [expr {$cy1 - 0.55}] [expr {$xc + 0.13}] $cy2
            }
            set band [list [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]]
            rect m2 {*}$band
            cut via1 $xc $yc
            add_terminal tile $terminal {*}$band
        }
    } else {
        set top [expr {min($cy2 - 0.045, $gy1 - 0.25)}]
        set height [expr {max($::pad, min(1.0, ($top - $cy1 - 0.3) / 2.5))}]
        set bars [dict create S [list [expr {$cy1 + 0.045}] [expr {$cy1 + 0.045 + $height}]] \
                              D [list [expr {$top - $height}] $top]]
        if {[lindex [dict get $bars D] 0] - [lindex [dict get $bars S] 1] < 0.25} {
            error "$name: contacts of [format %.3f [expr {$cy2 - $cy1}]] um are too short for two straps"
        }
        dict for {terminal band} $bars {
            lassign $band b1 b2
            set first 1e9
            set last -1e9
            for {set index [expr {$terminal eq "S" ? 0 : 1}]} {$index <= $fingers} {incr index 2} {
                lassign [lindex $cols $index] x1 - x2
                set xc [expr {($x1 + $x2) / 2.0}]
                rect via1 [expr {$xc - 0.1}] [expr {$b1 + 0.05}] [expr {$xc + 0.1}] [expr {$b2 - 0.05}]
                set first [expr {min($first, $xc)}]
                set last [expr {max($last, $xc)}]
            }
            rect m2 [expr {$first - 0.2}] $b1 [expr {$last + 0.2}] $b2
            add_terminal tile $terminal [expr {$first - 0.2}] $b1 [expr {$last + 0.2}] $b2
        }
    }
    add_terminal tile G $gx1 $gy1 $gx2 $gy2

    # guard ring, and the bulk pad on its top side
    set ring [list [expr {$dx1 - 0.8}] [expr {$dy1 - ($low ? 1.0 : 0.6)}] [expr {$dx2 + 0.8}] [expr {$gy2 + 0.5}]]
    box {*}[lmap value $ring {g $value}]
    if {$model eq "sg13_hv_nmos"} {
        sg13g2::hvsubconn_guard_draw
        set margin 0.3
    } else {
        sg13g2::hvnwell_draw
        set margin 0.8
    }
    lassign $ring rx1 ry1 rx2 ry2
    set xc [expr {($rx1 + $rx2) / 2.0}]
    rect m1 [expr {$xc - 0.2}] [expr {$ry2 - 0.15}] [expr {$xc + 0.2}] [expr {$ry2 + 0.15}]
    rect m2 [expr {$xc - 0.2}] [expr {$ry2 - 0.2}] [expr {$xc + 0.2}] [expr {$ry2 + 0.2}]
    cut via1 $xc $ry2
    add_terminal tile B [expr {$xc - 0.2}] [expr {$ry2 - 0.2}] [expr {$xc + 0.2}] [expr {$ry2 + 0.2}]
    dict set tile ring $ring
    lassign [dict get $tile bbox] bx1 by1 bx2 by2
    dict set tile bbox [list [expr {min($bx1, $rx1 - $margin)}] [expr {min($by1, $ry1 - $margin)}] \
                            [expr {max($bx2, $rx2 + $margin)}] [expr {max($by2, $ry2 + $margin)}]]
    return $tile
}

# a poly resistor drawn as one bar; terminals A (bottom) and B (top)
proc resistor {name model w l x y} {
    set tile [generate $name $model $x $y [list w $w l $l guard 0 bar 0 doports 0]]
    set pads [lsort -real -index 1 [shapes_of $tile metal2]]
    set bottom [extent [lrange $pads 0 [expr {[llength $pads] / 2 - 1}]]]
    set top [extent [lrange $pads [expr {[llength $pads] / 2}] end]]
    add_terminal tile A {*}$bottom
    add_terminal tile B {*}$top
    return $tile
}
