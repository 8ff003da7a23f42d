set here [file dirname [file normalize [info script]]]
source $here/layout.tcl
source $here/tiles.tcl
source $here/rows.tcl
source sizing.tcl
source devices.tcl

begin_cell ldo_core

set rows {
    {Mline_fixed Mline_track M11 Mstack_sink Mbleed Mcap_sink Mlimit_bias Mlimit_sink Mexcess Mlimiter}
    {Mstack_pd Mstack_fn M9 M7 Mdump_copy Mdump_casc Mdump_ref Mdump_excess Mdump_gain Mdump_sink Mdump_out_diode Mdump}
    {Mlatch_qn Mlatch_qbn Mset Marm Mreset Mlimit_aid Mlimit_on Mrail Mrestart Mrestart_on Mready_n1 Msettled_n Mnand_n1 Mnand_n2 Maid_n Rs}
    {Mbias M5 M10 Mfeed_fixed Mfeed_track Mfeed_stack Mweak Mstarve_q Mstarve_qb Mready Msettle Mrail_up Mlimit_up Mdump_lift Mdump_hold}
    {Mtrack Mtrack_tail Mtrack_float Mtrack_stack Mtrack_line Mstack_pu Mstack_fp M8 M6 Mcap Mcap_diode Mhold Mlimit_hold}
    {Mlimit_ref Mlimit_sense Mdump_follow Mdump_diode Mdump_mirror Mdump_fold Mdump_fold_out Mlatch_qp Mlatch_qbp Mready_p1 Msettled_p Mnand_p1 Mnand_p2 Maid_p}
}
set external [external_nets $rows]
puts "core ports $external"
set bounds [route_rows $rows $external]
puts "core bounds $bounds"
write_cell ldo_core
quit -noprompt
