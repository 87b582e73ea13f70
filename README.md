# trumirrorsizer

trumirrorsizer is a Tcl tool that sizes switched-current (SI) memory cells and the current-mode compute-in-memory (CIM) column that they read out, on IHP SG13G2 with sg13_lv_nmos, sg13_lv_pmos and cap_cmim at 1.2 V. It sizes the devices from operating points that ngspice computes with the kit's own models, writes the xschem schematics and testbenches of the sized cells, and draws their layouts through the kit's SG13_dev PCells in KLayout.

## 1. Design

The first product is the block cim_column: 16 one-bit cells that each sink 1 uA onto a bitline, read by a regulated-cascode SI memory cell. The default design is designs/cim_column.tcl. The parts built so far are listed in the table below, and every part not yet built is listed in signoff/pending.

| Cell | State | Datasheet |
|---|---|---|
| cim_bitcell | sized, schematic, layout, bench; steers its unit current to BL or to DUMP | docs/cim_bitcell.md |
| cim_bitcell_stack | 16 cim_bitcell stacked, a check of the tiling | docs/cim_bitcell.md |
| si_pair | sized, schematic (two si_cell), layout with its guard rings, bench and rows on the extracted pair | docs/si_pair.md |
| cim_bias | sized, schematic, layout, bench and rows on the extracted cell with the extracted stack; holds the dump line; power-down state preset from rails and the divider | docs/cim_bias.md |
| cim_readout, cim_column | not built yet | |

## 2. Set-up

A fresh machine needs the kit ihp-sg13g2 under PDK_ROOT and the tools ngspice, xschem, KLayout, Magic, Netgen and tclsh on the PATH. The project also needs the sign-off command `signoff`, which judges what the project builds. Only its last line SIGNOFF PASS means that the block is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The main job sizes the default design and builds every view that exists so far:

    make

The tests run the tool's own test suite and the kit's LVS deck on each cell with its planted case:

    make test

`make signoff` runs the whole sign-off, and .ci/run is what continuous integration runs. The pair's bench runs on the extracted pair at the nine points, or on its schematic with --schematic, with

    signoff sim signoff/cim_column.toml pair --at temp=-40,27,125

The bias cell's bench runs on the extracted cell and the extracted stack of 16 bitcells with

    signoff sim signoff/cim_column.toml bias --at temp=-40,27,125

Two runs of the bias cell stay outside CI, and their figures are in its datasheet: the bench at the 1.14 V crossings, and its copy whose first wake follows 1 ms of power-down at ff, 125 C.

    signoff sim signoff/cim_column.toml bias --corner ss --at temp=-40 --at vdd=1.14
    signoff sim signoff/cim_column.toml bias --corner ff --at temp=125 --at vdd=1.14
    signoff sim signoff/cim_column.toml biassleep --corner ff --at temp=125

`make check-guard-ring` checks the rings around the pair's memory group in build/gds/si_pair.gds.

## 3. Flow

Each step below is a Makefile target that reads only what the step before wrote.

| Step | Command | Writes |
|---|---|---|
| sizes | trumirrorsizer size designs/cim_column.tcl | build/sizes/cim_column.tcl and the reports of the bitcell, the pair and the bias cell |
| netlists | trumirrorsizer schematics | xschem/CELL.sch and .sym, build/netlists/CELL.spice |
| benches | trumirrorsizer benches designs/cim_column.tcl | xschem/tb_CELL.sch, benches/CELL.spice |
| svg | scripts/svg.tcl, through xschem in batch mode | build/svg/CELL.svg of every schematic |
| layout | klayout -zz -r layout/CELL.py | build/gds/CELL.gds of the bitcell, the stack, the pair and the bias cell |
| lvs-kit | the kit's run_lvs.py on each cell, with the bitcell's two VSS rails named as one implicit net | build/lvs-kit/CELL/ |
| signoff | signoff run signoff/cim_column.toml | build/signoff/ |

The schematics and benches in xschem/ and benches/ are generated and committed, and each says which command wrote it. GDS, extracted netlists, waveforms and logs stay in build/.
