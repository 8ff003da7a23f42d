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

set grid 0.005

proc g {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

# a new cell, never the copy that an earlier run left on disk
proc begin_cell {name} {
    file delete -force $name.mag $name.gds $name.pins.tcl [file join devices $name]
    load $name -silent
    box 0 0 0 0
    set ::cell_name $name
}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
    dict lappend ::pin_shapes $name [list $layer [g $x1] [g $y1] [g $x2] [g $y2]]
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
    writeall force
    gds write $name.gds

    # pins for the level above, in the cell's own coordinates
    set stream [open $name.pins.tcl w]
    puts $stream "# pins of $name, written by its layout script"
    if {[info exists ::pin_shapes]} {
        dict for {net shapes} $::pin_shapes {
            puts $stream [list dict set pins $name $net $shapes]
        }
    }
    select top cell
    puts $stream [list dict set bounds $name [box values]]
    close $stream
}
