# Review table

## 1. Findings of the design review

The design review of the plan (Design review of the plan, section 2) gave eight findings. The table below names, for each, the test or run of this project that covers it, or the step of the plan (trumirrorsizer architecture, section 10) that will. A finding is marked covered only where that test or run exists and was run.

| No. | Finding | State | Covered by |
|---|---|---|---|
| R1 | The regulating NMOS pair cannot drive the PMOS cascode gate. | covered on the schematic | The regulating amplifier is NMOS followers, an NMOS pair and a PMOS second stage. The size step's report (build/sizes/si_pair.report, section 5) gives the cascode gate against the second stage's output range at every code, at the nine points and at the two 1.14 V crossings: 0.521 V to 0.874 V, at least 0.42 V above the bottom and 0.14 V under the top, with A_reg of 317 to 355. The extracted pair comes with its layout (step 4). |
| R2 | The bitline current could not be measured, and H had the wrong sign. | in part | cim_bitcell has its own VSSC port, and its bench takes the unit current as the current out of VSSC at every corner (rows unit_current, unit_change). H and its sign come with the read-out bench (step 3). |
| R3 | The bitline swings with code, and the unit sources turn it into INL. | covered on the schematic | The unit source is sized for a change of at most 0.8% over VBL plus or minus 25 mV at all nine points, and the row unit_change holds the extracted cell to 1%. The pair's input amplifier holds the bitline at 0.495 V to 0.503 V at every code and point in the size step's report, and the loading error gout/gin is at most 7.6e-4. |
| R4 | The headroom was worked at the wrong corner. | covered on the schematic | The bitcell and the pair are worked at all nine points, and the pair also at ss, -40 C, 1.14 V and ff, 125 C, 1.14 V. The pair's report gives every device's saturation margin at every code (least 4 mV and 5 mV, J's unit device and the input amplifier's tail) and the current table of each point: 27.96 uA to 29.74 uA in hold with the held output, which leaves less than the plan's share for the bias cell at the hot points (docs/si_pair.md, section 5). J of 4 uA is kept; the memory's overdrive at J is 0.051 V or more, under the plan's twice Vds1, for the reasons in docs/si_pair.md, section 4. |
| R5 | The lvs-kit target passed mismatching cells. | covered | `make lvs-kit` passes only on the deck's match line, and `make test-lvs-kit` requires a netlist with one changed width to fail. Both run in CI. |
| R6 | The opened attenuator capacitor could cancel out of H. | open, predicted to escape | Each cell draws its own C2 (si_pair's schematic). tests/si_pair_faults.test opens the memory cell's C2 alone on the schematic pair: the offset moves from 0.030 LSB to 0.033 LSB at ff, 27 C, under the 0.25 LSB that spec:offset needs, so the fault is predicted to escape and the case is listed as a miss. The fault itself is planted with the column (step 6). |
| R7 | Gate leakage makes the held current droop. | covered on the schematic | The size step predicts the droop of H at 500 ns from the memory's gate current and the switch leakage at every point (-62.6 nA at ff, 125 C), and the second simulation in tests/si_pair_predictions.test agrees within a ratio of 0.90. The pair bench measures 0.338% of full scale at ff, 125 C from 100 ns to 500 ns (`signoff sim signoff/cim_column.toml pair --schematic`), under half of the 1% budget. |
| R8 | The CI budget held only on 8 cores. | in part | The bitcell bench and the whole sign-off are timed in section 3. The readout bench is timed when the first extracted column exists (step 3). |

## 2. Cases of the second review

The second review of the plan gave six cases, found by reading. Each is listed below with what this project did with it. Cases for parts not built yet are written into the reasons of their rows in signoff/pending, so that the part brings them along.

| Case | Finding | State |
|---|---|---|
| 1 | IN may be released before the sample is taken, and no bench releases it. | not built yet; the held_error row's pending reason asks the read-out bench to drop every IN at a specified hold time after SAMPLE falls |
| 2 | Equal output voltages in the bench hide the output resistance of the bias sinks J. | not built yet; the held_error row's pending reason asks for readings with OUTP and OUTN at unequal voltages |
| 3 | No row checks that a cell sinks 1 uA. | in part: the row unit_current holds each extracted cell to 1% of a 1 uA reference at all nine points. The read-out's bias, which sets the full scale of the column, is not built yet, and its pending row asks for a row of I_BL(16)/16 against 1 uA |
| 4 | The supply-range check can miss read-out failure at 1.14 V and never runs 1.26 V. | not built yet; the crossing study's pending reason lists the added runs |
| 5 | The write patterns cannot tell apart cells whose indices differ by an even number. | not built yet; the write_read row's pending reason asks for the index-bit patterns |
| 6 | No row checks that weights survive power-down. | not built yet; the write_read row's pending reason asks for 5 us of power-down between write and read |

## 3. Run times

The times below were taken on the 8-core machine of this project on one run each, and core-minutes are user plus system time.

| Run | Wall time | Core time |
|---|---|---|
| one bitcell bench on the extracted cell, tt, 27 C (ngspice's own count) | 4.7 s | 4.7 s |
| one run of the pair bench on the schematic, tt, 27 C, `signoff sim ... pair --schematic --corner tt` | 20 s | 20 s |
| the pair bench at nine points, `signoff sim ... pair --schematic --at temp=-40,27,125` | 34 s | 2.9 core-min |
| `signoff run signoff/cim_column.toml`, whole, with two laid-out cells and the pair's schematic, 49 bench runs and one fault | 31 s | 2.3 core-min |
| .ci/run on a fresh clone, all stages | 3 min 2 s | 8.3 core-min |
| `trumirrorsizer size designs/cim_column.tcl`, the bitcell and the pair | 42 s | 2.9 core-min |
| `trumirrorsizer schematics`, mostly the routing of si_cell | 36 s | 0.6 core-min |
