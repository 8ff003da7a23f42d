## Layout

The regulator is drawn in Magic by one script per part under `ip/ldo/layout/`, each reading the sizes from `ip/ldo/sizing.toml` and the nets from the schematic's device table, and the top script `ldo.tcl` places the parts and the pass stage and routes them. Every transistor, resistor and MIM unit comes from the kit's device generators. `make` draws it into `build/gds/ldo.gds`, where `add_layers.py` adds the layers that Magic leaves out of rhigh and rppd.

![Layout of the regulator, rendered by KLayout from build/gds/ldo.gds](ldo_layout.png)

| Part | Holds | Size |
|---|---|---|
| ldo_amp | input pair as ABBA halves of 16 fingers in one n-well ring on T, mirror as ABBA units, dummies at both ends | 171.5 × 28.3 um |
| ldo_aid | the start-up aid's switches Mplate, Mjoin, Mlead_on and Mlead_off | 34.5 × 25.4 um |
| ldo_divider | R1 and R2 as eight rhigh units A B B A A B B A with a dummy at each end, Rc and Rz | 28.4 × 59.2 um |
| ldo_caps_sense | Cp and Clead, whose top plates are on SENSE | 188.2 × 137.7 um |
| ldo_core | the other 80 devices in six rows, Rs included | 178.4 × 149.3 um |
| ldo_trip | Rtrip as 12 rppd bars in series | 23.4 × 72.4 um |
| ldo_pass | the pass device, its replica and the sense resistor | 283.1 × 37.1 um |
| ldo_caps | Cout, C2, Cint, Cc, Cready and Csettle | 472.7 × 364.7 um |

The whole cell is 479.9 by 656.9 um (0.315 mm², `ldo.area_um2` of the signoff run below), and the MIM field above the active parts takes more than half of it. Every capacitor is an array of cap_cmim units of at most 30 by 30 um, as many as the schematic's `m`.

The pass device, the amplifier and the rest of the active parts sit inside one closed substrate ring on VSS. VREF, FB, FBA and SENSE run on Metal4 between grounded Metal4 shields 0.6 um to each side, over a grounded Metal3 plane, from the parts' pins to the port labels below the bottom row. The other nets climb on Metal4 to a channel of Metal5 trunks between the core and the pass stage. `make check-layout` runs `check_layout.py`, which fails when the ring is open or when any stretch of the four nets lacks a shield on either side or the plane below.

The first extraction put the start-up at 10.3 to 16.3 us at tt, against 7.4 to 7.7 us on the schematic. Removing the wire capacitance of one group of nets at a time in that netlist showed the cause: the hold-off latch's Q and QB with their starved supplies, the limit's LN, which only 1 uA pulls up, and the comparator node L ran as long trunks beside the aid's switching nets, and LN's own wire capacitance held Mlimit_hold on. The latch and LN now each keep to one row of the core, switching and high-impedance trunks leave a free track beside them, and the aid's AID and AIDB reach the channel far from FBH and the amplifier's A and T. The start-up at tt then reads 7.44 to 7.89 us.

## Extracted netlist

The spec rows run on `build/extracted/ldo.spice`, which `extract.tcl` and `reduce_netlist.py` write from the GDS: Magic's flat extraction with wire capacitance, parallel fingers merged and each capacitor's units as one instance with `m`. The capacitance of the resistor bodies' own nodes (133 capacitors) is left out, because those nodes would float at the operating point and the kit's resistor models carry the body's capacitance. signoff's pex check matches this netlist against the schematic.

Magic's netlist with wire resistance (`parasitics = "rc"`) holds 420 MOS fingers, 155 MIM units and 5380 resistors. Four start-up runs at tt took 71 s of wall time on it against 9 s on the merged netlist, and a dc run 8 s against under 1 s, which puts the whole spec at about three hours on 8 cores. At tt the start-up on the rc netlist read 7.72, 7.99, 7.43 and 7.92 us against 7.72, 7.88, 7.43 and 7.83 us on the merged one, and vout 1.1985 to 1.1996 V against 1.1989 to 1.2001 V over the four dc conditions (`signoff sim` of 2026-12-24 on both). The Tian bench found no operating point on the rc netlist in 6 of its 12 runs at ss_cold, so the loop rows have no such comparison.

With wire resistance the current limit misses the ilim row at tt and ff_hot. The short bench on Magic's rc netlist reads 9.39 to 9.45 mA at tt, 10.67 to 10.74 mA at ss_cold and 8.19 to 8.25 mA at ff_hot over both supplies (`signoff sim` of 2026-12-24 on the rc netlist). The limit compares the drop on Rsense with the drop on Rtrip, but Rtrip's top joins the Metal5 VDD trunk at the trip's own riser, and Mlimit_ref's source and bulk reach SNS through the SNS trunk at the pass stage's SNS pin, on the strap from the pass device's drain to Rsense. The wiring between these taps and the terminals of Rsense carries the pass current, so its drop adds to that of Rsense and the limit trips near half the designed current. With only those two taps moved onto the terminals of Rsense in the same netlist, the short at ff_hot and 3.6 V reads 15.67 mA (plain ngspice run of that deck, 2026-12-24). The merged netlist has no wire resistance and cannot show this.

## Rows at schematic level and after extraction

Schematic figures are from the signoff run of 2026-12-24 on 785f607, before the layout existed. Extracted figures are from `signoff run signoff/ldo.toml` of 2026-12-24 on the layout as committed with this note, on `build/extracted/ldo.spice`.

| Row | Limit | Schematic, worst | Extracted, worst | Extracted |
|---|---|---|---|---|
| vout | 1.164 to 1.236 V | 1.1985 V, ff_hot, 3.0 V, no load | 1.1985 V, ff_hot, 3.0 V, no load | met |
| vout_mc | 1.164 to 1.236 V | 1.1871 V, ff_hot, 3.0 V, no load, sample 36 | 1.2176 V, ff_hot, 3.6 V, 5 mA, sample 14 | met |
| pm | at least 45 deg | 56.19 deg, ff_hot, no load, 0 nF | 53.29 deg, ff_hot, no load, 0 nF | met |
| pm_between | at least 45 deg | 56.21 deg, ff_hot, 30 uA, 0.33 nF | 53.19 deg, ff_hot, 30 uA, 0.33 nF | met |
| iq | at most 20 uA | 19.73 uA, ff_hot, 3.6 V | 19.73 uA, ff_hot, 3.6 V | met |
| psrr_10k | at least 40 dB | 49.04 dB, ss_cold, 1 mA, 1 nF | 48.90 dB, ss_cold, 1 mA, 1 nF | met |
| ilim | 10 to 25 mA | 22.31 mA, ss_cold, 3.0 V | 22.39 mA, ss_cold, 3.0 V | met without wire resistance, missed with it |
| startup | at most 10 us | 9.85 us, ff_hot, no load, 1 nF | 22.09 us, ff_hot, no load, 1 nF | missed |
| startup_mc | at most 10 us | no value from 17 of 320 runs | 24.63 us, ff_hot, no load, 1 nF, sample 2; no value from ss_cold, 5 mA, 1 nF, sample 12 (9.41 us in a later run on another machine) | missed |
| startup_peak | at most 1.6 V | 1.219 V, ff_hot, no load, 1 nF | 1.223 V, ff_hot, no load, 1 nF | met |
| pm_prediction | at most 10 deg | 5.76 deg, ss_cold, 1 mA, 1 nF | 15.09 deg, FBA, ss_cold, 5 mA, 1 nF | missed |
| ugf_prediction | 0.6667 to 1.5 | 0.742, ss_cold, 5 mA, 1 nF | 0.621, FBA, ss_cold, 5 mA, 1 nF | missed |
| release | at most 1.6 V | 1.426 V, ss_cold, 0 nF, settled short | 1.436 V, ss_cold, 0 nF, settled short | met |
| dump_rest | at most 1 uA | 0.0021 uA, ff_hot, 0 nF | 0.0021 uA, ff_hot, 0 nF | met |
| dump_ratio | at least 100 | 1.37e5, ff_hot, 1 nF | 2.18e5, ff_hot, 1 nF | met |
| pass_vgate | at most 2.6 V | | 2.393 V, ss_cold (ldo_pass, rc) | met |
| psrr_16m (stretch) | at least 20 dB | 30.67 dB, ss_cold | 28.08 dB, ss_cold | met |
| load_step (stretch) | at most 100 mV | 179.96 mV, ff_hot, 0 nF | 184.05 mV, ff_hot, 0 nF | missed |
| line_step (stretch) | no limit | 6.66 mV, tt, 0 nF | 14.24 mV, tt, 0 nF | measured |

At the three corners the start-up row misses at one condition only. At ff_hot with 1 nF and no load VOUT overshoots to 1.22 V, falls slowly after the aid hands over at 11 us and dips to 1.1871 V at 17 us on the schematic, 0.3 mV inside the 1 % band, so the schematic met the row by a hair. The extracted netlist dips to 1.1851 V and leaves the band until 22 us. The same run without any wire capacitance still dips to 1.1851 V (19.4 us), so the cause is in the extracted devices rather than in one net's wiring; the dip on VOUT after the hand-over is the weakness of design review R28.

The prediction rows miss at the FBA break at ss_cold and 5 mA with 1 nF, where the probe reads 110.7° at 1.52 MHz against the tool's 125.8° at 0.94 MHz (schematic probe 125.8° at 1.27 MHz). Without the wire capacitance of A, the amplifier's output, the probe reads 117.1° at 1.41 MHz, and without any wire capacitance 124.8° at 1.26 MHz. The tool's small-signal regulator is built from the sizes alone and holds none of the layout's wire capacitance.
