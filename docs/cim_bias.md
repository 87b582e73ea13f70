# cim_bias

## 1. Design

cim_bias is the read-out's bias cell. It sets the unit current of every bitcell through VBN, from the 1 uA that the block sinks at IREF, and holds the dump line DUMP of the steering bitcells at the bitline's level VBL. It also makes the bias lines of the SI pair (NB, NC, PB), the pair's references VREF and VBL, and the preset levels PRM and PRR that the read-out's power-down state uses. It is built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only.

The cell holds the parts below.

| Part | Devices | Function |
|---|---|---|
| Replica loop | MC, MRA1 to MRA4 and MRB1 to MRB4, CX | IREF enters the loop node X and flows through the cascode MC into two strings of four unit devices, four times a unit source's gate area at its current density, whose gates are VBN and whose drain is held at VBL. X rises until the replica carries IREF. |
| Keeper | MK, MKD, MKS1 and MKS2 | an NMOS follower from X drives VBN at all times, loaded by a unit source of its own with its gate and drain on VBN |
| Wake sections | MF (eleven sections), MDS, MSK, MMNF, MNFS, MNSS | followers from X and their sinks, 1 uA each, joined to VBN in the first track after power-down only |
| Hold capacitor | CH, MHS | joins X in hold |
| Copy and PB | MCP1 to MCP4, MPB, MPBS | four unit devices in series on VBN draw half of IREF from the PMOS diode of two bias units that makes PB |
| Bias lines | MMNB and MNB, MMNC and MNC | PB's mirrors feed the NMOS diodes of NB and NC |
| Dump regulator | MDA1, MDA2, MDL1, MDL2, MDE, MDT, MDF, MDK, MDGC, MDC | an NMOS pair compares DUMP with VBL over a PMOS mirror and drives the gate DG of the follower MDF, whose drain is the pin VDDC. MDK sinks four bias units from DUMP into VSSC, so that the follower never turns off |
| Wake boosts | MMBB, MBD, MBS1 to MBS3 for NB, MMCB, MCD, MCS1 to MCS3 for NC | eight more units of NB's diode and four of NC's, joined to NB and NC through the first track after power-down |
| VBL and VC | MMVC, MVCD, MVB1, MVB2, MVF, MVFS, CVC | a long diode near its zero-TC point sets VBL. VC is VBL plus the gate voltage of a copy of MC at the same current density, and the follower MVF, matched to MC, drives VBL |
| VREF | MRR, MRS, MRF1 to MRF4, CRF | a PMOS in its linear region from VDD carries one bias unit. Its sink's gate is NC filtered by a long PMOS chain onto CRF |
| Presets | MDV0 to MDV5 | six PMOS diodes in series, each in its own well, divide VDD into sixths, of which PRM is 3/6 and PRR 4/6 |
| Logic | MLI1 to MLD6 | the phases S and SB (SAMPLE and not PD), HB (hold and not PD), and the wake latch WK with its first-track enable WKE, WKEB and delayed copy WKD |

The bitcells steer: each unit source stays on, and its current flows from BL or from DUMP through two switches of the same sizes (cim_bitcell datasheet, section 1). Their drains therefore stay in saturation, and the sixteen inputs no longer kick VBN by moving the units' channel charge. The eleven sections that held VBN against that kick in the first version of this cell now run only in the first track after power-down, where they charge the VBN line from its clamp. In every other phase the keeper alone drives VBN.

Four choices set the topology. The followers sit inside the replica loop, so their offset does not reach VBN, and only the replica's own mismatch does (design review R17). The replica has four times a unit's gate area at its current density, so that its mismatch reaches every cell divided by two. The keeper's sink is a unit source on VBN, not a mirror of PB: the pair's input amplifiers switch their tails at their sources, which kicks PB by some 20 mV at every track, and a sink fed from PB passed that kick to VBN. The dump regulator is an NMOS follower inside an amplifier loop, as in the probe of design review R27: the follower's source offers the dump line a low impedance, so the loop needs no compensation, and its gate sits 0.8 V to 1.0 V above VSS, which an NMOS pair with a PMOS mirror load reaches. A two-stage amplifier, tried on the schematic with 50 fF and 200 fF of Miller capacitance, rang at code 16 where the follower carries the standing sink alone, and was not kept.

The dump line's current comes from VDDC and returns through VSSC with the bitline's, so I(VSSC) - I(VDDC) is the bitline current (trumirrorsizer architecture, section 2.2). The standing sink MDK returns to VSSC too, so its current cancels in that difference. In power-down PB, VC and the filtered gate of VREF's sink keep their levels on their own capacitance, because their feeds depend on PB, which cannot wake faster than the loop that makes it.

## 2. Pins

The cell has the pins in the table below.

| Pin | Direction | Function |
|---|---|---|
| IREF | input | 1 uA sunk by the block, shunted to VSS in power-down |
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
| Track | SAMPLE is high. The keeper drives VBN from X. CH is apart from X and keeps its level. The dump regulator holds DUMP at VBL. |
| Hold | SAMPLE is low. The keeper drives VBN, and CH joins X. The dump regulator goes on holding DUMP, which carries every unit's current once the inputs are released. |
| Power-down | PD is high. IREF is shunted to VSS, VBN, NB, NC, DG and DUMP are clamped to VSS, the dump amplifier's load and every feed of the bias lines are cut and VREF's sink is opened, so no bias current flows. X is preset to PRR and the replica's drain to VBL. PB, VC and the filtered gate of VREF's sink are held on their capacitance. |
| Wake | PD falls, and in the bench IREF rises and SAMPLE rises at the same time. The wake latch WK is set by PD and cleared by the first hold. Until then the sections drive VBN beside the keeper, and NB and NC are fed and loaded by their boosts as well, at the same current density. |

The first power-up of the supply was not simulated. PB and VC then have no held level to start from and rise with VBN through the copy.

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
| MF, MSK, MNSS | 11 x 1u/0.13u, 11 x 2u/0.3u, 2u/0.3u | the design file's eleven sections, one sink a section |
| MK | 1u/0.13u | a section's follower |
| MDA1, MDA2 | 4u/4u | the dump amplifier's pair, at a bias unit each |
| MDL1, MDL2 | 2u/8u | the pair's PMOS mirror |
| MDT | 1u/4u, two units | the pair's tail |
| MDF | 20u/0.13u | the follower, 1 uA to 17 uA |
| MDK | 1u/4u, four units | the standing sink, 1 uA |
| CX | 18.2 um square, 0.5 pF | the design file's loop capacitor |
| CH | 25.76 um square, 1 pF | the design file's hold capacitor |
| CVC, CRF | 18.2 um square, 0.5 pF | the design file's cascode and filter capacitors |
| MBD, MCD | 8 and 4 units of NB's and NC's diodes | the design file's wake boosts |

The loop capacitor went from 80 fF to 0.5 pF. With the sections out of steady operation the keeper alone closes the loop, its pole on the 2 pF line lies under the loop's crossing at 80 fF, and VBN rang with a period of about 250 ns after each step (section 10).

## 5. Sizing study

The size step writes build/sizes/cim_bias.report. It finds the replica's VBN at IREF with its drain at VBL and its transconductance from operating points of the unit source, the gate capacitance of the VBN line (32 unit devices of the column, the replica and the copy) and the transconductance of a section, and from these it predicts the time constants in the table below.

| Figure | tt, 27 C | Range over the nine points |
|---|---|---|
| VBN | 0.561 V | 0.496 V (ff, -40 C) to 0.647 V (ss, 125 C) |
| Replica gm at IREF | 5.60 uA/V | 4.10 uA/V to 7.12 uA/V |
| VBN line | 2.06 pF | 2.00 pF to 2.15 pF |
| Loop, CX over the replica's gm | 89.2 ns | 70.2 ns to 121.9 ns |
| Line, the line over the sections' and keeper's gm | 7.5 ns | 6.2 ns to 9.5 ns |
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

layout/cim_bias.py draws the cell through the kit's SG13_dev PCells from build/netlists/cim_bias.spice and the sizes. It measures 99.1 um by 76.66 um; signoff's area figure is 7597 um2, against 5471 um2 before the steering change. Eight rows of devices run under a band of the four capacitors. The logic and the divider stand at the left of the two lowest rows, each divider device in an n-well of its own tied to its source, and the PB mirrors with their switches fill the fourth row. The copy string ends the fifth row. The keeper's sink and the replica's two strings share one diffusion in the sixth row, and the dump regulator's mirror leads the seventh row under its pair and follower in the top row, which keeps DG short. DUMP, VDDC and VSSC are labelled on Metal4 at the cell's bottom edge. DG and DUMP are kept a free track from the logic nets and switched drains, as the loop node, the held nodes, VBN, NB, NC, PB and VREF are. The extracted netlist holds 562 fF of wiring.

The cell passes signoff's drc, lvs (119 devices of the schematic, 16 ports) and pex, and `make lvs-kit` matches it. The taps are drawn as plain tap diffusion, not the kit's ntap1 and ptap1 cells.

## 7. Bench and rows

The bench benches/cim_bias.spice holds the cell with the stack of 16 steering bitcells, BL held at the cell's VBL by an ideal source, the column supply VDDC from a source of its own, IREF from its own source with 50 fF on its pin, and kit devices that stand in for the pair's bias devices: J of two cells under its cascode (32 units on NB and NC), the regulating amplifiers' followers, tails and second-stage sinks (16 units on NB), the input amplifiers' tails behind their enables (8 units on PB) and the gates on VREF and VBL. The bitline current is I(VSSC) - I(VDDC). The bench writes all weights to 1, runs a sample, 5 us of power-down, the wake at t0 with code 16 and 300 ns of track, a step from code 0 to 16 and one from 16 to 8, then writes cells 1, 3, 5 and 7 to 0 in a hold and steps from code 8 to 12 with those four cells steered to DUMP by their weights. Each step tracks for 1.5 us. The figures are defined below.

| Figure | Definition |
|---|---|
| vbn_step_pct | the largest \|I_BL - I_BL,settled\| from half the track time after each of the three steps to the track time, over 16 uA, the settled value taken over the last 240 ns of each long track |
| dump_mv | the largest \|V(DUMP) - V(VBL)\| over the hold before the step to code 16 (code 0, every unit dumped) and the settled windows of codes 16, 8 and 12 |
| gap_code0_mv, gap_code16_mv | the mean of V(DUMP) - V(VBL) over the code 0 and code 16 windows, with its sign |
| wake_ns | the last time after t0 that I_BL is more than 0.1% from its settled value, that J, the followers' sinks or the tails are more than 0.5% from theirs in ratio (both up to the end of the first track), or that VREF is more than 0.3 mV from its final value (up to the first read, 500 ns after the track) |
| hold_ua, track_ua | the cell's supply current from VDD and IREF, averaged over a hold and over the last 240 ns of a track; VDDC is the column's |
| pd_na | the cell's supply current and IREF 4.5 us into power-down |

The bench benches/cim_bias_fs.spice writes the weights in power-down, wakes the cell with SAMPLE and all inputs high, and prints full_scale_pct = \|I_BL(16)/16 - IREF\| / IREF after 2.8 us, with I_BL = I(VSSC) - I(VDDC). Its IREF source carries 10 fF of its own, and it runs with steps of at most 2 ns and a gmin of 1e-11: with 5 ns and the default gmin one to four samples of forty stopped over the write for a time step too small at that source's node, and which ones depended on the extraction. The forty mismatch samples run on it.

The table below holds the figures of `signoff run signoff/cim_column.toml -v` on the extracted cell (RC) with the extracted stack (C), at the nine points, on the commit that cut the dump amplifier's load supply in power-down.

| Point | full_scale (%) | Step 0 to 16 (%FS) | Step 16 to 8 (%FS) | Step 8 to 12 (%FS) | dump_mv | wake (ns) | Hold (uA) | Track (uA) | VBL (V) | IREF pin (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.074 | 0.307 | 0.148 | 0.066 | 5.7 | 365 | 4.13 | 4.10 | 0.494 | 1.053 |
| tt, 27 C | 0.043 | 0.474 | 0.161 | 0.051 | 6.1 | 384 | 4.17 | 4.13 | 0.497 | 1.032 |
| tt, 125 C | 0.202 | 0.636 | 0.204 | 0.052 | 44.4 | 799 | 4.42 | 4.38 | 0.506 | 1.008 |
| ss, -40 C | 0.542 | 0.195 | 0.155 | 0.058 | 10.0 | 373 | 4.10 | 4.07 | 0.548 | 1.162 |
| ss, 27 C | 0.415 | 0.454 | 0.173 | 0.043 | 10.7 | 423 | 4.13 | 4.09 | 0.552 | 1.145 |
| ss, 125 C | 0.434 | 0.415 | 0.213 | 0.074 | 13.9 | 738 | 4.21 | 4.17 | 0.558 | 1.121 |
| ff, -40 C | 0.185 | 0.394 | 0.149 | 0.071 | 2.8 | 374 | 4.18 | 4.15 | 0.443 | 0.945 |
| ff, 27 C | 0.184 | 0.376 | 0.149 | 0.054 | 2.3 | 385 | 4.23 | 4.19 | 0.447 | 0.922 |
| ff, 125 C | 0.474 | 0.458 | 0.203 | 0.055 | 6.7 | 800 | 5.18 | 5.15 | 0.462 | 0.917 |

The full-scale bench gives 0.052% to 0.784% at the nine points, worst at ff, 125 C. Forty mismatch samples at tt, 27 C give a mean plus 3 sigma of 1.30% (`signoff sim signoff/cim_column.toml biasfs --samples 40` with the bench's 2 ns steps and gmin); the CI run of fd6f2ca gave 1.30% with 5 ns steps, and an earlier netlist 1.12%. The current in power-down at 27 C is 2.7 nA at tt, 0.7 nA at ss and 19.0 nA at ff, and 314 nA at ff, 125 C. The dump line sits within 10 mV of VBL in the steady windows at every point: 9.4 mV at worst, in the code 8 window at ss, 27 C. The larger figures of the table come from the code 0 window, which follows the wake by 700 ns: there DUMP still rises from its power-down clamp at tt, 125 C (44 mV at most, 6.4 mV on average) and sits 10.6 mV and 12.5 mV low on average at ss, 27 C and 125 C. The extracted cell holds DUMP about 2 mV to 4 mV lower than its schematic.

The rows are in the table below. Those not met stand in signoff/pending with these figures.

| Row | Limit | Worst figure | Met |
|---|---|---|---|
| full_scale | at most 2% | 0.784%, ff, 125 C | yes |
| readout_full_scale_3sigma | at most 2%, mean plus 3 sigma of 40 samples | 1.30% | yes |
| readout_vbn_step | at most 0.1% of 16 uA | 0.636%, tt, 125 C (all 9 over) | no |
| readout_dump_level | at most 10 mV | 44.4 mV, tt, 125 C (3 of 9 over) | no |
| readout_bias_wake | at most 250 ns | 800 ns, ff, 125 C (all 9 over) | no |
| readout_bias_current_hold | at most 2.5 uA | 5.18 uA, ff, 125 C | no |
| readout_bias_current_track | at most 17.5 uA | 5.15 uA, ff, 125 C | yes |
| readout_bias_pd | at most 20 nA at 27 C | 19.0 nA, ff | yes |

Beside these figures the datasheet prints the column's own current and the cell's total supply current. The column draws its 16 unit currents from VSSC at every code, 16 uA, and the dump line's standing sink adds 1 uA from VDDC to VSSC. The cell's total supply current is thus its own 4.1 uA to 5.2 uA in hold with IREF, plus the dumped current from VDDC, which is 16 uA less the bitline current, plus the standing sink's 1 uA.

## 8. Against the design review's probes

The design review measured the planned driver, a plain diode and steered stacks at schematic level (Design review of the plan, sections 5 to 7). The table below sets their figures beside this cell's and gives the cause of each difference.

| Figure | Probe | This cell | Cause |
|---|---|---|---|
| Steered stacks with DUMP at VDD (R27) | 0.40% to 0.96% of full scale 150 ns after 0 to 16 | tests/cim_bias_diode.test, plain diode on VBN and DUMP tied to VDDC, schematic, tt, 27 C: 0.073% and 0.122% after the steps to codes 8 and 12 | the probe's steps started from a settled line; here the step to code 16 comes 700 ns after the wake track, where the plain diode is still waking (3.08%), so only the two later steps show the dump line |
| Steered stacks with DUMP regulated (R27) | 0.054% or less at four points | the same copy with the dump regulator: 0.014% and 0.003% after the steps to codes 8 and 12 | the same plain diode; the regulator holds DUMP within 4.4 mV of VBL there |
| Steered stacks with this cell's driver | | 0.04% to 0.21% after the steps to codes 8 and 12 on the extracted cell, 0.19% to 0.64% after the step to code 16 | the replica's drain follows VBL, which the pair's tail enables kick through PB and which the dump line's ringing at code 16 moves through the pair's gate; and the step to code 16 reads the wake's tail (section 10) |
| Plain diode, wake to within 1% (R9) | 1.5 us to 2.3 us, 1.8 us at tt, 27 C | 1.64 us at tt, 27 C | the same line; the replica's strings now share the line with the keeper's unit string |
| Bias current with IREF (R26) | shares 2.5 uA in hold and 17.5 uA in track | 4.10 uA to 5.18 uA in hold and 4.07 uA to 5.15 uA in track on the extracted cell, against 4.8 uA to 6.0 uA and 19.7 uA to 24.6 uA before steering | the sections left steady tracking; the keeper's unit string, IREF and the dump amplifier take 2.5 uA in hold before any bias line is fed (section 10) |
| Full scale with the replica's mismatch (R17, section 3.5 of the plan) | one-unit replica, mean plus 3 sigma 2.16% | four-unit replica: 1.30% | the replica's mismatch reaches every cell divided by two |

## 9. Checks of the predictions

Each kind of predicted figure is compared at tt, 27 C with a second simulation in tests/cim_bias_diode.test, on the schematic cell with the schematic stack. Each must agree within the ratio given.

| Prediction | Second simulation | Ratio | Bound |
|---|---|---|---|
| VBN of the replica at IREF, 0.561 V | the bench's VBN, 0.562 V | 1.00 | 0.98 to 1.02 |
| Vds1, 51.4 mV | VDD less the bench's VREF, 54 mV | 1.05 | 0.75 to 1.25 |
| VBL, 495 mV | the bench's VBL, 498 mV | 1.01 | 0.95 to 1.05 |
| Supply current with IREF, 4.00 uA in hold and in track | the bench's 4.17 uA and 4.13 uA | 1.04 and 1.03 | 0.5 to 2 |
| Loop time constant, 89.2 ns | 20 nA stepped into the loop node: VBN reaches 63% of its 3.08 mV shift after 90.8 ns | 1.02 | 0.5 to 2 |
| Plain diode's time constant, 367 ns | the plain diode's wake from 10% to 1% over ln 10: 282 ns | 0.77 | 0.5 to 2 |
| Gap of a unit's drain at code 0, -4.77 mV | the bench's DUMP less VBL over the code 0 window, -4.40 mV | 0.92 | 0.5 to 2, same sign |

The loop's prediction leaves out the followers' gate capacitance on the loop node. The line's own time constant is not compared with a second simulation.

The bench's measures are tested in tests/cim_bias.test on decks whose currents and VREF are ideal sources with planted errors: a deviation of 0.11% and 0.09% of full scale after half the track, unequal deviations after the steps in both orders, one before half the track that must not count, a wake of 260 ns and 240 ns, J settling after I_BL and the followers' sinks after J, VREF 0.5 mV off in the first hold and 0.2 mV off, supply currents in hold of 2.6 uA and 2.4 uA, and the current in power-down. The bitline current I(VSSC) - I(VDDC) is tested on the same decks: a dump line that carries 8 uA after the step to code 8 leaves I_BL as planted, a leak of 0.4 uA from DUMP into BL lowers full scale by 2.5% and fails it, and a deck whose dump line is fed from VDD with no VDDC source must fail. The full-scale bench's own lines are run on 16 uA with the standing sink fed from VDDC (0%), on 16.33 uA (2.06%, fails) and on 15.7 uA (1.875%, meets). A deck without J's source and one that stops early must fail. The bench-side copies of tests/cim_bias_diode.test put a plain diode on VBN: it must not settle within the first track and must take over 1 us to wake, the copy with DUMP tied to VDDC must show the later steps over 0.1%, and the regulated dump line must leave them under half of that.

## 10. Not met and not built

The rows readout_vbn_step, readout_dump_level, readout_bias_wake and readout_bias_current_hold are not met and stand in signoff/pending. The attempts recorded below were run on the schematic cell with the schematic stack at tt, 27 C (`signoff sim signoff/cim_column.toml bias --schematic --corner tt --at temp=27` and copies of its deck), unless a line says otherwise.

The step figure went through these attempts.

1. Steering with the sections out of steady operation and the loop capacitor at 80 fF gave 2.66%. VBN rang with a period of about 250 ns, as the keeper's pole on the line lay under the loop's crossing.
2. A loop capacitor of 0.5 pF gave 0.87% and one of 1 pF 0.79%. The ringing was gone, and 0.5 pF was kept.
3. Changes of the dump regulator alone (a 1 uA standing sink, a narrower pair, 200 fF to 300 fF on DG) left 0.79% to 0.97%. With the pair's input tails held enabled, the steps to codes 8 and 12 fell to 0.013% and 0.06%: the tails' enables kick PB by about 20 mV at each track, and PB's mirror fed the keeper's sink. A cascoded copy starved PB, a 1 pF filter on the keeper's sink line slowed the wake past the first step, and PB's diode at twice the current halved the figure at a cost of 0.5 uA.
4. The keeper's sink made a unit string on VBN, with the standing sink at 1 uA and a 20 um follower, gave 0.58%, 0.12% and 0.14% after the three steps, and was kept. PB's diode at twice the current then changed nothing.

On the extracted cell the steps to codes 8 and 12 read 0.04% to 0.21%, and the step to code 16 0.19% to 0.64%. The step to code 16 comes 700 ns after the wake track, while VBL still drifts by about 1 mV every 100 ns and the replica's drain with it; that is the wake, which is the next step of the plan. The kick on PB comes from the pair's input tails, which switch at their sources; a tail switched at its drain would not step its gate-source capacitance, and the pair's re-sizing is where that belongs. The dump line's ringing at code 16, where the follower carries only the standing sink, moves VBL through the pair's 4u/4u gate.

The hold current went through these attempts: steering took the sections out of steady tracking (track 19.7 uA to 24.6 uA became 4.1 uA to 5.2 uA, hold unchanged at first); the copy into PB went to half of IREF with PB's diode at two units (0.5 uA less); the keeper's sink line and its feed went with the unit string on VBN (0.25 uA less). The cell draws 4.10 uA to 5.18 uA in hold with IREF on the extracted cell. IREF takes 1 uA, the keeper's unit string 1 uA and the dump amplifier 0.5 uA, which already fills the share of 2.5 uA; PB's copy takes 0.5 uA, the feeds of NB, NC and VREF 0.25 uA each and VC and VBL 0.125 uA each. The share holds only with a keeper and a dump amplifier of a few hundred nanoamperes between them, and with bias lines fed from IREF's own path.

The dump level misses at ss, 27 C and 125 C and at tt, 125 C, in the window that follows the wake (section 7). In the steady windows the worst is 9.4 mV, inside the limit by 0.6 mV.

The first power-up of the supply was not run. The bench was not run at the 1.14 V and 1.26 V crossings. The IREF pin sits at the loop node, 0.92 V to 1.16 V; its headroom row comes with the next step of the plan.
