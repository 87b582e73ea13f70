# Review table

## 1. Findings of the design review

The design review of the plan (Design review of the plan, section 2) gave eight findings. The table below names, for each, the test or run of this project that covers it, or the step of the plan (trumirrorsizer architecture, section 10) that will. A finding is marked covered only where that test or run exists and was run.

| No. | Finding | State | Covered by |
|---|---|---|---|
| R1 | The regulating NMOS pair cannot drive the PMOS cascode gate. | covered on the schematic | The regulating amplifier is NMOS followers, an NMOS pair and a PMOS second stage. The size step's report (build/sizes/si_pair.report, section 5) gives the cascode gate against the second stage's output range at every code, at the nine points and at the two 1.14 V crossings: 0.521 V to 0.874 V, at least 0.42 V above the bottom and 0.14 V under the top, with A_reg of 317 to 355. The extracted pair meets its four rows at the nine points (si_pair datasheet, section 7). |
| R2 | The bitline current could not be measured, and H had the wrong sign. | in part | cim_bitcell has its own VSSC and DUMP ports. The bias benches read the bitline current as I(VSSC) - I(VDDC) at every corner (rows full_scale, readout_vbn_step), and the bitcell's bench reads it at BL's own source (rows unit_current, unit_change, off_current). H and its sign come with the read-out bench. |
| R3 | The bitline swings with code, and the unit sources turn it into INL. | covered on the schematic | The unit source is sized for a change of at most 0.8% over VBL plus or minus 25 mV at all nine points, and the row unit_change holds the extracted cell to 1%. The pair's input amplifier holds the bitline at 0.495 V to 0.503 V at every code and point in the size step's report, and the loading error gout/gin is at most 7.6e-4. |
| R4 | The headroom was worked at the wrong corner. | covered on the schematic | The bitcell and the pair are worked at all nine points, and the pair also at ss, -40 C, 1.14 V and ff, 125 C, 1.14 V. The pair's report gives every device's saturation margin at every code (least 4 mV and 5 mV, J's unit device and the input amplifier's tail) and the current table of each point: 27.96 uA to 29.74 uA in hold with the held output, which leaves less than the plan's share for the bias cell at the hot points (si_pair datasheet, section 5). J of 4 uA is kept; the memory's overdrive at J is 0.051 V or more, under the plan's twice Vds1, for the reasons in the si_pair datasheet, section 4. |
| R5 | The lvs-kit target passed mismatching cells. | covered | `make lvs-kit` passes only on the deck's match line, and `make test-lvs-kit` requires a netlist with one changed width to fail. Both run in CI. |
| R6 | The opened attenuator capacitor could cancel out of H. | open, predicted to escape | Each cell has its own C2, in the schematic and as its own cap_cmim in the layout's capacitor band (si_pair datasheet, section 6). tests/si_pair_faults.test opens the memory cell's C2 alone on the schematic pair: the offset moves from 0.030 LSB to 0.039 LSB at ff, 27 C, under the 0.25 LSB that spec:offset needs, so the fault is predicted to escape and the case is listed as a miss. The fault itself is planted with the column (step 6). |
| R7 | Gate leakage makes the held current droop. | covered on the extracted pair | The size step predicts the droop of H at 500 ns from the memory's gate current and the switch leakage at every point (-62.6 nA at ff, 125 C), and the second simulation in tests/si_pair_predictions.test agrees within a ratio of 0.90. The row pair_droop holds the droop from 100 ns to 500 ns to half of 1% of 16 uA on the extracted pair at the nine points: 0.367% at ff, 125 C, the worst (`signoff sim signoff/cim_column.toml pair --at temp=-40,27,125`); the schematic gives 0.337%. |
| R8 | The CI budget held only on 8 cores. | in part | The bitcell bench, the pair bench and the whole sign-off are timed in section 4. .ci/run took 28.2 core-minutes on 8 cores, which would be about 14 minutes on two cores if they were kept busy; it was not run on two cores. The readout bench is timed when the first extracted column exists (step 3). |

## 2. Findings of the read-out review and its probes

The review of the read-out, the feasibility probes and the review of the built parts (Design review of the plan, sections 5 to 7) gave findings R9 to R32. The table below holds those that the pair and the bias cell cover, and J1, found by joining the built parts; the others come with the read-out. The runs are on the extracted pair unless the row says otherwise, and the figures are those of the si_pair datasheet, section 7.

| No. | Finding | State | Covered by |
|---|---|---|---|
| R9 | VBN cannot wake within 500 ns, and H_ref is taken before it settles. | covered by a bench-side copy; the driver's wake not met | tests/cim_bias_diode.test runs the bias bench with the plain diode of the probe on VBN at tt, 27 C: I_BL takes 2.18 us to come within 1% of its settled value, against the probe's 1.8 us. The cell's driver does not bring every band in by the end of the first 300 ns track at any of the nine points on the extracted cell, from the state of an infinitely long sleep; the row readout_bias_wake is listed in signoff/pending (cim_bias datasheet, section 10). H_ref comes with the read-out's wake bench. |
| R10 | Every sample kicks VBN. | removed by steering; the step row not met | The bitcells steer their unit current (cim_bitcell datasheet, section 1), so the inputs no longer move the units' channel charge: the bench-side copy with a plain diode on VBN in tests/cim_bias_diode.test reads 0.018% and 0.006% of full scale after the steps to codes 8 and 12 at tt, 27 C on the schematic, where the switched stack of the first cell gave 10.8%. With the cell's own driver the extracted cell reads 0.03% to 0.12% after those steps and 0.08% to 0.18% after the step to code 16, for the causes in the cim_bias datasheet, section 12; the row readout_vbn_step is listed in signoff/pending. |
| R11 | Switch leakage with a rail across it droops the held gate. | covered on the extracted pair | No device on a held gate has a rail across it in hold, and both cells go through the same phases (si_pair datasheet, section 9). The row pair_droop reads the droop with the bitline side in hold and OUTN at 0.4 V and at 0.8 V: 0.367% of full scale at ff, 125 C. tests/si_pair_hold.test is a bench-side copy that pulls A, the far side of S2, to VSS in hold: at ff, 125 C on the schematic the droop rises from 0.34% to 0.71% in the memory cell and from 0.26% to 0.63% in the reference cell, and the test requires 1.5 times or more. |
| R17 | The VBN driver fits only just, and its followers' offset goes to every unit current. | measured; 3 sigma met, hold budget not met | The followers sit inside the replica loop, so their offset does not reach VBN. The replica is two strings of four unit devices, four times a unit's gate area: full_scale is 0.043% to 0.703% at the nine points on the extracted cell, and forty mismatch samples give a mean plus 3 sigma of 1.00% (row readout_full_scale_3sigma, met; 2.16% with the one-unit replica before). The cell draws 4.11 uA to 4.56 uA with IREF in hold against a share of 2.5 uA (cim_bias datasheet, sections 7 and 12). |
| R18 | Trapezoidal integration hides the bitline current. | covered | The bias benches run with Gear integration, as the pair's and the bitcell's do. |
| R14 | A single-stage regulating amplifier leaves the output resistance short. | covered on the extracted pair | The regulating amplifier has two stages behind followers. The row pair_held_error reads H with the outputs at (0.8, 0.4) V and (0.4, 0.8) V besides the equal pairs: 0.66% at worst, at tt and ff, -40 C, and the reading at (0.8, 0.4) V is the worst at every point. The cell's predicted rout of 7.8 MOhm to 14 MOhm is set by J, and tests/si_pair_predictions.test compares it with an AC run (ratio 1.21). |
| R15 | Droop at ff, 125 C was twice its share with the two gates at different voltages. | covered on the extracted pair | The row pair_droop: 0.367% at ff, 125 C against half of 1%; the schematic gives 0.337%. |
| R19 | The memory's own gate current, not switch leakage, sets the droop. | covered on the extracted pair | The memory is 20u/1u as four units, at a lower gate-source voltage at full scale. The size step predicts -62.6 nA of droop at ff, 125 C, the transient of tests/si_pair_predictions.test agrees within a ratio of 0.90, and pair_droop measures 0.367%. |
| R21 | At ss, 125 C the cell missed held error for a cause not known then. | covered on the extracted pair | The si_pair datasheet, section 7, explains it: the probe's input loop had little phase margin with the regulating loop at its crossover, and this pair's regulating loop crosses at four times the input loop's crossover on the schematic. ss, 125 C gives 0.394% on the schematic and 0.640% extracted. On an earlier version of the layout the same cause came back at every point through 1.65 fF from D onto the regulating amplifier's first-stage output: the input loop rang at about 8 MHz and the held error reached 4.58% at ff, 27 C, until the routing kept aggressors off that node. |
| R26 | The built pair and bias cell overran the budget. | for the bias cell: track met, hold not met | Steering took the sections out of steady tracking, and two of them now run in the first track after power-down only. The extracted cell draws 7.1 uA to 9.5 uA with IREF in that track and 4.1 uA to 4.5 uA in a steady track (row readout_bias_current_track, the larger of the two, met), and 4.11 uA to 4.56 uA in hold (row readout_bias_current_hold, listed with three recorded attempts in the cim_bias datasheet, section 12). The pair's share is the pair's own re-sizing. |
| R27 | Steering removes the VBN kick only with a dump line held at the bitline's level. | covered by a bench-side copy; the dump level not met at 3 of 9 points | The bitcell's dump path is two switches of the bitline path's sizes, and the bias cell holds DUMP with an NMOS follower from VDDC inside an amplifier loop referenced to VBL. tests/cim_bias_diode.test ties DUMP to VDDC in a bench-side copy with a plain diode on VBN: the steps to codes 8 and 12 read 0.082% and 0.104% at tt, 27 C on the schematic, against 0.018% and 0.006% with the regulator, and the test requires over 0.1% and at least twice the regulated figure. The size step predicts the gap of a unit's drain between its two states (-4.77 mV at tt, 27 C, code 0) and the bench measures -4.06 mV (ratio 0.85). The row readout_dump_level holds DUMP within 10 mV of VBL in the settled windows of codes 0, 16, 8 and 12: 1.6 mV to 11.1 mV on the extracted cell, over 10 mV at the three ss points (listed). |
| R28 | Steering broke the definition of the bitline current. | covered | The pins VDDC and VSSC make the bitline current I(VSSC) - I(VDDC) in both bias benches. tests/cim_bias.test runs the bench's lines on planted currents: a dump line that carries 8 uA leaves I_BL as planted, a leak of 0.4 uA from DUMP into BL shows as a full scale 2.5% low, which fails, and a deck with no VDDC source fails. The full-scale bench's lines are tested the same way with the standing sink fed from VDDC. |
| R23 | The wake needs every bias current within 0.5% of final before the sample, and VREF steady to 0.3 mV. | measured; not met | The row readout_bias_wake times J, the followers' sinks and the tails of the pair's stand-ins against 0.5% in ratio up to the end of the first track, I_BL against 0.1% of full scale, and VREF against 0.3 mV up to the first read, at three wakes, each against its values 5 us after the wake. No band is in by the end of its window at any point on the extracted cell (cim_bias datasheet, section 10). |
| R24 | The bias cell's wake holds only after a power-down of 5 us. | power-down state covered at eight of nine points; the wake not met | Every net of the cell is clamped to a rail or preset from the divider in power-down (cim_bias datasheet, section 3). tests/cim_bias_powerdown.test runs the power-down operating point at a gmin of 1e-12 and 1e-15, with the same conductance from every net to ground, at the nine points on the schematic: no net moves by more than 10 mV at eight points, and at ss, -40 C the divider's 18 pA lets PRM, PRR and the nets preset from them move by up to 24 mV (listed as a miss). The first cell's filter, planted in a copy, is found at every point. The bias benches start with PD high at time 0 and take settled values 5 us after each wake. The run with 1 ms of power-down at ff, 125 C on the extracted cell agrees with the start from the operating point (cim_bias datasheet, section 10). |
| R25 | The IREF pin leaves the chip's bias source no room. | measured; not met | The row readout_iref_headroom holds VDD less the pin's level in track to 0.3 V at the nine points: 0.041 V to 0.309 V on the extracted cell, and less at 1.14 V (cim_bias datasheet, section 11). The pin is still the replica loop's node; the row is listed with its analysis and three recorded attempts. |
| R30 | The wake row could pass without a correct wake, and could not see the dump line. | covered for the bias cell | The bias bench writes the weights in power-down, wakes at codes 16, 8 and 0, and prints I_BL in each wake's settled window: 16.1 uA, 7.99 uA and 0 uA at tt, 27 C on the extracted cell, so the writes in power-down took. Cells 1, 3, 5 and 7, written 0 for the pattern step, are written 1 again in power-down before the wake at code 8. tests/cim_bias.test checks the wake figure over the three wakes in both orders. H_ref comes with the read-out's wake bench. |
| R31 | IREF's own wake was left out. | covered in the benches | In power-down the IREF pin is held at PRR, 0.8 V, against 0.89 V to 1.16 V in operation. Both bias benches raise IREF's source in 10 ns into 0.3 pF outside the block at every wake. |
| J1 | Joined by their pins, the built bias cell and pair miss held error, offset, INL and active current. | not met; listed in signoff/pending | The pair's phase steps move NB and NC, and NC moves VREF's sink and so VREF. |

## 3. Cases of the second review

The second review of the plan gave six cases, found by reading. Each is listed below with what this project did with it. Cases for parts not built yet are written into the reasons of their rows in signoff/pending, so that the part brings them along.

| Case | Finding | State |
|---|---|---|
| 1 | IN may be released before the sample is taken, and no bench releases it. | not built yet; the held_error row's pending reason asks the read-out bench to drop every IN at a specified hold time after SAMPLE falls |
| 2 | Equal output voltages in the bench hide the output resistance of the bias sinks J. | not built yet; the held_error row's pending reason asks for readings with OUTP and OUTN at unequal voltages |
| 3 | No row checks that a cell sinks 1 uA. | covered for the bias cell: the row unit_current holds each extracted cell to 1% of a 1 uA reference at all nine points, and the row full_scale holds I_BL(16)/16 of the extracted stack under the extracted bias cell to 2% of IREF at all nine points (0.026% to 0.868%). The column's own run of it comes with the column |
| 4 | The supply-range check can miss read-out failure at 1.14 V and never runs 1.26 V. | not built yet; the crossing study's pending reason lists the added runs |
| 5 | The write patterns cannot tell apart cells whose indices differ by an even number. | not built yet; the write_read row's pending reason asks for the index-bit patterns |
| 6 | No row checks that weights survive power-down. | not built yet; the write_read row's pending reason asks for 5 us of power-down between write and read |

## 4. Run times

The times below were taken on the 8-core machine of this project on one run each, and core-minutes are user plus system time.

| Run | Wall time | Core time |
|---|---|---|
| one bitcell bench on the extracted cell, tt, 27 C (ngspice's own count) | 4.7 s | 4.7 s |
| one run of the pair bench on the schematic, tt, 27 C, `signoff sim ... pair --schematic --corner tt` | 20 s | 20 s |
| the pair bench at nine points, `signoff sim ... pair --schematic --at temp=-40,27,125` | 47 s | 3.4 core-min |
| the pair bench at nine points on the extracted pair, `signoff sim ... pair --at temp=-40,27,125`, KLU solver | 3 min 46 s | 17.8 core-min |
| `signoff run signoff/cim_column.toml`, whole, with the bitcell, the stack and the pair laid out, the pair's nine runs on its extracted netlist and two faults | 4 min 58 s | 23.9 core-min |
| .ci/run on a fresh clone, all stages | 8 min 34 s | 28.2 core-min |
| `trumirrorsizer size designs/cim_column.tcl`, the bitcell and the pair | 42 s | 2.9 core-min |
| `trumirrorsizer schematics`, mostly the routing of si_cell | 36 s | 0.6 core-min |
| the bias bench at nine points on the extracted cell and stack, `signoff sim signoff/cim_column.toml bias --at temp=-40,27,125` | 1 min 11 s | 5.4 core-min |
| the full-scale bench at nine points and 40 mismatch samples on the extracted cell, `signoff sim signoff/cim_column.toml biasfs --samples 40` | 2 min 13 s | 16.3 core-min |
| `signoff run signoff/cim_column.toml`, whole, with the bias cell added | 6 min 23 s | 45.5 core-min |
| .ci/run on a fresh clone with an empty HOME, all stages, with the bias cell | 10 min 3 s | 44.4 core-min |
| `trumirrorsizer size designs/cim_column.tcl`, with the bias cell | 34 s | 2.5 core-min |
| `trumirrorsizer schematics`, with the routing of cim_bias | 78 s | 1.3 core-min |
| the bias bench at nine points on the schematic with the steering stack and dump regulator, `signoff sim signoff/cim_column.toml bias biasfs --schematic --at temp=-40,27,125 -j 4`, with 40 full-scale samples | 4 min 47 s | 17.6 core-min |
| one bias bench on the schematic at tt, 27 C, 13.6 us with three steps | 45 s | 0.75 core-min |
| the full-scale bench at nine points and 40 mismatch samples on the extracted cell, `signoff sim signoff/cim_column.toml biasfs --samples 40`, steps of at most 5 ns | 4 min 10 s | 29.8 core-min |
| the same with steps of at most 2 ns and a gmin of 1e-11 | 6 min 56 s | 49.6 core-min |
| `signoff run signoff/cim_column.toml -v`, whole, with the steering stack and the dump regulator | 8 min 38 s | 54.6 core-min |
| `tclsh tests/all.tcl` | 5 min 14 s | 5.2 core-min |
| one bias bench on the extracted cell and stack, tt, 27 C, within the whole sign-off (times of its deck and log) | 64 s | about 1.1 core-min |
| one full-scale bench on the extracted cell and stack, tt, 27 C, within the whole sign-off | 43 s | about 0.7 core-min |
| one bitcell bench on the extracted steering cell, tt, 27 C (ngspice's own count) | 3.2 s | 3.2 s |
| .ci/run on a fresh clone with an empty HOME and a read-only copy of the shared folder beside it, all stages, with the steering stack and the dump regulator (commit fd6f2ca) | 16 min 5 s | 71.4 core-min |
| .ci/run on a fresh clone with an empty HOME and a read-only copy of the shared folder beside it, all stages, with the steering stack and the dump regulator (commit 0f1ca0d) | 19 min 36 s | 99.2 core-min |
| one bias bench on the schematic at tt, 27 C, 34.2 us with three wakes and steps of at most 2 ns | 67 s | 1.1 core-min |
| one bias bench on the extracted cell and stack, tt, 27 C, steps of at most 5 ns, alone on the machine | 71 s | 1.1 core-min |
| the same with steps of at most 2 ns, within a sign-off run | 2 min 41 s | about 2.7 core-min |
| the full-scale bench at nine points and 40 mismatch samples on the extracted cell, `signoff sim signoff/cim_column.toml biasfs --samples 40`, steps of at most 5 ns and a gmin of 1e-11 | 3 min 41 s | 27.1 core-min |
| `signoff run signoff/cim_column.toml -v`, whole, with the bias cell's power-down state | 9 min 11 s | 58.1 core-min |
| the bias bench with 1 ms of power-down, ff, 125 C, extracted, `signoff sim signoff/cim_column.toml biassleep --corner ff --at temp=125` | 7 min 4 s | 6.1 core-min |
| `tclsh tests/all.tcl -file cim_bias_powerdown.test`, eighteen operating points | 14 s | 0.9 core-min |
| the bias bench at nine points on the extracted cell and stack, `signoff sim signoff/cim_column.toml bias --at temp=-40,27,125 -j 8`, with the weights written 0 in the operating point | 3 min 12 s | 14.3 core-min |
| the full-scale bench at nine points and 40 mismatch samples on the extracted cell, `signoff sim signoff/cim_column.toml biasfs --samples 40 -j 8`, KLU solver and steps of at most 5 ns, with the weights written 0 in the operating point | 1 min 32 s | 10.7 core-min |
| `signoff run signoff/cim_column.toml -v`, whole, with the bitcell's second substrate tap and the bias cell's joined bottom plates | 6 min 50 s | 41.3 core-min |
| `tclsh tests/all.tcl`, with the kit's LVS cases of the joined VSS rails, beside a second sign-off run on the machine | 6 min 31 s | 7.2 core-min |
| `tclsh tests/lvs_kit.test` alone, six runs of the kit's LVS deck and one drawing of the bitcell | 20 s | 0.3 core-min |
| the bias bench with 1 ms of power-down, ff, 125 C, extracted, after the bitcell's second substrate tap, beside two other runs on the machine | 6 min 38 s | 6.6 core-min |
| the bias bench at each 1.14 V crossing, extracted, `signoff sim signoff/cim_column.toml bias --corner ss --at temp=-40 --at vdd=1.14` and the same at ff, 125 C, run side by side | 1 min 24 s and 1 min 16 s | 1.4 and 1.3 core-min |
