proc size {section key} {
    if {![dict exists $::sizing $section $key]} {
        error "sizing.toml has no $section.$key"
    }
    return [dict get $::sizing $section $key]
}

proc finger {device} {
    if {![info exists ::max_finger_um]} {
        error "sizing.tcl gives no max_finger_um"
    }
    set width [size $device w_finger_um]
    if {![string is double -strict $width] || !($width > 0)} {
        error "\[$device\] w_finger_um = $width is not a positive number"
    }
    if {$width > $::max_finger_um} {
        error "\[$device\] w_finger_um = $width is wider than the $::max_finger_um um finger limit"
    }
    return $width
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

proc place {cell x y} {
    select cell $cell
    set bounds [box values]
    move [expr {$x - [lindex $bounds 0]}] [expr {$y - [lindex $bounds 1]}]
    select cell $cell
    set bounds [box values]
    select clear
    return $bounds
}

proc guard_ring {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_guard_draw
}

proc write_cell {name} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts [drc listall why]
        error "$name has $errors Magic DRC errors"
    }
    save $name
    gds write $name.gds
}
