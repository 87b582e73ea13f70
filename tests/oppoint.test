# ==========================================================================
# oppoint.test  checks operating points against direct ngspice prints
# ==========================================================================
package require tcltest 2.5

namespace eval ::oppoint::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::oppoint

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests oppoint]

    # Both devices in saturation, the PMOS with its source and bulk at VDD
    variable nmos   {type nmos w 1 l 0.5 vgs 0.7 vds 0.6}
    variable pmos   {type pmos w 2 l 0.5 vgs 0.8 vds 0.6}
    variable direct [join {
        {direct print of one NMOS and one PMOS}
        {.lib cornerMOSlv.lib mos_tt}
        {.temp 27}
        {vsupply vdd 0 1.2}
        {vgaten  gn 0 0.7}
        {vdrainn dn 0 0.6}
        {xm1 dn gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1}
        {vgatep  gp 0 0.4}
        {vdrainp dp 0 0.6}
        {xm2 dp gp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1}
        {.control}
        {op}
        {foreach name ids gm gds cgg vth vdss}
        {  let value = abs(@n.xm1.nsg13_lv_nmos[$name])}
        {  echo "@fig nmos.$name $&value"}
        {  let value = abs(@n.xm2.nsg13_lv_pmos[$name])}
        {  echo "@fig pmos.$name $&value"}
        {end}
        {.endc}
        {.end}
    } \n]
}

# ---------------------------------------------------------------- helpers

# Names of the parameters of a point that miss their reference by more than
# the relative tolerance
proc ::oppoint::test::misses {point reference prefix tolerance} {
    set result {}
    foreach name {ids gm gds cgg vth vdss} {
        set value [dict get $point $name]
        set wanted [dict get $reference $prefix.$name]
        if {abs($value - $wanted) > $tolerance * abs($wanted)} {
            lappend result "$name $value, not $wanted"
        }
    }
    return $result
}

proc ::oppoint::test::relative {value wanted} {
    return [expr {abs($value - $wanted) / abs($wanted)}]
}

# ---------------------------------------------------------------- shared runs
# Each set of points is run once, on first use, so that a failed run shows
# in the tests that need it.

proc ::oppoint::test::reference {} {
    variable direct
    variable reference
    if {![info exists reference]} {
        set reference [ngspice::run oppoint-direct $direct]
    }
    return $reference
}

proc ::oppoint::test::table {} {
    variable nmos
    variable pmos
    variable table
    if {![info exists table]} {
        set table [oppoint::table tt 27 [list $nmos $pmos]]
    }
    return $table
}

proc ::oppoint::test::by_current {} {
    variable by_current
    if {![info exists by_current]} {
        set by_current [oppoint::table tt 27 {
            {type nmos w 1    l 0.5 id 2e-6 vds 0.3}
            {type pmos w 1    l 0.5 id 2e-6 vds 0.3}
            {type nmos w 0.75 l 8   id 1e-6 vds 0.5 segments 2}
        }]
    }
    return $by_current
}

# The kit's pocket implants make each 8 um device a little weaker than half
# of a 16 um one, by some 6% in weak inversion, so the two are compared in
# strong inversion.
proc ::oppoint::test::stacks {} {
    variable stacks
    if {![info exists stacks]} {
        set stacks [oppoint::table tt 27 {
            {type nmos w 0.75 l 8  segments 2 vgs 0.9 vds 0.5}
            {type nmos w 0.75 l 16 vgs 0.9 vds 0.5}
            {type nmos w 0.75 l 8  vgs 0.9 vds 0.5}
        }]
    }
    return $stacks
}

# ---------------------------------------------------------------- direct prints

namespace eval ::oppoint::test {
    test oppoint-1.1 {an NMOS point matches a direct print within 0.1%} -body {
        misses [lindex [table] 0] [reference] nmos 1e-3
    } -result {}

    test oppoint-1.2 {a PMOS point matches a direct print within 0.1%} -body {
        misses [lindex [table] 1] [reference] pmos 1e-3
    } -result {}

    test oppoint-1.3 {a point keeps its bias and gets id} -body {
        set point [lindex [table] 1]
        list [dict get $point type] [dict get $point vgs] [dict get $point vds] \
            [expr {[dict get $point id] == [dict get $point ids]}]
    } -result {pmos 0.8 0.6 1}
}

# ---------------------------------------------------------------- points by current

namespace eval ::oppoint::test {
    test oppoint-2.1 {an NMOS point given by id comes back at that id within 0.5%} -body {
        expr {[relative [dict get [lindex [by_current] 0] ids] 2e-6] < 5e-3}
    } -result 1

    test oppoint-2.2 {a PMOS point given by id comes back at that id within 0.5%} -body {
        expr {[relative [dict get [lindex [by_current] 1] ids] 2e-6] < 5e-3}
    } -result 1

    test oppoint-2.3 {a stack given by id comes back at that id within 0.5%} -body {
        expr {[relative [dict get [lindex [by_current] 2] ids] 1e-6] < 5e-3}
    } -result 1

    test oppoint-2.4 {a point given by id gets a gate voltage inside the sweep} -body {
        lmap point [by_current] {expr {[dict get $point vgs] > 0 && [dict get $point vgs] < 1.2}}
    } -result {1 1 1}

    # The gate sweep ends at 1.2 V, far short of 1 A.
    test oppoint-2.5 {a current out of reach of the gate sweep fails} -body {
        oppoint::at tt 27 {type nmos w 1 l 0.5 id 1 vds 0.3}
    } -returnCodes error -match glob -result {*}
}

# ---------------------------------------------------------------- stacks

namespace eval ::oppoint::test {
    test oppoint-3.1 {a stack of 2 x L 8 um carries the current of one L 16 um device within 5%} -body {
        lassign [stacks] stack long
        expr {[relative [dict get $stack ids] [dict get $long ids]] < 0.05}
    } -result 1

    test oppoint-3.2 {a stack of 2 x L 8 um carries about half the current of one L 8 um device} -body {
        lassign [stacks] stack - short
        format %.1f [expr {[dict get $stack ids] / [dict get $short ids]}]
    } -result 0.5

    test oppoint-3.3 {the gm of a stack matches that of one L 16 um device within 5%} -body {
        lassign [stacks] stack long
        expr {[relative [dict get $stack gm] [dict get $long gm]] < 0.05}
    } -result 1
}

# ---------------------------------------------------------------- bad points

namespace eval ::oppoint::test {
    test oppoint-4.1 {a bad device type fails} -body {
        oppoint::at tt 27 {type npn w 1 l 0.5 vgs 0.7 vds 0.6}
    } -returnCodes error -result {device type 'npn' is not nmos or pmos}

    test oppoint-4.2 {a point without w fails} -body {
        oppoint::at tt 27 {type nmos l 0.5 vgs 0.7 vds 0.6}
    } -returnCodes error -result {point 1 has no number for w}

    test oppoint-4.3 {a zero current fails} -body {
        oppoint::at tt 27 {type nmos w 1 l 0.5 id 0 vds 0.6}
    } -returnCodes error -result {point 1 has no positive current}

    test oppoint-4.4 {a negative current fails} -body {
        oppoint::at tt 27 {type nmos w 1 l 0.5 id -1e-6 vds 0.6}
    } -returnCodes error -result {point 1 has no positive current}

    test oppoint-4.5 {a point with neither vgs nor id fails} -body {
        oppoint::at tt 27 {type nmos w 1 l 0.5 vds 0.6}
    } -returnCodes error -result {point 1 has neither vgs nor id}

    test oppoint-4.6 {a fractional segment count fails} -body {
        oppoint::at tt 27 {type nmos w 1 l 4 segments 1.5 vgs 0.7 vds 0.6}
    } -returnCodes error -result {point 1 has no whole number of segments}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::oppoint::test {
    set ::ngspice::runs $runs
    cleanupTests
}
