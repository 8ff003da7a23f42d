set tile_gap 2.0
set row_gap 1.5

# terminal names of a device, in the order of its nets in the device table
proc terminal_names {model} {
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos { return {D G S B} }
        rhigh - rppd { return {A B} }
        default { error "no terminals known for model $model" }
    }
}

proc net_of {device terminal} {
    set entry [dict get $::devices $device]
    set index [lsearch -exact [terminal_names [dict get $entry model]] $terminal]
    return [lindex [dict get $entry nets] $index]
}

# draw one device of the table with its sizes, FIXED_BBOX corner at (x, y)
proc draw_device {device x y} {
    if {![dict exists $::devices $device]} {
        error "device $device is not in the device table"
    }
    set entry [dict get $::devices $device]
    set model [dict get $entry model]
    set section [dict get $entry section]
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            return [mos $device $model [finger $section] [size $section l_um] [size $section fingers] $x $y]
        }
        rhigh - rppd {
            return [resistor $device $model [size $section w_um] [size $section l_um] $x $y]
        }
        default { error "$device: $model is not drawn by the row router" }
    }
}

# where each terminal may take its via to the stub: a range of x along its band
proc stub_ranges {tile} {
    lassign [dict get $tile bbox] bx1 - bx2
    set low [expr {$bx1 + 0.35}]
    set high [expr {$bx2 - 0.35}]
    set ranges [dict create]
    dict for {terminal band} [dict get $tile terminals] {
        lassign $band x1 - x2
        set centre [expr {($x1 + $x2) / 2.0}]
        set kind [dict get $tile kind]
        if {[string match sg13_* $kind] && [dict get $tile single]} {
            # one finger: the source pad may only stretch left and the drain pad right
            switch -- $terminal {
                S { dict set ranges S [list $low $centre] }
                D { dict set ranges D [list $centre $high] }
                default { dict set ranges $terminal [list $low $high] }
            }
        } else {
            dict set ranges $terminal [list $low $high]
        }
    }
    return $ranges
}

# stub columns: earliest deadline first, at least one pitch apart
proc stub_columns {tile} {
    set ranges [stub_ranges $tile]
    set order [lsort -real -index 1 [lmap {terminal range} $ranges {list $terminal {*}$range}]]
    set order [lsort -real -index 2 $order]
    set columns [dict create]
    set previous -1e9
    foreach entry $order {
        lassign $entry terminal low high
        set x [g [expr {max($low, $previous + $::pitch)}]]
        if {$x > $high} {
            error "[dict get $tile name]: no room for the stub of $terminal between [g $low] and [g $high] um"
        }
        dict set columns $terminal $x
        set previous $x
    }
    return $columns
}

# rows of devices with a routing channel above each and a bus of trunks on the left
# rows: list of lists of device names; ports: nets that leave the cell; terminals on the nets in
# `skip` are left to the caller, listed in ::skipped with their metal2 bands
# switching nets first, then VSS, the rest, VDD and the high-impedance nets last, so that no
# switching net runs beside a sensitive one
set switching {}
set sensitive {}

proc net_order {nets} {
    set groups [list {} {} {} {} {}]
    foreach net [lsort $nets] {
        if {[lsearch -exact $::switching $net] >= 0} {
            set group 0
        } elseif {$net eq "VSS"} {
            set group 1
        } elseif {$net eq "VDD"} {
            set group 3
        } elseif {[lsearch -exact $::sensitive $net] >= 0} {
            set group 4
        } else {
            set group 2
        }
        lset groups $group [concat [lindex $groups $group] [list $net]]
    }
    return [concat {*}$groups]
}

proc route_rows {rows ports {skip {}}} {
    set ::skipped {}
    set used [dict create]
    foreach row $rows {
        foreach device $row {
            if {[dict exists $used $device]} {
                error "device $device is placed twice"
            }
            dict set used $device 1
        }
    }

    # nets and the rows that use them, to size the bus first
    set row_nets {}
    set net_rows [dict create]
    set index 0
    foreach row $rows {
        set nets {}
        foreach device $row {
            set model [dict get $::devices $device model]
            foreach terminal [terminal_names $model] {
                set net [net_of $device $terminal]
                if {[lsearch -exact $skip $net] >= 0} {
                    continue
                }
                if {[lsearch -exact $nets $net] < 0} {
                    lappend nets $net
                }
                dict lappend net_rows $net $index
            }
        }
        lappend row_nets [net_order $nets]
        incr index
    }
    set trunks {}
    dict for {net indices} $net_rows {
        if {[llength [lsort -unique $indices]] > 1 || [lsearch -exact $ports $net] >= 0} {
            lappend trunks $net
        }
    }
    foreach net $ports {
        if {![dict exists $net_rows $net]} {
            error "port $net has no device in this cell"
        }
    }
    set trunks [net_order $trunks]
    # a switching or a sensitive trunk leaves the next track free
    set bus_pitch 0.8
    set trunk_x [dict create]
    set position 0
    foreach net $trunks {
        dict set trunk_x $net [g [expr {0.5 + $position * $bus_pitch}]]
        incr position [expr {[lsearch -exact [concat $::switching $::sensitive] $net] >= 0 ? 2 : 1}]
    }
    set bus_right [expr {$position * $bus_pitch + 1.0}]

    # rows from the bottom, each with its channel above
    set base 1.0
    set spans [dict create]
    set taps [dict create]
    set index 0
    set right 0
    foreach row $rows {
        set x [expr {$bus_right + $::tile_gap}]
        set top $base
        set stubs {}
        foreach device $row {
            set tile [draw_device $device [expr {$x + 2.5}] [expr {$base + 2.5}]]
            lassign [dict get $tile bbox] bx1 by1 bx2 by2
            if {$bx1 < $x - 0.001 || $by1 < $base - 0.001} {
                error "$device reaches [g [expr {$x - $bx1}]] um past its place"
            }
            dict set tile single [expr {[dict exists $::devices $device] && \
                [string match sg13_* [dict get $::devices $device model]] && \
                [size [dict get $::devices $device section] fingers] == 1}]
            foreach terminal [dict keys [dict get $tile terminals]] {
                set net [net_of $device $terminal]
                if {[lsearch -exact $skip $net] >= 0} {
                    lappend ::skipped [list $device $terminal $net [dict get $tile terminals $terminal]]
                    dict unset tile terminals $terminal
                }
            }
            set columns [stub_columns $tile]
            dict for {terminal column} $columns {
                lassign [dict get $tile terminals $terminal] t1 u1 t2 u2
                rect m2 [expr {min($t1, $column - 0.2)}] $u1 [expr {max($t2, $column + 0.2)}] $u2
                set yc [expr {($u1 + $u2) / 2.0}]
                cut via2 $column $yc
                lappend stubs [list [net_of $device $terminal] $column $yc]
            }
            dict set ::tiles $device $tile
            set x [expr {$bx2 + $::tile_gap}]
            set top [expr {max($top, $by2)}]
            set right [expr {max($right, $bx2)}]
        }

        # channel: one metal2 track per net of the row
        set nets [lindex $row_nets $index]
        set track_y [dict create]
        set y [expr {$top + 0.6 + $::track / 2.0}]
        foreach net $nets {
            dict set track_y $net [g $y]
            set y [expr {$y + $::pitch}]
        }
        foreach net $nets {
            set xs {}
            set yt [dict get $track_y $net]
            foreach stub $stubs {
                lassign $stub stub_net column yc
                if {$stub_net ne $net} {
                    continue
                }
                vwire m3 $column $yc $yt
                cut via2 $column $yt
                lappend xs $column
            }
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
                cut via2 [dict get $trunk_x $net] $yt
                dict lappend spans $net $yt
            } elseif {[llength $xs] < 2} {
                error "net $net has one terminal in this cell and is not a port"
            }
            hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yt
        }
        set base [expr {$y + $::row_gap}]
        incr index
    }

    # trunks, and a pin at the top of each port
    set height [g [expr {$base + 1.0}]]
    foreach net $trunks {
        set ys [dict get $spans $net]
        set xt [dict get $trunk_x $net]
        if {[lsearch -exact $ports $net] >= 0} {
            vwire m3 $xt [tcl::mathfunc::min {*}$ys] $height
            pin $net m3 [expr {$xt - 0.15}] [expr {$height - 0.6}] [expr {$xt + 0.15}] [expr {$height + 0.15}]
            dict set ::pins $net [list $xt $height]
        } else {
            vwire m3 $xt [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
    }
    return [list 0 0 [g [expr {$right + 1.0}]] $height]
}

# nets of the placed devices that the rest of the regulator or its ports also use
proc external_nets {rows} {
    set inside [concat {*}$rows]
    set here {}
    set elsewhere $::ports
    dict for {device entry} $::devices {
        set nets [dict get $entry nets]
        if {[lsearch -exact $inside $device] >= 0} {
            lappend here {*}$nets
        } else {
            lappend elsewhere {*}$nets
        }
    }
    set result {}
    foreach net [lsort -unique $here] {
        if {[lsearch -exact $elsewhere $net] >= 0} {
            lappend result $net
        }
    }
    return $result
}
