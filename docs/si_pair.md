# si_pair

## 1. Design

si_pair is the read-out's pair of regulated-cascode SI memory cells: the memory cell, which samples J plus the bitline current, and an identical reference cell, which samples J alone on the same phases. The held result H is the current out of OUTP less the current out of OUTN. Each cell is the subcircuit si_cell, built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only.

Each cell holds the parts below.

| Part | Devices | Function |
|---|---|---|
| Memory | M1, PMOS, 20u/1u in 4 fingers | samples and delivers the current, in its linear region with Vds1 = 50 mV |
| Cascode | M2, PMOS, 10u/0.3u | holds the memory's drain X while the cell's node D moves |
| Regulating amplifier | NMOS followers MF1, MF2, NMOS pair MRA, MRB, PMOS mirror, PMOS second stage MS, Miller capacitor CC with a nulling pair MZN, MZP | holds X at VREF = VDD - Vds1 and drives the cascode gate C |
| Bias sink J | MJ, 16 bias units, under the cascode MJC | sinks J = 4 uA from D in both phases |
| Input amplifier | symmetric OTA with a PMOS pair, Miller capacitor CIN from its output A to the bitline, enable MIE and clamps MCN, MCP | holds the bitline at VBL while tracking, off in hold |
| Switches | S2 (A to the gate G), S2' (A to F), SD (A to D), S1 (bitline to D), SO (D to the output), park (bitline to VBL) | transmission gates of 1u/0.13u, the output switch 4u/0.13u |
| Dummies | half-size transmission gates on G and on F, driven by the complementary phases | take up the channel charge of S2 and S2' |
| Attenuator | C2 from F to G, 14.1 fF; C1 from F to VSS, 42.2 fF | divides the step of S2' before it reaches the gate |

Three choices set the topology. The bitline is held at VBL by the input amplifier, so that the bitcells' unit sources see a fixed drain. The regulating amplifier has two stages behind source followers, because a plain NMOS pair with its gates near 1.15 V has no room to drive the cascode gate (design review R1). Tracking starts with a diode phase: SD joins the amplifier side of S2 to D, so the memory settles as a plain current copier in a few nanoseconds, and the input amplifier then only has to bring the bitline back to VBL. Without the diode phase the amplifier must slew its Miller capacitor and the memory gate by 0.3 V to 0.4 V on every large step, which a 1 uA tail cannot do within the track time (design review R16 and R20).

C1 is the thesis's hold capacitor on the attenuator node (High Accuracy CMOS Switched-Current Ladder Filters, chapter 6, Fig. 35). Without it F carries only C2, so the charge of S2' passes through C2 into Cgs1 almost whole, and the divider C2 / (C2 + Cgs1) divides nothing. With C1 at three times C2 the step of S2' reaches the gate 4.4 times smaller than the step of S2. A larger C1 loads the gate side during the diode phase and slows the large steps at 125 C, where ten times C2 gave a held error of 0.56% at tt, 125 C against 0.24% at three times.

## 2. Pins

The pair has the pins in the table below. The phases are pins of the pair until the read-out's phase generator is built, and the bias lines come from the read-out's bias cell. In the bench they come from ideal sources and from kit-device diodes fed by one bias unit of 0.25 uA each.

| Pin | Direction | Function |
|---|---|---|
| BL | inout | bitline, input of the memory cell |
| BLR | inout | input of the reference cell, which carries a load matched to the bitline |
| OUTP, OUTN | inout | held current of the memory cell and of the reference cell |
| VREF | input | VDD - Vds1, the level of X |
| VBL | input | bitline level, 0.5 V |
| NB | input | gate of the NMOS bias unit, 1u/4u at 0.25 uA |
| NC | input | gate of J's cascode, from a 0.25u/8u diode at 0.25 uA |
| PB | input | gate of the PMOS bias unit, 1u/2u at 0.25 uA |
| S2, S2B | input | coarse switch S2 and its complement |
| S2F, S2FB | input | fine switch S2' and its complement |
| SD, SDB | input | diode switch and its complement |
| S1, S1B | input | input switch S1; the park switch closes on S1B |
| SO, SOB | input | output switch and its complement |
| EN, ENB | input | input amplifier on while EN is high |
| VDD, VSS | supply | 1.2 V and ground |

## 3. Operation

One sample runs through the phases in the table below, with the times of the design file. Both cells go through the same phases.

| Phase | Time | Switches | What happens |
|---|---|---|---|
| Diode | 60 ns | S1, S2, S2', SD closed; input amplifier on | the memory settles to J plus the bitline current as a current copier |
| Track | to 270 ns after the start | SD open | the input amplifier brings the bitline back to VBL and settles the gate |
| Fine | 30 ns | S2 open, S2' closed | the loop closes through S2', F and C2 |
| Hold | from 5 ns after S2' opens | S2' open, SO closed, then S1 open 5 ns later; input amplifier off | the cell delivers its held current into its output; the bitline is parked at VBL |

The next sample closes S1 first and opens SO 2 ns later, so that D never floats. The input amplifier is switched off in hold to save its current. Its clamps then pull both of its output devices firmly off, so that A stays where S2 left it and no voltage stands across S2. Without the clamps A drifted 10 mV and more from the gate over the hold and S2 leaked onto it.

## 4. Sizes

The size step (`trumirrorsizer size designs/cim_column.tcl`) takes every device parameter from ngspice operating points of the kit's models at the nine corner and temperature points, and picks the devices in the table below by the rules given. The other devices keep the sizes of the tool's table, and the report checks them at every code and point.

| Device | Size | Rule |
|---|---|---|
| Memory | 20u/1u, 4 fingers | of the widths 14, 20, 28 and 40 um, the least predicted droop of H at 500 ns among those whose overdrive at J stays at Vds1 or more at every point (20 um: 0.051 V, droop -62.6 nA at ff, 125 C) |
| Cascode | 10u/0.3u | the least gate area that keeps 50 mV of saturation margin at full scale with the output at 0.8 V and an intrinsic gain of 30 at every point |
| J | 16 units of 1u/4u under a 16 x 1u/1u cascode | both devices saturated with the cell at 0.4 V at every point, the cascode's gate from the diode of largest margin (6 mV at ff, -40 C) |
| C2 | 3.01 um square, 14.1 fF | the least Cgs1 (141 fF) over 10 |
| C1 | 5.25 um square, 42.2 fF | three times C2 |

The plan's rule of an overdrive at J of twice Vds1 is met by none of the candidates at all nine points; 14u/1u, the nearest, reaches 0.071 V. Below that rule the memory leaves its linear region near J, and gm changes from 59 uA/V at J to 99 uA/V at full scale at tt, 27 C. The dummies and the reference cell keep the feedthrough that this could turn into INL below 0.032 LSB in the bench (section 6), while the wider memory lowers the gate-source voltage at full scale and with it the gate current that causes droop.

## 5. Sizing study

The size step writes build/sizes/si_pair.report. For every code 0 to 16 at the nine points and at ss, -40 C, 1.14 V and ff, 125 C, 1.14 V it gives the bitline, the gate, X, the cascode gate against the second stage's output range, Vds1 against the memory's overdrive, and the least saturation margin, and for every device the least margin over the codes in tracking and in hold at both ends of the output range. The figures below are the extremes of that report.

| Figure | Range over codes and points |
|---|---|
| Bitline in tracking | 0.495 V to 0.503 V, inside VBL +- 25 mV |
| Memory gate | 0.514 V to 0.898 V |
| X | 1.087 V to 1.149 V; Vds1 0.051 V to 0.053 V |
| Cascode gate C | 0.521 V to 0.874 V, at least 0.42 V above the bottom and 0.14 V under the top of the second stage's range |
| Memory overdrive | 0.045 V at J to 0.309 V at full scale |
| Least saturation margin | 5 mV, the input amplifier's tail at ss, -40 C, 1.14 V in tracking; 4 mV, J's unit device at ff, -40 C in hold |

The loops are opened for AC at the input pair and at the follower, each closed for DC by an inductor, in tracking at codes 0 and 16. The input loop crosses at 2.4 MHz to 5.7 MHz with 52 to 66 degrees of phase margin, and the regulating loop at 9.8 MHz to 48 MHz with 58 to 94 degrees, so the regulating loop stays above the input loop's crossover at every point (design review R21).

The predictions of the report are given in the table below, as extremes over the nine points and the two crossings. The output resistance is rds1 (gm2 rds2) A: A is the second stage alone in the thesis's gm4 rds4 form, or the whole A_reg of follower and two stages.

| Prediction | Value |
|---|---|
| A_reg | 317 to 355 |
| Memory rout, gm4 rds4 form | 2.6 MOhm to 70 MOhm |
| Memory rout, A_reg | 30 MOhm (full scale, output at 0.8 V) to 800 MOhm |
| J's output resistance | 8.5 MOhm at 0.4 V, 14 MOhm at 0.8 V |
| Cell's rout | 7.8 MOhm to 14 MOhm, set by J |
| Loading error gout/gin at the bitline, full scale | 3.5e-4 to 7.6e-4 |
| Feedthrough of an undummied S2 on the gate | NMOS -5.6 mV, PMOS +4.5 mV at code 0 and tt, 27 C; about +80 nA net |
| The same charge through S2' and the attenuator | about 4.4 times smaller on the gate |
| Droop of H at 500 ns, gate current and switch leakage | -62.6 nA at ff, 125 C, -6.1 nA at ss, -40 C |
| Pair current in hold, held output and three bias units counted | 27.96 uA to 29.74 uA |
| Pair current in tracking, less the bitline current | 13.76 uA to 15.65 uA |

The output resistance at the bottom of the output range is J's, not the memory's. J's two devices need about 0.32 V of saturation voltage when hot, and the range ends at 0.4 V, so J's cascode runs with little margin there. This sets the error at unequal output levels (section 6).

The pair meets the 30 uA limit alone, with 16 uA of held output, J of 4 uA in each cell and about 2.2 uA in each regulating amplifier. Besides the three bias units of 0.25 uA, it leaves 0.26 uA to 2.0 uA for the rest of the read-out in hold, which at the hot points is less than the plan's 1.5 uA to 2 uA for the VBN driver with IREF. The bias cell must therefore come in under its planned share, or J or the regulating amplifiers must be trimmed; the specification does not change.

## 6. Bench results

The bench benches/si_pair.spice drives the pair from ideal sources: the bitline current through an ammeter, the phases, the output levels and the bias currents into kit-device diodes. Each bitline carries 50 fF. The codes run 16, 0, 15, 1 and so on to 8, with code 16 sampled once more, and each hold reads H with the outputs at (0.4, 0.4), (0.8, 0.8), (0.8, 0.4) and (0.4, 0.8) V at 125, 250, 375 and 500 ns after the output closes. Two more samples of code 16 hold the outputs at (0.4, 0.4) and (0.4, 0.8) V for the droop, read from 100 ns to 500 ns. The figures are defined as those of the read-out: held error over 16 uA, offset and INL in the measured LSB of each output pair. Each cell's own error is its output against the bitline current, or against zero for the reference.

The table below holds the figures of `signoff sim signoff/cim_column.toml pair --schematic --at temp=-40,27,125` at the nine points. The pair has no rows yet, as it has no layout.

| Point | Held error of H (%FS) | Memory cell (%FS) | Reference cell (%FS) | Offset (LSB) | INL (LSB) | Droop (%FS) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.172 | 0.166 | 0.143 | 0.025 | 0.001 | 0.091 |
| tt, 27 C | 0.195 | 0.282 | 0.199 | 0.028 | 0.003 | 0.123 |
| tt, 125 C | 0.396 | 0.511 | 0.518 | 0.031 | 0.022 | 0.218 |
| ss, -40 C | 0.224 | 0.173 | 0.130 | 0.025 | 0.003 | 0.106 |
| ss, 27 C | 0.268 | 0.242 | 0.197 | 0.028 | 0.002 | 0.141 |
| ss, 125 C | 0.389 | 0.762 | 0.373 | 0.032 | 0.020 | 0.212 |
| ff, -40 C | 0.265 | 0.245 | 0.164 | 0.028 | 0.001 | 0.129 |
| ff, 27 C | 0.325 | 0.356 | 0.202 | 0.030 | 0.003 | 0.195 |
| ff, 125 C | 0.375 | 0.585 | 0.609 | 0.032 | 0.032 | 0.338 |

Every figure meets the read-out's limits on the schematic: held error 1%, offset 0.25 LSB, INL 0.5 LSB, and droop half of 1%. The largest held error comes at unequal output levels, where J's output resistance (section 5) is not cancelled, and after the largest rising steps at 125 C. The bench was not run at the 1.14 V crossings, with mismatch, or on an extracted netlist.

A run of the bench takes about 20 s on one core with the transient's largest step at 2 ns. The same deck with 0.2 ns agreed within 0.005% of full scale and took 82 s.

## 7. Against the design review's probes

The design review's feasibility probes measured the planned read-out at schematic level. The table below sets their figures beside this study's and gives the cause of each difference.

| Figure | Probe | This study | Cause |
|---|---|---|---|
| Tracking time | 600 ns plus 150 ns fine (R16), later 270 ns plus 30 ns | 270 ns with a 60 ns diode phase, plus 30 ns fine | the diode phase removes the input amplifier's slewing, which bound the probes |
| Held error, worst | 0.85% to 0.93% (ff, 125 C) | 0.40% (tt, 125 C), 0.38% at ff, 125 C | the regulating loop with its nulling pair keeps 58 degrees or more at 9.8 MHz or more, the input amplifier is clamped off in hold, and C1 makes the attenuator divide |
| Droop at ff, 125 C | 0.45% to 0.53% (R15, R19) | 0.34% | a 20 um memory at a lower gate-source voltage at full scale, and no voltage across S2 in hold |
| Output resistance | 14 MOhm to 24 MOhm at 0.8 V, 6 MOhm to 12 MOhm at 0.4 V, J limiting | 10 MOhm to 14 MOhm at 0.8 V, 7.8 MOhm to 8.4 MOhm at 0.4 V, J limiting | the same limit; this cell's memory alone reaches 30 MOhm to 800 MOhm |
| Pair current in hold | 28.47 uA with J of 4.0 uA | 27.96 uA to 29.74 uA with J of 4 uA | the same branches; the hot points draw more in the regulating amplifiers' mirrors |
| Held error at ss, 125 C | 2.2% to 2.8% until the second stage was sped up (R21) | 0.39% | the regulating loop crosses at 9.8 MHz with 80 degrees there at full scale, four times the input loop's 2.4 MHz |

## 8. Faults

The three spec faults of the column were planted in the schematic pair and run through the bench at the point where each row comes closest to its limit. The cases are tests in tests/si_pair_faults.test, and the two that escape stay there as failing cases listed in signoff/pending.

| Fault | Row that must fail | Predicted figure | Caught |
|---|---|---|---|
| Memory W halved, in the sizes, both cells | inl | 0.20 LSB at ff, 125 C, against 0.5 LSB; held error 1.97% | no |
| Regulating gate (MS) shorted to VSS, memory cell | held_error | 119% at tt, 27 C | yes |
| Memory cell's C2 opened | offset | 0.033 LSB at ff, 27 C, against 0.25 LSB (0.030 without the fault) | no |

The halved memory escapes because each cell samples and delivers through its own memory, so a narrower memory moves the gate but keeps the transfer straight. It does break the held error at ff, 125 C, which is not the row the fault names. The opened C2 escapes because the dummies and the transmission gates leave too little charge for the missing attenuator to show. The design is not weakened to catch either.

## 9. Checks of the predictions

Each kind of predicted figure is compared at one point with a second simulation in tests/si_pair_predictions.test. The table below gives the comparisons; each must agree within a factor of 2 and with the same sign.

| Prediction | Second simulation | Ratio |
|---|---|---|
| Cell's rout, full scale, output at 0.8 V, tt, 27 C | AC at the output | 1.21 |
| Memory's regulated rout, J ideal | AC at the output | 1.07 |
| Gate step of the NMOS and PMOS halves of S2, codes 0 and 16 | transient of one device opening | 0.79 to 0.93 |
| Memory current change of the same | the same transient | 0.78 to 0.89 |
| Gate step of the NMOS of S2' through C1 and C2 | transient | 0.89 |
| Attenuation C2 / (C2 + Cgs1) | transient step on F, C2 present; with C2 open the gate moves 3.6 uV | 0.89 |
| Memory droop at ff, 125 C | transient of the floating gate over 500 ns | 0.90 |

The net step of an undummied transmission gate is the small difference of its two halves, and the model does not resolve it: at code 0 it predicts -1.16 mV where the transient gives -0.30 mV. It is reported and not used as a bound.

The measurement lines of the bench are tested in tests/si_pair.test on synthetic decks whose outputs are ideal sources with planted errors: an INL of 0.6 LSB and 0.4 LSB at code 8, two held errors in both orders, an offset at each output pair in turn, a droop in each droop sample, and decks with a missing reading, which must fail.

## 10. Not built yet

The pair has no layout, so it has no rows and no extracted figures. Its power-down devices (the presets of the gate and of the cascode gate, and J switched off) come with the read-out's bias cell. The phases come from ideal sources until the phase generator is built. The bench was not run at the 1.14 V and 1.26 V crossings or with mismatch. Each of these is listed in signoff/pending.
