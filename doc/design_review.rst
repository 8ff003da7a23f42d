Design review
=============

Design
------

The regulator supplies the crystal-oscillator domain with 1.20 V at 0 to 5 mA
from 3.0 to 3.6 V, on SG13G2 3.3 V devices. An sg13_hv_nmos source follower
is driven from node X through Rs. X is the output of an inverting class-AB
stage behind a mirror-loaded PMOS error amplifier, and Cint from X to FB makes
the two stages an integrator. Cp in series with Rc across R1 adds the
proportional path, C2 across R2 compensates the divider, and a replica of the
pass device raises the amplifier and class-AB bias with load. The passive
compensation follows chapters 6 and 7 of the thesis "Structured design of an
external NMOS based linear voltage regulator for automotive applications".
Since the reviews the design description also has a Miller network Cc and
Rz from X to the amplifier output (S2), a start-up aid that presets the
integrator (R17), a bleed beside the divider (R19) and a class-AB pull-up
whose gate is referenced to VDD (R20). All three reviews worked from the
design description and the specification, and took in the sizing tool as
well as the regulator. The third was followed by feasibility runs of the
loop on a linear circuit.

Of the regulator the pass-stage cell ldo_pass is built with its layout, and
the whole regulator is drawn as a transistor schematic (cell ldo) with its dc,
iq, tian, startup, psrr, short, release, loadstep and linestep testbenches,
held by signoff to their rows on the schematic at every corner. Of the tool the device fit, the loop analysis, the
regulator's design procedure and the schematic writer are built. The
procedure (``thumbrule size ip/ldo/design.toml``) sizes the regulator from
the fit of each corner and writes the sizing file and the regulator design
report. Its margins, damping ratios, supply rejection and start-up times are
the tool's small-signal predictions. The current limit, the capped pull-up,
the hold-off after a limit, the start-up aid and the dump path are in the
schematic. The layout planted faults, the regulator's layout and the layout
check are not written yet.

First review
------------

The figures in the failing cases of R1, R2, R4, R5, R6 and R8 are those of
the first review, taken from its own behavioural runs and calculations. The
project holds none of those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Loop sign. With FB on the inverting input, FB rising raised X and
       VOUT and the loop was positive. In the first review's behavioural run
       the output latched at a rail at tt, and with the first stage reversed
       it settled at 1.200 V.
     - serious
     - FBA drives the diode-side, non-inverting input. The tool refuses a
       loop gain whose DC sign is positive.
     - The tool's tests refuse a wrong-sign loop gain and a wrong-sign cut
       (``tests/test_loop.py``). The dc bench prints the change of VOUT for
       1 mV more on FBA, -2.00 mV at every corner on the schematic, and
       ``tests/test_ldo_schematic.py`` holds it between -3 and -1 mV at tt.
   * - R2
     - Start-up tail. The PI zero leaves a slow closed-loop pole near
       Kp wz/(n + Kp), which the first budget left out. With the zero at
       30 kHz the first review's runs settled in about 25 us at every
       corner, with 100 pF too.
     - serious
     - Start-up is budgeted from the closed-loop VREF-to-VOUT response. The
       PI zero is placed near the no-load crossover (100 kHz or more). The
       divider carries the rest current so that the zero and the follower
       pole track over corners, C2 cancels the slow pole in the reference
       path and the dump path removes overshoot. A start-up aid that presets
       the integrator is allowed.
     - The tool's start-up estimate against the startup bench at one point,
       and the startup row at all corners. Neither is written yet.
   * - R3
     - Probe placement. A Tian probe on FB needs a source inside the cell,
       but signoff simulates the flat extracted cell. The tian bench could
       not run, and pm, pm_prediction and ugf_prediction would fail at all
       24 conditions.
     - serious
     - The loop breaks are ports. SENSE is the Kelvin sense at the top of
       R1, Cp and Rc, and FBA is the amplifier input, split from FB. The top
       level and every bench except the Tian probes join them.
     - The tian bench running in signoff on the extracted netlist. Not
       written yet.
   * - R4
     - One break hides the other loop. At tt, 1 mA and 100 pF the first
       review read 78 deg at the amplifier input while the regulation pair
       had a damping ratio of 0.06 (11.5 deg at SENSE). With Rs shorted,
       SENSE read 52 to 89 deg and the amplifier input -17 to 30 deg.
     - serious
     - Both breaks are probed and every printed margin must hold. The tool
       predicts both as ideal wire cuts and requires a damping ratio of at
       least 0.4 for every closed-loop pole pair.
     - The tool's tests on two two-loop cases, one where the FBA cut reads
       more than 60 deg beside a pair with a damping ratio of 0.07 and one
       where the SENSE cut reads more than 60 deg beside a poor local loop,
       both caught by the damping check (``tests/test_loop.py``). The pm
       and pm_prediction rows at both breaks and the planted fault
       rs_shorted are not written yet.
   * - R5
     - Margin at load. Above the PI zero the loop gain is flat near 13 dB up
       to the Rc Cp corner and crosses at 5 to 15 MHz at 5 mA, beyond a
       microamp amplifier and near the 7 to 9 MHz follower pole with 1.1 nF.
       The first review's transconductance model gave -46 to 22 deg.
     - serious
     - The replica adds load-tracking bias to the amplifier and the class-AB
       stage. The integrator bandwidth must stay at least three times above
       the 5 mA crossover. The root locus is closed over all 24 pm
       conditions before the current split is fixed. S2 and S3 extend this
       fix.
     - The pm row at all conditions and the root locus over load current in
       the design report. The replica is drawn in ldo_pass, and the rest is
       not written yet.
   * - R6
     - Current limit against quiescent current. With 4 ohm and 100 mV at
       25 mA, a limiting NMOS strong enough to overcome a 200 to 300 uA
       pull-up still sinks 11 to 16 uA at no load at ff_hot (52 to 72 uA with
       the first review's simulated pair) and iq fails. Holding that sink to
       the 7 uA left under 20 uA moves the short current to 29 to 32 mA,
       where ilim fails.
     - serious
     - Only the excess of the sensed current over a reference from IBIAS
       drives the limiting NMOS. The pull-up has a designed maximum current
       and the sense resistor is 10 to 20 ohm. The short-circuit current, not
       the trip, is centred in the 10 to 25 mA window. The short bench prints
       the least and the greatest current over the last 20 us, so a ringing
       limit fails.
     - The iq row at ff_hot and 3.6 V, and the ilim row at all corners. The
       sense resistor is drawn in ldo_pass. The limit and the short and iq
       benches are not written yet.
   * - R7
     - Pass-device numbers. gm/gds at 1 mA is 31 to 33 dB, not 40 dB. The
       gate capacitance is about 0.26 pF at no load and about 1 pF at 1 to
       5 mA, not 2 pF. ID/gds moves about three times over the current range.
     - minor
     - The budgets were corrected (psrr_10k still near 55 dB). The fit
       covers the capacitances against inversion level and reports the gds
       misfit of a single Early constant.
     - The fit error report per corner (the device fit report), which gives
       a gds misfit of up to 164 % for one Early constant per length. The
       psrr_10k row is not written yet. At tt only, the pass_op deck gives gm/gds of 31.3 dB at 0.87 mA
       and a gate capacitance of 0.24 pF at 4 uA and 1.03 pF at 6 mA.
   * - R8
     - Divider spread. The rhigh corner and temperature coefficient scale the
       divider current by 0.69 to 1.68, not by 25 %. rhigh mismatch gives a
       sigma of 0.41 % in VOUT at W = 0.5 um.
     - minor
     - The budgets were corrected. The divider uses units of W = 1 um or more
       in a common-centroid array.
     - The iq row at ff_hot and the vout_mc row, both held on the schematic,
       where R1 and R2 are each four rhigh units of 1 by 33.8 um. The
       common-centroid array is part of the layout, which is not drawn yet.
   * - R9
     - Finger width. 20 um fingers exceed the 10 um per finger for which the
       hv model is stated valid.
     - minor
     - 10 um fingers. The tool refuses a wider finger.
     - Partly in place. The pass device of ldo_pass is drawn with 100
       fingers of 10 um. The sizing step and the layout script both refuse
       a finger over 10 um, and so does the tool's inverse sizing, each
       tested at 10 and 10.01 um.
   * - R10
     - CI time. The rows imply about 75 AC and transient runs, 48 probe runs
       and 480 operating points before the faults, against 60 minutes on
       2 cores. Not shown to fail.
     - minor
     - The first whole run is timed on 2 cores (taskset) and the time is
       recorded in the README.
     - The recorded time of ``make check`` on 2 cores in the README. The
       time recorded so far covers only the pass stage and will grow with
       the benches.

Second review
-------------

The second review raised three cases by reading the design description. None
was simulated there. All three hold for the design as described and are
entered as S1 to S3. S2 and S3 were checked with the small-signal decks
described under Review decks, and S1 by calculation only.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Release of an output short. During a short FB is at 0 V, so the
       amplifier demands full pull-up and only the limiter holds X. When the
       short is released at no load the limiter lets go and the pull-up
       takes X to its ceiling within about 20 ns, while FB lags behind Rc and
       Cp. VOUT follows X to well above the rating of the sg13_lv core before
       the loop turns, and only the dump path pulls it back. No bench
       releases a short, and the startup bench ramps VREF with VDD. No
       bench therefore winds up the integrator.
     - serious
     - After a current limit the pull-up stays weak until FB nears VREF
       (ended instead when the amplifier output leaves its rail, R12). The
       schematic holds the hold-off as a latch that turns the pull-up's cap
       device off and leaves a weak 2 uA path. A project bench releases the
       short at no load at every corner with both capacitances, and peak
       VOUT must stay at or below 1.6 V, the VGS and VDS limit of the kit's
       sg13_lv model.
     - The short-release bench. Not written yet.
   * - S2
     - Integrator local loop. Cint closes a loop round two high-impedance
       nodes, the amplifier output and X, and nothing compensates it. Rs
       isolates only the gate capacitance (0.26 pF at no load) beside the
       1.8 pF that Cint puts on X, so its phase lead is a few degrees and no
       value of Rs gives 45 deg at the FBA break.
     - serious
     - A Miller capacitor with a series resistor from X to the amplifier
       output, in the template and in the tool's small-signal circuit. The
       integrator bandwidth budget is redone before the current split is
       fixed, because the Miller network lowers the local-loop crossover.
     - The pm row at the FBA break at every condition, the tool's loop model
       with both nodes, and the planted fault rs_shorted, which must be
       checked again once the Miller network is in. The tool's model and the
       schematic carry Cc and Rz, and a test fails when the template lacks
       an element of the tool's small-signal regulator
       (``tests/test_ldo_template.py``). The pm row and the fault are not
       written yet.
   * - S3
     - Margin between the pm load rows. With 100 pF the crossover nears its
       full-load value by about 100 uA, while the replica has added only
       about 0.1 uA of bias, so the margin dips between the 10 uA and 1 mA
       rows. The tool and the benches look only at 0, 10 uA, 1 mA and 5 mA,
       so a design tuned to the rows passes with the dip.
     - serious
     - The tool's root-locus conditions and a project Tian run with the same
       45 deg limit gain 30, 50, 100 and 300 uA. This is done before the
       replica ratio and the rest currents are fixed.
     - The root locus at the added loads and the project Tian run. Neither
       is written yet.

Because the parts named in the fixes do not exist yet, each fix is carried as
a rule in the README's description of the regulator and as an open item on
the pending list.

Checks of the second review
---------------------------

S1 was not simulated, because no transistor circuit exists. The estimate
takes VDD 3.6 V, no load, a pull-up maximum of 200 to 300 uA and
Rc = 10 kohm.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - step
     - estimate
   * - X after the limiter lets go
     - With about 2.1 pF at X (1.8 pF through Cint, the gate through Rs and
       wiring), X rises at 95 to 140 V/us and reaches its ceiling near
       3.5 V within 17 to 25 ns.
   * - VOUT while X rises
     - VOUT follows X about 1.1 V lower, drawing 10 to 15 mA into 104 pF.
       That is at or under the limit, and the limiter hardly slows it. VOUT
       is near 2.3 V when X stops and creeps towards 2.7 V.
   * - FB
     - FB takes 14 % of the rise of X through Cint at first and 8 % later,
       and 42 % of VOUT through Cp behind Rc with a time constant near
       62 ns. It is at 0.35 to 0.5 V when X stops and reaches 0.6 V some
       10 to 20 ns later.
   * - recovery
     - The amplifier leaves its low rail on 2 uA of tail current before X
       falls. The pass device cannot sink, and VOUT falls only through the dump
       path and the divider, about 3 V/us for 300 uA.
   * - 1.1 nF
     - The limit holds the charging at 14.5 V/us. FB lags VOUT/2 by about
       0.45 V, so VOUT passes 2 V before FB reaches VREF and then falls at
       about 0.3 V/us, staying above 1.6 V for microseconds.

The estimated peak of 2.1 to 2.7 V exceeds 1.6 V. S1 holds.

S2 was run on the integrator_loop deck at tt. Margins are in degrees, the
worst over every 0 dB crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - case
     - FBA, 100 pF
     - FBA, 1.1 nF
     - SENSE, 100 pF
     - SENSE, 1.1 nF
   * - no load, Rs = 0
     - 12.6
     - 13.3
     - 68.3
     - 61.4
   * - no load, Rs = 100 kohm
     - 17.3
     - 16.6
     - 60.2
     - 60.2
   * - no load, best Rs of 0 to 10 Mohm
     - 17.3
     - 16.6
     -
     -
   * - 5 mA, best Rs of 0 to 10 Mohm
     - 10.4
     - 14.4
     -
     -
   * - Miller network, no load, Rs = 0
     - 60.9
     - 66.2
     - 56.2
     - 58.9
   * - Miller network, no load, Rs = 100 kohm
     - 68.3
     - 68.9
     - 48.0
     - 57.7
   * - Miller network, 10 uA, Rs = 0
     - 27.3
     - 65.9
     - 27.9
     - 69.2
   * - Miller network, 10 uA, Rs = 100 kohm
     - 14.2
     - 69.8
     - 12.7
     - 66.0

Without the Miller network the local loop crosses at 6.8 to 7.4 MHz with
12.6 to 17.3 deg at no load, and Rs adds at most 4.7 deg. The margin is
above the case's 5 deg because the deck includes Rc, whose resistive part at
FB gives some lead. A Miller network of 0.1 pF and 100 kohm, taken from a
coarse grid and not optimised, gives more than 45 deg at both breaks at no
load for Rs up to 100 kohm. It moves the local-loop crossover down to 2.6 to
3.2 MHz, close to the 2 MHz SENSE crossover at 10 uA with 100 pF, where the
SENSE margin falls to 12.7 to 27.9 deg (34.0 to 51.8 deg without the
network). The integrator bandwidth budget must
therefore be redone with the Miller network in. With Rs shorted the FBA
margin at no load stays at 60.9 to 66.2 deg, and rs_shorted may no longer
fail spec:pm at that condition.

S3 was run on the load_sweep deck at tt. The load current excludes the 5 uA
of divider and dump rest current that the pass device also carries.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - load
     - pass gm (mS)
     - SENSE, 100 pF
     - FBA, 100 pF
     - SENSE, 1.1 nF
     - FBA, 1.1 nF
   * - 0
     - 0.15
     - 60.9
     - 100.9
     - 59.3
     - 101.0
   * - 10 uA
     - 0.46
     - 44.0
     - 98.7
     - 70.0
     - 101.2
   * - 30 uA
     - 1.04
     - 36.8
     - 63.2
     - 63.4
     - 101.4
   * - 50 uA
     - 1.60
     - 35.7
     - 51.0
     - 56.7
     - 101.5
   * - 100 uA
     - 2.91
     - 38.1
     - 42.7
     - 46.6
     - 101.6
   * - 300 uA
     - 7.29
     - 48.2
     - 43.5
     - 34.9
     - 99.1
   * - 700 uA
     - 13.96
     - 59.1
     - 49.8
     - 32.0
     - 79.5
   * - 1 mA
     - 18.01
     - 63.9
     - 53.5
     - 32.5
     - 87.6
   * - 5 mA
     - 50.79
     - 82.7
     - 86.4
     - 45.7
     - 101.1

With 100 pF the SENSE margin has its minimum of 35.7 deg at 50 uA, 8.3 deg
below the 10 uA row, and the FBA margin its minimum of 42.7 deg at 100 uA,
10.8 deg below the 1 mA row. At 50 uA the deck gives 35.7 deg at 3.25 MHz,
against the case's 36 deg at 3.1 MHz. With 1.1 nF the minimum of 32.0 deg at
700 uA lies within 0.5 deg of the 1 mA row. S3 holds. The stand-in is not a
tuned design (it gives 32.5 deg at the 1 mA, 1.1 nF row). Only the dip
against the rows carries over to the regulator.

Review decks
------------

The decks in ``review_decks/`` are behavioural stand-ins, not the regulator.
The error amplifier, the class-AB stage and the pass device are ideal
controlled sources with the numbers below. Only pass_op uses the kit's
model, and it simulates the pass device alone. Each deck runs with
``ngspice -b`` in its own folder, with PDK=ihp-sg13g2 and the kit's
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`` beside it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - deck
     - contents
   * - pass_op.spice
     - The pass device of ldo_pass (100 fingers of 10 um, L = 0.45 um) at
       VOUT = 1.2 V, tt, 27 C, on the kit's sg13_hv_nmos model. It gives
       gm, gmb, gds and the gate capacitances from 0.2 uA to 6 mA.
   * - integrator_loop.spice
     - Amplifier and class-AB stage as two transconductors with their
       high-impedance nodes, with and without the Miller network, at no
       load, 10 uA and 5 mA, stepping Rs from 0 to 10 Mohm. Both breaks,
       both capacitances.
   * - load_sweep.spice
     - The integrator as one transconductor into X, scaled for a local-loop
       crossover near 7 MHz at rest. Loads from 0 to 5 mA, both breaks,
       both capacitances.

The FBA break is a voltage injection, which is exact because FBA draws no
current. The SENSE break combines a voltage and a current injection on two
copies of the circuit (Middlebrook's double injection).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - quantity
     - value assumed
   * - R1, R2
     - 150 kohm each
   * - Cp, Cint, C2
     - 10.61 pF, 2.12 pF, 12.73 pF (PI zero 100 kHz, Kp = 5,
       R2 C2 = R1 (Cp + Cint))
   * - Rc
     - 10 kohm (Rc Cp corner 1.5 MHz)
   * - output
     - 100 pF on chip, then 0.155 ohm, 1.7 nH and a 4 pF pad ahead of the
       external 0 or 1 nF
   * - amplifier (integrator_loop)
     - 25 uS into 50 fF and 10 Mohm
   * - class-AB stage (integrator_loop)
     - 60 uS into 0.1 pF of wiring and 10 Mohm
   * - Miller network (integrator_loop)
     - 0.1 pF in series with 100 kohm
   * - integrator (load_sweep)
     - 710 uS into 0.1 pF and 10 Mohm, Rs = 10 kohm
   * - load-tracking bias
     - Every transconductance scaled by 1 + Ipass/1 mA and every output
       resistance by its inverse (1 uA of bias plus Ipass/1000)
   * - pass device gm
     - EKV interpolation, gm = Ipass/(n UT) times 2/(1 + sqrt(1 + 4 Ipass/Ispec)),
       with n UT = 32.3 mV and Ispec = 0.8 mA read from pass_op
   * - pass device gmb, gds
     - 0.143 gm and gm/37, from pass_op
   * - pass device Cgs, Cgb
     - Interpolated from pass_op at each current, 0.020 and 0.229 pF at no
       load, 0.655 and 0.146 pF at 1 mA
   * - pass rest current
     - 5 uA (divider and dump path)

Third review
------------

The third review read the design description once more, with the fixes S1
to S3 in it, before the regulator's design procedure was started, and looked
for faults between the parts. The figures in the failing cases of R11 to R20
and in the next section are those of the review, taken from its
calculations, its short runs of kit devices and its feasibility runs. The
project holds none of those runs. The review also checked staging at
schematic level and the quiescent current at ff_hot and 3.6 V and found no
fault there. Each fix is carried by the design description, sections
Circuit, Budgets and Data flow.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R11
     - Passive corners. The fit held only MOS parameters, so the tool's planned
       steps used drawn resistor and capacitor values at all corners, while
       signoff runs ss_cold with wcs and ff_hot with bcs passives. At ff_hot,
       no load and 100 pF the SENSE ugf_ratio came out near 0.54 to 0.62 (limit
       0.6667), and at ss_cold near 1.5 to 1.6 (limit 1.5). A PI zero placed at
       135 kHz on drawn values sat near 85 kHz at ss_cold, which is about 16 us
       of start-up. The review ran rhigh at the three corners and read 148, 215
       and 88 kohm for a 1 by 100 um bar.
     - serious
     - The fit measures rhigh, rsil, rppd and cap_cmim at each corner's
       resistor and capacitor case and temperature, and writes their ratios
       into the corner's file. The design procedure reads them and applies
       them to every R and C in its bias calculation, its small-signal
       circuit and its start-up estimate.
     - A test that the design procedure's prediction at ff_hot moves with
       the resistor ratio (``tests/test_ldo.py``). The device fit report,
       section Passive corners, gives rhigh ratios of 1.454 at ss_cold and
       0.596 at ff_hot (215.2 and 88.24 kohm), as in the review's run. The
       ugf_prediction and startup rows at ss_cold and ff_hot are not
       written yet.
   * - R12
     - Hold-off ended on FB. The windup sits at the amplifier output A, not
       at FB. When FB nears VREF the capped pull-up returns while A is still
       at its low rail, X rises at about 100 V/us, and VOUT peaks near 2.1 to
       2.4 V with 100 pF, one to three microseconds after the release.
     - serious
     - The hold-off ends when A leaves its rail, or A is clamped to the
       class-AB working range while the limiter acts. This replaces the end
       condition in the fix of S1. The release bench takes the peak of VOUT
       until VOUT has stayed within 1 % of its final value after the
       hold-off has ended.
     - The release row at each corner with both capacitances. The hold-off
       is in the schematic (Mreset clears the latch when A leaves its rail),
       the release bench is not written yet.
   * - R13
     - Short current under the hold-off. The short current was budgeted
       with the capped pull-up, which the hold-off removes. In a sustained
       short the pull-up stays weak, the limiter holds only about 1 uA, and
       the current settles near the bare trip (8 to 12 mA for 60 to 120 mV
       on 15 ohm), at or below the 10 mA minimum. The hold-off also engages
       at start-up while the trip reference ramps.
     - serious
     - The trip is centred, and the limit loop's stability checked, with the
       pull-up current that flows under the hold-off. This changes the
       centring of R6. The hold-off is armed only once the bias is up, or
       the start-up estimate includes it.
     - The ilim row at VDD 3.0 and 3.6 V and the startup row. The current
       limit and the hold-off are in the schematic, with the latch armed at
       the start-up aid's end (R25). The startup bench runs; the short bench
       is not written yet, and the design procedure's start-up estimate does
       not include the hold-off.
   * - R14
     - Margin accepted below the pm rows. A damping ratio of 0.4 is about
       43 deg for a second-order pair, and the planned size step did not hold
       the predicted margin at the two breaks. A design that the tool accepted
       could read about 43 deg at SENSE at 50 uA with 100 pF and fail
       pm_between.
     - serious
     - The design procedure refuses a predicted margin below 50 deg at
       either break (the 45 deg limit and a guard of 5 deg for the
       prediction's error) and a damping ratio below 0.45 at any of the 72
       load and capacitance conditions of the loop rows (eight loads, three
       capacitances, three corners).
     - Tests that refuse a damping ratio of 0.44 and accept 0.46, refuse a
       margin of 49.9 deg and accept 50.1 deg, and pick the least margin
       and the worst corner with the conditions in either order
       (``tests/test_ldo.py``). A test writes the tool's small-signal
       regulator at tt, 1 mA and 100 pF out as a plain ngspice deck and
       holds its return ratio at both breaks to the tool's within 1 deg and
       2 % (``tests/test_ldo_spice.py``). That test checks the tool's
       arithmetic, not the prediction against transistors. The pm row and
       the project's row pm_between (the tian bench at 30, 50, 100 and
       300 uA, at least 45 deg) are not written yet.
   * - R15
     - Rs and the 16 MHz rejection. Rs was chosen without regard to
       psrr_16m. With 100 pF at 1 mA, VDD to VOUT at 16 MHz was about
       -22 dB with Rs near zero, -15 dB at 10 kohm and -12 dB at 30 to
       100 kohm, against at least 20 dB of rejection. With 1.1 nF it was
       -33 to -37 dB.
     - serious (stretch row)
     - The locus over Rs also computes VDD to VOUT at 16 MHz from the same
       small-signal circuit and bounds Rs by it.
     - The locus over Rs in the regulator design report, section
       Compensation, which gives the 16 MHz figure at each step of Rs. The
       psrr_16m row at 100 pF and the comparison of the tool's 16 MHz
       figure with the psrr bench at one point are not written yet.

Feasibility runs of the loop
----------------------------

After the third review the loop was searched on a linear circuit built from
kit device operating points at each corner, with the passives scaled to
their corners, Tian double injection at both breaks and 96 load and
capacitance conditions (eight loads, 0, 0.33, 0.9 and 1 nF outside, three
corners). The first run found sets with at least 60 deg at both breaks for
about 15 uA at ff_hot and 3.6 V, and it showed R16 to R18. A second run
tried the levers of R16 and R17 (the pass device at L = 1 and 2 um, a drain
cascode, C2 matched to R1 (Cp + Cint), quiescent current up to 19 uA) and
showed R19 and R20. No searched set met 50 deg at both breaks, 40 dB at
10 kHz and 10 us of linear settling together. Each search had 70 trials from
one seed, so this is evidence and not proof.

A third run put the fixes of R19 and R20 together on the loop values of the
first run, with the pull-up's gate following VDD, a 4 uA bleed beside the
divider, and either a drain cascode or the pass device at L = 1 um. Both
variants kept at least 60 deg at both breaks over all 96 conditions and at
least 40 dB at 10 kHz at each corner. The cascode gave 69 dB at 10 kHz and
40 to 42 dB at 16 MHz with 100 pF, and L = 1 um gave 52 to 57 dB and 21 to
26 dB. The quiescent budget at ff_hot and 3.6 V came to 18.7 uA before the
cascode's own bias. The pull-up in that run followed VDD ideally, so its
10 kHz figures are an upper bound, and start-up with the aid was not part of
the run. The design procedure takes the pass device at L = 1 um without a
cascode.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R16
     - 10 kHz rejection. With the margins of the first run the loop left
       only a few dB of gain at 10 kHz, and the pass device's gm/gds at
       L = 0.45 um gave 31 to 33 dB. The best margin set read 35.1 to
       35.4 dB at 1 mA at each corner, against 40 dB and well below the
       corrected budget of R7. A search that penalised rejection below
       41 dB reached 42.6 dB only at 41.3 deg.
     - serious
     - The pass stage must reject more by itself, through a longer pass
       device or a drain cascode with a filtered gate bias. The design
       procedure takes the pass device at L = 1 um, computes VDD to VOUT at
       10 kHz at each corner and both supplies, and refuses a rejection
       below 40 dB. The pull-up's reference of R20 is the first lever and
       the pass stage the second.
     - A test that refuses a 10 kHz rejection of 39.9 dB
       (``tests/test_ldo.py``). The psrr_10k row at each corner and the
       comparison of the tool's 10 kHz figure with the psrr bench at one
       point are not written yet.
   * - R17
     - Start-up from the PI zero alone. The best margin set had its PI zero
       near 27 kHz, and the 1 % settling of a small VREF step took 14 to
       56 us, against 10 us. Raising the zero or Rc to speed it up
       collapsed the FBA margin at 30 uA with 0.9 to 1 nF.
     - serious
     - A start-up aid that presets the integrator is a required part of the
       design, no longer only allowed as in R2. C2 is matched to cancel the
       slow pole in the reference path (R2 C2 equal to R1 (Cp + Cint)). The
       design procedure sets C2 in this way, and its start-up estimate
       includes the aid.
     - The startup row at each corner and the comparison of the tool's
       estimate with the startup bench at one point. The start-up aid and
       the startup bench are not written yet.
   * - R18
     - Worst conditions off the rows. The worst conditions lay off the
       locked rows, at FBA at 30 uA with 0.9 to 1 nF, at ss_cold at 5 mA
       with 0.33 nF and at SENSE at no load with 1 nF at ff_hot. Gate
       capacitances read from PSP103 operating points leave out the overlap
       (cgsol, cgdol), so the pass device's Cgd of 0.22 pF read near zero
       and the 16 MHz rejection looked better than it is.
     - serious
     - The row pm_between covers 30, 50, 100 and 300 uA at 0, 0.33, 0.9
       and 1 nF.
       The design procedure also steps the external capacitance between the
       rows (0.33 and 0.6 nF) and holds the margin and damping bars of R14
       there. The fit takes the gate capacitances from AC runs of the kit
       devices, which include the overlap.
     - A test that holds the pass device's Cgd in the design procedure to an
       AC run of the kit device within 10 % (``tests/test_ldo_spice.py``).
       The pm_between row is not written yet.
   * - R19
     - Start-up floor at no load with 1.1 nF. With the gate held, the
       follower's small-signal time constant is C n UT/I_rest. With the gate
       driven ideally to its final value, a 1 us supply ramp and 1.1 nF,
       VOUT took 8.3 to 8.8 us to stay within 1 % on the divider's current
       alone at each corner, and 13.3 us at ff_hot with a constant 4 uA.
       C2 matched cut the linear settling to about 4 us with 100 pF and at
       5 mA, but 18 us remained at no load with 1.1 nF.
     - serious
     - A bleed mirrored from IBIAS beside the divider puts a floor near 8 uA
       under the pass device's rest current at no load (in the review's
       run ff_hot is then the slowest corner, with 7.1 us at 8 uA). The
       start-up aid hands over within about 1 % of the final value, and the
       start-up estimate models the hand-over. In the design procedure the
       bleed is 4 uA beside a 3 uA divider, so the rest current is 7.5 uA
       at tt, 6.6 uA at ss_cold and 9.5 uA at ff_hot. The estimate takes
       the hand-over from the aid as built (R21 to R28); it first assumed a
       hand-over within 0.3 %, which no aid delivered.
     - The bleed counts against the iq limit, and a test refuses a branch
       sum just over that limit (``tests/test_ldo.py``). The iq row holds
       the schematic at every corner (at most 18.68 uA at ff_hot and 3.6 V).
       The startup row runs at no load and 1 nF at each corner (R21 to R26
       for its figures), and the tool's estimate is compared with the
       startup bench at two points.
   * - R20
     - Pull-up in the 10 kHz supply path. Once the pass stage was improved
       the class-AB pull-up dominated. The drain path fell to -53 dB
       (L = 1 um) and -75 dB (cascode), but the total stayed near -37 dB
       while the pull-up's gate was tied to the amplifier side. With its
       gate referenced to VDD the cascoded case reached -69 dB.
     - serious
     - The pull-up's gate is referenced to VDD through its translinear
       diodes, and the pass stage is then chosen by the tool's 10 kHz
       figure. The design procedure references the gate to VDD in its
       small-signal circuit and refuses a 10 kHz figure below 40 dB as in
       R16. A drain cascode would also lift the 16 MHz figure with 100 pF
       to about 38 dB, but the procedure takes L = 1 um without one.
     - The test of R16 that refuses 39.9 dB at 10 kHz. In the schematic the
       PMOS stack Mstack_pu and Mstack_fp hangs from VDD. The psrr_10k and
       psrr_16m rows run the psrr bench, and the tool's figures are compared
       with it (R29). No test of the pull-up's VDD reference in the
       small-signal circuit is written.

Start-up review
---------------

The start-up review read the start-up of the first transistor schematic (a
divider eight times faster than R1 and R2 until a bias-up flag) and the plan
to hold the FB plates. Its failing cases came from plain ngspice runs of that
schematic and of the hold with ideal time-controlled switches. The fixes are
built in the schematic as the aid below, and the startup bench
(``benches/tb_ldo_startup.sch``) judges them. Figures of the bench are those
of the signoff run of 2026-12-23 on the schematic.

The aid as built: while AID is high, Mplate holds FBH, the FB plates of Cint,
Rc and C2, at VREF, and Mlead_on puts Clead (4 pF) from SENSE on FB. AID
falls when A has left its low rail (Mrail) for the settling delay of Csettle,
or at the timeout of Cready from power-up. Mjoin then joins FBH to FB and
Mlead_off puts Clead's plate on VREF. Mrestart_on restarts the delay only
while AID is high, so the aid cannot come back. The hold-off latch is armed
by AIDB, and during the aid the limit holds the pull-up weak through
Mlimit_hold without latching.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R21
     - Aid current switched off at the hand-over. The first aid's divider
       drew 24 uA beside 7.5 uA of rest current at tt, no load and 1.1 nF;
       switching it off with the gate held raises VOUT by UT ln(31.5/7.5),
       37 mV.
     - serious
     - The aid draws no current from VOUT or SENSE; its only element there
       is Clead, whose plate goes from FB to VREF, both at 0.6 V, so no
       charge steps SENSE either (a first attempt with the plate to VSS
       kicked SENSE by about 15 mV). The estimate takes any aid current as
       UT ln(1 + I_aid/I_rest) (aid_vout_current, 0 here).
     - ``tests/test_ldo_startup.py`` holds that term to the hand figure of
       37 mV for 24 uA. The startup row at no load and 1 nF was missed at
       ff_hot (23.4 us on 2026-12-23), for the reason of R22; with the dump
       path of R30 it is met there (9.82 us on 2026-12-24).
   * - R22
     - The start-up state's own loop. With the plates held, the Miller
       amplifier drives the follower with Cint as a load on X, and its
       margin at no load is low.
     - serious
     - Clead adds a lead to the held loop. The design procedure computes
       that loop at no load and 1 nF at every corner (margin and travel of
       X) and holds the margin to 45 deg. It gives 23.0, 31.9 and 15.4 deg
       at tt, ss_cold and ff_hot, so the target is listed as out of reach
       with its attempts in ``ip/ldo/design.toml``. Clead's zero follows
       rhigh, so a larger Clead that helps ff_hot puts a slow pole at
       ss_cold. No slew boost is built: X travels at the tail's Miller slew,
       5.3 us at tt in the estimate.
     - ``tests/test_ldo_startup.py`` holds the tool's margin of that state
       at tt to the Tian bench with both copies forced into it (23.0
       against 23.9 deg). The startup row on 2026-12-23: 6.4 to 9.4 us at 11
       of 12 conditions, 23.4 us at ff_hot, no load, 1 nF, where the held
       loop overshot to 1.223 V. With the dump path of R30, which sinks that
       overshoot, 6.35 to 9.82 us at every condition and a peak of 1.219 V
       (signoff run of 2026-12-24).
   * - R23
     - Latches and operating points.
     - serious
     - The aid's state is the charge of Csettle and Cready, which their
       current sources hold at VDD at every operating point, so AID is low
       there; the hold-off latch is reset while A is within its range. The
       dc, iq and tian benches print aid_state and holdoff_state (AID and QB
       over VDD) and print no other figure when either is not normal.
     - ``tests/test_ldo_startup.py`` forces AID high in the dc bench and sees
       it print no vout. The signoff run read aid_state below 1e-7 and
       holdoff_state above 0.9999 at every corner and sample.
   * - R24
     - Arrival window below the offset spread.
     - serious
     - The aid ends on A leaving its rail after the settling delay, with the
       timeout; there is no window detector. The startup_mc row runs the
       bench on 40 fixed seeds at ss_cold and ff_hot.
     - startup_mc on the schematic (signoff run of 2026-12-24): every sample
       hands over. At ss_cold 8 to 12 of 40 samples per condition settle
       after 10 us (up to 25.2 us) and 12 runs are still moving in their
       last 10 us; at ff_hot 22 of 40 samples at no load with 1 nF and 3 with
       0 nF miss (up to 23.4 us), and one no-load sample still moves by
       1.4 %. The slow samples are those whose offset makes the join step of
       R28 leave the band.
   * - R25
     - The hold-off latches during a normal start-up.
     - serious
     - Marm takes AIDB, so the hold-off is armed at the aid's end; during
       the aid Mlimit_aid and Mlimit_on pull LN low while the limit acts,
       and Mlimit_hold holds the pull-up at the hold-off current.
     - The startup row at 5 mA and 1 nF: 6.4 to 9.1 us at every corner, and
       QB stays high. The short bench powers up into a short in every ilim
       run, and the release row releases a power-up into a short at every
       corner with 0 and 1 nF (R31, R32).
   * - R26
     - The estimate's tolerance and the overshoot's decay.
     - minor
     - The design procedure holds its estimate to 7.7 us and decays an
       overshoot no faster than I_rest/C. Its greatest estimate is 29.7 us
       (ff_hot, no load, 1 nF), listed as out of reach.
     - ``tests/test_ldo_startup.py``: the estimate against the bench at tt,
       5 mA, 1 nF (7.21 against 7.52 us) within 30 %. At the bench's slowest
       condition, ff_hot, no load, 1 nF, it gives 29.7 against 9.82 us, a
       listed miss, because the dump path now sinks the overshoot that the
       estimate decays at I_rest/C, and the linear held loop overshoots by
       12 % where the bench peaks at 1.7 %.
   * - R27
     - Two levers do not act at no load.
     - minor
     - Neither the tail nor the bleed was used for start-up; the levers
       tried were Clead and the join's timing, recorded as attempts.
     - ``ip/ldo/design.toml``, [unmet.startup_max_us].
   * - R28
     - The reference's load and the join offset.
     - minor
     - VREF carries the plates' current while they are held; the ports table
       of the README states it. The estimate adds one sigma of offset at FB,
       2.6 mV, to the hand-over error.
     - startup_mc shows the join offset's cost (R24). No local buffer is
       built.

Supply and short-circuit review
-------------------------------

This review set the schematic against its supply rejection, its current
limit, the release of a short and the load and line steps, with the psrr,
short, release, loadstep and linestep benches (``benches/tb_ldo_*.sch``).
Figures of the benches are those of the signoff run of 2026-12-24 on the
schematic unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R29
     - The tool's 10 kHz rejection was 6 to 8 dB optimistic (57.7 against
       51.3 dB at tt, 1 mA, 100 pF). Pinning each bias line of the
       schematic in an AC run moved the bench by under 1 dB, so no supply
       path was missing. Comparing every device's operating point with the
       tool's small-signal values found the pass device's gds 2.2 times
       larger in the kit than in the tool (1.37e-4 against 6.15e-5 S). The
       fit held one Early constant per length and drain voltage, the mean
       over the whole inversion range, and ignored the body bias; the pass
       device sits in weak to moderate inversion with VSB = 1.2 V.
     - serious
     - The fit takes ID/(gds L) as a function of the inversion level and of
       VSB from the kit's sweeps, and the tool's gds comes from the device
       as drawn. With the kit's gds for the pass device alone the tool gave
       51.3 dB; with the new fit it gives 50.8 dB.
     - ``tests/test_ldo_benches.py`` holds the tool's 10 kHz and 16 MHz
       figures to the psrr bench at tt, 1 mA, 100 pF within 3 dB (50.8
       against 51.3 dB and 31.4 against 31.1 dB). ``tests/test_fit.py``
       checks the fitted gds at the pass device's bias against the kit.
   * - R30
     - The dump path did not act on release. Mdump shared M7's gate, and M7
       rises only to about three times its rest current on a 2 to 0.1 mA
       release, because X moves by one VGS step. The dump peaked at 0.75
       to 1.25 uA against 0.31 to 0.42 uA at rest.
     - serious
     - Only the excess of a copy of M7 (one of its fingers, cascoded from
       a follower of X) over a reference on the load-tracking line NT drives
       the dump, through two current gains (Mdump_excess to Mdump_gain,
       Mdump_out_diode to Mdump, 40 um). A reference on the fixed line NB
       turned the dump on at steady load, because M7's current follows the
       load. The dump rests at leakage and the bleed takes the old dump's
       0.5 uA, so the pass device's rest current is as before.
     - dump_rest and dump_ratio rows at every corner with 0 and 1 nF. The
       attempts of the study (plain ngspice runs of the schematic) are
       listed in the README.
   * - R31
     - The short current is that of the limit loop against the held-off
       pull-up (R13). The bare trip, 1 uA times Rtrip over Rsense, is
       15.0 mA; the bench gives 18.4 to 18.5 mA at tt.
     - minor
     - None needed. The limiter sinks the hold-off current of 2 uA, so the
       sense side carries 1.2 uA and the short current is 1.2 times the
       trip. At ss_cold the current is closest to the 25 mA limit.
     - ``tests/test_ldo_benches.py`` holds the bench at tt to that hand
       calculation (18.0 mA) within 15 %. ilim row at every corner, with a
       power-up into a short in the same run.
   * - R32
     - After a short is released at no load with 1 nF, the held-off
       pull-up charges the output, VOUT overshoots, and with the old dump
       the overshoot decayed at I_rest/C and wound the integrator so that
       VOUT dipped to 1.12 V before it settled, about 100 us after the
       release.
     - minor
     - The new dump (R30) takes the overshoot, and VOUT stays within 1 %
       22 to 40 us after the release. The release bench runs 160 us after
       the release and fails when VOUT still moves.
     - release row at every corner with 0 and 1 nF, after a settled short
       and after a power-up into a short.
   * - R33
     - With wire resistance the limit trips at 8.19 to 10.74 mA, because
       Rtrip's VDD tap and Mlimit_ref's SNS tap sit on wiring that carries
       the pass current.
     - serious
     - Not mended. ilim is pending.
     - short bench on Magic's rc netlist, 2026-12-24.
