set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/shields.tcl
source sizing.tcl

begin_cell ldo_amp

# one unit of a matched row: the generator's device without a ring; returns its tile and columns
proc unit {name model w l fingers x y nets} {
    set tile [generate $name $model $x $y \
        [list w $w l $l nf $fingers guard 0 viasrc 0 viadrn 0 viagate 100 conn_gates 1 topc 1 botc 0 doports 0]]
    set contacts [expr {$model eq "sg13_hv_nmos" ? "hvndiffc" : "hvpdiffc"}]
    set cols [columns $tile $contacts]
    if {[llength $cols] != $fingers + 1} {
        error "$name: expected [expr {$fingers + 1}] contact columns, found [llength $cols]"
    }
    lassign $nets drain gate source
    set column_nets {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend column_nets [expr {$index % 2 ? $drain : $source}]
    }
    dict set tile cols $cols
    dict set tile column_nets $column_nets
    dict set tile gate $gate
    dict set tile gate_bar [extent [shapes_of $tile metal2]]
    dict set tile core [extent [shapes_of $tile {poly polycont hvndiff hvpdiff hvnmos hvpmos metal1 metal2}]]
    return $tile
}

# where a unit's drawn core starts and ends, from a probe drawn once at the origin
proc unit_span {model w l fingers} {
    set key [list $model $w $l $fingers]
    if {![info exists ::unit_spans($key)]} {
        set probe [unit probe $model $w $l $fingers 0.0 0.0 {- - -}]
        lassign [dict get $probe core] x1 - x2
        select cell probe
        delete
        set ::unit_spans($key) [list $x1 $x2]
    }
    return $::unit_spans($key)
}

# units left to right, their diffusions 0.5 um apart, so that their thick oxide merges into one
proc unit_row {model w l specs x y} {
    set tiles {}
    foreach spec $specs {
        lassign $spec name fingers nets
        lassign [unit_span $model $w $l $fingers] left right
        set tile [unit $name $model $w $l $fingers [expr {$x - $left}] $y $nets]
        set x [expr {$x + ($right - $left) + 0.5}]
        lappend tiles $tile
    }
    return $tiles
}

# a horizontal metal2 band with via1 on every column of its net
proc band {tiles net y1 y2 {extra_left 0} {extra_right 0}} {
    set first 1e9
    set last -1e9
    foreach tile $tiles {
        foreach col [dict get $tile cols] column_net [dict get $tile column_nets] {
            if {$column_net ne $net} {
                continue
            }
            lassign $col x1 - x2
            set xc [expr {($x1 + $x2) / 2.0}]
            rect via1 [expr {$xc - 0.1}] [expr {$y1 + 0.05}] [expr {$xc + 0.1}] [expr {$y2 - 0.05}]
            set first [expr {min($first, $xc)}]
            set last [expr {max($last, $xc)}]
        }
    }
    set left [expr {$first - 0.2 - $extra_left}]
    set right [expr {$last + 0.2 + $extra_right}]
    rect m2 $left $y1 $right $y2
    return [list $left $y1 $right $y2]
}

proc tile_named {tiles name} {
    foreach tile $tiles {
        if {[dict get $tile name] eq $name} {
            return $tile
        }
    }
    error "no unit $name"
}

# gate bars of several units joined into one
proc join_gates {tiles names} {
    set bars {}
    foreach name $names {
        lappend bars [dict get [tile_named $tiles $name] gate_bar]
    }
    lassign [extent $bars] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

proc row_core {tiles} {
    return [extent [lmap tile $tiles {dict get $tile core}]]
}

# the ring round a row and its pad on the left side, joined to `band` by metal2
proc row_ring {tiles kind band} {
    lassign [row_core $tiles] x1 y1 x2 y2
    set gate_top [lindex [dict get [lindex $tiles 0] gate_bar] 3]
    set ring [list [expr {$x1 - 0.8}] [expr {$y1 - 0.6}] [expr {$x2 + 0.8}] [expr {$gate_top + 0.5}]]
    box {*}[lmap value $ring {g $value}]
    if {$kind eq "n"} {
        sg13g2::hvsubconn_guard_draw
    } else {
        sg13g2::hvnwell_draw
    }
    lassign $ring rx1
    lassign $band - b1 - b2
    set yc [expr {($b1 + $b2) / 2.0}]
    rect m1 [expr {$rx1 - 0.15}] [expr {$yc - 0.2}] [expr {$rx1 + 0.15}] [expr {$yc + 0.2}]
    rect m2 [expr {$rx1 - 0.2}] $b1 [lindex $band 0] $b2
    cut via1 $rx1 $yc
    return $ring
}

# mirror below, four single-finger units in common centroid with dummies
set mirror_fingers [size mirror fingers]
if {$mirror_fingers != 2} {
    error "the mirror's common centroid takes 2 fingers a device, not $mirror_fingers"
}
set mirror [unit_row sg13_hv_nmos [finger mirror] [size mirror l_um] {
    {Dmirror_l 1 {VSS VSS VSS}}
    {M3a 1 {N1 N1 VSS}}
    {M4a 1 {A N1 VSS}}
    {M4b 1 {A N1 VSS}}
    {M3b 1 {N1 N1 VSS}}
    {Dmirror_r 1 {VSS VSS VSS}}
} 0.0 0.0]
lassign [row_core $mirror] mx1 - mx2 mirror_top

# pair above, centred on the mirror: FBA on the outer halves, VREF on the inner ones
set pair_fingers [size pair fingers]
if {$pair_fingers % 2} {
    error "the pair has $pair_fingers fingers, which do not split into two equal halves"
}
set half [expr {$pair_fingers / 2}]
set pair_specs [list {Dpair_l 2 {T T T}} [list M1a $half {N1 FBA T}] [list M2a $half {A VREF T}] \
                    [list M2b $half {A VREF T}] [list M1b $half {N1 FBA T}] {Dpair_r 2 {T T T}}]
set pair_y [expr {$mirror_top + 4.0}]
set trial [unit_row sg13_hv_pmos [finger pair] [size pair l_um] $pair_specs 0.0 $pair_y]
lassign [row_core $trial] px1 - px2
foreach tile $trial {
    select cell [dict get $tile name]
    delete
}
set pair_x [g [expr {(($mx1 + $mx2) - ($px1 + $px2)) / 2.0}]]
set pair [unit_row sg13_hv_pmos [finger pair] [size pair l_um] $pair_specs $pair_x $pair_y]

# bands: the pair's sources on top, then its two drain nets; the mirror's drains, then its sources
proc bands_below {tiles} {
    set tile [lindex $tiles 0]
    lassign [extent [dict get $tile cols]] - cy1 - cy2
    lassign [dict get $tile gate_bar] - gy1
    return [expr {min($cy2 - 0.045, $gy1 - 0.25)}]
}

# a dummy's gate is tied to its first column on metal1
proc tie_dummy {tile} {
    lassign [lindex [dict get $tile cols] 0] x1 - x2 y2
    set gate_m1 [extent [shapes_of $tile metal1]]
    set bar_bottom 1e9
    foreach rect [shapes_of $tile metal1] {
        lassign $rect - b1 - b2
        if {$b1 > $y2} {
            set bar_bottom [expr {min($bar_bottom, $b1)}]
        }
    }
    rect m1 [expr {($x1 + $x2) / 2.0 - 0.13}] [expr {$y2 - 0.1}] [expr {($x1 + $x2) / 2.0 + 0.13}] [expr {$bar_bottom + 0.1}]
}

foreach tile [concat $pair $mirror] {
    if {[string match D* [dict get $tile name]]} {
        tie_dummy $tile
    }
}

set top [bands_below $pair]
set t_band [band $pair T [expr {$top - 1.0}] $top 0 3.0]
set n1_pair [band $pair N1 [expr {$top - 2.3}] [expr {$top - 1.3}]]
set a_pair [band $pair A [expr {$top - 3.6}] [expr {$top - 2.6}] 0 3.0]

set top [bands_below $mirror]
set n1_mirror [band $mirror N1 [expr {$top - 0.8}] $top]
set a_mirror [band $mirror A [expr {$top - 1.9}] [expr {$top - 1.1}]]
set vss_band [band $mirror VSS [expr {$top - 3.0}] [expr {$top - 2.2}] 0 0]

# gates: VREF on the two inner halves, the mirror's four units, and the mirror's diode
set vref_bar [join_gates $pair {M2a M2b}]
set mirror_bar [join_gates $mirror {M3a M4a M4b M3b}]
lassign [dict get [tile_named $mirror M3a] gate_bar] x1 - x2
rect m2 $x1 [lindex $n1_mirror 3] $x2 [lindex $mirror_bar 1]

# rings: n-well tap on T round the pair, substrate tap on VSS round the mirror
set pair_ring [row_ring $pair p $t_band]
set mirror_ring [row_ring $mirror n $vss_band]
lassign $pair_ring prx1 pry1 prx2 pry2
lassign $mirror_ring mrx1 mry1 mrx2 mry2

# the mirror's drains join the pair's on metal3 just outside the mirror's ring
set x [expr {$mrx1 - 1.0}]
rect m2 $x [lindex $n1_mirror 1] [lindex $n1_mirror 0] [lindex $n1_mirror 3]
foreach band_box [list $n1_mirror $n1_pair] {
    via via2 $x [expr {([lindex $band_box 1] + [lindex $band_box 3]) / 2.0}]
}
vwire m3 $x [expr {([lindex $n1_mirror 1] + [lindex $n1_mirror 3]) / 2.0}] \
    [expr {([lindex $n1_pair 1] + [lindex $n1_pair 3]) / 2.0}]
set x [expr {$mrx2 + 1.0}]
rect m2 [lindex $a_mirror 2] [lindex $a_mirror 1] $x [lindex $a_mirror 3]
foreach band_box [list $a_mirror $a_pair] {
    via via2 $x [expr {([lindex $band_box 1] + [lindex $band_box 3]) / 2.0}]
}
vwire m3 $x [expr {([lindex $a_mirror 1] + [lindex $a_mirror 3]) / 2.0}] \
    [expr {([lindex $a_pair 1] + [lindex $a_pair 3]) / 2.0}]

# pins of the plain nets at the right-hand end
set right [expr {$prx2 + 3.0}]
foreach {net band_box} [list T $t_band A $a_pair] {
    lassign $band_box - b1 - b2
    set yc [expr {($b1 + $b2) / 2.0}]
    rect m2 [lindex $band_box 2] $b1 $right $b2
    via via2 [expr {$right - 0.3}] $yc
    pin $net m3 [expr {$right - 0.6}] [expr {$yc - 0.3}] $right [expr {$yc + 0.3}]
}
lassign $vss_band - b1 - b2
set yc [expr {($b1 + $b2) / 2.0}]
rect m2 [lindex $vss_band 2] $b1 $right $b2
via via2 [expr {$right - 0.3}] $yc
pin VSS m3 [expr {$right - 0.6}] [expr {$yc - 0.3}] $right [expr {$yc + 0.3}]

# FBA over the pair and down its left side, VREF down through the middle, both to the bottom edge
set gate_y [expr {([lindex $vref_bar 1] + [lindex $vref_bar 3]) / 2.0}]
set bottom [expr {$mry1 - 2.5}]
set over [expr {$pry2 + 1.6}]
lassign [dict get [tile_named $pair M1a] gate_bar] a1 - a2
lassign [dict get [tile_named $pair M1b] gate_bar] b1 - b2
set fba_left [g [expr {($a1 + $a2) / 2.0}]]
set fba_right [g [expr {($b1 + $b2) / 2.0}]]
set vref_x [g [expr {([lindex $vref_bar 0] + [lindex $vref_bar 2]) / 2.0}]]
set drops [list [list $fba_left $gate_y] [list $fba_right $gate_y] [list $vref_x $gate_y]]
shielded_path [list [list $fba_right $gate_y] [list $fba_right $over] [list $fba_left $over] [list $fba_left $bottom]]
shielded_path [list [list $vref_x $gate_y] [list $vref_x $bottom]]
foreach drop $drops {
    shield_drop {*}$drop
}

# the plane on VSS through the mirror's sources
foreach x [list [expr {$vref_x - 0.6}] [expr {$vref_x + 0.6}]] {
    cut via2 $x $yc
}
pin FBA m4 [expr {$fba_left - 0.15}] $bottom [expr {$fba_left + 0.15}] [expr {$bottom + 0.6}]
pin VREF m4 [expr {$vref_x - 0.15}] $bottom [expr {$vref_x + 0.15}] [expr {$bottom + 0.6}]

write_cell ldo_amp
quit -noprompt
