# Root-locus benchmark

The benchmark sets the tool's root locus against the same sweep in ngspice. Its circuit, `benchmarks/locus_30.cir`, is a small-signal model of a regulator loop in the tool's netlist syntax. A filtered reference drives a folded-cascode error amplifier, a Miller integrator with a zero resistor and a class-AB driver, which drives the gate of an NMOS follower. The follower output returns to the amplifier through a resistive divider and feeds an on-chip rail with five decoupling sections and the load of the oscillator domain. The stepped parameter is the pass transconductance gmp, which moves the output pole as the load current does in the regulator.

| item | value |
|---|---|
| nodes | 30 (ref and sup are held by sources) |
| elements | 73 (31 R, 33 C, 7 G, 2 V) |
| stepped parameter | gmp, the transconductance of Gp |
| range | 30 uS to 10 mS in 200 logarithmic steps |
| finite poles | 28 at every step, all real, from 985 rad/s to 4.9e12 rad/s |
| closest neighbours | 9.6 % apart in magnitude |

Every node has a resistive path to ground. Over the sweep the dominant pole moves from 5.7e3 to 3.3e5 rad/s, the output pole from 2.8e6 to 2.4e7 rad/s and the pole of the divider node from 9.3e5 to 6.1e5 rad/s. The other poles move by less than 3 %.

## Method

`benchmarks/locus_vs_ngspice.py` makes two comparisons against the same ngspice process. The whole command is set against the whole ngspice process, and the computation alone is set against that process too. It is run on 2 cores.

    taskset -c 0,1 python3 benchmarks/locus_vs_ngspice.py

The ngspice side is one batch process that runs all 200 steps. Its deck is the netlist that `mna.spice` writes at the first value of gmp, followed by a control block that sets `num_threads=1` and then runs `alter gp gain=...`, `pz ref 0 out 0 vol pol` and `print all` for each value. The deck is linear and holds no kit device, so it runs in `build/benchmark/ngspice/` beside an empty .spiceinit, which also keeps ngspice from reading one from the home directory. With `--kit` the kit's .spiceinit from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice` is placed beside the deck instead, in `build/benchmark/ngspice_kit/`, and PDK is set to ihp-sg13g2 for it. The process is timed from its start to its exit.

The command side is the whole process of

    thumbrule locus benchmarks/locus_30.cir --step gmp=30u:10m:200 --plot build/benchmark/locus.png

timed from its start to its exit, so the interpreter's start-up, the imports, the parse, the sweep and the plot are all counted. The script runs the `thumbrule` script installed beside the Python that runs the benchmark, so that the command and the computation use the same installation.

The computation side is `locus.sweep(circuit, "gmp", values)` in the benchmark's own process, timed with `time.perf_counter` after the imports and the parse of the circuit.

Each side runs once untimed and then seven times, the three in turn, and the median of the seven is kept. Both ratios are ratios of medians, and they are reported against the project's aim for 200 steps of this circuit. The aim is not enforced.

| ratio | aim |
|---|---|
| ngspice / locus.sweep | at least 10 |
| thumbrule locus / ngspice | at most 2 |

The poles of the last computation are paired at every step with those of the last ngspice run by a minimum-cost assignment on relative distance, and every pair must agree within 0.1 % of the tool's pole. The script exits with an error when ngspice fails, prints an error or warning or gives no poles at a step, when the command fails, or when any pole disagrees. Its report is also written to `build/benchmark/locus_vs_ngspice.txt`.

## Figures before the change

These figures were taken on 2026-12-23 between 06:16 and 06:29 UTC on the code of commit fec50e5, whose `thumbrule locus` steps `locus.step` over copies of the circuit. That code was run from a clone with PYTHONPATH set to the clone, and paths below are relative to the clone. Every run was pinned to cores 0 and 1 of an 8-core AMD EPYC machine. Other jobs ran on the machine at the same time, and its load average rose from 1.9 to 8.3 over the runs. The software was ngspice-45, Python 3.11.7, numpy 2.4.6 and scipy 1.17.1.

The whole processes were timed from outside in pairs, the two commands in turn, 11 times after one untimed run of each.

    thumbrule locus benchmarks/locus_30.cir --step gmp=30u:10m:STEPS --plot locus.png
    ngspice -b locus_30.spice

The decks were written by the committed script's deck writer for the same 50 or 200 values that the command steps. ngspice ran in the folder of its deck, once with no .spiceinit there or in the home directory and once with the kit's .spiceinit there and PDK=ihp-sg13g2. The ratio is the median of the ratios of the 11 pairs.

| steps | .spiceinit | thumbrule locus, median (min to max) | ngspice, median (min to max) | thumbrule / ngspice |
|---|---|---|---|---|
| 50 | none | 2.00 s (1.92 to 2.36) | 0.103 s (0.100 to 0.111) | 19.5 |
| 200 | none | 2.98 s (2.31 to 3.32) | 0.472 s (0.406 to 0.563) | 5.86 |
| 50 | the kit's | 2.08 s (1.81 to 2.88) | 0.106 s (0.101 to 0.156) | 18.8 |
| 200 | the kit's | 2.32 s (2.06 to 2.98) | 0.412 s (0.386 to 0.552) | 5.51 |

The command is the same in the rows with and without the kit's .spiceinit, so its four medians show how much the loaded machine moved it. Earlier calls of the same morning gave medians from 2.20 to 3.10 s for 200 steps. The kit's .spiceinit costs ngspice nothing that could be measured here. A call that ran the 200-step deck with it and without it in turn gave medians of 11 runs of 0.389 s and 0.386 s, a ratio of 1.00. A deck with a single step took 9 ms (8 to 18 ms), so nearly all of ngspice's time is the analyses, about 2 ms a step. The imports alone, `python3 -c 'import thumbrule.cli'`, took 1.53 s (1.42 to 1.79 s) as a whole process, which is most of the command's time.

The computation alone was `locus.step(lambda value: circuit.copy(gmp=value), values)` timed with `time.perf_counter` in one Python process after the imports and the parse, 11 times after one untimed run, under `taskset -c 0,1`.

| steps | computation, median (min to max) | ngspice without .spiceinit / computation | ngspice with the kit's .spiceinit / computation |
|---|---|---|---|
| 50 | 36.5 ms (35.9 to 38.0) | 2.8 | 2.9 |
| 200 | 143.8 ms (139.8 to 145.3) | 3.3 | 2.9 |

Against the aim for 200 steps, the computation was about 3 times faster than ngspice where 10 is asked for, and the whole command took between 5.5 and 5.9 times ngspice's wall time where at most 2 is asked for.

## Results

Every row is one run of the script, pinned with `taskset -c 0,1`, with the seven-run medians it prints. The first two rows ran the present script on the code of fec50e5 on 2026-12-23, with a temporary `locus.sweep` in the clone that stepped `locus.step` over copies of the circuit, as the committed command does. In both runs every pole agreed with ngspice's to 1.92e-8 of its magnitude or better, the largest difference being at step 1 (gmp = 30.9 uS). The other rows ran the script on the code of 282c488 on 2026-12-23 between 07:21 and 07:27 UTC, with no other job on the machine, and in each of them every pole agreed with ngspice's to 8.5e-8 or better (worst at step 8, gmp = 37.9 uS).

| code | .spiceinit | thumbrule locus | ngspice | locus.sweep | ngspice / locus.sweep | thumbrule locus / ngspice |
|---|---|---|---|---|---|---|
| fec50e5, stand-in | empty | 2545 ms | 436 ms | 205 ms | 2.13 | 5.83 |
| fec50e5, stand-in | the kit's | 2370 ms | 397 ms | 145 ms | 2.74 | 5.96 |
| 282c488 | empty | 726 ms | 394 ms | 39.9 ms | 9.87 | 1.84 |
| 282c488 | empty | 739 ms | 385 ms | 28.4 ms | 13.53 | 1.92 |
| 282c488 | empty | 734 ms | 384 ms | 37.7 ms | 10.21 | 1.91 |
| 282c488 | the kit's | 1070 ms | 516 ms | 45.8 ms | 11.27 | 2.07 |

On the code of 282c488 the computation ran 10 to 14 times faster than ngspice in three of the four runs and 9.9 times in the fourth, and the whole command took 1.84 to 2.07 times ngspice's wall time, so both aims are met in the median run and missed by a few percent in one run each. The computation went from 145 to 205 ms down to 28 to 46 ms, and the whole command from 2.4 to 3.0 s down to 0.73 to 1.07 s. Of the computation's time, about two thirds is the batched eigenvalue solve of 200 matrices of 28 by 28. Of the command's time, about 0.35 s is the import of matplotlib and 0.1 s the plot. The spread between runs of the same code (28 to 46 ms for the computation) is that of the machine, which other sessions share.

## ngspice pole-zero analysis

Two properties of the pz analysis of ngspice-45 shape the benchmark.

A voltage source with an ac value, even `ac 0`, is treated as an open circuit in pz. While `mna.spice` still wrote `ac 0` on every source, that would have left the drain of the pass device floating. `mna.spice` now writes an ac value only on a source that has one, and the script still removes the ac value from every voltage source except the input source Vref, which pz shorts when it computes poles.

The pz search walks the real axis and looks for complex pairs at minima of the determinant. It loses poles that lie close together or off the real axis, and then returns too few, too many or wrong poles, at times without a warning. Over a sweep of 10 uS to 100 mS, a reduced, earlier version of the loop with 11 poles and complex pairs at every step failed at 73 of the 200 steps. A version of the full circuit with a few complex pairs and real poles 3 to 8 % apart failed at 25 of them. The values of the present circuit keep every pole real and at least 9 % from its neighbours, and the moving poles pass no fixed pole. Any change to the circuit or to the range must be checked again with the script.

The pz search can also give up where the poles are well apart. A check outside the script on the same range with 401 steps found one point (gmp = 2.83 mS) at which pz stopped after six poles with its iteration-limit warning.

## Not measured

- Writing the ngspice deck is not counted, and neither is the parse of the circuit on the computation side.
- Only this one circuit was measured. Complex poles, MOS elements from the EKV fit and the symbolic path of the tool were not exercised.
- Memory use is not measured by the script.
- ngspice solved pz with its Sparse solver, as its log shows. No other ngspice settings were tried.
