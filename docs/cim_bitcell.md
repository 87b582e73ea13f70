# cim_bitcell

## 1. Design

cim_bitcell is the one-bit cell of the CIM column. It stores one weight in a 6T latch and, when its weight and its input IN are both 1, sinks one unit current of 1 uA from the bitline BL through a stack of three NMOS devices: the weight switch (gate Q), the input switch (gate IN) and the unit current source (gate VBN), which returns to VSSC. The unit source is two equal devices in series, because the length it needs lies beyond the kit's model range of 10 um for one device. Sixteen cells stack into a column at the cell's height, with the vertical lines joining from cell to cell.

## 2. Pins

The cell has the pins in the table below. The vertical lines run on Metal2 from the bottom edge to the top edge, and WL and IN run on Metal3 across the cell.

| Pin | Direction | Metal | Function |
|---|---|---|---|
| BL | inout | Metal2, vertical | compute bitline |
| VSSC | inout | Metal2, vertical | return of the unit source only |
| VBN | input | Metal2, vertical | gate bias of the unit source |
| WBL, WBLB | input | Metal2, vertical | write data and its complement |
| WL | input | Metal3, horizontal | write word line |
| IN | input | Metal3, horizontal | compute input |
| VDD, VSS | supply | Metal2, vertical | latch supply, n-well tap and substrate tap |

## 3. Sizes

The sizes below were chosen by `trumirrorsizer size designs/cim_column.tcl` from operating points of single devices at all nine corner and temperature points. The unit source is the smallest of the listed candidates whose predicted mismatch and whose change over the bitline window both stay under 0.8 of their 1% limits. The switches take the shortest listed length, which leaks least in this kit. The access devices take the narrowest listed width that writes a 0 with 0.1 V to spare below the trip point of the other inverter.

| Device | W (um) | L (um) | Count | Predicted figure |
|---|---|---|---|---|
| unit source | 0.75 | 8.0 | 2 in series | sigma(I)/I 0.75% at tt, 27 C; change 0.46% over 0.475 V to 0.525 V, worst at ss, 125 C |
| weight and input switches | 0.30 | 0.13 | 1 each | leakage 1.24 nA off at ff, 125 C |
| access | 0.30 | 0.13 | 2 | write margin 0.38 V, least at ff, 125 C |
| pull-down | 0.30 | 0.13 | 2 | |
| pull-up | 0.15 | 0.13 | 2 | |
| n-well tap | 1.00 | 1.00 | 1 | |
| substrate tap | 0.78 | 0.78 | 1 | |

The layout measures 29.615 um by 1.665 um, 49.3 um2, with 18.2 fF of wiring capacitance in its extracted netlist.

## 4. Rows

The bench benches/cim_bitcell.spice writes 0, 1, 0 and 1 through WL, WBL and WBLB, reads each weight after the first through the compute stack with BL held at VBL, takes the unit current at both ends of the bitline window, and takes the current drawn from BL by a stack that is off by IN and by its weight. VBN comes from a copy of the unit source held at 1 uA and at VBL by an ideal amplifier, which is free of mismatch. The rows below are the cell's own rows in signoff/cim_column.toml. The figures come from `signoff run signoff/cim_column.toml -v` on the extracted cell at the corners tt, ss and ff, each at -40 C, 27 C and 125 C.

| Row | Figure | Limit | Worst figure | Where |
|---|---|---|---|---|
| unit_current | error of the unit current against 1 uA | at most 1% | 0.46% | ss, 27 C |
| unit_change | change of the unit current over the bitline window | at most 1% | 0.48% | ff, 125 C |
| unit_mismatch | sigma over mean of the unit current, 40 samples | at most 0.01 | 0.0084 | tt, 27 C |
| off_current | current into BL of a stack that is off, at 125 C | at most 3 nA | 1.22 nA | ff, 125 C |
| write | writes read back wrong | 0 | 0 | all nine points |

The off-current limit gives the 16 off stacks of a column at code 0 a fifth of the offset budget of 0.25 LSB. The bitline window of plus or minus 25 mV about VBL is what the read-out's input amplifier must hold at every code.

## 5. Checks

The cell passes signoff's drc, lvs and pex, and the kit's KLayout LVS deck through `make lvs-kit`. The fault metal_spacing draws the latch's Q and QB tracks 10 nm under the Metal1 spacing rule, and drc catches it. The cell cim_bitcell_stack, 16 cells stacked at the cell's height with their vertical lines and the n-well tap's nBuLay joined from cell to cell, passes signoff's drc, lvs and pex in CI. The kit's LVS deck does not match the stack yet, because it sees the 16 joined n-well taps as one tap where the schematic has one well in each cell; the case lvs_kit-1.1 stays in the test suite and is listed as a miss in signoff/pending.
