## Transistor schematic against the procedure

The sized transistor netlist of the regulator, `build/netlist/ldo.spice`, was run in ngspice at tt, 27 °C and a 3.3 V supply, with a 1 uA bias current, SENSE tied to VOUT and the package on VOUT. Its rest currents and its loop at SENSE were set beside the figures that the procedure gives from the sizing file. The figures below come from `python3 -m pytest -q -s tests/test_ldo_schematic.py`, run on 2026-12-23.

| Quantity | Tool | Transistor schematic | Difference |
|---|---|---|---|
| Supply current at no load | 16.26 uA | 16.40 uA | +0.9 % |
| Phase margin at SENSE, 1 mA, no external capacitance | 108.4° | 109.9° | −1.5° |
| Unity-gain frequency at SENSE, same condition | 24.75 kHz | 28.36 kHz | ratio tool/schematic 0.873 |

The loop was broken by a 0 V probe in the SENSE wire. Its return ratio was formed from a voltage and a current injection by Middlebrook's double injection, and it crosses unity once. The phase margins agree to within 1.5°. The tool puts the crossover 13 % lower than the schematic does, and this difference has not been traced. The output stage's bias is not the cause. At 1 mA the schematic runs M6 and M7 at 2.70 uA against the tool's 2.39 uA, and a one-off run of the procedure with those currents, which is not kept, moved its crossover by less than 0.1 %. The netlist has several parts that the small-signal regulator leaves out. These are the bias network, the tracking path from the pass gate through the replica into the tail and floating pair, Mcap in series with the source of M6, and the dump transistor, which is driven from node A onto VOUT. The small-signal regulator also gives its transistors only Cgs, Cgd and Cgb, so it has no junction capacitances. The current limit is off in this condition, since Mlimiter carries 0.2 pA.

At rest every transistor carries its designed current to within 20 %, and every device that the design leaves below 50 nA stays below 50 nA, with one exception. The dump transistor Mdump carries 0.362 uA against 0.502 uA designed. The procedure gives it the current density of M7, which shares its gate. However, the drain of Mdump sits at VOUT (1.20 V), while the drain of M7 sits at the pass gate (1.97 V). Drain-induced barrier lowering of the 0.45 um device in weak inversion over that 0.77 V difference, which the fit's single Early constant underestimates, accounts for the shortfall. The test keeps this as a listed miss.
