set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/rows.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_core

# the latch with its starved supplies and hold switch, and the limit's weakly held LN with its
# three devices, each keep to one row, so that those nets stay short;
# each gate of the aid's logic sits beside its pull-up
set rows {
    {Mline_fixed Mline_track M11 Mstack_sink Mbleed Mcap_sink Mlimit_bias Mlimit_sink Mexcess Mlimiter}
    {Mstack_pd Mstack_fn M9 M7 Mdump_copy Mdump_casc Mdump_ref Mdump_excess Mdump_gain Mdump_sink Mdump_out_diode Mdump}
    {Mstarve_q Mlatch_qp Mlatch_qn Mreset Mhold Mset Mlatch_qbn Mlatch_qbp Mstarve_qb Marm Mlimit_up Mlimit_aid Mlimit_on Mlimit_hold Mrail Mrestart Mrestart_on Rs}
    {Mbias M5 M10 Mfeed_fixed Mfeed_track Mfeed_stack Mweak Mready Msettle Mrail_up Mdump_lift Mdump_hold}
    {Mtrack Mtrack_tail Mtrack_float Mtrack_stack Mtrack_line Mstack_pu Mstack_fp M8 M6 Mcap Mcap_diode}
    {Mlimit_ref Mlimit_sense Mdump_follow Mdump_diode Mdump_mirror Mdump_fold Mdump_fold_out Mready_p1 Mready_n1 Msettled_p Msettled_n Mnand_p1 Mnand_p2 Mnand_n1 Mnand_n2 Maid_p Maid_n}
}
set switching {AID AIDB DL DLB HC LS LSB Q QB RC RDB}
set sensitive {A T X G XS L LN}
set external [external_nets $rows]
puts "core ports $external"
set bounds [route_rows $rows $external]
puts "core bounds $bounds"

# names for the benches' probes of nets that stay inside the core, on a gate terminal of each
foreach {net device} {QB Mhold DOUT Mdump} {
    if {[net_of $device G] ne $net} {
        error "$device's gate is on [net_of $device G], not $net"
    }
    lassign [dict get $::tiles $device terminals G] x1 y1 x2 y2
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $net FreeSans 0.2 0 0 0 c m2
}
write_cell ldo_core
quit -noprompt
