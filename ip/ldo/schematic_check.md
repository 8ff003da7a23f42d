## Transistor schematic against the procedure

The sized transistor netlist of the regulator, `build/netlist/ldo.spice`, was run in ngspice at tt, 27 °C and a 3.3 V supply, with a 1 uA bias current, SENSE tied to VOUT and the package on VOUT. Its rest currents and its loop at SENSE were set beside the figures that the procedure gives from the sizing file. The figures below come from `python3 -m pytest -q -s tests/test_ldo_schematic.py` and, for the supply current, the iq bench at tt and 3.3 V (`signoff sim signoff/ldo.toml iq --schematic --corner tt --at vdd=3.3`), run on 2026-12-24.

| Quantity | Tool | Transistor schematic | Difference |
|---|---|---|---|
| Supply current at no load | 17.26 uA | 17.53 uA | +1.6 % |
| Phase margin at SENSE, 1 mA, no external capacitance | 109.3° | 109.7° | −0.4° |
| Unity-gain frequency at SENSE, same condition | 26.8 kHz | 27.47 kHz | ratio tool/schematic 0.976 |

The loop was broken by a 0 V probe in the SENSE wire, and its return ratio was formed by Middlebrook's double injection. The Tian bench gives the same 109.66° at 27.47 kHz at this condition, and the same test holds the two within 2° and 10 %.

At rest every transistor carries its designed current to within 20 %, and every device that the design leaves below 50 nA stays below 50 nA. The dump path's reference and output devices are among the latter. The earlier dump transistor, which shared M7's gate, carried 0.362 uA against 0.502 uA designed on 2026-12-23 and was a listed miss; it was replaced when the dump path was designed again (design review R30).

## Small-signal regulator against the operating point of the netlist

The first signoff run of the Tian bench met the pm rows everywhere, but the tool missed the FBA break at ss_cold and 5 mA by 29 to 35° (76.2° at 3.56 MHz probed against 111.2° at 2.15 MHz with 1 nF outside), and its crossover at SENSE was 13 to 15 % low at every condition. The tool's small-signal regulator was set beside the ngspice operating point of every transistor of the netlist (gm, gmb, gds, the gate capacitances with their overlap parts, and the junction capacitances), and the tool's elements were replaced one kind at a time by the simulated ones at that condition. The figures below are from one-off scripts of this comparison, which are not kept, run on the design as it stood before the changes.

| Change in the tool, ss_cold, 5 mA, 1 nF | FBA margin | FBA crossover |
|---|---|---|
| none | 111.2° | 2.15 MHz |
| gds of every device from ngspice | 112.6° | 2.09 MHz |
| every gate capacitance from ngspice | 110.8° | 2.17 MHz |
| replica current share of the cell (below) | 102.5° | 2.85 MHz |
| the same and the junction capacitances | 97.7° | 2.91 MHz |
| the same and gm of M8 and M9 from ngspice | 86.6° | 3.46 MHz |
| the same and gm and gmb of every device from ngspice | 82.8° | 3.64 MHz |
| probe | 76.2° | 3.56 MHz |

On the netlist side, holding the replica's drain REP at AC ground moved the probe to 80.1°, removing Mcap to 74.5° and removing Mdump to 77.0°.

The causes, and what was done with each, are these.

- The replica's single 1.96 um finger carries 4 to 24 % more current per width than the pass device's 9.99 um fingers at the same gate-source voltage, so the load-tracking bias was larger than the procedure's bias calculation gave it. `design.toml` now states the replica's share at rest and at 5 mA from ngspice runs of the ldo_pass cell with REP at VDD − vsg_bias (1.047 to 1.237), as it states the pass gate voltages, and `tests/test_pass_gate.py` holds both within 0.01 of a fresh run of the cell.
- The fit swept every device with its source on its bulk, so the pass device, whose source sits 1.2 V above its bulk, had gmb/gm of 0.32 against 0.20 and gm 11 % low at rest. This was the cause of the low crossover at SENSE. The fit now follows EKV's slope factor with the source-bulk voltage (section Device fit of the README), and each device of the small-signal regulator has its source-bulk voltage from the procedure's node estimates.
- The small-signal MOS had no junction capacitances. It now has the drain-bulk and source-bulk junctions of the fit.
- gds of the 0.45 um devices is up to 3.4 times that of the fit's Early constant, but it moved the FBA margin by 1.4° and is left as it is.
- The translinear loops set the split of the floating pair between M8 and M9 (41 to 59 % at ss_cold, 5 mA, and 62 to 38 % at ff_hot, no load, where the procedure takes halves). The pull-up's gate follows A by about gm9/gm8, so the split sets the pull-up's share of the output stage's transconductance. The procedure does not compute it, because that needs the threshold voltages with the drain and source-bulk voltages of each device to a few millivolts, which the fit does not give. This remains the largest difference between the tool and the netlist, and it leaves the tool 3 to 4° optimistic at the FBA break at ff_hot and light load.
- The tracking path from the pass gate through the replica, Mcap and Mdump are still outside the small-signal regulator. Together they moved the probed margin by less than 4°.

The FBA break at ss_cold and 5 mA was also badly conditioned. Rz had been set to cancel the output pole at rest, and the load-tracking bias raises the output stage's transconductance about 3.5 times at full load, so the Rz zero fell below the output pole and left a shelf in the return ratio between 0.4 and 2.5 MHz at 2 to 3 dB above unity. On that shelf 1 dB of gain error moved the crossover by a factor of about 1.6 and the margin by tens of degrees. Rz now cancels the output pole at 1 mA (`rz_load` in `design.toml`). The same one-off runs gave these figures on the transistor netlist with Rz changed alone, against the tool with the replica share but before the body effect and the junctions were added (its crossover at SENSE was still 13 to 15 % low then).

| Rz | least probed margin | largest margin difference | unity-gain ratio farthest from 1 |
|---|---|---|---|
| 38.5 kohm, cancelling at rest | 59.4° | 26.0° | 0.76 |
| 34 kohm | 58.1° | 25.3° | 0.70 |
| 30 kohm | 57.0° | 14.7° | 0.60 |
| 26 kohm | 55.8° | 5.8° | 0.85 |
| 20 kohm | 54.1° | 5.9° | 0.85 |
| 10.7 kohm, zero at infinity | 51.4° | 5.9° | 0.85 |

The procedure with all the changes above sets Rz to 27.2 kohm. The figures of every condition on the signoff run follow in the next section.
