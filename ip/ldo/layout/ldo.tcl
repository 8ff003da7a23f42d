set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/shields.tcl
source sizing.tcl
source devices.tcl

addpath ../ldo_pass
foreach file [concat [glob *.pins.tcl] ../ldo_pass/ldo_pass.pins.tcl] {
    source $file
}

begin_cell ldo

# parts, each by the lower left corner of its bounds; h mirrors left to right
set plan {
    ldo_amp        10.0  14.0 {}
    ldo_aid       185.0  14.0 {}
    ldo_divider   224.0  14.0 h
    ldo_caps_sense 258.0 14.0 {}
    ldo_core       10.0  46.0 {}
    ldo_trip      231.0  78.0 {}
    ldo_pass       45.0 241.0 {}
    ldo_caps       10.0 295.0 {}
}
set ring {3.0 3.0 450.0 282.0}
set channel_bottom 202.0

foreach {part x y orientation} $plan {
    box $x $y $x $y
    getcell $part {*}$orientation
    dict set placed $part [list $x $y $orientation]
}

# a part's pin in the top cell's coordinates: {layer x1 y1 x2 y2}
proc part_pin {part net} {
    if {![dict exists $::pins $part $net]} {
        error "$part has no pin $net"
    }
    lassign [dict get $::placed $part] x y orientation
    lassign [dict get $::bounds $part] bx1 by1 bx2
    lassign [lindex [dict get $::pins $part $net] 0] layer x1 y1 x2 y2
    if {$orientation eq "h"} {
        return [list $layer [expr {$x + $bx2 - $x2}] [expr {$y + $y1 - $by1}] \
                    [expr {$x + $bx2 - $x1}] [expr {$y + $y2 - $by1}]]
    }
    return [list $layer [expr {$x + $x1 - $bx1}] [expr {$y + $y1 - $by1}] \
                [expr {$x + $x2 - $bx1}] [expr {$y + $y2 - $by1}]]
}

proc pin_centre {part net} {
    lassign [part_pin $part $net] - x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# guard ring round the pass device, the amplifier and the rest of the active parts
guard_ring {*}$ring
lassign $ring ring_x1 ring_y1 ring_x2 ring_y2

# shielded wires below the bottom row
set corridor 8.0
lassign [pin_centre ldo_divider FB] fb_x fb_y
lassign [pin_centre ldo_divider SENSE] sense_x sense_y
set drops [list [list $fb_x $fb_y] [list $sense_x $sense_y]]
lassign [pin_centre ldo_amp VREF] amp_vref_x amp_vref_y
lassign [pin_centre ldo_aid VREF] aid_vref_x aid_vref_y
lassign [pin_centre ldo_aid FB] aid_fb_x aid_fb_y
lassign [pin_centre ldo_caps_sense SENSE] cap_sense_x cap_sense_y
shielded_path [list [list $amp_vref_x $amp_vref_y] [list $amp_vref_x $corridor] \
                   [list $aid_vref_x $corridor] [list $aid_vref_x $aid_vref_y]]
shielded_path [list [list $aid_fb_x $aid_fb_y] [list $aid_fb_x $corridor] \
                   [list $fb_x $corridor] [list $fb_x $fb_y]]
shielded_path [list [list $sense_x $sense_y] [list $sense_x $corridor] \
                   [list $cap_sense_x $corridor] [list $cap_sense_x $cap_sense_y]]
foreach drop $drops {
    shield_drop {*}$drop
}
via via4 $cap_sense_x $cap_sense_y

# the plane and shields tie down to the ring's bottom side
set ring_mid [expr {$ring_y1 + 0.15}]
foreach x [list [expr {$amp_vref_x + 20.0}] [expr {$aid_vref_x - 20.0}] \
               [expr {($aid_fb_x + $fb_x) / 2.0}] [expr {($sense_x + $cap_sense_x) / 2.0}]] {
    rect m1 [expr {$x - 0.2}] [expr {$ring_mid - 0.2}] [expr {$x + 0.2}] [expr {$ring_mid + 0.2}]
    via via1 $x $ring_mid
    via via2 $x $ring_mid
    vwire m3 $x $ring_mid [expr {$corridor - 1.0}] 0.6
}

# port labels of the shielded nets
pin VREF m4 [expr {($amp_vref_x + $aid_vref_x) / 2.0 - 0.15}] [expr {$corridor - 0.15}] \
    [expr {($amp_vref_x + $aid_vref_x) / 2.0 + 0.15}] [expr {$corridor + 0.15}]
pin FB m4 [expr {($aid_fb_x + $fb_x) / 2.0 - 0.15}] [expr {$corridor - 0.15}] \
    [expr {($aid_fb_x + $fb_x) / 2.0 + 0.15}] [expr {$corridor + 0.15}]
pin SENSE m4 [expr {($sense_x + $cap_sense_x) / 2.0 - 0.15}] [expr {$corridor - 0.15}] \
    [expr {($sense_x + $cap_sense_x) / 2.0 + 0.15}] [expr {$corridor + 0.15}]
lassign [part_pin ldo_amp FBA] - x1 y1 x2 y2
pin FBA m4 $x1 $y1 $x2 $y2

# channel above the core: a metal5 trunk per net, metal4 risers from the parts' pins
# taps: net part {riser x, or "" for the pin's centre} riser width
set taps {
    A ldo_core {} 0.3    A ldo_amp 182.3 0.3    A ldo_divider {} 0.3
    T ldo_core {} 0.3    T ldo_amp 183.9 0.3
    AID ldo_core {} 0.3  AID ldo_aid m5:197.0 0.3
    AIDB ldo_core {} 0.3 AIDB ldo_aid m5:203.0:1.2 0.3
    FBH ldo_aid {} 0.3   FBH ldo_divider {} 0.3   FBH ldo_caps {} 0.6
    FBL ldo_aid {} 0.3   FBL ldo_caps_sense {} 0.6
    CP ldo_divider {} 0.3  CP ldo_caps_sense {} 0.6
    CZ ldo_divider {} 0.3  CZ ldo_caps {} 0.6
    DL ldo_core {} 0.3   DL ldo_caps {} 0.6
    RC ldo_core {} 0.3   RC ldo_caps {} 0.6
    X ldo_core {} 0.3    X ldo_caps {} 0.6
    G ldo_core {} 0.3    G ldo_pass {} 0.3
    SNS ldo_core {} 0.3  SNS ldo_pass {} 0.3
    REP ldo_core {} 0.3  REP ldo_pass {} 0.3
    RB ldo_core {} 0.3   RB ldo_trip {} 0.3
    IBIAS ldo_core {} 0.3
    VDD ldo_core {} 0.3  VDD ldo_trip {} 0.3  VDD ldo_pass {} 1.2
    VOUT ldo_core {} 0.3 VOUT ldo_pass {} 2.0 VOUT ldo_caps {} 10.0
    VSS ldo_core {} 0.3  VSS ldo_amp 183.1 0.3  VSS ldo_aid {} 0.3  VSS ldo_divider {} 0.3
    VSS ldo_caps {} 10.0
}
# the start-up aid's switching nets keep away from the amplifier's and the capacitors' nets, and the
# amplifier's high-impedance nets from each other; a dash is a spare track
set signal_nets {AID - AIDB DL RC - - IBIAS RB REP SNS - G - - A - T - X - FBH FBL CP CZ}
set power_nets {VDD VOUT VSS}
set signal_pitch 1.0
set power_width 3.0

set y [expr {$channel_bottom + 0.5}]
foreach net $signal_nets {
    if {$net ne "-"} {
        dict set trunk_y $net $y
        dict set trunk_width $net 0.4
    }
    set y [expr {$y + $signal_pitch}]
}
set y [expr {$y + $power_width / 2.0}]
foreach net $power_nets {
    dict set trunk_y $net $y
    dict set trunk_width $net $power_width
    set y [expr {$y + $power_width + 1.0}]
}
set channel_top [expr {$y - $power_width / 2.0}]
if {$channel_top > [lindex [dict get $placed ldo_pass] 1] - 1.0} {
    error "the channel reaches [g $channel_top] um, into the pass device's place"
}

# a via stack at a pin, from its metal up to metal4
proc pin_stack {layer x y width} {
    set half [expr {max($width, 0.4) / 2.0}]
    set level [string index $layer 1]
    for {} {$level < 4} {incr level} {
        set lower m$level
        set upper m[expr {$level + 1}]
        rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$half > 0.2} {
            rect via$level [expr {$x - $half + 0.1}] [expr {$y - $half + 0.1}] [expr {$x + $half - 0.1}] [expr {$y + $half - 0.1}]
        } else {
            cut via$level $x $y
        }
    }
}

# risers, each checked against the others of other nets
set risers {}
foreach {net part riser_x width} $taps {
    lassign [part_pin $part $net] layer x1 y1 x2 y2
    # centres on a 0.01 um grid, so that a 0.2 um cut keeps its size
    set yc [expr {round(($y1 + $y2) * 50.0) / 100.0}]
    set xc [expr {round(($x1 + $x2) * 50.0) / 100.0}]
    if {$riser_x eq ""} {
        set riser_x $xc
    } elseif {[string match m5:* $riser_x]} {
        # over the part's other risers on metal5
        lassign [split [string range $riser_x 3 end] :] riser_x lift
        pin_stack $layer $xc $yc 0.3
        if {$lift ne ""} {
            vwire m4 $xc $yc [expr {$yc + $lift}]
            set yc [expr {$yc + $lift}]
        }
        via via4 $xc $yc
        hwire m5 $xc $riser_x $yc 0.4
        via via4 $riser_x $yc
        set layer m4
    } else {
        # jog out of the part's edge on the pin's metal
        hwire $layer $xc $riser_x $yc [expr {min(0.3, $y2 - $y1)}]
    }
    set ty [dict get $trunk_y $net]
    if {$layer eq "m5"} {
        # down from the capacitor pin's own metal5
        set half [expr {$width / 2.0}]
        rect m4 [expr {$riser_x - $half}] $y1 [expr {$riser_x + $half}] $y2
        rect via4 [expr {$riser_x - $half + 0.1}] [expr {$y1 + 0.1}] [expr {$riser_x + $half - 0.1}] [expr {$y2 - 0.1}]
        set yc [expr {$ty < $y1 ? $y2 : $y1}]
    } else {
        pin_stack $layer $riser_x $yc $width
    }
    vwire m4 $riser_x $yc $ty $width
    set tw [dict get $trunk_width $net]
    rect m4 [expr {$riser_x - $width / 2.0}] [expr {$ty - $tw / 2.0}] [expr {$riser_x + $width / 2.0}] [expr {$ty + $tw / 2.0}]
    rect m5 [expr {$riser_x - $width / 2.0}] [expr {$ty - $tw / 2.0}] [expr {$riser_x + $width / 2.0}] [expr {$ty + $tw / 2.0}]
    if {$width >= 0.6 && $tw >= 0.6} {
        rect via4 [expr {$riser_x - $width / 2.0 + 0.1}] [expr {$ty - $tw / 2.0 + 0.1}] \
            [expr {$riser_x + $width / 2.0 - 0.1}] [expr {$ty + $tw / 2.0 - 0.1}]
    } else {
        rect m4 [expr {$riser_x - 0.2}] [expr {$ty - 0.2}] [expr {$riser_x + 0.2}] [expr {$ty + 0.2}]
        rect m5 [expr {$riser_x - 0.2}] [expr {$ty - 0.2}] [expr {$riser_x + 0.2}] [expr {$ty + 0.2}]
        cut via4 $riser_x $ty
    }
    lappend risers [list $net $riser_x [expr {min($yc, $ty)}] [expr {max($yc, $ty)}] $width]
    dict lappend trunk_xs $net [expr {$riser_x - $width / 2.0}] [expr {$riser_x + $width / 2.0}]
}
foreach first $risers {
    lassign $first net_a xa ya1 ya2 wa
    foreach second $risers {
        lassign $second net_b xb yb1 yb2 wb
        if {$net_a eq $net_b} {
            continue
        }
        set reach [expr {($wa + $wb) / 2.0 + 0.4}]
        if {abs($xa - $xb) < $reach && $ya1 < $yb2 + 0.4 && $yb1 < $ya2 + 0.4} {
            error "risers of $net_a at [g $xa] and $net_b at [g $xb] overlap"
        }
    }
}

# ports on the power trunks and on IBIAS, each trunk long enough to hold its label
foreach net {VDD VOUT IBIAS} {
    set x [tcl::mathfunc::min {*}[dict get $trunk_xs $net]]
    dict lappend trunk_xs $net [expr {$x + 1.0}]
    dict set port_x $net $x
}

# trunks
dict for {net xs} $trunk_xs {
    set y [dict get $trunk_y $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    rect m5 [tcl::mathfunc::min {*}$xs] [expr {$y - $half}] [tcl::mathfunc::max {*}$xs] [expr {$y + $half}]
}

# the ring and the pass device's own ring join the VSS trunk on the ring's left side
set vss_y [dict get $trunk_y VSS]
set ring_left [expr {$ring_x1 + 0.15}]
rect m5 $ring_left [expr {$vss_y - $power_width / 2.0}] [lindex [dict get $trunk_xs VSS] 0] [expr {$vss_y + $power_width / 2.0}]
pin_stack m1 $ring_left $vss_y 0.4
via via4 $ring_left $vss_y
lassign [part_pin ldo_pass VSS] - x1 y1 x2 y2
rect m1 $ring_x1 $y1 $x2 [expr {$y1 + 1.0}]

foreach net {VDD VOUT IBIAS VSS} {
    set y [dict get $trunk_y $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    set x [expr {$net eq "VSS" ? $ring_left + 2.0 : [dict get $port_x $net]}]
    pin $net m5 $x [expr {$y - $half}] [expr {$x + 0.6}] [expr {$y + $half}]
}

# labels of the nets that the benches probe, on the core's pins
foreach net {X G AID} {
    lassign [part_pin ldo_core $net] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.3 0 0 0 c $layer
}

write_cell ldo 0
quit -noprompt
