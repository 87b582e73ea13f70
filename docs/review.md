# Review table

## 1. Findings of the design review

The design review of the plan (Design review of the plan, section 2) gave eight findings. The table below names, for each, the test or run of this project that covers it, or the step of the plan (trumirrorsizer architecture, section 10) that will. A finding is marked covered only where that test or run exists and was run.

| No. | Finding | State | Covered by |
|---|---|---|---|
| R1 | The regulating NMOS pair cannot drive the PMOS cascode gate. | open | the si_pair sizing study (step 2), which reports the amplifier's output range against the cascode gate at every code and point |
| R2 | The bitline current could not be measured, and H had the wrong sign. | in part | cim_bitcell has its own VSSC port, and its bench takes the unit current as the current out of VSSC at every corner (rows unit_current, unit_change). H and its sign come with the read-out bench (step 3). |
| R3 | The bitline swings with code, and the unit sources turn it into INL. | in part | The unit source is sized for a change of at most 0.8% over VBL plus or minus 25 mV at all nine points (sizing report), and the row unit_change holds the extracted cell to 1%. The input amplifier that must keep BL in that window comes with si_pair (step 2). |
| R4 | The headroom was worked at the wrong corner. | in part | The bitcell's sizing works every device at all nine corner and temperature points. The read-out's headroom and current table come with the si_pair study (step 2). |
| R5 | The lvs-kit target passed mismatching cells. | covered | `make lvs-kit` passes only on the deck's match line, and `make test-lvs-kit` requires a netlist with one changed width to fail. Both run in CI. |
| R6 | The opened attenuator capacitor could cancel out of H. | open | si_pair layout and the fault att_cap_open (steps 2 and 3) |
| R7 | Gate leakage makes the held current droop. | open | the si_pair droop bench at 500 ns (step 2) |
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
| `signoff run signoff/cim_column.toml`, whole, with two cells, 49 bench runs and one fault | 53 s | 4.5 core-min |
| .ci/run on a fresh clone, all stages | 2 min 9 s | 7.7 core-min |
| `trumirrorsizer size designs/cim_column.tcl` | 30 s | 2.3 core-min |
