# cim_bitcell

## 1. Design

cim_bitcell is the one-bit cell of the CIM column. It stores one weight in a 6T latch and steers one unit current of 1 uA. The unit current source (gate VBN, returning to VSSC) stays on at all times. When the weight Q and the input IN are both 1, its current flows from the bitline BL through the weight switch and the input switch. Otherwise it flows from the dump line DUMP through a path of two switches of the same sizes, so the unit's drain sits at the same level in both states and the unit never leaves saturation. The unit source is two equal devices in series, because the length it needs lies beyond the kit's model range of 10 um for one device. Sixteen cells stack into a column at the cell's height, with the vertical lines joining from cell to cell.

The compute stack is a two-level steering tree, with the devices in the table below.

| Device | Drain | Gate | Source | Function |
|---|---|---|---|---|
| MW | BL | Q | N1 | weight switch of the bitline path |
| MWB | DUMP | QB | N1 | dump switch for a weight of 0 |
| MI | N1 | IN | N2 | input switch |
| MIB | N3 | INB | N2 | input switch of the dump path |
| MA | DUMP | VDD | N3 | always-on switch, the dump path's copy of MW |
| MU1, MU2 | N2 | VBN | VSSC | unit current source, two devices in series |
| MPI, MNI | INB | IN | VDD, VSS | inverter that makes INB |

Every state passes the unit current through exactly two switches, each with its gate at VDD. With IN and Q high the path is MI and MW to BL. With IN high and Q low it is MI and MWB to DUMP. With IN low it is MIB and MA to DUMP.

The complement of IN is made in the cell by an inverter of the latch's sizes. The block's pins carry IN[15:0] only, so a complement brought from outside would add sixteen lines to the column and a driver for each. The inverter costs two devices and some 5 um2 a cell, and its delay of tens of picoseconds leaves no interval in which both input switches are off long enough to move N2.

## 2. Pins

The cell has the pins in the table below. The vertical lines run on Metal2 from the bottom edge to the top edge, and WL and IN run on Metal3 across the cell.

| Pin | Direction | Metal | Function |
|---|---|---|---|
| BL | inout | Metal2, vertical | compute bitline |
| DUMP | inout | Metal2, vertical | dump line, held at the bitline's level by the bias cell |
| VSSC | inout | Metal2, vertical | return of the unit source only |
| VBN | input | Metal2, vertical | gate bias of the unit source |
| WBL, WBLB | input | Metal2, vertical | write data and its complement |
| WL | input | Metal3, horizontal | write word line |
| IN | input | Metal3, horizontal | compute input |
| VDD | supply | Metal2, vertical | latch and inverter supply, n-well tap |
| VSS | supply | Metal2, vertical, two rails | latch and inverter return and the substrate tap by the latch on the first rail; the second rail ties the substrate tap at the row's far end. In the cell the two rails meet only through the substrate, and the level above must join them in metal. |

## 3. Sizes

The sizes below were chosen by `trumirrorsizer size designs/cim_column.tcl` from operating points of single devices at all nine corner and temperature points. The unit source is the smallest of the listed candidates whose predicted mismatch and whose change over the bitline window both stay under 0.8 of their 1% limits. The switches take the shortest listed length, which leaks least in this kit. The dump path takes the sizes of the bitline path device for device, and the inverter those of the latch. The access devices take the narrowest listed width that writes a 0 with 0.1 V to spare below the trip point of the other inverter.

| Device | W (um) | L (um) | Count | Predicted figure |
|---|---|---|---|---|
| unit source | 0.75 | 8.0 | 2 in series | sigma(I)/I 0.75% at tt, 27 C; change 0.46% over 0.475 V to 0.525 V, worst at ss, 125 C |
| switches MW, MI, MWB, MIB, MA | 0.30 | 0.13 | 1 each | leakage 1.24 nA off at ff, 125 C with the bitline window across |
| access | 0.30 | 0.13 | 2 | write margin 0.38 V, least at ff, 125 C |
| pull-down, inverter NMOS | 0.30 | 0.13 | 3 | |
| pull-up, inverter PMOS | 0.15 | 0.13 | 3 | |
| n-well tap | 1.00 | 1.00 | 1 | |
| substrate tap | 0.78 | 0.78 | 2 | |

## 4. Layout

layout/cim_bitcell.py draws the cell through the kit's SG13_dev PCells in one row: the n-well tap, the pull-ups and the inverter's PMOS in one n-well, the pull-downs around the substrate tap, the access devices, the switches in the order MW, MWB, MA, MIB, MI, the two unit devices and a second substrate tap. With the tap by the latch alone, the far end of the unit devices would lie 25.9 um from a tie, over the 20 um that the kit's latch-up rule LU.b allows for each part of N+ diffusion; with the second tap, every part lies within 13.1 um of one. The second tap has a VSS rail of its own beside VSSC. INB and the VDD of MA's gate cross the latch on two short Metal3 strips above WL, and IN, WL and these strips leave no Metal3 track free over the first VSS rail, so the two VSS rails are not joined in the cell. The cell measures 35.845 um by 1.865 um, 66.85 um2, against 29.615 um by 1.665 um and 49.3 um2 before the dump path, and its extracted netlist holds 29.08 fF of wiring. The stack of 16 cells measures 35.845 um by 29.84 um, 1069.6 um2, and holds 473.9 fF of wiring. These figures are signoff's, from `signoff run signoff/cim_column.toml -v` on the change that added the second tap.

## 5. Rows

The bench benches/cim_bitcell.spice writes 0, 1, 0 and 1 through WL, WBL and WBLB and reads each weight after the first through the compute stack, with BL and DUMP each held at VBL by a source of its own. The bitline current is the current drawn from BL's source. The bench takes the unit current at both ends of the bitline window, and the current that a cell steered to DUMP leaves on BL, once with IN low and once with Q low, with BL at the top of the window. VBN comes from a copy of the unit source held at 1 uA and at VBL by an ideal amplifier, which is free of mismatch. The rows below are the cell's own rows in signoff/cim_column.toml. The figures come from `signoff run signoff/cim_column.toml -v` on the extracted cell at the corners tt, ss and ff, each at -40 C, 27 C and 125 C (the run of section 7 of the cim_bias datasheet).

| Row | Figure | Limit | Worst figure | Where |
|---|---|---|---|---|
| unit_current | error of the unit current against 1 uA | at most 1% | 0.48% | ss, -40 C |
| unit_change | change of the unit current over the bitline window | at most 1% | 0.43% | tt, 27 C |
| unit_mismatch | sigma over mean of the unit current, 40 samples | at most 0.01 | 0.0091 | tt, 27 C |
| off_current | current on BL of a cell steered to DUMP, at 125 C | at most 3 nA | 0.0018 nA | ss, 125 C |
| write | writes read back wrong | 0 | 0 | all nine points |

The off current fell from 1.22 nA to a few picoamperes. A cell steered to DUMP no longer has a rail across its off switch: both sides of it sit within the bitline window of VBL. The off-current limit gives the 16 cells of a column at code 0 a fifth of the offset budget of 0.25 LSB. The bitline window of plus or minus 25 mV about VBL is what the read-out's input amplifier must hold at every code, and the bias cell holds DUMP within 10 mV of VBL (cim_bias datasheet, section 7).

## 6. Checks

The cell passes signoff's drc, lvs and pex, and the kit's KLayout LVS deck through `make lvs-kit`. Signoff's lvs reads each tap as a wire, so the substrate joins the two VSS rails in its extraction. The kit's deck reads each tap as a device between its metal and the substrate, so it takes the two rails as one net only because `make lvs-kit` names VSS to it as an implicit net; without that name it finds them apart (case lvs_kit-2.2). A copy of the cell drawn without the Via1 from the far tap to its rail fails both: signoff's lvs reports the port VSS open (one run outside the tests, on a copy of the configuration that names the copy), and the kit's deck, with VSS named, reports a mismatch (case lvs_kit-2.3). The fault metal_spacing draws the latch's Q and QB tracks 10 nm under the Metal1 spacing rule, and drc catches it. The cell cim_bitcell_stack, 16 cells stacked at the cell's height with their vertical lines and the n-well tap's nBuLay joined from cell to cell, passes signoff's drc, lvs and pex in CI. The kit's LVS deck does not match the stack yet, because it sees the 16 joined n-well taps as one tap where the schematic has one well in each cell; the case lvs_kit-1.1 stays in the test suite and is listed as a miss in signoff/pending.

tests/cells.test checks the netlist of the steering tree: the devices of both paths with their nets, the inverter, and that the dump switch takes the size of its own role. tests/xschem.test compares the netlisted sheet with a reference netlist written here.
