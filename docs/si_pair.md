# si_pair

## 1. Design

si_pair is the read-out's pair of regulated-cascode SI memory cells: the memory cell, which samples J plus the bitline current, and an identical reference cell, which samples J alone on the same phases. The held result H is the current out of OUTP less the current out of OUTN. Each cell is the subcircuit si_cell, built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only.

Each cell holds the parts below.

| Part | Devices | Function |
|---|---|---|
| Memory | M1, PMOS, 20u/1u as four units of 5u/1u | samples and delivers the current, in its linear region with Vds1 = 50 mV |
| Cascode | M2, PMOS, 10u/0.3u | holds the memory's drain X while the cell's node D moves |
| Regulating amplifier | NMOS followers MF1, MF2, NMOS pair MRA, MRB, PMOS mirror, PMOS second stage MS, Miller capacitor CC with a nulling pair MZN, MZP | holds X at VREF = VDD - Vds1 and drives the cascode gate C |
| Bias sink J | MJ, 16 bias units, under the cascode MJC | sinks J = 4 uA from D in both phases |
| Input amplifier | symmetric OTA with a PMOS pair, Miller capacitor CIN from its output A to the bitline, enable MIE and clamps MCN, MCP | holds the bitline at VBL while tracking, off in hold |
| Switches | S2 (A to the gate G), S2' (A to F), SD (A to D), S1 (bitline to D), SO (D to the output), park (bitline to VBL) | transmission gates of 1u/0.13u, the output switch 4u/0.13u |
| Dummies | half-size transmission gates on G and on F, driven by the complementary phases | take up the channel charge of S2 and S2' |
| Memory dummies | MDM, two 5u/1u PMOS units of the pair with every terminal at VDD | end the memory group's row, so that every unit sees the same neighbours |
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

The next sample closes S1 first and opens SO 2 ns later, so that D never floats. The input amplifier is switched off in hold to save its current. Its clamps then pull both of its output devices off, so that no rail stands across S2. A then floats near the gate, and it does not stay where S2 left it: in the schematic bench at ff, 125 C it drifts 30 mV to 44 mV from the gate over the hold (tests/si_pair_hold.test), and in the extracted pair at tt, 27 C it moves 7.4 mV when the output steps by 0.4 V, through 6.0 fF from D. Without the clamps A drifted further and S2 leaked onto the gate; with A pulled to VSS the droop at ff, 125 C doubles (section 9).

## 4. Sizes

The size step (`trumirrorsizer size designs/cim_column.tcl`) takes every device parameter from ngspice operating points of the kit's models at the nine corner and temperature points, and picks the devices in the table below by the rules given. The other devices keep the sizes of the tool's table, and the report checks them at every code and point.

| Device | Size | Rule |
|---|---|---|
| Memory | 20u/1u as four units of 5u/1u | of the widths 14, 20, 28 and 40 um, the least predicted droop of H at 500 ns among those whose overdrive at J stays at Vds1 or more at every point (20 um: 0.051 V, droop -62.6 nA at ff, 125 C) |
| Cascode | 10u/0.3u | the least gate area that keeps 50 mV of saturation margin at full scale with the output at 0.8 V and an intrinsic gain of 30 at every point |
| J | 16 units of 1u/4u under a 16 x 1u/1u cascode | both devices saturated with the cell at 0.4 V at every point, the cascode's gate from the diode of largest margin (6 mV at ff, -40 C) |
| C2 | 3.01 um square, 14.1 fF | the least Cgs1 (141 fF) over 10 |
| C1 | 5.25 um square, 42.2 fF | three times C2 |

The plan's rule of an overdrive at J of twice Vds1 is met by none of the candidates at all nine points; 14u/1u, the nearest, reaches 0.071 V. Below that rule the memory leaves its linear region near J, and gm changes from 59 uA/V at J to 99 uA/V at full scale at tt, 27 C. The dummies and the reference cell keep the feedthrough that this could turn into INL below 0.032 LSB in the bench on the schematic and 0.081 LSB on the extracted pair (section 7), while the wider memory lowers the gate-source voltage at full scale and with it the gate current that causes droop.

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

The loops are opened for AC at the input pair and at the follower, each closed for DC by an inductor, in tracking at codes 0 and 16. The input loop crosses at 2.4 MHz to 5.7 MHz with 52 to 66 degrees of phase margin, and the regulating loop at 9.8 MHz to 48 MHz with 58 to 94 degrees, so the regulating loop stays above the input loop's crossover at every point (design review R21). These are the schematic's figures. Extraction lowers the regulating loop's margin well under 58 degrees.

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

The output resistance at the bottom of the output range is J's, not the memory's. J's two devices need about 0.32 V of saturation voltage when hot, and the range ends at 0.4 V, so J's cascode runs with little margin there. This sets the error at unequal output levels (section 7).

With the bench's bias diodes the pair draws under 30 uA alone, with 16 uA of held output, J of 4 uA in each cell and about 2.2 uA in each regulating amplifier. Besides the three bias units of 0.25 uA, it leaves 0.26 uA to 2.0 uA for the rest of the read-out in hold, which at the hot points is less than the plan's 1.5 uA to 2 uA for the VBN driver with IREF. The bias cell must therefore come in under its planned share, or J or the regulating amplifiers must be trimmed; the specification does not change.

## 6. Layout

layout/si_pair.py draws the pair through the kit's SG13_dev PCells, from the pair's netlist and the sizes of the size step (`make layout`). The cell is 105.9 um by 68.26 um, 7229 um2, as signoff reports it in `signoff run signoff/cim_column.toml --only drc,lvs,pex`, which passed drc, lvs and pex. `make lvs-kit` matches it with the kit's KLayout deck. The drawing below gives the floorplan, not to scale. The reference cell is the memory cell mirrored about the middle.

```
+-------------------------------------------------------------------------+  p-tap ring, VSS
| CIN  CC  C2  C1    +-------------------------------+    C1  C2  CC  CIN |  capacitor band
|                    | n-tap ring, VDD               |                    |
|                    |  D  A  B  B  A  A  B  B  A  D |                    |  memory group
|                    +-------------------------------+                    |
| row 5, PMOS: cascode, mirrors, second stage, OTA, switches  | mirrored  |
| row 4, NMOS: followers, OTA, switches                       | mirrored  |
| row 3, NMOS: J's cascode, MSL, MRA, MRB                     | mirrored  |
| rows 1 and 2, NMOS: J's units, the followers' sinks, MRT    | mirrored  |
+-------------------------------------------------------------------------+
  pins on Metal4 at the bottom edge, VDD and VSS on Metal2 straps at the left and right edges
```

The memory group holds the four 5u/1u units of each cell's memory, A of the memory cell and B of the reference cell, in one row in the order D A B B A A B B A D. The units of A stand at places 1, 4, 5 and 8 and those of B at 2, 3, 6 and 7, so both centroids fall on the middle of the row at 4.5. The generator refuses an order whose centroids are off. D are the two dummy units MDM with every terminal at VDD, so that each unit has a neighbour of the same kind on both sides. The group sits in its own n-well inside a closed n-tap ring with contacts at 0.34 um pitch and Metal1 all round, tied to VDD, and the whole pair sits inside a closed p-tap ring tied to VSS. `make check-guard-ring` reads the GDS and requires both rings (section 9).

Each cell's other devices stand in four NMOS rows with p-tap rails to VSS and one PMOS row in an n-well with an n-tap rail to VDD. The reference cell's rows are the memory cell's mirrored piece by piece, so that every piece has the same neighbours in both cells. Gate pads lie below each row and source and drain pads above it, each joined by a Metal2 stub to a Metal3 track in the channel between rows. A net that reaches more than one channel, or a pin, has a Metal4 trunk that joins them. Each cell's CIN, CC, C2 and C1 is its own cap_cmim in a band beside the memory group, above every row. No signal wire runs under a plate, and only the Metal1 lead from the VDD strap to the n-tap ring passes under the memory cell's CIN.

The routing sorts the nets into three classes by how they move, and keeps them apart by the free tracks and trunk pitches of the table below.

| Class | Nets | Kept from aggressors | Kept from other classes |
|---|---|---|---|
| Sensitive | the held gate G, the attenuator node F, the followers' outputs, the regulating amplifier's first-stage output | 3 tracks, 7 trunk pitches | 1 track, 2 trunk pitches |
| Aggressor | A, D, BL, BLR, OUTP, OUTN and every phase | | 1 track, 1 trunk pitch from quiet nets |
| Quiet | the rest | | 1 track, 1 trunk pitch between the two cells' quiet nets |

No track rule reaches the diffusion strips and their stubs inside a row, so the generator also refuses two neighbouring pieces that set a sensitive strip against an aggressor's. In the NMOS switch row the order is S2 mirrored, its dummy, the dummy of S2', S2' and SD mirrored, so that G and F face only each other and A faces A.

Each of these rules answers a run of the bench on the extracted pair, as the table below shows. The earlier versions of the layout in its first row were not committed.

| Layout | Held error of H, 27 C | Cause found |
|---|---|---|
| earlier versions | OUTP at 46 uA at first, then 5.09% down to 0.96% at tt | the followers' outputs, which carry 0.25 uA each, took coupling from BL, A and D, and CIN's bottom plate, which is A, lay over quiet wires |
| the capacitor band, G and F sensitive | 1.76% tt, 0.98% ss, 4.58% ff | the input loop rang at about 8 MHz in tracking, with the bitline at 0.490 V at the end of tracking at tt against 0.497 V on the schematic, because D coupled 1.65 fF onto the regulating amplifier's first-stage output |
| the first-stage output sensitive | 0.95% to 1.15%, ss the worst | a 0.4 V output step moved the held gate 0.43 mV against 0.07 mV on the schematic, because D faced F in the NMOS switch row with 0.51 fF and moved F by 3.3 mV |
| the rows' order and the mirrored reference, as drawn | 0.55% tt, 0.58% ss, 0.60% ff | the same step moves the gate 0.23 mV and F 0.74 mV |

The last three rows are runs of `signoff sim signoff/cim_column.toml pair --at temp=27` on the extracted pair. The causes were found with copies of the bench cut to its first three samples, run on copies of the extracted netlist with the coupling capacitors of one net or of one pair of nets removed, and the node voltages in hold were read from the same copies. Removing the capacitors from the first-stage output to D alone brought the held error of the first sample at tt, 27 C from 1.30% to 0.08% of full scale. The pair alone covers 7229 um2, more than the stretch goal of 4000 um2 for the whole column, so that goal is not met with this drawing.

## 7. Bench results

The bench benches/si_pair.spice drives the pair from ideal sources: the bitline current through an ammeter, the phases, the output levels and the bias currents into kit-device diodes. Each bitline carries 50 fF. The codes run 16, 0, 15, 1 and so on to 8, with code 16 sampled once more, and each hold reads H with the outputs at (0.4, 0.4), (0.8, 0.8), (0.8, 0.4) and (0.4, 0.8) V at 125, 250, 375 and 500 ns after the output closes. Two more samples of code 16 hold the outputs at (0.4, 0.4) and (0.4, 0.8) V for the droop, read from 100 ns to 500 ns, with the bitline side in its hold state. The figures are defined as those of the read-out: held error over 16 uA, offset and INL in the measured LSB of each output pair. Each cell's own error is its output against the bitline current, or against zero for the reference.

The pair's rows hold these figures on the extracted pair at the nine points: pair_held_error at most 1%, pair_offset at most 0.25 LSB, pair_inl at most 0.5 LSB, and pair_droop at most half of 1% of 16 uA. These figures hold with the bench's ideal VREF and bias diodes. On the bias cell's lines the held error is far over 1%. The table below holds the figures of `signoff sim signoff/cim_column.toml pair --at temp=-40,27,125` on the extracted pair (RC), which met all four rows at all nine points.

| Point | Held error of H (%FS) | Memory cell (%FS) | Reference cell (%FS) | Offset (LSB) | INL (LSB) | Droop (%FS) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.663 | 0.994 | 1.183 | 0.106 | 0.012 | 0.083 |
| tt, 27 C | 0.552 | 0.897 | 0.960 | 0.088 | 0.016 | 0.104 |
| tt, 125 C | 0.559 | 0.878 | 0.828 | 0.080 | 0.053 | 0.203 |
| ss, -40 C | 0.659 | 1.171 | 1.281 | 0.105 | 0.013 | 0.056 |
| ss, 27 C | 0.577 | 1.030 | 1.063 | 0.092 | 0.016 | 0.201 |
| ss, 125 C | 0.640 | 0.915 | 0.969 | 0.054 | 0.045 | 0.233 |
| ff, -40 C | 0.663 | 0.822 | 1.084 | 0.103 | 0.017 | 0.057 |
| ff, 27 C | 0.595 | 0.777 | 0.915 | 0.095 | 0.016 | 0.154 |
| ff, 125 C | 0.617 | 0.789 | 0.614 | 0.099 | 0.081 | 0.367 |

The table below holds the same bench on the schematic, `signoff sim signoff/cim_column.toml pair --schematic --at temp=-40,27,125`.

| Point | Held error of H (%FS) | Memory cell (%FS) | Reference cell (%FS) | Offset (LSB) | INL (LSB) | Droop (%FS) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.174 | 0.166 | 0.142 | 0.025 | 0.001 | 0.091 |
| tt, 27 C | 0.195 | 0.282 | 0.201 | 0.028 | 0.003 | 0.122 |
| tt, 125 C | 0.401 | 0.508 | 0.523 | 0.031 | 0.021 | 0.217 |
| ss, -40 C | 0.226 | 0.173 | 0.133 | 0.024 | 0.003 | 0.106 |
| ss, 27 C | 0.270 | 0.242 | 0.197 | 0.028 | 0.003 | 0.141 |
| ss, 125 C | 0.394 | 0.767 | 0.373 | 0.032 | 0.021 | 0.212 |
| ff, -40 C | 0.264 | 0.244 | 0.165 | 0.028 | 0.001 | 0.128 |
| ff, 27 C | 0.324 | 0.356 | 0.203 | 0.030 | 0.003 | 0.194 |
| ff, 125 C | 0.384 | 0.579 | 0.616 | 0.032 | 0.032 | 0.337 |

On the schematic the largest held error comes at unequal output levels, where J's output resistance (section 5) is not cancelled, and after the largest rising steps at 125 C. Extraction raises each cell's own error to 0.6% to 1.3% and the held error of H to 0.55% to 0.66%, with no code worse after a large step than after a small one. What remains is an offset between the two cells of about 0.3% of full scale at (0.4, 0.4) V, and a change of each cell's output with its level of 0.65% of full scale for 0.4 V at tt, 27 C, against 0.38% on the schematic. H does not cancel that change when the outputs differ, and the reading at (0.8, 0.4) V is the worst at every point. The offset is 0.05 LSB to 0.11 LSB against 0.03 LSB on the schematic, as the two cells' wiring is mirrored but not the same. The bench was not run at the 1.14 V and 1.26 V crossings or with mismatch.

At ss, 125 C the design review's probe missed the held error (2.2% to 2.8%, design review R21) because its input loop had 19 degrees of phase margin at full scale with the regulating loop at its crossover. In this pair the regulating loop crosses at 9.8 MHz or more on the schematic, four times the input loop's crossover (section 5), and ss, 125 C gives 0.394% on the schematic and 0.640% on the extracted pair, with no code sampled low. The same cause came back in extraction at every point, not at ss, 125 C alone. While D coupled onto the regulating amplifier's first-stage output, the input loop rang at about 8 MHz and the held error reached 4.58% at ff, 27 C (section 6).

A run of the bench on the schematic takes about 20 s on one core, with the transient's largest step at 2 ns. The same deck with 0.2 ns agreed within 0.005% of full scale and took 82 s. On the extracted pair a run takes about 2 core-minutes with ngspice's KLU solver, and the nine points took 3 min 46 s on 8 cores and 17.8 core-minutes. With the default sparse solver one run at tt, 27 C took about 20 minutes on an earlier version of the netlist.

## 8. Against the design review's probes

The design review's feasibility probes measured the planned read-out at schematic level. The table below sets their figures beside this pair's, on the schematic and on the extracted pair (section 7), and gives the cause of each difference.

| Figure | Probe | This study | Cause |
|---|---|---|---|
| Tracking time | 600 ns plus 150 ns fine (R16), later 270 ns plus 30 ns | 270 ns with a 60 ns diode phase, plus 30 ns fine | the diode phase removes the input amplifier's slewing, which bound the probes |
| Held error, worst | 0.85% to 0.93% (ff, 125 C) | schematic 0.40% (tt, 125 C), 0.38% at ff, 125 C; extracted 0.66% (tt and ff, -40 C), 0.62% at ff, 125 C | the regulating loop with its nulling pair keeps 58 degrees or more at 9.8 MHz or more on the schematic, the input amplifier is clamped off in hold, and C1 makes the attenuator divide; extraction adds an offset between the cells and a larger change of each cell's output with its level |
| Droop at ff, 125 C | 0.45% to 0.53% (R15, R19) | schematic 0.34%, extracted 0.37% | a 20 um memory at a lower gate-source voltage at full scale, and no voltage across S2 in hold |
| Output resistance | 14 MOhm to 24 MOhm at 0.8 V, 6 MOhm to 12 MOhm at 0.4 V, J limiting | 10 MOhm to 14 MOhm at 0.8 V, 7.8 MOhm to 8.4 MOhm at 0.4 V, J limiting | the same limit; this cell's memory alone reaches 30 MOhm to 800 MOhm |
| Pair current in hold | 28.47 uA with J of 4.0 uA | 27.96 uA to 29.74 uA with J of 4 uA | the same branches; the hot points draw more in the regulating amplifiers' mirrors |
| Held error at ss, 125 C | 2.2% to 2.8% until the second stage was sped up (R21) | schematic 0.39%, extracted 0.64% | the regulating loop crosses at 9.8 MHz with 80 degrees there at full scale on the schematic, four times the input loop's 2.4 MHz; on the extracted pair only while no aggressor couples onto its first-stage output (section 7) |

## 9. Faults

The three spec faults of the column were planted in the schematic pair and run through the bench at the point where each row comes closest to its limit. The cases are tests in tests/si_pair_faults.test, and the two that escape stay there as failing cases listed in signoff/pending.

| Fault | Row that must fail | Predicted figure | Caught |
|---|---|---|---|
| Memory W halved, in the sizes, both cells | inl | 0.39 LSB at ff, 125 C, against 0.5 LSB; held error 2.80% | no |
| Regulating gate (MS) shorted to VSS, memory cell | held_error | 119% at tt, 27 C | yes |
| Memory cell's C2 opened | offset | 0.039 LSB at ff, 27 C, against 0.25 LSB (0.030 without the fault) | no |

The halved memory escapes because each cell samples and delivers through its own memory, so a narrower memory moves the gate but keeps the transfer straight. It does break the held error at ff, 125 C, which is not the row the fault names. The opened C2 escapes because the dummies and the transmission gates leave too little charge for the missing attenuator to show. The design is not weakened to catch either. The figures are those of `tclsh tests/all.tcl` with the memory drawn as four units; the faults were run on the schematic pair, not on the extracted one.

The hold states of design review R11 are drawn in the circuit: in hold the memory gate sees S2 with A on its far side, S2's dummy with both ends on the gate, and C2 to F, which S2' leaves floating with A on its far side; no device on a held gate has a rail across it, and both cells go through the same phases. The droop row pair_droop is the run that covers this on the extracted pair (0.367% at ff, 125 C). tests/si_pair_hold.test is a bench-side copy of the pair bench whose cells pull A to VSS through a kit NMOS while SO is high, so that S2 has a rail across it in hold: at ff, 125 C on the schematic the droop rises from 0.34% to 0.71% of full scale in the memory cell and from 0.26% to 0.63% in the reference cell, and the test requires at least 1.5 times the product's droop.

The fault guard_ring_deleted is a patch of layout/si_pair.py, tests/faults/guard_ring_deleted.patch, that draws no n-tap ring around the memory group. signoff's fault run applies it, remakes the GDS and requires `make check-guard-ring` to fail and name the missing ring. The check itself (layout/check_guard_ring.py) reads the GDS and requires a closed n-tap ring with contacts and Metal1 around the memory group inside its n-well, tied to VDD, and a closed p-tap ring around it tied to VSS. Its cases in tests/guard_ring.test draw small layouts: a ring with a one-contact gap, a ring of the wrong tap type, a ring beside the group, rings not tied or tied to the wrong supply, a missing file, a file cut short, and a missing cell or layer fail, and the drawn si_pair passes. A ring whose corner contact is left out must fail too. The contacts on either side of such a corner lie 0.25 um apart across it, inside the 0.30 um gap that the check allows, so the check bridges gaps along x and along y apart and never across a corner.

## 10. Checks of the predictions

Each kind of predicted figure is compared at one point with a second simulation in tests/si_pair_predictions.test. The table below gives the comparisons of the run before the memory was drawn as four units; the test passed again after that change, and its ratios were not read again. Each must agree within a factor of 2 and with the same sign.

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

## 11. Not built yet

Its power-down devices (the presets of the gate and of the cascode gate, and J switched off) come with the read-out's bias cell. The phases come from ideal sources until the phase generator is built. The bench was not run at the 1.14 V and 1.26 V crossings or with mismatch. Each of these is listed in signoff/pending.
