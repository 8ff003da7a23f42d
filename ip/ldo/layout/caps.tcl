set mim_margin 0.6
set unit_space 0.6
set strap_width 4.0
set bus_width 6.0
set bus_gap 1.0
set topvia_pitch 2.0

# a capacitor of the device table: its section and its top and bottom nets, checked against the layout's plan
proc capacitor {device top bottom} {
    if {![dict exists $::devices $device]} {
        error "capacitor $device is not in the device table"
    }
    set entry [dict get $::devices $device]
    if {[dict get $entry model] ne "cap_cmim"} {
        error "$device is a [dict get $entry model], not a cap_cmim"
    }
    if {[dict get $entry nets] ne [list $top $bottom]} {
        error "$device connects [dict get $entry nets] in the schematic, the layout draws $top $bottom"
    }
    return [dict get $entry section]
}

# units, and the side of one unit along x (w) and y (l)
proc unit_sizes {section} {
    set units [size $section units]
    if {![string is integer -strict $units] || $units < 1} {
        error "\[$section\] units = $units is not a positive integer"
    }
    if {![info exists ::max_mim_um]} {
        error "sizing.tcl gives no max_mim_um"
    }
    set sides {}
    foreach key {w_um l_um} {
        set side [size $section $key]
        # the generator clamps a side outside 2 um to max_mim_um without failing
        if {![string is double -strict $side] || !($side >= 2.0 && $side <= $::max_mim_um)} {
            error "\[$section\] $key = $side is outside the 2 to $::max_mim_um um the cap_cmim generator draws"
        }
        lappend sides $side
    }
    return [list $units {*}$sides]
}

proc unit_pitch {section} {
    lassign [unit_sizes $section] - w l
    return [list [expr {$w + 2 * $::mim_margin + $::unit_space}] [expr {$l + 2 * $::mim_margin + $::unit_space}]]
}

proc bank_columns {section rows} {
    set units [lindex [unit_sizes $section] 0]
    return [expr {($units + $rows - 1) / $rows}]
}

proc bank_width {section columns} {
    return [expr {$columns * [lindex [unit_pitch $section] 0] - $::unit_space}]
}

# fewest rows, all banks as tall, that keep the banks side by side within max_width
proc field_rows {sections gap max_width} {
    set most 1
    foreach section $sections {
        set most [expr {max($most, [lindex [unit_sizes $section] 0])}]
    }
    for {set rows 1} {$rows <= $most} {incr rows} {
        set width [expr {$gap * ([llength $sections] - 1)}]
        foreach section $sections {
            set width [expr {$width + [bank_width $section [bank_columns $section $rows]]}]
        }
        if {$width <= $max_width} {
            return $rows
        }
    }
    error "the banks of $sections do not fit side by side in $max_width um"
}

# one bank of a section's units, its TopMetal1 bus along the bottom edge at (x, y)
proc cap_bank {name section x y {columns 0}} {
    lassign [unit_sizes $section] units w l
    if {$columns < 1} {
        set columns [expr {int(ceil(sqrt($units)))}]
    }
    set columns [expr {min($columns, $units)}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set last [expr {$units - ($rows - 1) * $columns}]
    set unit_w [expr {$w + 2 * $::mim_margin}]
    set unit_l [expr {$l + 2 * $::mim_margin}]
    lassign [unit_pitch $section] pitch_x pitch_y
    set sheet_y [expr {$y + $::bus_width + $::bus_gap}]

    # units, each checked against its sizes so that the extracted area is the schematic's
    for {set index 0} {$index < $units} {incr index} {
        set ux [expr {$x + ($index % $columns) * $pitch_x}]
        set uy [expr {$sheet_y + ($index / $columns) * $pitch_y}]
        set tile [generate ${name}_$index cap_cmim $ux $uy [list w $w l $l doports 0]]
        lassign [extent [shapes_of $tile {mimcap mimcapcontact}]] mx1 my1 mx2 my2
        if {abs($mx2 - $mx1 - $w) > 0.001 || abs($my2 - $my1 - $l) > 0.001
                || abs($mx1 - $ux - $::mim_margin) > 0.001 || abs($my1 - $uy - $::mim_margin) > 0.001} {
            error "$name: the generator drew a [format %.3f [expr {$mx2 - $mx1}]] by\
                   [format %.3f [expr {$my2 - $my1}]] um MIM for $w by $l um"
        }
    }

    # bottom plates: one metal5 sheet, row by row
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {$row < $rows - 1 ? $columns : $last}]
        set y1 [expr {$sheet_y + $row * $pitch_y - ($row > 0 ? $::unit_space : 0)}]
        rect m5 $x $y1 [expr {$x + $count * $pitch_x - $::unit_space}] [expr {$sheet_y + $row * $pitch_y + $unit_l}]
    }

    # top plates: a strap up each column from the bus
    set x2 [expr {$x + $columns * $pitch_x - $::unit_space}]
    rect m6 $x $y $x2 [expr {$y + $::bus_width}]
    for {set column 0} {$column < $columns} {incr column} {
        set count [expr {$column < $last ? $rows : $rows - 1}]
        set xc [expr {$x + $column * $pitch_x + $unit_w / 2.0}]
        rect m6 [expr {$xc - $::strap_width / 2.0}] $y [expr {$xc + $::strap_width / 2.0}] \
            [expr {$sheet_y + ($count - 1) * $pitch_y + $unit_l / 2.0}]
    }

    set y2 [expr {$sheet_y + ($rows - 1) * $pitch_y + $unit_l}]
    return [dict create name $name section $section units $units columns $columns rows $rows \
                bounds [list $x $y $x2 $y2] \
                top [list $x $y $x2 [expr {$y + $::bus_width}]] \
                bottom [list $x $sheet_y $x2 [expr {$sheet_y + $::mim_margin}]] \
                height [expr {$y2 - $sheet_y}]]
}

# metal5 under TopMetal1 across a rectangle, joined by as many top vias as fit
proc topvia_field {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
    set margin 0.85
    set across [expr {int(floor(($x2 - $x1 - 2 * $margin) / $::topvia_pitch + 1e-6)) + 1}]
    set up [expr {int(floor(($y2 - $y1 - 2 * $margin) / $::topvia_pitch + 1e-6)) + 1}]
    if {$across < 1 || $up < 1} {
        error "no room for a top via in [g $x1] [g $y1] [g $x2] [g $y2]"
    }
    set left [expr {($x1 + $x2 - ($across - 1) * $::topvia_pitch) / 2.0}]
    set low [expr {($y1 + $y2 - ($up - 1) * $::topvia_pitch) / 2.0}]
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $up} {incr j} {
            topvia [expr {$left + $i * $::topvia_pitch}] [expr {$low + $j * $::topvia_pitch}]
        }
    }
}

# metal5 from a bank's bottom plates down to y = floor, at x1 to x2
proc bottom_drop {bank x1 x2 floor} {
    lassign [dict get $bank bottom] bx1 by1 bx2 by2
    if {$x1 < $bx1 || $x2 > $bx2} {
        error "[dict get $bank name]: [g $x1] to [g $x2] is not under its bottom row"
    }
    rect m5 $x1 $floor $x2 $by2
    return [list $x1 $floor $x2 $by2]
}

# top vias from a bank's bus to metal5, and metal5 down to y = floor, at x1 to x2
proc top_drop {bank x1 x2 floor} {
    lassign [dict get $bank top] tx1 ty1 tx2 ty2
    if {$x1 < $tx1 || $x2 > $tx2} {
        error "[dict get $bank name]: [g $x1] to [g $x2] is not under its bus"
    }
    topvia_field $x1 $ty1 $x2 $ty2
    rect m5 $x1 $floor $x2 $ty2
    return [list $x1 $floor $x2 $ty2]
}

proc mim_area {bank} {
    lassign [unit_sizes [dict get $bank section]] units w l
    return [expr {$units * $w * $l}]
}
