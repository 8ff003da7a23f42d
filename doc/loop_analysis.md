# Loop analysis

The tool builds the small-signal circuit of a design by modified nodal analysis and answers four questions about it: the loop gain of the asymptotic-gain model, the return ratio at a cut wire, the poles and zeros, and which elements set each of them.

## Netlist

The circuit is written in a SPICE-like netlist that `thumbrule.mna` reads.

| element | nodes | value |
|---|---|---|
| R, C, L | a b | ohm, farad, henry |
| G (transconductance) | out+ out- ctrl+ ctrl- | siemens, current leaves out+ |
| E (voltage gain) | out+ out- ctrl+ ctrl- | gain |
| V, I (independent source) | + - | AC magnitude |
| W (wire, a loop break) | return forward | none |
| M (transistor from the fit) | d g s b | `model=DEVICE id= w= l= vds=`, optionally `vsb=` and `fingers=` |

Values follow SLiCAP's suffixes, which are case-sensitive (M is mega and m is milli), and may name a `.param` or be an expression in braces. A line that begins with `+` continues the one before it. An M element is expanded from the fitted EKV parameters at its drain current, size, drain-source voltage and source-bulk voltage (magnitudes for a PMOS, VSB 0 unless given) into M1.gm, M1.gmb, M1.rds (the output resistance 1/gds), M1.cgs, M1.cgd and M1.cgb, and into the junction capacitances M1.cdb from drain to bulk at VDS + VSB and M1.csb from source to bulk at VSB. The finger count (1 unless given) sets the edge part of the gate capacitances and how many diffusions the fingers share. An inductor is a branch with its own current, so it is a DC path. A node without a DC path to ground through R, L, V, W or E, an empty circuit, an unknown element and an undefined parameter are refused. A capacitor gives no DC path.

The commands take `--corner NAME`, which reads `models/NAME.toml` (another folder with `--models`). The corner's fitted devices serve the M elements, whose `model=` names the kit device (sg13_hv_nmos), and every R or C element marked `kind=rhigh`, `kind=rsil`, `kind=rppd` or `kind=cap_cmim` is scaled by that passive's ratio to its typical value at the corner. Without `--corner` the drawn values stand, and a corner without its file, or a kind the corner file lacks, is refused.

## Loop gain and return ratio

The loop gain L of the asymptotic-gain model is taken with a controlled source as its reference: L = -g vᵀ (G₀ + sC)⁻¹ u, where g u vᵀ is the reference's stamp and G₀ the conductance matrix without it. L is negative at DC for negative feedback, and a loop gain of positive DC sign is refused. The asymptotic gain, the direct transfer and the servo function -L/(1 - L) follow from the same matrices.

`thumbrule gain NETLIST --reference G1 --source V1 --detector out` prints the gain, the asymptotic gain, the loop gain, the servo function and the direct transfer over frequency, with gain = asymptotic gain × servo function + direct transfer/(1 - L).

A W element is a wire that a Tian probe would cut. Its first node is the side the loop returns from (VOUT for the SENSE break) and its second the side it goes into. The return ratio T comes from a voltage and a current injection at the wire, combined as in Middlebrook's double injection, so it equals what the Tian probe of a testbench reads. T is positive at DC for negative feedback. Phase margin is 180 deg plus the phase of T at each unity crossing. The least margin over all crossings is reported, with the frequency of the last crossing as the unity-gain frequency.

A Bode margin means something only when the opened loop has no pole in the right half-plane, so `thumbrule loop` first finds the poles of the opened loop and refuses the margin when any of them lies there. The refusal names those poles and says how many closed-loop poles lie in the right half-plane, which is what the Nyquist criterion would decide. Opened at a reference, the poles are those of (G₀, C). At a cut wire they follow from the two injections, because 1/(1 + T) = v(b) + i(wire), whose zeros are the poles of T. Its bordered pencil, with one copy of the circuit for each injection, also holds every closed-loop pole once, and those are taken out again. A two-stage Miller amplifier in unity feedback (`tests/cases/miller_unity.cir`) opened at its second stage has two such poles (9.6 kHz and 1.24 MHz), where the margin read 420 deg before the check.

## Poles, zeros and their elements

Closed-loop poles are the finite roots of det(G + sC). The poles of the loop gain are those of (G₀, C), and its zeros those of the pencil bordered by u and vᵀ. The algebraic part of the pencil is removed exactly before the eigenvalues are taken. The coordinates in which C vanishes (by its singular values, below 1e-13 of the largest) are eliminated through G, and where a voltage source or a wire fixes a capacitive node, the constraint and its branch current are projected out as well. What is left is a standard eigenvalue problem, so there is no infinite eigenvalue to tell from a finite one by its size, and a pole of 2e15 rad/s beside one of 1e3 rad/s is kept. A voltage source across a capacitor makes the infinite eigenvalues of the whole pencil defective, and the QZ algorithm then returns them near 1e8 times the pencil's scale, which a fixed bound on their size can't tell from a fast pole. A closed-loop pair with a damping ratio below 0.4 fails the damping check, because one cut can read a good margin while another loop rings (design review R4).

`thumbrule explain` lists every pole and zero with the elements whose normalised sensitivity (x/|p|) d|p|/dx is largest. `thumbrule locus` steps a `.param` logarithmically and plots the closed-loop poles, into `build/locus.png` unless `--plot` names another file. The matrices are stamped once, the stepped elements' stamps are added for every value, and the eigenvalues of all steps are taken in one batched call. A name that is not a parameter, a parameter that sets no element, an empty circuit and any closed-loop pole in the right half-plane, real or complex, at any step are refused, and then no plot is written. A dominant pair is placed on the Butterworth circle by choosing the second pole so that (p₁ + p₂)² = 2 (1 - L_DC) p₁ p₂, and the achievable bandwidth of an n-th order servo is ((1 - L_DC) ∏ pᵢ)^(1/n).

## The thesis circuit

`thumbrule thesis` rebuilds the small-signal circuit of figure 7-3 of the thesis Structured design of an external NMOS based linear voltage regulator for automotive applications (section 7.2) with the parameters of table 7-1, which were cut from the thesis's text by the commands recorded in `tests/fixtures/thesis.md`. The figure itself is missing from the text copy, so the circuit follows the thesis's description of it: the input pair G1 (the loop-gain reference) into R_odiff and C_inAB, the class-AB stage G2 into R_oAB and C_gd, the BUK follower with C_gs from gate to output, C_L and the divider R_1 and R_2 with C_indiff at the feedback node. The run below is `thumbrule thesis` of 2026-12-23, printed as a comparison only.

| root | tool (Hz) | table 7-2 (Hz) | ratio |
|---|---|---|---|
| P_1 | -50.11 | -50.11 | 1.000 |
| P_2 | -5601 | -5601 | 1.000 |
| P_3 | -3.089e+04 | -6.179e+04 | 0.500 |
| P_4 | -1.745e+08 | -1.745e+08 | 1.000 |
| Z_1 | -3.183e+07 | -3.183e+07 | 1.000 |
| DC loop gain | -1.565e+05 | -1.565e+05 | 1.000 |

Three poles, the zero and the DC loop gain agree. P_3 is 1/(2π R_odiff C_inAB) = 30.9 kHz in the circuit as described, half the value of the table, so the thesis's figure must load that node differently (for example with a second R_odiff). The circuit is kept as described. With the tool's poles the achievable bandwidth of the third-order servo is 111 kHz, against the thesis's 140 kHz from the table's poles. The closed loop of this uncompensated circuit has a pair in the right half-plane (damping ratio -0.42 at 105 kHz), which is what the thesis's compensation in section 7.3 addresses.

The root loci over load current step the BUK transconductance from 3 uA to 250 mA with the BUK model of appendix A. `thumbrule thesis` writes them into `build/thesis/`, and `make plots` writes the committed copies `doc/thesis/thesis_closed_loop_load.png` and `doc/thesis/thesis_loop_gain_load.png`, which say in their corner and in their PNG description that they are generated.

## Tests

The tests (`tests/test_loop.py`) compare the thesis circuit's loop gain at 1 kHz with an ngspice AC run of the netlist that the tool writes, the phase margin and unity-gain frequency of a two-pole loop with a hand calculation, and the return ratio of a loaded node with its closed form. Two two-loop cases from `tests/cases/` show a cut with a good margin beside a poorly damped pair or a poor local loop, and both are caught by the damping check. A wrong-sign loop, a floating node, an unknown element and a missing parameter are refused. The Miller amplifier is refused opened at its second stage and at a cut inside its local loop, and stands opened at its input stage and at its feedback wire. A finite pole near 2e15 rad/s is kept, a source across a capacitor gives no pole, and the pole count does not depend on the units. The batched locus agrees with single solves, and the locus refuses an empty circuit, an unknown or unused parameter and a right-half-plane pole, real (`tests/cases/locus_runaway.cir`) or complex (`tests/cases/locus_ringing.cir`). The asymptotic gain of a non-inverting stage is compared with its hand calculation, and the corner ratios of the passives move the unity-gain frequency as they should.
