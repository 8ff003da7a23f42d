# thumbrule-sizer

thumbrule-sizer is a Python tool that sizes a feedback circuit the structured way (EKV fit, asymptotic-gain loop gain, root locus, then devices), together with the blocks designed with it on IHP SG13G2. The first block is an NMOS-follower regulator that takes 3.0 to 3.6 V and gives 1.20 V at 0 to 5 mA to a crystal-oscillator domain. The second is a Pierce crystal-oscillator core supplied by it. The specification is `signoff/ldo.limits.toml`, an exact copy of the locked file, and every item not yet built or met is listed in `signoff/pending`.

Built so far are the regulator's pass stage with its layout, the regulator's transistor schematic with its dc, iq, Tian, start-up, supply-rejection, short-circuit, release, load-step and line-step testbenches, the regulator's layout with its layout check, and four steps of the tool: the device fit, the loop analysis, the regulator's design procedure and the schematic writer. The oscillator core is not written yet.

## Pass stage

The cell `ldo_pass` holds the pass device, its replica and the sense resistor of the current limit. The pass device is an sg13_hv_nmos source follower, and the replica shares its gate and source at 1/1000 of its width so that the bias circuits can follow the load. All of it sits inside one closed substrate ring tied to VSS.

| port | function |
|---|---|
| VDD | supply, top of the sense resistor |
| SNS | bottom of the sense resistor, pass drain |
| G | pass gate |
| VOUT | pass source |
| REP | replica drain, for the load-tracking bias |
| VSS | ground and substrate |

| device | kind | size |
|---|---|---|
| pass | sg13_hv_nmos | 196 fingers of 9.99 um, L = 1 um |
| replica | sg13_hv_nmos | 1 finger of 1.96 um, L = 1 um |
| sense | rsil | W = 20 um, L = 40 um, 14.4 ohm at tt |

The sizes are kept in `ip/ldo/sizing.toml`, which the design procedure writes. `thumbrule schematic` copies them into the xschem template `ip/ldo/xschem/ldo_pass.sch`, and the Magic script `ip/ldo/layout/ldo_pass.tcl` reads the same file, so the schematic and the layout can't drift apart. Both refuse a finger wider than 10 um, the width per finger for which the hv model is stated valid.

The layout is drawn with the kit's device generators. The 196 fingers form one row with the drains strapped on Metal2 over the upper half and the sources over the lower half, and the gate is joined on Metal2 above and below the row. The sense resistor lies across the top of the row and meets the drain strap at the right-hand end. `ip/ldo/layout/add_layers.py` adds to Magic's GDS the layers that Magic leaves out of rppd and rhigh (EXTBlock, and nSD on rhigh). The pass stage has neither, so the step only copies the GDS for now.

## Pass stage results

The testbench `benches/tb_pass_vg.sch` holds VOUT at 1.2 V, sweeps G and reports the gate voltage at which 5 mA flows (`pass.vg_5ma`). The class-AB pull-up reaches about 2.8 V at VDD = 3.0 V, so the project's row `pass_vgate` holds it to at most 2.6 V. The figures below are from `signoff run signoff/ldo.toml` on the extracted netlist with wire resistance, run on 2026-12-23.

| corner | VDD | vg_5ma | limit |
|---|---|---|---|
| tt, 27 C | 3.3 V | 2.316 V | at most 2.6 V |
| ss_cold, -40 C | 3.0 V | 2.393 V | at most 2.6 V |
| ff_hot, 125 C | 3.6 V | 2.225 V | at most 2.6 V |

A plain ngspice run of the bare device at tt (`tests/cases/pass_bare.sp` with the sizes of `ip/ldo/sizing.toml`, drain at 3.3 V) gives 2.305 V, and the bench on the schematic netlist 2.305 V. The 11 mV to the extracted cell come from the wiring. `tests/test_pass_gate.py` repeats the schematic comparison in every test run, within 10 mV.

## Regulator

The cell `ldo` (`ip/ldo/xschem/ldo.sch` with its symbol) is the whole regulator as a transistor schematic. It instances `ldo_pass` and holds every other device flat. Every current in it is mirrored from IBIAS, and no ideal element is inside. VREF and IBIAS are ideal sources in the testbenches only.

| port | function |
|---|---|
| VDD | supply, 3.0 to 3.6 V |
| VSS | ground and substrate |
| VREF | 0.600 V reference; while the start-up aid holds the FB plates it carries their current, Cint dX/dt and Cp dVOUT/dt, up to about 0.2 mA (design review R28) |
| IBIAS | 1 uA drawn out of the pin by the reference |
| VOUT | output, 1.20 V at 0 to 5 mA |
| SENSE | Kelvin sense of VOUT, top of R1, Cp and Clead |
| FB | divider tap; Cint, Rc and C2 join it through Mjoin when the start-up aid ends |
| FBA | error amplifier input |

The error amplifier is a PMOS pair (M1, M2) with its wells on the tail node and an NMOS mirror (M3, M4), and FBA drives M1 on the diode side. The class-AB output pair (M6 pull-up, M7 pull-down) is biased through the floating pair M8 and M9 by two translinear stacks. Mstack_pd and Mstack_fn stand on VSS and set M7, while Mstack_pu and Mstack_fp hang from VDD and set M6, so the pull-up's gate follows VDD. Cc with Rz, Cint, Rs (rhigh), R1 and R2 (each four equal rhigh units of 1 by 33.8 um in series, R1_1 to R1_4 and R2_1 to R2_4), Cp with Rc, C2 and 100 pF of Cout carry the names of the tool's small-signal regulator, and a test fails when the template and the tool differ in an element.

Every current source copies the PMOS diode Mbias on IBIAS at the tail's length and density, or one of two NMOS lines at the mirror's. NB is fixed and feeds the 4.5 uA bleed on VOUT, the current limit and the pull-up cap. NT also takes a share of the replica's current, so M11 and the PMOS stack follow the load together with the tail and the NMOS stack (Mtrack_tail, Mtrack_float, Mtrack_stack, Mtrack_line from the replica's diode Mtrack). The dump path sinks current from VOUT only when the pull-down works well above its rest current, on load release or overshoot. Mdump_copy, one finger of M7 on its gate, is cascoded by Mdump_casc, whose gate a PMOS follower of X lifts, and its current is mirrored twice (Mdump_diode to Mdump_mirror) into DEXCESS against the reference Mdump_ref on the load-tracking line NT, which follows M7's rest current over the load. Only the excess reaches the diode Mdump_excess, which Mdump_gain copies ten times into the folded diode Mdump_fold; Mdump_fold_out copies that into Mdump_out_diode, and Mdump (40 um) copies it forty times onto VOUT. Mdump_hold and Mdump_sink hold the two inner nodes off at rest, so the dump rests at leakage (design review R30).

The current limit compares the pass current with a trip set by two resistors. Mlimit_ref is a diode whose source sits on SNS, and Mlimit_sense shares its gate with its source at VDD through Rtrip (rppd, 216 kohm). Both carry 1 uA at the trip, where the drop on Rsense equals the drop on Rtrip, so the trip is 15 mA at tt and moves with the ratio of rppd to rsil (0.81 to 1.21 over the corners). Below the trip Mlimit_sink takes all of Mlimit_sense's current and Mlimiter is off. Above it only the excess flows into Mexcess, which is mirrored ten times into Mlimiter, and Mlimiter pulls X down. Mcap in series with M6 caps the pull-up at the 300 uA that the start-up estimate takes (309 uA at tt with X held at 2 V in `tests/test_ldo_schematic.py`, which holds it within 20 %; the diode Mcap_diode was widened from 0.5 to 0.8 um after a first run gave 431 uA). A limit event sets a latch through Mset once the start-up aid has ended (AIDB high), and Mreset clears it when the amplifier output A has left its low rail. While the latch is set, Mhold turns Mcap off and only Mweak (2 uA from IBIAS) feeds the pull-up. During the aid the limit does the same without latching: Mlimit_aid and Mlimit_on pull LN low while the limit acts, and Mlimit_hold turns Mcap off (design review R25).

The start-up aid holds FBH, the FB plates of Cint, Rc and C2, at VREF through Mplate while AID is high, and Mlead_on puts Clead (4 pF) from SENSE on FB, a lead for the held loop, whose amplifier then drives the follower with Cint as a load on X. AID is high from power-up. Mrail detects A leaving its low rail (DA low); from then Msettle charges Csettle (2 pF) with 0.25 uA, and when it passes the inverter's threshold AID falls, near 11 to 12 us in the startup bench. Cready (3 pF) charged by Mready is the timeout. Mrestart and Mrestart_on discharge Csettle while A is at its rail, only while AID is high, so once ended the aid cannot return. When AID falls, Mjoin joins FBH to FB and Mlead_off puts Clead's plate on VREF, so no charge steps SENSE. Both capacitors are held at VDD by their current sources at any operating point, so AID is low there (design review R23). The aid draws no current from VOUT.

`ip/ldo/xschem/place_ldo.py` writes the template from its device table, with every pin tied to a labelled stub, and `make` sets the sizes with `thumbrule schematic` and netlists it with xschem. The sizes of the bias network come from the design procedure as well (regulator design report, section Bias network).

| figure | limit | schematic, worst | where |
|---|---|---|---|
| vout | 1.164 to 1.236 V | 1.1985 V (greatest 1.2010 V) | ff_hot, VDD 3.0 V, no load |
| vout under mismatch, 40 samples a corner | 1.164 to 1.236 V | 1.1871 V (greatest 1.2121 V) | ff_hot, VDD 3.0 V, no load, sample 36 |
| iq | at most 20 uA | 19.73 uA (least 16.41 uA) | ff_hot, VDD 3.6 V |
| pm, both breaks | at least 45 deg | 56.19 deg | FBA, ff_hot, no load, 0 nF |
| pm_between, both breaks | at least 45 deg | 56.21 deg | FBA, ff_hot, 30 uA, 0.33 nF |
| pm_prediction | at most 10 deg | 5.77 deg | FBA, ss_cold, 1 mA, 1 nF |
| ugf_prediction | 0.6667 to 1.5 | 0.739 (greatest 1.003) | FBA, ss_cold, 5 mA, 1 nF |
| startup | at most 10 us | 9.82 us (least 6.35 us) | ff_hot, no load, 1 nF |
| startup_mc, 40 samples at ss_cold and ff_hot | at most 10 us | 25.2 us, unmet; 8 to 12 of 40 samples a condition over 10 us at ss_cold, 22 at ff_hot with no load and 1 nF, 13 runs still moving | ss_cold, no load, 1 nF |
| startup_peak | at most 1.6 V | 1.219 V | ff_hot, no load, 1 nF |
| psrr_10k | at least 40 dB | 49.06 dB (greatest 53.74 dB) | ss_cold, VDD 3.0 V, 1 nF |
| ilim, after a power-up into a short and on the settled regulator | 10 to 25 mA | 22.31 mA (least 15.08 mA) | ss_cold, VDD 3.0 V |
| release, after a settled short and a power-up into a short | at most 1.6 V | 1.427 V (least 1.295 V) | ss_cold, 0 nF, settled short |
| dump_rest | at most 1 uA | 0.0021 uA | ff_hot, 0 nF |
| dump_ratio | at least 100 | 1.4e5 (peak 288 uA) | ff_hot, 1 nF |
| psrr_16m (stretch) | at least 20 dB | 30.65 dB (greatest 48.14 dB) | ss_cold, 0 nF |
| load_step (stretch) | at most 100 mV | 180.0 mV, unmet (least 116.4 mV) | ff_hot, 0 nF |
| line_step (stretch) | none | 8.69 mV (least 5.57 mV) | ff_hot, 1 nF |

The figures are from `signoff run signoff/ldo.toml` on the schematic on 2026-12-24. The testbenches state their figures with meas lines. The dc testbench `benches/tb_ldo_dc.sch` also prints the loop's sign, the change of VOUT for 1 mV more on FBA, which is -2.00 mV at every corner, and `tests/test_ldo_schematic.py` holds it between -3 and -1 mV at tt. The planted fault divider_missized (R1 10 % too long) moves VOUT to 1.258 to 1.261 V and is caught by the vout row (`signoff run signoff/ldo.toml --only spec,faults` on 2026-12-23).

The transistor schematic was compared with the procedure at tt and 3.3 V in `tests/test_ldo_schematic.py`. The supply current at no load is 17.53 uA against the branch budget of 17.26 uA, and every transistor carries its designed current within 20 % or, where the design leaves it off, stays below 50 nA. The ratios of the translinear stacks were set from dc runs of the schematic at tt and entered in `design.toml`, because the drain-induced barrier lowering of the 0.45 um devices moves their currents. At 1 mA and 100 pF the loop broken at SENSE gives 109.7 deg at 27.5 kHz against the tool's 109.3 deg at 26.8 kHz (regulator design report, section Transistor schematic against the procedure).

## Regulator loop

The testbench `benches/tb_ldo_tian.sch` holds two copies of the regulator, each with its own bias source, load and package. The first has its loop broken at SENSE by a 0 V source from VOUT and a current source into VOUT, the second at FBA by the same pair from FB, and in each the other break is joined. A voltage and then a current are injected in two AC runs from 10 Hz to 1 GHz, and the control block forms the return ratio by Middlebrook's formula, as `thumbrule.loop` does. Every crossing of unity is measured, pm_deg is the least margin over them and ugf_hz the last crossing, first for SENSE and then for FBA, each after a line that names its break. The post script `benches/tian_post.py` runs `thumbrule predict` of its own tree for the run's corner, supply, load and external capacitance and prints pm_error_deg and ugf_ratio for each break. It exits non-zero on a missing, garbled or non-finite figure of either run. `tests/test_tian.py` runs the bench's control block on a linear stand-in of the cell with three crossings, and `tests/test_ldo_schematic.py` holds the bench against the double-injection run at tt, 1 mA and 0 nF within 2 deg and 10 %.

The project row pm_between holds the same 45 deg at 30, 50, 100 and 300 uA with 0, 0.33, 0.9 and 1 nF outside, every condition of the tool's loads that the locked rows leave out (design review S3). One Tian run takes about 2 s, of which the post script takes 0.7 s.

The first signoff run of this bench missed the FBA break at ss_cold and 5 mA by 29 to 35 deg. The tool's small-signal regulator was then set beside the ngspice operating point of every device, which led to three repairs of the model (the replica's measured current share, the body effect and the junction capacitances) and to one change of the design (Rz cancels the output pole at 1 mA, not at rest, so that the FBA break no longer crosses unity on a shelf of the return ratio). The comparison, its table and the figures of every condition are in the regulator design report, sections Small-signal regulator against the operating point of the netlist and Loop of the transistor schematic against the prediction. The split of the floating pair between M8 and M9 is still not computed by the procedure, and it leaves the tool 3 to 4 deg optimistic at the FBA break at ff_hot and light load.

| planted fault | must fail | result |
|---|---|---|
| divider_missized, R1 10 % too long | vout | caught, VOUT 1.258 to 1.261 V |
| rs_shorted, Rs replaced by a 0 V source | pm | not caught: the least margin is 56.20 deg against 56.19 deg without the fault, because Rs is 300 ohm and the Miller network holds the local loop (signoff run of 2026-12-24) |
| gm_gds_swapped, gm and gds exchanged in `thumbrule/mna.py` | pm_prediction | not caught: the patched tool refuses every condition, so the post script exits non-zero and signoff counts no value rather than a failed item |

The two faults that are not caught stay open in `signoff/pending`.

The operating point of the dc and iq testbenches starts from a node set near regulation (X and G at 2 V, VOUT at 1.2 V). Without it, 1 or 2 of the 480 mismatch operating points settled with the pass gate near 1e17 V, because G's only DC path is Rs and the rhigh model's current saturates with the field across a 1 um bar.

## Regulator start-up

The testbench `benches/tb_ldo_startup.sch` ramps VDD, VREF and IBIAS together from 0 in 1 us and loads VOUT with Rload, 240 ohm for 5 mA and open at no load, so that no current is forced before the regulator is up. It runs 60 us and prints `t_settle_us`, the last time VOUT lies outside 1 % of its final value (the mean of the last 0.5 us), and `vout_peak`. When VOUT still moves by more than 0.1 % in the last 10 us it prints neither, so that row fails with no value. `tests/test_ldo_startup.py` runs the bench's measures on a stand-in whose VOUT is a piecewise-linear wave: an excursion out of the band at 10.02 and 9.95 us, a peak of 1.601 V, two unequal excursions in both orders, and a wave still moving at the end.

The project rows are startup_mc (the startup figure on the 40 fixed seeds at ss_cold and ff_hot, design review R24) and startup_peak (vout_peak at most 1.6 V). The dc, iq and tian benches print aid_state and holdoff_state, AID and QB over VDD, and print no other figure when the aid is on or the hold-off is set; a test forces AID high in the dc bench and sees vout go missing.

Run once on the schematic at 22 corner crossings (ss, ff, sf and fs at -40 and 125 C and at 3.0 and 3.6 V, ss and ff with wcs and with bcs passives), the startup row also misses at every crossing at 125 C with no load and 1 nF (10.32 to 25.28 us, worst at ss, 125 C, 3.6 V, wcs) and at ff, -40 C, 3.0 V, wcs without outside capacitance (18.45 us at no load), so it is pending at the crossings as well (`signoff sim` of 2026-12-24 with the crossings as extra corners).

The design procedure's start-up estimate follows the aid as built (regulator design report, section Start-up): the travel of X at the tail's Miller slew, the held loop's step response from the pair's linear range, an overshoot that decays at I_rest/C, the join at the settling delay or the timeout, and the hand-over error settled by the normal loop. It is held against the bench in `tests/test_ldo_startup.py` within 30 % at tt, 5 mA, 1 nF (7.21 against 7.52 us). At the bench's slowest condition, ff_hot, no load, 1 nF, it gives 29.7 against 9.82 us, and at tt with no load and 1 nF 18.9 against 7.3 us, both listed misses of the same test: the estimate decays the held loop's overshoot no faster than I_rest/C, which the dump path now sinks, and its linear held loop overshoots by 7 to 12 % where the bench peaks at 1.7 % at most. It puts the join at 14.0 to 14.2 us, where the bench's AID falls at 10.9 to 12.1 us, because it takes the inverter's threshold at half of VDD. The start-up state's margin that the procedure computes is held at tt, no load and 1 nF to the Tian bench with AID forced high and AIDB low in both copies, 23.0 against 23.9 deg. The procedure holds the estimate to 7.7 us and the start-up state's margin at no load and 1 nF to 45 deg; both are listed as out of reach in `ip/ldo/design.toml` with three recorded attempts each, and the report prints them as unmet.

| attempt | startup bench (plain ngspice runs of the schematic, 2026-12-23) |
|---|---|
| plates held, Clead 5 pF, join near 9 us, Clead's plate on VSS after the aid | tt 7.9 to 15.6 us, ss_cold 27.8 to 28.1 us, ff_hot 6.7 to 13.8 us |
| Clead's plate on VREF after the aid, join near 12 us, Clead 3 pF | 6.1 to 8.5 us, but 19.1 us at tt and 24.6 us at ff_hot with no load and 1 nF |
| Clead 4 pF | 6.4 to 9.4 us, but 23.4 us at ff_hot with no load and 1 nF (peak 1.223 V) |
| Clead 4 pF with the dump path of the release (design review R30), as built; signoff run of 2026-12-24 | 6.35 to 9.82 us at every condition, the worst at ff_hot with no load and 1 nF (peak 1.219 V) |

Clead's zero 1/(R1 Clead) follows rhigh. At ff_hot, with the lowest rhigh, the held loop has 15 deg at no load and 1 nF and overshoots. Before the dump path was designed again, that overshoot decayed only at I_rest/C, wound X below its final value and left an undershoot that the normal loop's slow no-load pole recovered, 23.4 us in all; the dump now sinks it, and the row is met on the schematic. Under mismatch the join's step, the amplifier's offset across the plates held at VREF (design review R28), still leaves the band at ss_cold in 8 to 12 of 40 samples, and at ff_hot with no load and 1 nF 22 of 40 samples take over 10 us, so startup_mc stays unmet. Neither a slew boost of X nor a buffer that holds the plates at FB's own level is built.

## Regulator supply rejection, short circuit and steps

Five testbenches judge the regulator away from its operating point. Each transient bench prints no figure when its last window still moves by more than the figure's resolution, so a row fails with no value rather than pass on a figure that is not settled.

| testbench | what it does | figures |
|---|---|---|
| `benches/tb_ldo_psrr.sch` | 1 V of AC on VDD at iload (1 mA), after an operating point whose aid and hold-off states must be normal | `psrr_10k_db`, `psrr_16m_db`, the rejection from VDD to VOUT in positive dB |
| `benches/tb_ldo_short.sch` | VDD, VREF and IBIAS ramp in 1 us with VOUT joined to VSS by a 0.05 ohm switch (a power-up into a short), the short is removed at 100 us and closed again on the settled regulator from 140 to 200 us | `ilim_ma` four times, the least and the greatest supply current over the last 20 us of each short; none when the two halves of a window differ by more than 0.1 mA |
| `benches/tb_ldo_release.sch` | the short from 2 to 40 us at no load, after the settled regulator or (powerup = 1) from a power-up into it, then 160 us after the release | `vout_peak` from the release on, `t_recover_us` until VOUT stays within 1 %; none when the hold-off has not ended or VOUT moves by more than 0.1 % in the last 10 us |
| `benches/tb_ldo_loadstep.sch` | 0.1 to 2 mA at 2 us and back at 82 us, 100 ns edges | `dv_up_mv`, `dv_down_mv` and `dv_mv`, the largest excursions from each phase's settled value; `dump_rest_ua`, `dump_peak_ua` and `dump_ratio` of Mdump; none when a phase's last 5 us move by more than 1 mV |
| `benches/tb_ldo_linestep.sch` | VDD from the corner's supply to 3.0 V, then 3.0 to 3.6 V at 22 us and back at 52 us, 1 us edges, 1 mA | `dv_up_mv`, `dv_down_mv`, `dv_mv` as for the load step |

The project rows are release (vout_peak at most 1.6 V, the sg13_lv model cards' VGS_MAX and VDS_MAX, after a settled short and after a power-up into a short, with 0 and 1 nF), dump_rest (at most 1 uA) and dump_ratio (the peak after the 2 to 0.1 mA release at least 100 times the rest current). The ilim row runs the short bench at 3.0 and 3.6 V with no capacitance outside, because the short holds the output and its package at VSS and the current does not depend on it; the release row covers both capacitances. The dump's current is read from the schematic's device (`@n.xdut.xmdump.nsg13_hv_nmos[ids]`), which the extracted netlist will not keep by that name.

`tests/test_ldo_benches.py` runs each bench's measures on stand-ins (`tests/cases/psrr_stand_in.sp`, `tests/cases/transient_stand_in.sp`): 40 and 39.99 dB of rejection, a short current of 25.01 and 9.99 mA in either short, the least and the greatest of two unequal currents in both orders, a release peak of 1.601 V (and one before the release that must not count), two unequal peaks in both orders, a hold-off that has not ended, a load or line excursion of 100.01 mV on either edge, a dump rest of 1.001 uA and a ratio of 99.9, and a wave still moving in each bench. The same file compares the benches with the tool and with hand calculations at tt on the transistor schematic:

| comparison | bench | second figure | bar |
|---|---|---|---|
| rejection at 10 kHz, 1 mA, 100 pF, `thumbrule predict` | 51.26 dB | 50.81 dB | 3 dB |
| rejection at 16 MHz, 1 mA, 100 pF | 31.11 dB | 31.36 dB | 3 dB |
| short current against the limit loop with the held-off pull-up, (1 uA + 2 uA/10) Rtrip/Rsense | 18.48 to 18.49 mA | 18.0 mA | 15 % |
| first load-step excursion against the gate-held follower (the integral of dI/(gm + gmb) from the fit, with the output capacitance's lag) | 145.6 mV | 124.4 mV | a factor of 1.3 |

The tool's 10 kHz figure was 57.7 dB at this point, 6.4 dB optimistic. Pinning each bias line of the schematic in an AC run moved the bench by under 1 dB, so no supply path was missing from the small-signal regulator; the pass device's gds was 2.2 times larger in the kit than in the tool, because the fit held one Early constant per length (design review R29). The bare trip, 1 uA times Rtrip over Rsense, is 15.0 mA; the limiter must sink the hold-off current of 2 uA, so the sense side carries 1.2 uA (design review R31).

The dump path was designed again, because Mdump on M7's gate peaked at only 2.4 to 3.2 times its rest current on the 2 to 0.1 mA release: M7 itself rises about three times, since X moves by one VGS step. Only the excess of a copy of M7 (one of its fingers, Mdump_copy, cascoded from a follower of X) over a reference on the load-tracking line NT (Mdump_ref) now drives the dump, through two current gains into the 40 um Mdump. The bleed took over the old dump's 0.5 uA, so the pass device's rest current is as before. The attempts were plain ngspice runs of the schematic at the three corners with 0 and 1 nF on 2026-12-24.

| attempt | result |
|---|---|
| the reference on NB, the copy uncascoded | on at rest: 3.1 to 5.8 uA at no load and 29 to 52 uA at 5 mA, because M7's current follows the load |
| the reference on NT, the copy's cascode gate on X | rest below 0.02 uA, peak 2 to 38 uA and none at ss_cold |
| the cascode lifted by a follower of X, one current gain | peaks of 13 to 31 uA |
| a second current gain, Mdump 100 um | peaks of 0.4 to 0.9 mA, with damped ringing at 0 nF |
| a capacitor from VOUT onto the dump's gate with a weak diode bias | rest 0.61 to 0.68 uA, ratio 5 to 12; weak inversion needs 120 to 200 mV on the gate for 100 times, more than the overshoot |
| the second gain with Mdump 40 um, as built | rest at most 0.0021 uA, peak 186 to 382 uA, one pulse and no ringing |

| corner | cload | dump rest | dump peak | first excursion (0.1 to 2 mA) | release excursion (2 to 0.1 mA) |
|---|---|---|---|---|---|
| tt | 0 | 1.1e-6 uA | 365 uA | 145.6 mV | 117.5 mV |
| tt | 1 nF | 1.1e-6 uA | 271 uA | 134.2 mV | 104.9 mV |
| ss_cold | 0 | 1.8e-10 uA | 284 uA | 126.1 mV | 111.3 mV |
| ss_cold | 1 nF | 1.8e-10 uA | 186 uA | 116.4 mV | 101.0 mV |
| ff_hot | 0 | 0.0021 uA | 382 uA | 180.0 mV | 132.9 mV |
| ff_hot | 1 nF | 0.0021 uA | 288 uA | 166.4 mV | 105.9 mV |

The figures are from the signoff run of 2026-12-24 on the schematic. The load step misses its stretch row at every corner. Its first excursion lies near the follower's change of VGS with the gate held (124.4 mV at tt), so the loop has hardly moved the gate when the excursion peaks, 100 ns after the edge starts. The release excursion fell by 2 to 37 mV with the new dump. The dump detector costs about 1 uA of supply current, and with the bleed's 0.5 uA the iq row's worst rose from 18.68 to 19.73 uA at ff_hot and 3.6 V.

## Regulator layout

The whole regulator is drawn in Magic from `ip/ldo/sizing.toml`, one script per part under `ip/ldo/layout/` and `ldo.tcl` for the top cell `ldo`, which is 479.9 by 656.9 um. The pass device and the error amplifier sit inside one closed substrate ring on VSS, VREF, FB, FBA and SENSE run on Metal4 between grounded shields over a grounded Metal3 plane, the divider is a common-centroid row of rhigh units, the input pair and the mirror are ABBA arrays with dummies, and every capacitor is an array of cap_cmim units of at most 30 by 30 um. The regulator design report (section Layout) describes the parts and shows the layout.

`make check-layout` runs `ip/ldo/layout/check_layout.py` on `build/gds/ldo.gds`. It fails when the ring is not one closed loop round `ldo_pass` and `ldo_amp`, when a stretch of a shielded net lacks its shield on either side or the plane below, and when a layer, a cell, a label or the GDS itself is missing. The planted faults guard_ring_open and shield_removed are caught by it, feedback_open by lvs, and divider_missized by the divider's layout script, which refuses units of unequal length.

drc and lvs pass on `ldo`. The spec rows run on `build/extracted/ldo.spice`, Magic's extraction with wire capacitance, merged fingers and the MIM units as one instance each, because the netlist with wire resistance makes the rows take about three hours on 8 cores. After extraction startup (22.09 us at ff_hot, no load, 1 nF), pm_prediction and ugf_prediction (at the FBA break, ss_cold, 5 mA, 1 nF) miss and are pending with their figures and causes, and startup_mc stays unmet. Every other row holds on that netlist (regulator design report, section Rows at schematic level and after extraction). With wire resistance ilim misses at tt and ff_hot, where the short current falls below 10 mA, because Rtrip's VDD tap and Mlimit_ref's SNS tap sit on wiring that carries the pass current (same report, section Extracted netlist).

## Device fit

The tool is the Python package `thumbrule` (`pip install -e .`, command `thumbrule`). Its first step, `make fit` (`thumbrule fit` writes under `build/` unless told otherwise), sweeps the kit's sg13_hv_nmos and sg13_hv_pmos in ngspice at the corners tt, ss, ff, sf and fs at 27 C, ss_cold (ss, -40 C) and ff_hot (ff, 125 C), at L of 0.45, 1, 2 and 5 um and at drain voltages of 0.6, 1.2, 1.8, 2.4 and 3.0 V. It fits the EKV model of the reference thesis (appendix A) to gm and the gate capacitances per length and drain voltage, interpolates between them, and refuses a length or a drain voltage outside the fitted ones. The interpolated model is checked against fresh sweeps at eight drain voltages between the swept ones, held to the same bars. The fit also measures rhigh, rsil, rppd and cap_cmim at each corner's resistor and capacitor case (typ, and wcs at ss_cold, bcs at ff_hot) and temperature, and writes their ratios to the typical value at 27 C into the corner's file. It writes one parameter file per corner, `models/CORNER.toml`, and the fit report `doc/device_fit.md` with its plots. The sweep settings and the bars on the fit error are in `models/fit.toml`. The generated files are committed and say so in their first line.

| figure | bar | worst over corners, lengths and drain voltages |
|---|---|---|
| gm, RMS error | 8 % | 6.2 % (sg13_hv_nmos, ss_cold, L = 5 um, 0.6 V) |
| gm, worst error | 15 % | 12.5 % (sg13_hv_pmos, ff_hot, L = 5 um, 0.6 V) |
| Cgs, Cgd, Cgb, RMS error | 6 % | 4.0 % (Cgd of sg13_hv_nmos, ff_hot, L = 5 um, 0.9 V, interpolated) |
| gds, RMS / worst error | none | 87 / 308 % (sg13_hv_pmos, ff_hot, L = 5 um, 0.6 V) |
| gm at VSB = 0.6 V, RMS / worst error | 8 / 15 % | 6.6 / 11.8 % (sg13_hv_nmos, ss_cold, L = 5 um, 1.2 V) |
| Cdb, Csb, RMS error | 6 % | 0.68 % (Csb of sg13_hv_nmos in 8 fingers, tt) |

| passive | ss_cold | ff_hot |
|---|---|---|
| rhigh (1 by 100 um, 148 kohm at tt) | 1.454 | 0.596 |
| rsil | 0.901 | 1.129 |
| rppd | 1.089 | 0.918 |
| cap_cmim | 1.099 | 0.901 |

The kit's Cgs and Cgd per width fall with the finger count, so every device is swept a second time at 2 fingers and the fit keeps an edge capacitance per width that a device of ng fingers has only 1/ng of. The form is checked at 8 fingers, and the 196-finger pass device's Cgd comes within 1.3 % of an AC run of the kit device, where the single-finger fit was 56 % high. The figures are from `make fit` (`thumbrule fit models/fit.toml --jobs 4 --models models --report doc/device_fit.md`) on 8 cores on 2026-12-24, which took 182 s for 1186 sweeps and 3 passive runs. The output conductance is gds = ID/(VAL L), with VAL moving on a log scale from a weak to a strong value with IC and towards a triode value with the triode share of the capacitances, and at a body bias by a power of the depletion factor that moves n. Its error is reported and not barred. With the device in saturation (1.8 V and more) it is at most 5.8 % RMS for the NMOS at every corner, and 9.4 % RMS for the PMOS at every corner but ff_hot, where the PMOS's drain leakage sets gds at low current and the error reaches 28 % RMS. At 0.6 and 1.2 V, where the device leaves saturation inside the fitted range, it reaches 87 % RMS, and a figure that rests on gds there must come from simulation. The tool's 10 kHz rejection at tt, 3.3 V, 1 mA and no load is 50.8 dB against 51.26 dB from an AC run of the transistor schematic, where a single Early constant per length gave 57.7 dB. The model is fitted for inversion coefficients from 0.01 to 100 and is not valid above that at low drain voltage (gm 35 % high at IC 237 and 0.65 V), which it does not refuse yet.

The sweeps join source and bulk. At a source-bulk voltage the slope factor moves as in EKV, n - 1 = (n0 - 1) sqrt(psi/(psi + VSB)), the specific current in proportion to n and the weak-inversion Cgb in proportion to (n - 1)/n. psi is fitted per device, corner and length from one more sweep with the bulk 1.2 V from the source at 2.4 V on the drain (0.60 to 1.14 V for the NMOS, 0.96 to 1.31 V for the PMOS), and a VSB below 0 or above 1.2 V is refused. gmb keeps the misfit of N at VSB = 0, which reaches 53 % RMS for the NMOS at L = 0.45 um, and Cgb at a body bias is off by up to 16 % RMS. Neither has a bar. Every sweep point also gives the junction capacitances of the PSP operating point, which the fit holds per finger width for an end and for a shared diffusion in the depletion form C0/(1 + V/phi)^m, counted as the kit draws the fingers. The tool's Cdb and Csb of the 196-finger pass device and of M1 (32 fingers) come within 1.4 % of a plain ngspice run.

`thumbrule width` gives the width for a stated gm at a stated drain current, length, drain voltage and source-bulk voltage (the gm/ID question), within 1 to 3 % of a plain ngspice run of the sized device at three points. A width is split into fingers of at most 10 um, the limit that `thumbrule/kit.toml` holds for the tool, the schematic step and the layout script, and a wider finger is refused.

## Loop analysis

The netlist commands read a small-signal netlist in the tool's SPICE-like syntax, optionally with the devices and passives of one corner (`--corner tt` reads `models/tt.toml`). Normal commands write only under `build/`.

| command | result |
|---|---|
| `thumbrule loop` | phase margin and unity-gain frequency of the asymptotic-gain loop gain through a controlled source (`--reference`) or of the return ratio at a cut wire (`--cut`), refused where the opened loop has a pole in the right half-plane |
| `thumbrule gain` | gain, asymptotic gain, loop gain, servo function and direct transfer over frequency |
| `thumbrule locus` | closed-loop poles stepped over a parameter, plotted into `build/locus.png`, refused at any closed-loop pole in the right half-plane |
| `thumbrule explain` | every pole and zero with the elements that set it |
| `thumbrule width` | the width for a stated gm at a stated drain current, length, drain voltage and source-bulk voltage, from the fit |
| `thumbrule thesis` | the circuit of figure 7-3 of the reference thesis, its poles beside table 7-2 |

The loop analysis reference (`doc/loop_analysis.md`) describes the netlist, the methods and the comparison with the thesis. `make plots` writes the committed thesis plots in `doc/thesis/`.

The root-locus benchmark (`doc/loop_benchmark.md`) steps a 30-node circuit over 200 values and sets the tool against one ngspice process that runs the same 200 `alter` and `pz` steps. On the code of 282c488, on 2 cores, the computation alone (`locus.sweep` after the imports) took a median of 28 to 46 ms against 384 to 516 ms for the ngspice process, 9.9 to 13.5 times faster, and the whole `thumbrule locus` command with its plot took 1.84 to 2.07 times the ngspice process's wall time, in four runs of `python3 benchmarks/locus_vs_ngspice.py` on 2026-12-23. The project's aim is at least 10 times and at most 2 times. Before the change the two figures were 2.1 to 3.3 times and 5.5 to 6.0 times.

## Design procedure

`thumbrule size ip/ldo/design.toml` designs the regulator loop first and devices last. The hand-written `ip/ldo/design.toml` holds the targets, the quiescent budget per branch, the load-tracking shares, the inversion level and length of each device group, and the compensation choices. The procedure sets the divider and the ideal gain, checks the branch currents against the iq limit at every corner, builds the small-signal regulator at each condition from the fit of its corner (each device at its own drain and source-bulk voltage with its junction capacitances, every R and C of the kit at its corner ratio), and then chooses the Miller network Cc and Rz for the integrator's local loop, Cint by Butterworth placement of the no-load pair with the largest capacitance, Cp = Kp Cint, C2 = R1 (Cp + Cint)/R2 and Rc. Rs is taken from its locus over every condition, bounded by the margin, the damping and VDD to VOUT at 16 MHz. The procedure then holds every one of the 72 conditions (eight loads, 0, 0.9 and 1 nF outside, three corners) and the capacitances 0.33 and 0.6 nF between them to a predicted margin of at least 50 deg at both breaks and a damping ratio of at least 0.45, and checks VDD to VOUT at 10 kHz and 16 MHz at 1 mA and both supplies and the start-up estimate. Only then are the widths rounded into fingers of at most 10 um. A target it can't meet is refused with the condition and the figure, and nothing is written, unless `design.toml` lists the target as out of reach with three recorded attempts.

`make size` writes `ip/ldo/sizing.toml` (generated, and it says so) and the regulator design report `doc/ldo_design.md` with its root-locus and Bode plots. `make check` fails when `thumbrule size` no longer reproduces the committed sizing. `thumbrule predict CORNER --iload I --cload C` gives the margin and unity-gain frequency at both breaks, the rejection at 10 kHz and 16 MHz and the start-up estimate from the fit and the sizing alone.

| figure | target | worst predicted | where |
|---|---|---|---|
| phase margin at SENSE and FBA | at least 50 deg | 60.3 deg | FBA, ff_hot, 30 uA, 0.33 nF |
| damping ratio of a loop pair | at least 0.45 | 0.587 | ff_hot, 50 uA, 0.6 nF |
| VDD to VOUT at 10 kHz, 1 mA | at least 40 dB | 48.8 dB | ss_cold, 3.0 V |
| VDD to VOUT at 16 MHz, 1 mA | at least 20 dB | 31.0 dB | ss_cold, 3.0 V, 0 nF |
| start-up estimate | at most 7.7 us | 29.7 us, listed as out of reach | ff_hot, no load, 1 nF |
| margin of the start-up state, no load, 1.1 nF | at least 45 deg | 15.6 deg, listed as out of reach | ff_hot |
| quiescent current | at most 20 uA | 19.3 uA | ff_hot |

The figures are the tool's predictions from `make size` on 2026-12-24 (35 s on 8 cores). The design report gives every condition, the pole table with the elements that set each pole, the sizes of the bias network and the run time. The dc, iq and loop figures have been simulated on the transistor schematic (sections Regulator and Regulator loop).

The procedure also sizes the devices outside the small-signal regulator from the [network] section of `design.toml`. Each current source is a copy of the IBIAS diode or of an NMOS line at the density of the tail or of the mirror, so the source_p and sink_n groups must share the length and inversion level of those two groups, and the design file is refused otherwise. The translinear stacks are the output and floating devices scaled to the stack current and by stack ratios that are design choices, and the output pair's load-tracking share must be the floating pair's times the ratio of their rest currents, because the stacks scale both. The current limit's Rtrip follows from the trip current and Rsense, the start-up aid's Cready, Csettle and Clead are cap_cmim squares of the values in [network], and the switches and logic are fixed sizes.

The choices in `design.toml` were reached in three steps on 2026-12-23, each run through the procedure's own evaluation of the 72 conditions. The first set (Kp = 5, the pair's wells on VDD, a 4 uA divider) left right-half-plane poles at 25 of the 72 conditions with Rs = 10 kohm and 44 dB at 10 kHz, because the pair's bulk carried the supply into FB. With the wells on the tail node and Kp = 2 the rejection rose to about 70 dB, but the FBA margin stayed at 18 to 27 deg at ff_hot. A seeded random search of 140 points at a time around that set (Kp, the Miller split, the Rc ratio, Rs, the tail, output, divider and bleed currents and the tracking shares), scored by the least of the five targets, gave the set that is now in `design.toml`, rounded by hand. The search script is not part of the project. Cint is placed at the corner that needs the largest value (ff_hot), because a placement at tt left ff_hot near 50 deg. The pass gate voltages that `design.toml` takes as operating points are held by a test to within 5 mV of an ngspice run of the sized pass device at each corner, and the replica's current over its width share of the pass current (1.040 to 1.237, because its single 1.96 um finger carries more current per width than the pass device's 9.99 um fingers) to within 0.01 of a run of the ldo_pass cell. Rz cancels the output pole at the load `rz_load` of `design.toml` (1 mA). Cancelled at rest, its zero fell below the output pole at full load, where the load-tracking bias raises the output stage's transconductance, and the return ratio at FBA then crossed unity on a shelf within 3 dB of unity.

## Building and checking

The kit is IHP SG13G2 under `$PDK_ROOT` (PDK=ihp-sg13g2). The flow uses ngspice, xschem, Magic, Netgen and KLayout.

    make          # every sized schematic, netlist, testbench deck, GDS and the extracted regulator, into build/
    make check    # the size check, the layout check, pytest, then signoff run signoff/ldo.toml
    make check-layout  # the guard ring and the shields of build/gds/ldo.gds
    make size     # ip/ldo/sizing.toml and the regulator design report from ip/ldo/design.toml and the fit
    make loop-table  # ip/ldo/loop_check.md, the report's loop table, from the Tian runs of the last signoff run

`make` sets the sizes of `ip/ldo/sizing.toml` into the templates with `thumbrule schematic ip/ldo/sizing.toml TEMPLATE --out build/sch`, which refuses a finger wider than 10 um, a missing or garbled sizing file, and a kit device in a template that has no sizing section or names one the sizing file lacks, and writes nothing then.

`signoff` is a tool the project needs and does not contain. It runs the kit's KLayout DRC deck, Magic and Netgen LVS, extraction and the testbenches on the extracted netlists at every corner. Its last line decides, and only SIGNOFF PASS is signed off. While `signoff/pending` holds rows, the best verdict is SIGNOFF OPEN. The kit's KLayout LVS deck is not run separately, because signoff's LVS is the project's LVS.

`.ci/run` installs the Python packages the tests use, fails at once on a missing tool or kit, runs `make check` with whatever HOME it is given and prints `signoff/pending`. It fails when signoff fails.

## Run time

`.ci/run` (which runs `make check`) from a clean clone of de952ec, on 2 cores (`taskset -c 0,1`) with an empty HOME and the Python packages already installed, took 2148 s of wall time on 2026-12-24. Drawing the layout, extracting it and the size and layout checks came first, and the 747 tests with three listed misses took 119 s. signoff then ran drc, lvs and pex on the pass stage and the regulator, the spec rows on the regulator's extracted netlist (1818 s, with 480 mismatch operating points, 168 Tian runs, 332 start-up runs of 60 us, 320 of them for startup_mc, and the 48 runs of the psrr, short, release, loadstep and linestep benches) and the six planted faults (178 s). The device fit is not part of it; `make fit` with its default of 4 jobs took 182 s on 8 cores. The startup_mc row takes most of the spec rows' time.
