set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source sizing.tcl

load ldo_pass -silent
box 0 0 0 0

# pass device
set w [finger pass]
set l [size pass l_um]
set nf [size pass fingers]
magic::gencell sg13g2::sg13_hv_nmos pass w $w l $l nf $nf \
    viasrc 0 viadrn 0 viagate 100 topc 1 botc 1 doports 0
set pb [place pass 0 0]
set height [lindex $pb 3]
set pitch [expr {([lindex $pb 2] - 0.30) / $nf}]
set right [expr {$nf * $pitch + 0.30}]

# gate rails and source and drain straps
set gate_lo {0.005 0.295}
set gate_hi [list [expr {$height - 0.295}] [expr {$height - 0.005}]]
set mid [expr {$height / 2.0}]
set src [list 0.60 [expr {$mid - 0.25}]]
set drn [list [expr {$mid + 0.25}] [expr {$height - 0.64}]]

rect m2 -5.0 {*}[lindex $gate_lo 0] [expr {$right - 0.35}] [lindex $gate_lo 1]
rect m2 -5.0 [lindex $gate_hi 0] [expr {$right - 0.35}] [lindex $gate_hi 1]
rect m2 -5.0 [lindex $gate_lo 0] -4.5 [lindex $gate_hi 1]
rect m2 -1.5 [lindex $src 0] [expr {$right + 0.3}] [lindex $src 1]
rect m2 0.0 [lindex $drn 0] [expr {$right + 3.0}] [lindex $drn 1]

for {set column 0} {$column <= $nf} {incr column} {
    set x [expr {$column * $pitch}]
    if {$column % 2 == 0} {
        rect via1 [expr {$x + 0.05}] [expr {[lindex $src 0] + 0.10}] [expr {$x + 0.25}] [expr {[lindex $src 1] - 0.10}]
    } else {
        rect via1 [expr {$x + 0.05}] [expr {[lindex $drn 0] + 0.10}] [expr {$x + 0.25}] [expr {[lindex $drn 1] - 0.10}]
    }
}

# replica
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos replica w [finger replica] l [size replica l_um] \
    nf [size replica fingers] viasrc 0 viadrn 0 viagate 100 topc 0 botc 1 doports 0
set rb [place replica 0 0]
set rwidth [expr {[lindex $rb 2] - [lindex $rb 0]}]

# its right contact stays under the source strap, whatever the replica's length
set rright -1.07
set rleft [expr {$rright - $rwidth}]
if {$rleft + 0.28 < -2.9} {
    error "the replica is [format %.3f $rwidth] um long from contact to contact, too long for its place beside the pass device"
}
set rb [place replica $rleft 0]

# replica source and drain
rect via1 [expr {$rright - 0.25}] 0.70 [expr {$rright - 0.05}] 1.20
rect m1 -3.6 0.60 [expr {$rleft + 0.28}] 1.20

# sense resistor
box 0 0 0 0
magic::gencell sg13g2::rsil sense w [size sense w_um] l [size sense l_um] \
    guard 0 bar 0 doports 0
select cell sense
rotate 90
set outline [box values]
select clear

# end the resistor's metal flush with the drain strap; the generator stops that
# metal 0.005 um inside the outline
set span [expr {[lindex $outline 2] - [lindex $outline 0]}]
set sx [expr {$right + 3.0 + 0.005 - $span}]
set sy [expr {$height + 2.0}]
set sb [place sense $sx $sy]
set sx [lindex $sb 0]
set sy [lindex $sb 1]
set send [lindex $sb 2]
set stop [lindex $sb 3]

rect m2 [expr {$send - 0.69}] [lindex $drn 0] [expr {$send - 0.005}] [expr {$sy + 2.0}]
rect m2 [expr {$sx - 2.0}] [expr {$sy + 8.0}] [expr {$sx + 0.295}] [expr {$sy + 12.0}]

# substrate ring
guard_ring -7.0 -2.0 [expr {$send + 2.0}] [expr {$stop + 2.0}]

# ports
pin VDD m2 [expr {$sx - 2.0}] [expr {$sy + 8.0}] [expr {$sx - 0.5}] [expr {$sy + 12.0}]
pin SNS m2 [expr {$send - 0.69}] [lindex $drn 0] [expr {$send - 0.005}] [expr {$sy - 0.5}]
pin G m2 -5.0 2.0 -4.5 [expr {$height - 2.0}]
pin VOUT m2 [expr {$right - 2.0}] [lindex $src 0] [expr {$right + 0.3}] [lindex $src 1]
pin REP m1 -3.6 0.60 -2.9 1.20
pin VSS m1 -7.08 2.0 -6.92 [expr {$height - 2.0}]

write_cell ldo_pass
quit -noprompt
