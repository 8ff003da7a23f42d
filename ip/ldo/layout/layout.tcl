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

# Magic's check of a whole hierarchy reports a part's via1 on a generated device's metal1 as bare
# where the part's own check and the kit's KLayout deck pass it, so the top cell is written unchecked
# and left to the sign-off drc
# generated devices are renamed on disk with the part's name, so that two parts drawn at different
# times never give Magic two copies of one cell with different timestamps; Magic's own rename
# writes such cells empty
proc suffix_devices {name} {
    if {![array exists ::geometry]} {
        return
    }
    set folder [file join devices $name]
    set stream [open $name.mag]
    set text [read $stream]
    close $stream
    foreach def [array names ::geometry] {
        file rename -force [file join $folder $def.mag] [file join $folder ${def}__$name.mag]
        regsub -all -line "^use $def " $text "use ${def}__$name " text
    }
    set stream [open $name.mag w]
    puts -nonewline $stream $text
    close $stream
}

proc write_cell {name {check 1}} {
    select top cell
    if {$check} {
        drc check
        drc catchup
        # the count alone can read 0 before the first check has loaded its rules
        set errors 0
        foreach {rule areas} [drc listall why] {
            incr errors [llength $areas]
        }
        if {$errors > 0} {
            puts [drc listall why]
            error "$name has $errors Magic DRC errors"
        }
    }
    # a part writes its generated devices too; the top cell writes only itself, never the parts
    if {$check} {
        writeall force
    } else {
        save $name
    }
    gds write $name.gds
    suffix_devices $name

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
