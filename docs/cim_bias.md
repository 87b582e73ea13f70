# cim_bias

## 1. Design

cim_bias is the read-out's bias cell. It sets the unit current of every bitcell through VBN, from the 1 uA that the block sinks at IREF, and holds the dump line DUMP of the steering bitcells at the bitline's level VBL. It also makes the bias lines of the SI pair (NB, NC, PB), the pair's references VREF and VBL, and the preset levels PRM and PRR that the read-out's power-down state uses. It is built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only.

The cell holds the parts below.

| Part | Devices | Function |
|---|---|---|
| Replica loop | MC, MRA1 to MRA4 and MRB1 to MRB4, CX | IREF enters the loop node, which is the IREF pin itself, and flows through the cascode MC into two strings of four unit devices, four times a unit source's gate area at its current density, whose gates are VBN and whose drain is held at VBL. The pin rises until the replica carries IREF. |
| Keeper | MK, MKD, MKS1 and MKS2 | an NMOS follower from the loop node drives VBN at all times, loaded by a unit source of its own with its gate and drain on VBN |
| Wake sections | MF (two sections), MDS, MSK, MMNF, MNFS, MNSS | followers from the loop node and their sinks, 1 uA each, joined to VBN in the first track after power-down only |
| Hold capacitor | CH, MHS | joins the loop node in hold and in power-down |
| Copy and PB | MCP1 to MCP4, MPB, MPBS | four unit devices in series on VBN draw half of IREF from the PMOS diode of two bias units that makes PB |
| Bias lines | MMNB and MNB, MMNC and MNC, MMVC | PB's mirrors feed the NMOS diodes of NB and NC and the VC stack directly |
| Dump regulator | MDA1, MDA2, MDL1, MDL2, MDE, MDT, MDF, MDK | an NMOS pair compares DUMP with VBL over a PMOS mirror and drives the gate DG of the follower MDF, whose drain is the pin VDDC. MDK sinks four bias units from DUMP into VSSC, so that the follower never turns off |
| Wake boosts | MMBB, MBD, MBS1 to MBS3 for NB, MMCB, MCD, MCS1 to MCS3 for NC | eight more units of NB's diode and four of NC's, joined to NB and NC through the first track after power-down |
| VBL and VC | MMVC, MVCT, MVCD, MVB1, MVB2, MVB3, MVF, MVFS, CVC | a long diode near its zero-TC point sets VBL. VC is VBL plus the gate voltage of a copy of MC at the same current density, and the follower MVF, matched to MC, drives VBL |
| VREF | MRR, MRSW, MRS | a PMOS in its linear region from VDD carries one bias unit into a sink whose gate is NC |
| Presets | MDV0 to MDV5 | six PMOS diodes in series, each in its own well, divide VDD into sixths, of which PRM is 3/6 and PRR 4/6 |
| Power-down clamps | MXP, MPBP, MPBC, MVCP, MVCC, MVC, MNBC, MNCC, MDGC, MDC, MDEC, MDTC, MNFC, MBSC, MCSC, MLN5, MLW9 | tie every net of the cell to a rail or to PRR in power-down (section 3) |
| Logic | MLI1 to MLD6 | the phases S and SB (SAMPLE and not PD), HB (hold and not PD), and the wake latch WK with its first-track enable WKE, WKEB and delayed copy WKD |

The bitcells steer: each unit source stays on, and its current flows from BL or from DUMP through two switches of the same sizes (cim_bitcell datasheet, section 1). Their drains therefore stay in saturation, and the sixteen inputs no longer kick VBN by moving the units' channel charge. The sections that held VBN against that kick in the first version of this cell run only in the first track after power-down, where they charge the VBN line from its clamp. In every other phase the keeper alone drives VBN.

Four choices set the topology. The followers sit inside the replica loop, so their offset does not reach VBN, and only the replica's own mismatch does (design review R17). The replica has four times a unit's gate area at its current density, so that its mismatch reaches every cell divided by two. The keeper's sink is a unit source on VBN, not a mirror of PB: the pair's input amplifiers switch their tails at their sources, which kicks PB by some 20 mV at every track, and a sink fed from PB passed that kick to VBN. The dump regulator is an NMOS follower inside an amplifier loop, as in the probe of design review R27: the follower's source offers the dump line a low impedance, so the loop needs no compensation, and its gate sits 0.8 V to 1.0 V above VSS, which an NMOS pair with a PMOS mirror load reaches.

The dump line's current comes from VDDC and returns through VSSC with the bitline's, so I(VSSC) - I(VDDC) is the bitline current (trumirrorsizer architecture, section 2.2). The standing sink MDK returns to VSSC too, so its current cancels in that difference.

No level rests on a capacitor in power-down. Every net of the cell is clamped to a rail or preset from the divider, whose string carries 1.5 nA at tt, 27 C (section 10). The first version of this cell held PB, VC and the filtered gate of VREF's sink on their own capacitance, which leaked away within 1 ms at 125 C (design review R24). The filter on that gate is gone, and the sink's gate is NC itself.

## 2. Pins

The cell has the pins in the table below.

| Pin | Direction | Function |
|---|---|---|
| IREF | input | 1 uA sunk by the block; the replica loop's node, held at PRR in power-down |
| PD | input | power-down, active high |
| SAMPLE | input | track while high; the wake sections drive VBN in the first track after power-down. In the read-out it comes from a phase that falls after S2' opens |
| VBN | output | gate of the bitcells' unit sources |
| VBL | output | bitline level of the pair's input amplifiers and of the park switches |
| VREF | output | VDD less Vds1, the level of the memory drain X in the pair |
| NB, NC, PB | output | gates of the pair's NMOS bias unit, of J's cascode and of the PMOS bias unit, at a quarter of IREF a unit |
| PRM, PRR | output | preset levels of the memory and reference cells' amplifier side of S2 in power-down, VDD/2 and 2VDD/3 |
| DUMP | inout | dump line of the 16 bitcells, held at VBL |
| VDDC | supply | drain of the dump line's follower, joined to VDD by the level above; it carries the dumped current |
| VSSC | supply | return of the dump line's standing sink, joined to VSS by the level above with the bitcells' VSSC |
| VDD, VSS | supply | 1.2 V and ground |

## 3. Operation

The cell works in the states below.

| State | What happens |
|---|---|
| Track | SAMPLE is high. The keeper drives VBN from the loop node. CH is apart from the loop node and keeps its level. The dump regulator holds DUMP at VBL. |
| Hold | SAMPLE is low. The keeper drives VBN, and CH joins the loop node. The dump regulator goes on holding DUMP, which carries every unit's current once the inputs are released. |
| Power-down | PD is high. VBN, NB, NC, DG, DUMP and the dump amplifier's supply and tail nodes are clamped to VSS. PB, PB's diode node and the drains of the wake feeds are clamped to VDD, so every PB mirror is off. The loop node, that is the IREF pin, and CH are preset to PRR, VC to PRR, and the replica's drain to VBL, and the VC stack's top to VSS behind its own switch. VREF's sink is opened. No bias current flows. |
| Wake | PD falls, and in the bench IREF rises in 10 ns and SAMPLE rises at the same time. The wake latch WK is set by PD and cleared by the first hold. Until then the sections drive VBN beside the keeper, and NB and NC are fed and loaded by their boosts as well, at the same current density. |

The presets on the divider lie at or below the levels they stand for at every point: the loop node sits at 0.92 V to 1.16 V in operation and VC at 0.66 V to 1.0 V, against PRR at 0.8 V, and the two share the tap. A node above its preset discharges into the divider's lower half, so entering power-down draws nothing from VDD through the divider's upper half. With the loop node preset to P5 (1.0 V) the power-down current 5 us after entering power-down was 27 nA at ff, 27 C on the schematic, against 17.7 nA with PRR. The IREF pin therefore waits at 0.8 V in power-down, 0.12 V to 0.36 V under its operating level.

The first power-up of the supply was not simulated.

## 4. Sizes

The size step (`trumirrorsizer size designs/cim_column.tcl`) writes the sizes of the table below into build/sizes/cim_column.tcl and its study into build/sizes/cim_bias.report. The replica, the copy and the keeper's sink are made of the bitcell's unit device. The reference resistor and the VBL diode are chosen from operating points at the nine corner and temperature points, and the other devices keep the sizes of the tool's table.

| Device | Size | Rule |
|---|---|---|
| MRA1 to MRA4, MRB1 to MRB4 | 0.75u/8u each, two strings of four | four times a unit source's gate area at its current density, IREF split between the strings |
| MCP1 to MCP4 | 0.75u/8u each, four in series | half of IREF into PB's diode |
| MKS1, MKS2 | 0.75u/8u each, two in series | a unit source, 1 uA |
| MPB | 1u/2u, two units | PB at half of IREF, a quarter of IREF a unit |
| MC | 1u/1u | replica cascode at IREF |
| MVCD, MVF | 0.15u/1.2u | MC's current density at an eighth of IREF |
| MRR | 0.15u/3u | of 1, 1.5, 2, 3, 4 and 6 um, the length whose VDD - VREF at one bias unit is nearest Vds1 = 50 mV at tt, 27 C (51.4 mV) |
| MVB1, MVB2 | 0.15u/10u each | of 10 um to 30 um in two segments, the length whose VBL at an eighth of IREF is nearest 0.5 V at tt, 27 C (495 mV) |
| MF, MSK, MNSS | 2 x 1u/0.13u, 2 x 2u/0.3u, 2u/0.3u | the design file's two sections, one sink a section; with four or more the first track after power-down overran the track share at ff, 125 C (section 10) |
| MK | 1u/0.13u | a section's follower |
| MDA1, MDA2 | 4u/4u | the dump amplifier's pair, at a bias unit each |
| MDL1, MDL2 | 2u/8u | the pair's PMOS mirror |
| MDT | 1u/4u, two units | the pair's tail |
| MDF | 20u/0.13u | the follower, 1 uA to 17 uA |
| MDK | 1u/4u, four units | the standing sink, 1 uA |
| CX | 18.2 um square, 0.5 pF | the design file's loop capacitor |
| CH | 25.76 um square, 1 pF | the design file's hold capacitor |
| CVC | 18.2 um square, 0.5 pF | the design file's cascode capacitor |
| MBD, MCD | 8 and 4 units of NB's and NC's diodes | the design file's wake boosts |
| MXP, MPBP, MPBC, MVCP, MNFC, MBSC, MCSC | 0.5u/0.13u | the PMOS presets and clamps of power-down |
| MVCC, MDEC, MDTC | 0.5u/0.13u | the NMOS clamps of power-down, as the other clamps |
| MVCT | 1u/0.13u | the switch of the VC stack, a switch's size |
| MLN5, MLW9 | 0.6u/0.13u, 0.3u/0.13u | the logic's own sizes |

The loop capacitor went from 80 fF to 0.5 pF in the steering change. With the sections out of steady operation the keeper alone closes the loop, its pole on the 2 pF line lies under the loop's crossing at 80 fF, and VBN rang with a period of about 250 ns after each step. The IREF pin is the loop node, so the 0.3 pF that every bench puts on the pin outside the block (the design file's bias_pin_cap) adds to CX.

## 5. Sizing study

The size step writes build/sizes/cim_bias.report. It finds the replica's VBN at IREF with its drain at VBL and its transconductance from operating points of the unit source, the gate capacitance of the VBN line (32 unit devices of the column, the replica and the copy) and the transconductance of a section, and from these it predicts the time constants in the table below.

| Figure | tt, 27 C | Range over the nine points |
|---|---|---|
| VBN | 0.561 V | 0.496 V (ff, -40 C) to 0.647 V (ss, 125 C) |
| Replica gm at IREF | 5.60 uA/V | 4.10 uA/V to 7.12 uA/V |
| VBN line | 2.06 pF | 2.00 pF to 2.15 pF |
| Loop, CX and the pin's 0.3 pF over the replica's gm | 142.7 ns | 112.4 ns to 195.0 ns |
| Line, the line over the two sections' and the keeper's gm | 29.9 ns | 24.6 ns to 37.8 ns |
| Plain diode, the line over the replica's gm | 367 ns | 295 ns to 499 ns |
| VDD - VREF with the chosen resistor | 51.4 mV | 38.1 mV (ff, -40 C) to 77.4 mV (ss, 125 C) |
| VBL with the chosen diode | 495 mV | 418 mV (ff, -40 C) to 582 mV (ss, 125 C) |

The study also predicts the gap between a unit's drain in its two states. The two paths have equal drops device for device, so the gap is DUMP less VBL, the systematic offset of the regulator's pair. The pair and the load on the output side stand at the follower's gate, those on the diode side at the diode's level, so the offset is (gds of pair and load) (V_DM - V_DG) / gm of the pair. The study takes these from a half circuit of the regulator and the follower at both ends of its current, from the standing sink alone (code 16) to every unit dumped (code 0). The table below gives the prediction.

| Point | Load diode V_DM | Follower gate, code 0 | Follower gate, code 16 | Gap, code 0 | Gap, code 16 |
|---|---|---|---|---|---|
| tt, 27 C | 0.719 V | 0.906 V | 0.809 V | -4.77 mV | -2.30 mV |
| ss, 27 C | 0.670 V | 0.960 V | 0.870 V | -7.68 mV | -5.30 mV |
| ff, 125 C | 0.817 V | 0.785 V | 0.666 V | 1.00 mV | 4.75 mV |

Over the nine points the prediction runs from -7.68 mV (ss, 27 C, code 0) to 4.75 mV (ff, 125 C, code 16). The follower's gate and the load diode move apart in opposite directions with the corners, so more gain, not a shift of either level, narrows the spread. Lengthening the pair from 2 um to 4 um and the load from 4 um to 8 um raised the gain only from 35 to 39, as the long devices' drain conductance in weak inversion is set by their drain-induced barrier lowering more than by their length.

## 6. Layout

layout/cim_bias.py draws the cell through the kit's SG13_dev PCells from build/netlists/cim_bias.spice and the sizes. It measures 89.58 um by 79.38 um; signoff's area figure is 7110.9 um2, against 7597 um2 before the power-down change, which took out the filter of VREF's sink and its capacitor. Eight rows of devices run under a band of three capacitors. Their bottom plates, all on VSS, reach 0.6 um past each MIM and would stand 0.3 um apart, under the 0.6 um that the kit's rule M5.f asks beside a Metal5 line over 10 um wide; Metal5 fills the two gaps, so the plates are one piece of Metal5 tied up to the ring. The logic and the divider stand at the left of the two lowest rows, each divider device in an n-well of its own tied to its source, and the wake feeds' switches with their clamps stand in the second row. The PB mirrors fill the fourth row behind MXP and MHS. With those two at the row's right end, S, now MHS's gate, ran 56 um beside PB and coupled 3.5 fF to it in the extracted cell. The copy string ends the fifth row. The keeper's sink and the replica's two strings share one diffusion in the sixth row. The dump regulator's pair, follower, standing sink and clamps fill the seventh row under its mirror and supply switch in the top row, which keeps DG short. The IREF label sits on the loop node's trunk at the cell's bottom edge, and DUMP, VDDC and VSSC are labelled on Metal4 there too. The loop node, the held node, VC, DG, VBN, NB, NC, PB, VREF and DUMP are kept a free track from the logic nets, PD, PDB and the switched drains. The extracted netlist holds 511.5 fF of wiring (`signoff run signoff/cim_column.toml -v` on the change that joined the plates).

The cell passes signoff's drc, lvs (121 devices of the schematic, 16 ports) and pex, and `make lvs-kit` matches it. The taps are drawn as plain tap diffusion, not the kit's ntap1 and ptap1 cells.

## 7. Bench and rows

The bench benches/cim_bias.spice holds the cell with the stack of 16 steering bitcells, BL held at the cell's VBL by an ideal source, the column supply VDDC from a source of its own, and kit devices that stand in for the pair's bias devices: J of two cells under its cascode (32 units on NB and NC), the regulating amplifiers' followers, tails and second-stage sinks (16 units on NB), the input amplifiers' tails behind their enables (8 units on PB) and the gates on VREF and VBL. IREF comes from its own source, which sleeps with PD and rises to 1 uA in 10 ns into 0.3 pF outside the block. The bitline current is I(VSSC) - I(VDDC).

The bench starts with PD high at time 0, so that its operating point is the state after an infinitely long sleep. In that power-down the operating point holds WL high with every weight written 0, and WBL writes every weight to 1 at 10 ns. With WL low there, the sixteen latches would sit at their metastable point and leave it together on the first write, which stopped some runs for a time step too small. The bench then wakes three times, at codes 16, 8 and 0, the later two after 5 us of power-down, so that the dump line wakes empty, half full and full. Each wake tracks for 300 ns and holds. A long track of the same code starts 4 us after each wake and lasts 2.5 us; its window from 5 us after the wake gives the wake bands their settled values, and its last 240 ns their drift. After the first wake the steps of the row follow: from code 0, with the inputs released in the hold, to code 16, which is the first wake's long track, from 16 to 8, and from 8 to 12 after cells 1, 3, 5 and 7 were written 0 in the hold before it. Those four cells are written 1 again in the next power-down. The run lasts 34.2 us and steps by at most 5 ns; steps of 2 ns changed no figure by more than 0.002% or 2 ns at tt, 27 C and ff, 125 C on the extracted cell, at twice the time. The figures are defined below.

| Figure | Definition |
|---|---|
| vbn_step_pct | the largest \|I_BL - I_BL,settled\| from half the track time after each of the three steps to the track time, over 16 uA, the settled value taken over the last 240 ns of each long track |
| dump_mv | the largest \|V(DUMP) - V(VBL)\| over the settled windows of codes 0, 16, 8 and 12 |
| gap_code0_mv, gap_code16_mv | the mean of V(DUMP) - V(VBL) over the code 0 and code 16 windows, with its sign |
| wake_ns | the largest over the three wakes of the last time after PD falls that I_BL is more than 0.1% of full scale from its settled value, that J, the followers' sinks or the tails are more than 0.5% from theirs in ratio (both up to the end of the first track), or that VREF is more than 0.3 mV from its settled value (up to the first read, 500 ns after the track); a band still out at its window's end gives the window's end, 300 ns or 800 ns |
| drift_pct | the largest change of a band's value from its settled window to the last 240 ns of its long track, over the three wakes: I_BL in percent of 16 uA, the others in percent of their settled values; drift_bitline_pct to drift_vref_pct give each band's |
| full_scale_pct | \|I_BL/16 - IREF\| / IREF over the last 240 ns of the first wake's long track, at code 16. The row full_scale takes the full-scale bench's figure of the same name |
| wake16_ua, wake8_ua, wake0_ua | I_BL in each wake's settled window, 16 uA, 8 uA and 0 uA when the writes in power-down took |
| track_ua | the larger of the cell's supply current with IREF averaged over a wake's first track (track_wake_ua, the largest of the three wakes) and over the last 240 ns of a steady track (track_steady_ua) |
| hold_ua | the cell's supply current with IREF averaged over two holds, the larger |
| pd_na | the cell's current from VDD with IREF off, the larger of the operating point at time 0 (pd_sleep_na) and the last 400 ns of 5 us of power-down entered from operation, twice (pd_entered_na). The dump follower's leakage from VDDC is not counted |
| iref_headroom_v | VDD less the IREF pin's level, the least over the settled windows of codes 16, 8 and 0 |

The bench benches/cim_bias_fs.spice starts in power-down, writes the weights there, wakes the cell at 200 ns with SAMPLE and all inputs high and IREF rising as in the bias bench, and prints full_scale_pct = \|I_BL(16)/16 - IREF\| / IREF after 2.8 us, with I_BL = I(VSSC) - I(VDDC). It wakes once, at code 16, as the forty mismatch samples run on it; the wakes at codes 8 and 0 run in the bias bench. It writes the weights and steps as the bias bench does.

The table below holds the figures of `signoff run signoff/cim_column.toml -v` on the extracted cell (RC) with the extracted stack (C), at the nine points, on the commit that drew the bitcell's second substrate tap and joined the capacitors' bottom plates (6 min 50 s and 41.3 core-min for the whole sign-off on 8 cores). The power-down currents of section 10.1, the table of section 10.2 and the nine points of section 11 come from the same run.

| Point | full_scale_pct of the bias bench (%) | Step 0 to 16 (%FS) | Step 16 to 8 (%FS) | Step 8 to 12 (%FS) | dump_mv | drift (%) | Hold (uA) | First track (uA) | Steady track (uA) | VBL (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.080 | 0.168 | 0.113 | 0.039 | 5.2 | 0.063 | 4.14 | 7.11 | 4.11 | 0.496 |
| tt, 27 C | 0.053 | 0.125 | 0.091 | 0.041 | 5.3 | 0.122 | 4.16 | 7.34 | 4.12 | 0.501 |
| tt, 125 C | 0.156 | 0.091 | 0.091 | 0.050 | 4.1 | 0.223 | 4.26 | 7.71 | 4.23 | 0.513 |
| ss, -40 C | 0.554 | 0.111 | 0.115 | 0.035 | 11.1 | 0.068 | 4.11 | 7.17 | 4.08 | 0.549 |
| ss, 27 C | 0.432 | 0.086 | 0.096 | 0.039 | 11.1 | 0.132 | 4.13 | 7.31 | 4.09 | 0.554 |
| ss, 125 C | 0.456 | 0.081 | 0.091 | 0.047 | 10.5 | 0.242 | 4.17 | 7.45 | 4.14 | 0.565 |
| ff, -40 C | 0.181 | 0.178 | 0.120 | 0.042 | 2.3 | 0.062 | 4.18 | 7.48 | 4.15 | 0.445 |
| ff, 27 C | 0.182 | 0.128 | 0.096 | 0.047 | 1.6 | 0.124 | 4.21 | 7.83 | 4.18 | 0.450 |
| ff, 125 C | 0.732 | 0.144 | 0.093 | 0.029 | 4.8 | 0.192 | 4.56 | 9.55 | 4.53 | 0.460 |

The full-scale bench gives 0.043% to 0.703% at the nine points, worst at ff, 125 C. Forty mismatch samples at tt, 27 C give a mean plus 3 sigma of 1.00%, against 1.30% before the power-down change. The cause of that change was not studied; the bench now starts in power-down and its IREF source rises into 0.3 pF. The dump line sits within 10 mV of VBL in every settled window at six points and 10.5 mV to 11.1 mV low at the three ss points. I_BL in the three wakes' settled windows is 15.99 uA, 8.00 uA and 0.001 uA at tt, 27 C, so the writes in power-down took. The wake, the power-down current and the IREF pin are in sections 10 and 11.

The rows are in the table below. Those not met stand in signoff/pending with these figures.

| Row | Limit | Worst figure | Met |
|---|---|---|---|
| full_scale | at most 2% | 0.703%, ff, 125 C | yes |
| readout_full_scale_3sigma | at most 2%, mean plus 3 sigma of 40 samples | 1.00% | yes |
| readout_vbn_step | at most 0.1% of 16 uA | 0.178%, ff, -40 C (6 of 9 over) | no |
| readout_dump_level | at most 10 mV | 11.1 mV, ss, -40 C (3 of 9 over) | no |
| readout_bias_wake | at most 250 ns | no band in by its window's end at any point | no |
| readout_bias_drift | at most 0.05% | 0.242%, ss, 125 C (all 9 over) | no |
| readout_bias_current_hold | at most 2.5 uA | 4.56 uA, ff, 125 C | no |
| readout_bias_current_track | at most 17.5 uA | 9.55 uA, ff, 125 C, in the first track | yes |
| readout_bias_pd | at most 20 nA at 27 C | 18.6 nA from VDD, ff | yes |
| readout_iref_headroom | at least 0.3 V | 0.041 V, ss, -40 C (8 of 9 under) | no |

Beside these figures the datasheet prints the column's own current and the cell's total supply current. The column draws its 16 unit currents from VSSC at every code, 16 uA, and the dump line's standing sink adds 1 uA from VDDC to VSSC. The cell's total supply current is thus its own 4.1 uA to 4.6 uA in hold with IREF, or 7.1 uA to 9.5 uA in the first track after power-down, plus the dumped current from VDDC, which is 16 uA less the bitline current, plus the standing sink's 1 uA.

## 8. Against the design review's probes

The design review measured the planned driver, a plain diode and steered stacks at schematic level (Design review of the plan, sections 5 to 7). The table below sets their figures beside this cell's and gives the cause of each difference.

| Figure | Probe | This cell | Cause |
|---|---|---|---|
| Steered stacks with DUMP at VDD (R27) | 0.40% to 0.96% of full scale 150 ns after 0 to 16 | tests/cim_bias_diode.test, plain diode on VBN and DUMP tied to VDDC, schematic, tt, 27 C: 0.082% and 0.104% after the steps to codes 8 and 12 | the probe's steps started from code 0 with the units off; here the dump line is tied but the units stay on, and the steps to codes 8 and 12 move only the units' drain by the tied line's gap |
| Steered stacks with DUMP regulated (R27) | 0.054% or less at four points | the same copy with the dump regulator: 0.018% and 0.006% after the steps to codes 8 and 12 | the same plain diode; the regulator holds DUMP within 2.4 mV of VBL there |
| Steered stacks with this cell's driver | | 0.03% to 0.12% after the steps to codes 8 and 12 on the extracted cell, 0.08% to 0.18% after the step to code 16 | the replica's drain follows VBL, which the pair's tail enables kick through PB, and the step to code 16 starts from a hold at code 0 where DUMP carries every unit (section 12) |
| Plain diode, wake to within 1% (R9) | 1.5 us to 2.3 us, 1.8 us at tt, 27 C | 2.18 us at tt, 27 C | the wake now starts from the state of an infinitely long sleep, with the pin's 0.3 pF outside the block on the diode's node |
| Bias current with IREF (R26) | shares 2.5 uA in hold and 17.5 uA in track | 4.11 uA to 4.56 uA in hold on the extracted cell; 7.1 uA to 9.5 uA in the first track after power-down and 4.1 uA to 4.5 uA in a steady track | the keeper's unit string, IREF and the dump amplifier take 2.5 uA in hold before any bias line is fed (section 12) |
| Full scale with the replica's mismatch (R17, section 3.5 of the plan) | one-unit replica, mean plus 3 sigma 2.16% | four-unit replica: 1.00% | the replica's mismatch reaches every cell divided by two |
| Wake from an infinitely long sleep (R24) | first cell, tt, 27 C, tt, 125 C and ff, 125 C: I_BL 65% to 85% low and J 150% to 300% high at the end of the first track, settled 1.2 us to 3.7 us later | I_BL, J, the sinks and the tails out of band at the end of the first track at every point (section 10) | the cell now keeps no level in power-down, so every wake starts from the clamps and presets; the run after 1 ms of power-down agrees with the start from the operating point |
| IREF pin's level (R25) | 30 mV below VDD at ss, -40 C, 34 mV above VDD at 1.14 V | 41 mV below VDD at ss, -40 C at 1.2 V and 23 mV above VDD at 1.14 V (section 11) | the pin is still the loop node |

## 9. Checks of the predictions

Each kind of predicted figure is compared at tt, 27 C with a second simulation in tests/cim_bias_diode.test, on the schematic cell with the schematic stack. Each must agree within the ratio given.

| Prediction | Second simulation | Ratio | Bound |
|---|---|---|---|
| VBN of the replica at IREF, 0.561 V | the bench's VBN, 0.562 V | 1.00 | 0.98 to 1.02 |
| Vds1, 51.4 mV | VDD less the bench's VREF, 54.8 mV | 1.07 | 0.75 to 1.25 |
| VBL, 495 mV | the bench's VBL, 501 mV | 1.01 | 0.95 to 1.05 |
| Supply current with IREF, 4.00 uA in hold and in a steady track | the bench's 4.16 uA and 4.13 uA | 1.04 and 1.03 | 0.5 to 2 |
| Supply current with IREF in the first track after power-down, 10.0 uA | the bench's 7.24 uA | 0.72 | 0.5 to 2 |
| Loop time constant, CX and the pin's 0.3 pF over the replica's gm, 142.7 ns | 20 nA stepped into the loop node: VBN reaches 63% of its 3.26 mV shift after 156.0 ns | 1.09 | 0.5 to 2 |
| Plain diode's time constant, 367 ns | the plain diode's wake from 10% to 1% over ln 10: 469 ns | 1.28 | 0.5 to 2 |
| Gap of a unit's drain at code 0, -4.77 mV | the bench's DUMP less VBL over the code 0 window, -4.06 mV | 0.85 | 0.5 to 2, same sign |

The prediction of the first track counts the two sections, their sink and the boosts at their full currents for the whole track; the bench's track starts with PB at VDD, so the sinks and boosts come up only during it. The plain diode's time constant leaves out the pin's 0.3 pF on the diode's node. The loop's prediction leaves out the followers' gate capacitance on the loop node. The line's own time constant is not compared with a second simulation.

The bench's measures are tested in tests/cim_bias.test on decks whose currents and VREF are ideal sources with planted errors. The cases are a deviation of 0.11% and 0.09% of full scale after half the track, unequal deviations after the steps in both orders, and one before half the track that must not count. For the wake they are I_BL settling 255 ns and 245 ns after PD falls, J settling after I_BL and the followers' sinks after J, VREF 0.5 mV off in the first hold and 0.2 mV off, the wake at code 8 later than the one at code 16 and the reverse, and J 1% off and VREF 0.5 mV off at the ends of their windows. A J that drifts by 0.06% after the reference window fails and one of 0.04% meets the limit, a VREF still falling through the reference window fails, and a deck that stops before the last reference window fails. For the currents they are 2.6 uA and 2.4 uA in hold, the wake track's current larger than the steady track's and the reverse, the sleep's power-down current larger than the one entered from operation and the reverse, and the IREF pin at 0.91 V and 0.89 V and highest in either wake. The bitline current I(VSSC) - I(VDDC) is tested on the same decks: a dump line that carries 8 uA after the step to code 8 leaves I_BL as planted in every window, a leak of 0.4 uA from DUMP into BL lowers full scale by 2.5% and fails it, and a deck whose dump line is fed from VDD with no VDDC source must fail. The full-scale bench's own lines are run on 16 uA with the standing sink fed from VDDC (0%), on 16.33 uA (2.06%, fails) and on 15.7 uA (1.875%, meets). A deck without J's source and one that stops early must fail. The bench-side copies of tests/cim_bias_diode.test put a plain diode on VBN: it must not settle within the first track and must take over 1 us to wake, the copy with DUMP tied to VDDC must show the later steps over 0.1%, and the regulated dump line must leave them under half of that.

## 10. Power-down state and wake

### 10.1 Power-down state

In power-down every net of the cell is clamped to a rail or preset from the divider (section 3). tests/cim_bias_powerdown.test checks this at the nine points on the schematic cell with the schematic stack. It runs the bench's operating point with PD high, IREF off and no write, once at a gmin of 1e-12 and once at 1e-15, and fails a net of the cell that moves by more than 10 mV between the two. ngspice's gmin acts on the devices' junctions only, and with it alone not even the first cell's filter moved, so each run also puts the same conductance from every net to ground (gshunt). The test plants that filter, four long PMOS devices switched off by PD in front of a capacitor, in a copy of the cell, and requires it to be found.

The first run of the test on this cell found the VC stack's inner nodes, PB's diode node, the middle nodes of two logic stacks, the dump amplifier's supply and tail nodes, and the drains of PB's mirrors behind their feed switches. Each got a clamp, a new order of its stack (MLH1 and MLH2), a switch at the top of its stack (MVCT), or, for the feed switches, removal, as PB clamped to VDD turns every mirror off. Eight points now hold every net within 10 mV. At ss, -40 C the divider carries 18 pA, and the 1 pA that a gmin of 1e-12 puts on each net moves PRM by 20 mV, PRR and the nets preset from it by 17 mV and VBL by 15 mV; that case is listed as a miss. The divider carries 1.5 nA at tt, 27 C, 0.33 nA at ss, 27 C and 6.9 nA at ff, 27 C, so a string stiff enough at ss, -40 C would draw some three times as much at ff, 27 C, past the power-down share.

The table below gives the cell's current from VDD in power-down on the extracted cell at 27 C, in the operating point of an infinitely long sleep and 5 us after entering power-down from operation, and the row readout_bias_pd, the larger.

| Point | Sleep (nA) | 5 us after entering (nA) | Row (nA) |
|---|---|---|---|
| tt, 27 C | 3.43 | 3.04 | 3.43 |
| ss, 27 C | 0.90 | 1.78 | 1.78 |
| ff, 27 C | 18.61 | 17.57 | 18.61 |

At 125 C the cell draws 70.8 nA at tt, 17.5 nA at ss and 311 nA at ff from VDD in power-down; no row holds it. The presets take the charge of the loop node, CH and VC into the divider's lower half on entering power-down (section 3). With the loop node preset to the divider's tap at 5/6 of VDD instead, the current 5 us after entering power-down was 27 nA at ff, 27 C on the schematic, against 17.7 nA now.

### 10.2 Wake

The bench wakes the cell three times from the state of an infinitely long sleep or 5 us of power-down (section 7). The table below gives, for the worst of the three wakes at each point on the extracted cell, how far each band stands from its settled value at the end of its window: I_BL, J, the followers' sinks and the tails at the end of the first 300 ns track, VREF at the first read 500 ns later.

| Point | I_BL (%FS) | J (%) | Sinks (%) | Tails (%) | VREF (mV) |
|---|---|---|---|---|---|
| tt, -40 C | 10.5 | 100.0 | 100.0 | 99.1 | 21.6 |
| tt, 27 C | 7.0 | 100.3 | 99.8 | 71.6 | 21.1 |
| tt, 125 C | 7.1 | 86.3 | 84.0 | 47.3 | 21.3 |
| ss, -40 C | 53.2 | 100.0 | 100.0 | 100.2 | 43.3 |
| ss, 27 C | 28.0 | 100.0 | 100.0 | 100.2 | 45.4 |
| ss, 125 C | 19.0 | 99.1 | 98.4 | 90.6 | 41.3 |
| ff, -40 C | 6.9 | 89.4 | 86.8 | 27.3 | 10.3 |
| ff, 27 C | 5.9 | 59.0 | 56.3 | 17.8 | 9.8 |
| ff, 125 C | 1.8 | 41.9 | 39.9 | 11.5 | 9.4 |

No band is inside its limit at any point, so wake_ns reads the windows' ends, 797 ns to 800 ns. Run on past the first track in a copy of the deck on the extracted cell, J comes within 0.5% of its settled value some 2.7 us after PD falls at tt, 27 C and 3.6 us after at ss, -40 C, and VREF within 0.3 mV some 2.3 us after at both. The first track starts with PB at VDD, so J, the sinks and the tails come up only as PB falls on the copy's current, once VBN has risen.

The wake of 250 ns is out of reach with this topology. The IREF pin is the loop node, so the loop integrates the difference between IREF and the replica's current on CX and the pin's 0.3 pF outside the block. The pin's capacitance alone over the replica's 5.6 uA/V gives 54 ns at tt, 27 C, and bringing I_BL within 0.1% of full scale from VBN at 0 V takes some six of those, over 300 ns, before the CX and the line add theirs (section 5 predicts 143 ns with CX). The bias lines follow VBN through the copy and PB: NB carries 1.8 pF of the pair's gates on a diode of one bias unit, an estimated 280 ns once the boosts are off. The attempts below were run on the schematic at tt, 27 C, ss, -40 C, tt, 125 C and ff, 125 C.

1. The presets of the first version: the loop node at 5/6 of VDD, PB and VC at PRR, and eleven sections. Every band was still out at the end of the first track. VBN overshot, with I_BL 30% high at tt, 27 C, and the first track drew 24 uA at tt, 27 C and 41 uA at ff, 125 C with IREF, against the track share of 17.5 uA, since PB at PRR overdrove every mirror at the hot fast corner.
2. PB preset to 5/6 of VDD, and fewer sections: six drew 21.8 uA at ff, 125 C in the first track, four 18.6 uA, three 16.9 uA and two 15.2 uA. Two were kept; the bands stayed out.
3. PB clamped to VDD and the loop node and VC preset to PRR, for the power-down current of section 10.1. The first track now draws 7.1 uA to 9.5 uA on the extracted cell, and the bands stay out.

A filter made of four NMOS devices with their gates on VDD, tried on the gate of VREF's sink in place of the first cell's, let NC settle over microseconds through its capacitor, and was taken out with its capacitor.

The run outside CI with 1 ms of power-down before the first wake at ff, 125 C on the extracted cell (`signoff sim signoff/cim_column.toml biassleep --corner ff --at temp=125`) agrees with the start from the operating point. At the first wake it leaves I_BL 1.22% of full scale, J 42.1% and VREF 9.20 mV from their settled values at the ends of their windows, against 1.35%, 41.3% and 9.18 mV from the operating point, and its power-down current from VDD at the end of the sleep is 309.7 nA, the operating point's being 309.8 nA. full_scale, the dump level and the pin's level agree within 0.01% of their values, and the hold current within 0.04% (4.560 uA against 4.562 uA). The run steps by up to 20 ns, so its step figure (0.19% against 0.14%) is not comparable. It took 6 min 38 s on one core, run again after the bitcell's second substrate tap and the joined bottom plates, against the operating-point figures of section 7's run.

### 10.3 Drift

The bands drift between their settled windows and the end of their long tracks by 0.06% to 0.24% on the extracted cell, over the 0.05% that the row readout_bias_drift allows, worst at 125 C. J and the followers' sinks drift, and the same figure comes at all three wakes, so it is not the wake's tail: the pair's input tails switch at each track's start and move PB and NB, which settle over microseconds on their lines. In a probe on the schematic at tt, 27 C during this change, the drift fell from 0.107% to 0.009% with the tails' stand-ins held on, and stayed at 0.107% with them switched at their drains. The tails are the pair's, whose re-sizing is the next step of the plan.

## 11. IREF pin

The IREF pin is the replica loop's node: IREF enters it, the cascode MC takes the replica's current from it, and the keeper and the sections follow it down to VBN. Its level is therefore VBN plus the gate voltage of an NMOS follower at about 1 uA with VBN under its source, 0.89 V to 1.16 V. The table below gives VDD less the pin's level in track on the extracted cell, the figure of the row readout_iref_headroom, at the nine points of section 7 and at the two 1.14 V crossings (`signoff sim signoff/cim_column.toml bias --corner ss --at temp=-40 --at vdd=1.14`, and the same at ff, 125 C).

| Point | Pin (V) | VDD less the pin (V) |
|---|---|---|
| tt, -40 C | 1.051 | 0.149 |
| tt, 27 C | 1.028 | 0.172 |
| tt, 125 C | 0.998 | 0.202 |
| ss, -40 C | 1.159 | 0.041 |
| ss, 27 C | 1.142 | 0.058 |
| ss, 125 C | 1.116 | 0.084 |
| ff, -40 C | 0.942 | 0.258 |
| ff, 27 C | 0.918 | 0.282 |
| ff, 125 C | 0.891 | 0.309 |
| ss, -40 C, 1.14 V | 1.163 | -0.023 |
| ff, 125 C, 1.14 V | 0.896 | 0.244 |

The row holds at ff, 125 C alone. At ss, -40 C and 1.14 V the pin sits 23 mV above VDD, where the chip's PMOS bias source cannot feed it, so the cell would not wake there with a real source (design review R25). The run at 1.14 V also gives full_scale 0.94% and a dump level of 23 mV at ss, -40 C, and 0.67% and 3.1 mV at ff, 125 C.

The attempts below were run at ss, -40 C on the schematic, the worst point, as copies of the bench's deck.

1. The cell as built: the pin at 1.159 V, 0.041 V under VDD.
2. The keeper and the two sections ten times wider, 10u/0.13u, so that they run deeper in weak inversion: the pin at 1.043 V, 0.157 V under VDD.
3. The same with the keeper's sink at half the current, a string of four units: the pin at 1.025 V, 0.175 V under VDD.

No sizing of the followers closes the gap. At ss, -40 C VBN is 0.585 V, and an sg13_lv_nmos with 0.58 V under its source needed 0.44 V between gate and source at 0.5 uA in a 10 um device (attempt 3), so a follower's gate sits at 1.03 V at best, 0.17 V under VDD at 1.2 V and 0.11 V under it at 1.14 V. The pin must leave the loop node: the replica's drain held at VBL by an amplifier whose output drives the followers, with the pin on the replica's drain at about 0.5 V. That loop has two integrating nodes, the pin and the amplifier's output, and needs its own compensation against the 0.3 pF outside the block; it is not built in this cell. The same change takes the pin's capacitance out of the loop's time constant (section 10).

## 12. Not met and not built

The rows readout_vbn_step, readout_dump_level, readout_bias_wake, readout_bias_drift, readout_iref_headroom and readout_bias_current_hold are not met and stand in signoff/pending, as does the power-down case at ss, -40 C (section 10). The attempts of the wake, the drift and the IREF pin are in sections 10 and 11. The attempts recorded below were run on the schematic cell with the schematic stack at tt, 27 C (`signoff sim signoff/cim_column.toml bias --schematic --corner tt --at temp=27` and copies of its deck), unless a line says otherwise.

The step figure went through these attempts, in the steering change.

1. Steering with the sections out of steady operation and the loop capacitor at 80 fF gave 2.66%. VBN rang with a period of about 250 ns, as the keeper's pole on the line lay under the loop's crossing.
2. A loop capacitor of 0.5 pF gave 0.87% and one of 1 pF 0.79%. The ringing was gone, and 0.5 pF was kept.
3. Changes of the dump regulator alone (a 1 uA standing sink, a narrower pair, 200 fF to 300 fF on DG) left 0.79% to 0.97%. With the pair's input tails held enabled, the steps to codes 8 and 12 fell to 0.013% and 0.06%: the tails' enables kick PB by about 20 mV at each track, and PB's mirror fed the keeper's sink. A cascoded copy starved PB, a 1 pF filter on the keeper's sink line slowed the wake past the first step, and PB's diode at twice the current halved the figure at a cost of 0.5 uA.
4. The keeper's sink made a unit string on VBN, with the standing sink at 1 uA and a 20 um follower, gave 0.58%, 0.12% and 0.14% after the three steps, and was kept. PB's diode at twice the current then changed nothing.

With the power-down change the step to code 16 comes 4 us after the wake, and the extracted cell reads 0.08% to 0.18% after it and 0.03% to 0.12% after the steps to codes 8 and 12. The kick on PB comes from the pair's input tails, which switch at their sources. In a probe on the schematic at tt, 27 C during this change, the figure moved only from 0.138% to 0.134% with the tails' stand-ins held on, and to 0.130% with them switched at their drains, so the kick is not the whole of the step figure. The step to code 16 starts from a hold in which DUMP carries every unit.

The hold current went through these attempts: steering took the sections out of steady tracking (track 19.7 uA to 24.6 uA became 4.1 uA to 5.2 uA, hold unchanged at first); the copy into PB went to half of IREF with PB's diode at two units (0.5 uA less); the keeper's sink line and its feed went with the unit string on VBN (0.25 uA less). The cell draws 4.11 uA to 4.56 uA in hold with IREF on the extracted cell. IREF takes 1 uA, the keeper's unit string 1 uA and the dump amplifier 0.5 uA, which already fills the share of 2.5 uA; PB's copy takes 0.5 uA, the feeds of NB, NC and VREF 0.25 uA each and VC and VBL 0.125 uA each. The share holds only with a keeper and a dump amplifier of a few hundred nanoamperes between them, and with bias lines fed from IREF's own path.

The dump level misses at the three ss points, where the regulator's pair holds DUMP some 10 mV under VBL in the settled windows (section 5 predicts -5.3 mV to -7.7 mV on the schematic; the extracted cell sits 2 mV to 4 mV lower).

Joined by their pins, the built cell and si_pair already miss the column's rows held_error, offset and inl, as the pair's phase steps move NB and NC, and NC moves VREF's sink and so VREF between the sample and the read.

The first power-up of the supply was not run. The bench was not run at 1.26 V.
