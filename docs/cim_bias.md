# cim_bias

## 1. Design

cim_bias is the read-out's bias cell. It sets the unit current of every bitcell through VBN, from the 1 uA that the block sinks at IREF, and holds it while the inputs switch. It also makes the bias lines of the SI pair (NB, NC, PB), the pair's references VREF and VBL, and the preset levels PRM and PRR that the read-out's power-down state uses. It is built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only.

The cell holds the parts below.

| Part | Devices | Function |
|---|---|---|
| Replica loop | MC, MR1 and MR2, CX | IREF enters the loop node X and flows through the cascode MC into a copy of the unit source whose gate is VBN and whose drain is held at VBL. X rises until the replica carries IREF. |
| Output | MF (eleven sections), MDS and MSK, the keeper MK and MKS | NMOS followers from X drive VBN. The sections and their sinks carry 1 uA each while SAMPLE is high; the keeper carries 1 uA always. |
| Hold capacitor | CH, MHS | joins X in hold, where only the keeper drives the line and the loop would ring |
| Copy and PB | MCP1, MCP2, MPB, MPBS | a second unit source on VBN draws IREF's copy from the PMOS diode that makes PB |
| Bias lines | MMNS and MNS, MMNF and MNSS, MMNB and MNB, MMNC and MNC | PB's mirrors feed the NMOS diodes of NS (the keeper's sink), NSS (the sections' sinks, fed only while SAMPLE is high), NB and NC |
| Wake boosts | MMBB, MBD, MBS1 to MBS3 for NB, MMCB, MCD, MCS1 to MCS3 for NC | eight more units of NB's diode and four of NC's, with their feeds, joined to NB and NC through the first track after power-down |
| VBL and VC | MMVC, MVCD, MVB1, MVB2, MVF, MVFS, CVC | a long diode near its zero-TC point sets VBL. VC is VBL plus the gate voltage of a copy of MC at the same current density, and the follower MVF, matched to MC, drives VBL |
| VREF | MRR, MRS, MRF1 to MRF4, CRF | a PMOS in its linear region from VDD carries one bias unit. Its sink's gate is NC filtered by a long PMOS chain onto CRF |
| Presets | MDV0 to MDV5 | six PMOS diodes in series, each in its own well, divide VDD into sixths, of which PRM is 3/6 and PRR 4/6 |
| Logic | MLI1 to MLD6 | the phases S and SB (SAMPLE and not PD), HB (hold and not PD), and the wake latch WK with its delayed copy WKD |

Four choices set the topology. The followers sit inside the replica loop, so their offset does not reach VBN, and only the replica's own mismatch does (design review R17). The sections switch with SAMPLE at a fixed current density, so that the follower's gate-source voltage, and with it X, is the same in track and in hold. The sections' sinks take their gate from NSS, a line of their own that is fed only in track: in a trial on the schematic with the sinks on a line shared with the keeper, the sinks' drains jumping at each switch kicked that line and left I_BL 1.3% off at half the track time. In power-down PB, VC and the filtered gate of VREF's sink keep their levels on their own capacitance, because their feeds depend on PB, which cannot wake faster than the loop that makes it.

## 2. Pins

The cell has the pins in the table below.

| Pin | Direction | Function |
|---|---|---|
| IREF | input | 1 uA sunk by the block, shunted to VSS in power-down |
| PD | input | power-down, active high |
| SAMPLE | input | the sections drive VBN while it is high. In the read-out it comes from a phase that falls after S2' opens |
| VBN | output | gate of the bitcells' unit sources |
| VBL | output | bitline level of the pair's input amplifiers and of the park switches |
| VREF | output | VDD less Vds1, the level of the memory drain X in the pair |
| NB, NC, PB | output | gates of the pair's NMOS bias unit, of J's cascode and of the PMOS bias unit, at a quarter of IREF a unit |
| PRM, PRR | output | preset levels of the memory and reference cells' amplifier side of S2 in power-down, VDD/2 and 2VDD/3 |
| VDD, VSS | supply | 1.2 V and ground |

## 3. Operation

The cell works in the states below.

| State | What happens |
|---|---|
| Track | SAMPLE is high. The sections and their sinks drive VBN from X. CH is apart from X and keeps its level. |
| Hold | SAMPLE is low. The keeper alone drives VBN, and CH joins X, so that the loop, now driving VBN through the keeper's 1 uA, stays stable. |
| Power-down | PD is high. IREF is shunted to VSS, VBN, NB, NC and NS are clamped to VSS, every feed of the bias lines is cut and VREF's sink is opened, so no bias current flows. X is preset to PRR and the replica's drain to VBL. PB, VC and the filtered gate of VREF's sink are held on their capacitance. |
| Wake | PD falls, and in the bench IREF rises and SAMPLE rises at the same time. The wake latch WK is set by PD and cleared by the first hold. Until then NB and NC are fed and loaded by their boosts as well, at the same current density, and the boosts' feeds stop a few nanoseconds after their diodes leave NB and NC. |

The first power-up of the supply was not simulated. PB and VC then have no held level to start from and rise with VBN through the copy.

## 4. Sizes

The size step (`trumirrorsizer size designs/cim_column.tcl`) writes the sizes of the table below into build/sizes/cim_column.tcl and its study into build/sizes/cim_bias.report. The replica and the copy are the bitcell's unit source. The reference resistor and the VBL diode are chosen from operating points at the nine corner and temperature points, and the other devices keep the sizes of the tool's table.

| Device | Size | Rule |
|---|---|---|
| MR1, MR2, MCP1, MCP2 | 0.75u/8u each, two in series | the bitcell's unit source |
| MC | 1u/1u | replica cascode at IREF |
| MVCD, MVF | 0.15u/1.2u | MC's current density at an eighth of IREF |
| MRR | 0.15u/3u | of 1, 1.5, 2, 3, 4 and 6 um, the length whose VDD - VREF at one bias unit is nearest Vds1 = 50 mV at tt, 27 C (51.4 mV) |
| MVB1, MVB2 | 0.15u/10u each | of 10 um to 30 um in two segments, the length whose VBL at an eighth of IREF is nearest 0.5 V at tt, 27 C (495 mV) |
| MF | 11 x 1u/0.13u | the design file's eleven sections |
| MSK, MNSS | 11 x 2u/0.3u, 2u/0.3u | one sink a section, fed 1 uA from four PB units |
| MK, MKS | 1u/0.13u, 2u/0.3u | a section's density at 1 uA |
| CX | 7.24 um square, 80 fF | the design file's loop capacitor, set under 100 fF as the extracted loop node adds 20 fF of wiring and couplings |
| CH | 25.76 um square, 1 pF | the design file's hold capacitor |
| CVC, CRF | 18.2 um square, 0.5 pF | the design file's cascode and filter capacitors |
| MBD, MCD | 8 and 4 units of NB's and NC's diodes | the design file's wake boosts |

## 5. Sizing study

The size step writes build/sizes/cim_bias.report. It finds the replica's VBN at IREF with its drain at VBL and its transconductance from operating points of the unit source, the gate capacitance of the VBN line (32 unit devices of the column, the replica and the copy) and the transconductance of a section, and from these it predicts the time constants in the table below.

| Figure | tt, 27 C | Range over the nine points |
|---|---|---|
| VBN | 0.561 V | 0.496 V (ff, -40 C) to 0.647 V (ss, 125 C) |
| Replica gm at IREF | 5.60 uA/V | 4.10 uA/V to 7.12 uA/V |
| VBN line | 2.06 pF | 2.00 pF to 2.15 pF |
| Loop, CX over the replica's gm | 14.2 ns | 11.2 ns to 19.5 ns |
| Line, the line over the sections' and keeper's gm | 7.5 ns | 6.2 ns to 9.5 ns |
| Plain diode, the line over the replica's gm | 367 ns | 295 ns to 499 ns |
| VDD - VREF with the chosen resistor | 51.4 mV | 38.1 mV (ff, -40 C) to 77.4 mV (ss, 125 C) |
| VBL with the chosen diode | 495 mV | 418 mV (ff, -40 C) to 582 mV (ss, 125 C) |

Vds1 rises with temperature because the resistor's mobility falls while its current, a quarter of IREF, does not. VBL sits near the diode's zero-TC point and moves with the corners by 75 mV either way. The replica's drain follows it, so the unit current does not. The pair was sized at VBL = 0.5 V and Vds1 = 50 mV, and the read-out is the first place where both cells see these levels.

## 6. Layout

layout/cim_bias.py draws the cell through the kit's SG13_dev PCells from build/netlists/cim_bias.spice and the sizes. It measures 81.42 um by 67.48 um; signoff's area figure is 5471 um2. Five rows of devices run under a band of the four capacitors: the logic and the divider at the left of the two lowest rows, each divider device in an n-well of its own tied to its source, the PB mirrors with their switches in the fourth row and the loop node's devices at the right under CX and CH. The router keeps a free track between the loop node, the held nodes, VBN, NB, NC, PB and VREF and the logic nets and switched drains, and six free pitches between their vertical trunks. The largest couplings left in the extracted cell are 9.7 fF from VBN to VC, 4.4 fF from PB to PD, 3.9 fF from VBN to the sections' switched drain and 2.6 fF from VBN to the loop node. Removing any one of them from the extracted netlist changed the step figure at tt, 27 C by less than 0.01% of full scale.

The cell passes signoff's drc, lvs (104 devices) and pex, and `make lvs-kit` matches it. The taps are drawn as plain tap diffusion, not the kit's ntap1 and ptap1 cells.

## 7. Bench and rows

The bench benches/cim_bias.spice holds the cell with the stack of 16 bitcells, BL held at the cell's VBL by an ideal source, IREF from its own source with 50 fF on its pin, and kit devices that stand in for the pair's bias devices: J of two cells under its cascode (32 units on NB and NC), the regulating amplifiers' followers, tails and second-stage sinks (16 units on NB), the input amplifiers' tails behind their enables (8 units on PB) and the gates on VREF and VBL. It writes all weights to 1, runs a sample, 5 us of power-down, the wake at t0 with code 16 and 300 ns of track, a step from code 0 to 16 and one from 16 to 8, each tracked for 1.5 us. The figures are defined below.

| Figure | Definition |
|---|---|
| vbn_step_pct | the largest \|I_BL - I_BL,settled\| from half the track time after each step to the track time, over 16 uA, the settled value taken over the last 240 ns of the long track |
| wake_ns | the last time after t0 that I_BL is more than 0.1% from its settled value, that J, the followers' sinks or the tails are more than 0.5% from theirs in ratio (both up to the end of the first track), or that VREF is more than 0.3 mV from its final value (up to the first read, 500 ns after the track) |
| hold_ua, track_ua | the cell's supply current and IREF, averaged over a hold and over the last 240 ns of a track |
| pd_na | the cell's supply current and IREF 4.5 us into power-down |

The bench benches/cim_bias_fs.spice writes the weights in power-down, wakes the cell with SAMPLE and all inputs high, and prints full_scale_pct = \|I_BL(16)/16 - IREF\| / IREF after 2.8 us. The forty mismatch samples run on it.

The table below holds the figures of `signoff run signoff/cim_column.toml` on the extracted cell (RC) with the extracted stack (C), at the nine points.

| Point | full_scale (%) | Step 0 to 16 (%FS) | Step 16 to 8 (%FS) | wake (ns) | I_BL in band (ns) | VREF in band (ns) | Hold (uA) | Track (uA) | VREF (V) | VBL (V) | IREF pin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.080 | 0.058 | 0.018 | 346 | 286 | 346 | 4.90 | 20.1 | 1.160 | 0.496 | 1.063 |
| tt, 27 C | 0.026 | 0.114 | 0.036 | 334 | over 300 | 334 | 5.05 | 21.4 | 1.146 | 0.501 | 1.046 |
| tt, 125 C | 0.078 | 0.095 | 0.017 | 361 | over 300 | 361 | 5.44 | 23.8 | 1.123 | 0.513 | 1.025 |
| ss, -40 C | 0.498 | 0.022 | 0.032 | 352 | over 300 | 352 | 5.06 | 19.7 | 1.158 | 0.550 | 1.171 |
| ss, 27 C | 0.398 | 0.072 | 0.042 | 334 | over 300 | 334 | 5.15 | 20.9 | 1.142 | 0.555 | 1.158 |
| ss, 125 C | 0.453 | 0.175 | 0.019 | 365 | over 300 | 365 | 5.39 | 23.2 | 1.117 | 0.566 | 1.142 |
| ff, -40 C | 0.358 | 0.068 | 0.006 | 328 | 227 | 328 | 4.78 | 20.5 | 1.159 | 0.446 | 0.956 |
| ff, 27 C | 0.358 | 0.122 | 0.031 | 335 | 246 | 335 | 4.97 | 21.9 | 1.147 | 0.451 | 0.938 |
| ff, 125 C | 0.868 | 0.144 | 0.028 | 351 | 241 | 351 | 5.95 | 24.6 | 1.127 | 0.466 | 0.915 |

J and the followers' sinks are not inside 0.5% of their later values by the end of the first track at any point, and the tails at most points. The current in power-down at 27 C is 3.7 nA at tt, 0.7 nA at ss and 17.7 nA at ff, and 308 nA at ff, 125 C. Forty mismatch samples at tt, 27 C give a mean plus 3 sigma of full_scale of 2.16%, with I_BL(16) spread by 126 nA (one sigma).

The rows are in the table below. Those not met stand in signoff/pending with these figures.

| Row | Limit | Worst figure | Met |
|---|---|---|---|
| full_scale | at most 2% | 0.868%, ff, 125 C | yes |
| readout_full_scale_3sigma | at most 2%, mean plus 3 sigma of 40 samples | 2.16% | no |
| readout_vbn_step | at most 0.1% of 16 uA | 0.175%, ss, 125 C (4 of 9 points over) | no |
| readout_bias_wake | at most 250 ns | 365 ns, ss, 125 C (all 9 over) | no |
| readout_bias_current_hold | at most 2.5 uA | 5.95 uA, ff, 125 C | no |
| readout_bias_current_track | at most 17.5 uA | 24.6 uA, ff, 125 C | no |
| readout_bias_pd | at most 20 nA at 27 C | 17.7 nA, ff | yes |

The track time is the design file's 300 ns, the pair's track and fine phases, until the read-out sets t_track. On the schematic cell and the schematic stack the step figure is 0.004% to 0.072% at eight points and 0.125% at ff, 125 C (`signoff sim signoff/cim_column.toml bias --schematic --at temp=-40,27,125`). Extraction slows the loop: the same schematic with the devices' layout flag pre_layout=0, which the extracted devices carry, gave 0.062% at tt, 27 C against 0.043%, and the extracted cell 0.114%; removing the wiring resistance, the loop node's and VBN's ground capacitance or any one coupling from the extracted netlist moved it by less than 0.01%. In a trial on the extracted netlists of the CI run, CX drawn at 5.2 um square instead of 7.24 um gave 0.093% at tt, 27 C, 0.083% at ff, 27 C, 0.095% at ff, 125 C and 0.115% at ss, 125 C. It was not run at the other points, the wake or the mismatch samples, and was not adopted.

## 8. Against the design review's probes

The design review measured the planned driver and a plain diode at schematic level (Design review of the plan, sections 5 and 6). The table below sets their figures beside this cell's and gives the cause of each difference.

| Figure | Probe | This cell | Cause |
|---|---|---|---|
| Plain diode, I_BL after 16 inputs rise (R10) | 27.5% high 160 ns to 210 ns later | 10.8% at half the track (150 ns) to 300 ns, tt, 27 C, on the schematic with the schematic stack | the bench-side copy keeps the copy into PB on VBN, 0.1 pF more on the line, and reads from 150 ns on |
| Plain diode, wake to within 1% (R9) | 1.5 us to 2.3 us, 1.8 us at tt, 27 C | 1.87 us at tt, 27 C | the same line and the same diode |
| Driver, both steps (R17) | within 0.1% after 107 ns to 125 ns at three points | under 0.1% from 150 ns at 8 of 9 points on the schematic, at 5 of 9 on the extracted cell | the probe's followers sat outside a replica loop; here they sit inside it, and extraction slows the loop |
| Driver, wake (R17) | within 200 ns at three points | I_BL in band by 227 ns to 286 ns at four points and not by 300 ns at five, extracted; the bias currents and VREF later | the pair's bias lines are part of this wake, and NB carries 1.8 pF of the pair's gates |
| Driver current (R17) | 11.9 uA to 17.3 uA in track, 1.5 uA to 1.75 uA in hold with IREF | 19.7 uA to 24.6 uA in track, 4.8 uA to 6.0 uA in hold with IREF | this cell also makes NB, NC, PB, VREF and VBL for the pair, keeps 1 uA in the keeper and runs PB's diode at IREF |
| Full scale with the followers' offset (R17) | 0.56% of unit current a mV on VBN, followers outside the loop | the followers are inside the loop; the replica's own mismatch gives a mean plus 3 sigma of 2.16% | one unit source as replica |

## 9. Checks of the predictions

Each kind of predicted figure is compared at tt, 27 C with a second simulation in tests/cim_bias_diode.test, on the schematic cell with the schematic stack. Each must agree within the ratio given.

| Prediction | Second simulation | Ratio | Bound |
|---|---|---|---|
| VBN of the replica at IREF, 0.561 V | the bench's VBN | 1.00 | 0.98 to 1.02 |
| Vds1, 51.4 mV | VDD less the bench's VREF, 54.1 mV | 1.05 | 0.75 to 1.25 |
| VBL, 495 mV | the bench's VBL, 501 mV | 1.01 | 0.95 to 1.05 |
| Supply current with IREF, 4.25 uA in hold and 16.25 uA in track | the bench's 5.25 uA and 22.0 uA | 1.24 and 1.35 | 0.5 to 2 |
| Loop time constant, 14.2 ns | 20 nA stepped into the loop node: VBN reaches 63% of its 3.07 mV shift after 22.9 ns | 1.61 | 0.5 to 2 |
| Plain diode's time constant, 367 ns | the plain diode's wake from 10% to 1% over ln 10: 307 ns | 0.84 | 0.5 to 2 |

The cause of the higher supply currents was not isolated. The sinks of the sections and the keeper are short devices whose drains sit higher than their diodes'. The loop's prediction leaves out the twelve followers' gate capacitance on the loop node. The line's own time constant is not compared with a second simulation.

The bench's measures are tested in tests/cim_bias.test on decks whose currents and VREF are ideal sources with planted errors: a deviation of 0.11% and 0.09% of full scale after half the track, unequal deviations after the two steps in both orders, one before half the track that must not count, a wake of 260 ns and 240 ns, J settling after I_BL and the followers' sinks after J, VREF 0.5 mV off in the first hold and 0.2 mV off, supply currents in hold of 2.6 uA and 2.4 uA, the current in power-down, and a deck without J's source and one that stops early, which must fail. The same file's bench-side copy with the plain diode of design review R10 on VBN must show a kick over 10% after half the track, no settling within the first track and a wake over 1 us.

## 10. Not met and not built

No driver built here fits the read-out's current budget (trumirrorsizer architecture, section 3.6). The plan gives the VBN driver with IREF 1.5 uA to 2 uA in hold and 12 uA to 17 uA in track, and VREF, VBL and the bias mirrors 0.5 uA. This cell draws 4.8 uA to 6.0 uA in hold and 19.7 uA to 24.6 uA in track. In hold IREF takes 1 uA, the keeper 1 uA, PB's diode 1 uA, the feeds of NS, NB, NC and VREF 0.25 uA each, VC and VBL 0.125 uA each, and the rest was not broken down. With the pair's 27.96 uA to 29.74 uA in hold, the read-out would draw 32.7 uA to 35.7 uA against 30 uA. The plan's fallback is the steering cell of section 3.5, which changes cim_bitcell so that the inputs no longer kick VBN. It was not taken up here, and the current rows stand in signoff/pending.

The other rows not met are the step after 16 inputs rise on the extracted cell at four points, the wake at every point, and the mean plus 3 sigma of full scale, for the causes in section 7. The IREF pin sits at the loop node, 0.92 V to 1.17 V, which the chip's bias generator must reach. In a trial on the schematic, a bench source whose current fell by a factor e for every 25 mV that its pin came nearer to 0.1 V above VDD moved full scale at ss, -40 C from 0.9% to 1.5%. The first power-up was not run. The bench was not run at the 1.14 V and 1.26 V crossings.

After each step VBN moves, and the copy into PB passes a share of that to PB and from there to NB, NC and the pair's bias currents. In the first hold after the wake, when 16 inputs are released, J moved by up to 8% at tt, 27 C on the schematic cell with the extracted stack. The read-out's rows will show whether that matters. A copy whose gate saw VBN through a filter was tried. It raised the step figure at ff, 125 C to 0.2% and was not kept.
