# ==========================================================================
# cells.test  checks sizes files, the bitcell and source steps
# ==========================================================================
package require tcltest 2.5

namespace eval ::cells::test {
    namespace import ::tcltest::*

    variable here  [file dirname [file normalize [info script]]]
    variable cases [file join $here cases sizes]
    lappend ::auto_path [file join [file dirname $here] lib]
    package require trumirror::cells
}

# ---------------------------------------------------------------- helpers

# Sizes of the one-bit cell with a unit source of the given segment count
proc ::cells::test::sizes {segments} {
    set sizes [dict create]
    foreach role {pullup pulldown access weight input dump always input_bar inverter_p inverter_n} \
            width {0.15 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.15 0.3} {
        dict set sizes cim_bitcell $role [dict create w $width l 0.13]
    }
    dict set sizes cim_bitcell unit [dict create w 0.75 l 8 segments $segments]
    dict set sizes cim_bitcell ntap [dict create w 1.0 l 1.0]
    dict set sizes cim_bitcell ptap [dict create w 0.78 l 0.78]
    return $sizes
}

# Each instance as its name and its pins
proc ::cells::test::wiring {cell} {
    lmap instance [dict get $cell instances] {
        list [dict get $instance name] [dict get $instance pins]
    }
}

# ---------------------------------------------------------------- sizes files

namespace eval ::cells::test {
    test cells-1.1 {a sizes file reads into a dict of roles} -body {
        set sizes [cells::read_sizes [file join $cases good.tcl]]
        list [dict keys [dict get $sizes cim_bitcell]] \
            [dict get $sizes cim_bitcell pullup] [dict get $sizes cim_bitcell unit]
    } -result {{pullup pulldown access weight input dump always input_bar inverter_p inverter_n unit ntap ptap} {w 0.15 l 0.13} {w 0.75 l 8 segments 2}}

    test cells-1.2 {a missing sizes file fails} -body {
        cells::read_sizes [file join $cases absent.tcl]
    } -returnCodes error -match glob \
        -result {sizes file *absent.tcl does not exist; run trumirrorsizer size first}

    test cells-1.3 {a width that is no number fails with its line} -body {
        cells::read_sizes [file join $cases garbled.tcl]
    } -returnCodes error -match glob \
        -result {sizes file *garbled.tcl, line 6 is not a size: dict set sizes cim_bitcell unit     w        0.75u}

    test cells-1.4 {a key other than w, l or segments fails} -body {
        cells::read_sizes [file join $cases unknown_key.tcl]
    } -returnCodes error -match glob \
        -result {sizes file *unknown_key.tcl, line 5 is not a size: *fingers*}

    test cells-1.5 {a negative length fails} -body {
        cells::read_sizes [file join $cases negative.tcl]
    } -returnCodes error -match glob \
        -result {sizes file *negative.tcl, line 5 is not a size: *-8}
}

# ---------------------------------------------------------------- bitcell

namespace eval ::cells::test {
    test cells-2.1 {a unit source of 2 segments gives 15 devices and 3 taps} -body {
        lmap instance [dict get [cells::bitcell [sizes 2]] instances] {dict get $instance name}
    } -result {MPL MPR MNL MNR MAL MAR MW MI MWB MIB MA MPI MNI MU1 MU2 RNT RPT RPU}

    test cells-2.2 {the bitline path runs BL-N1-N2-MU_1-VSSC} -body {
        lmap index {6 7 13 14} {lindex [wiring [cells::bitcell [sizes 2]]] $index}
    } -result [list \
        [list MW  {D BL G Q S N1 B SUB}] \
        [list MI  {D N1 G IN S N2 B SUB}] \
        [list MU1 {D N2 G VBN S MU_1 B SUB}] \
        [list MU2 {D MU_1 G VBN S VSSC B SUB}]]

    test cells-2.9 {a cell of weight 0 or with IN low steers to DUMP through two switches} -body {
        lrange [wiring [cells::bitcell [sizes 2]]] 8 12
    } -result [list \
        [list MWB {D DUMP G QB S N1 B SUB}] \
        [list MIB {D N3 G INB S N2 B SUB}] \
        [list MA  {D DUMP G VDD S N3 B SUB}] \
        [list MPI {D INB G IN S VDD B WELL}] \
        [list MNI {D INB G IN S VSS B SUB}]]

    test cells-2.10 {the dump switch takes the size of its own role} -body {
        set sizes [sizes 2]
        dict set sizes cim_bitcell dump w 0.5
        dict get [lindex [dict get [cells::bitcell $sizes] instances] 8] props
    } -result {w 0.5u l 0.13u ng 1 m 1 model sg13_lv_nmos}

    test cells-2.3 {a unit source of one device keeps its plain name} -body {
        lrange [wiring [cells::bitcell [sizes 1]]] 13 13
    } -result {{MU {D N2 G VBN S VSSC B SUB}}}

    test cells-2.4 {the latch is cross-coupled and written through its access devices} -body {
        lrange [wiring [cells::bitcell [sizes 2]]] 0 5
    } -result [list \
        [list MPL {D Q G QB S VDD B WELL}] \
        [list MPR {D QB G Q S VDD B WELL}] \
        [list MNL {D Q G QB S VSS B SUB}] \
        [list MNR {D QB G Q S VSS B SUB}] \
        [list MAL {D WBL G WL S Q B SUB}] \
        [list MAR {D WBLB G WL S QB B SUB}]]

    test cells-2.5 {each unit segment has the unit size} -body {
        lmap instance [lrange [dict get [cells::bitcell [sizes 2]] instances] 13 14] {
            dict get $instance props
        }
    } -result {{w 0.75u l 8u ng 1 m 1 model sg13_lv_nmos} {w 0.75u l 8u ng 1 m 1 model sg13_lv_nmos}}

    test cells-2.6 {the sizes of the sizes file give the same cell} -body {
        expr {[cells::bitcell [cells::read_sizes [file join $cases good.tcl]]] eq [cells::bitcell [sizes 2]]}
    } -result 1

    test cells-2.8 {the taps tie the well to VDD and the substrate to VSS, sized in metres} -body {
        lmap instance [lrange [dict get [cells::bitcell [sizes 2]] instances] 15 16] {
            list [dict get $instance pins] [dict get $instance props]
        }
    } -result {{{P VDD M WELL} {w 1e-06 l 1e-06 model ntap1}} {{P VSS M SUB} {w 7.8e-07 l 7.8e-07 model ptap1}}}

    test cells-2.7 {sizes without a unit source fail} -body {
        set sizes [sizes 2]
        dict unset sizes cim_bitcell unit
        cells::bitcell $sizes
    } -returnCodes error -result {the sizes hold no width and length for unit of cim_bitcell}
}

# ---------------------------------------------------------------- steps

namespace eval ::cells::test {
    test cells-3.1 {a pulse to the supply and back} -body {
        cells::pwl {0 0 20 high 40 0}
    } -result {pwl(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0)}

    test cells-3.2 {a source that starts high} -body {
        cells::pwl {0 high 105 0}
    } -result {pwl(0 {vdd} 105n {vdd} 106n 0)}

    test cells-3.3 {steps between fixed levels} -body {
        cells::pwl {0 0.5 300 0.475 400 0.525}
    } -result {pwl(0 0.5 300n 0.5 301n 0.475 400n 0.475 401n 0.525)}

    test cells-3.4 {a single level holds} -body {
        cells::pwl {0 0.5}
    } -result {pwl(0 0.5)}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::cells::test {
    cleanupTests
}
