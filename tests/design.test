# ==========================================================================
# design.test  checks reading and checking of design files
# ==========================================================================
package require tcltest 2.5

namespace eval ::design::test {
    namespace import ::tcltest::*

    variable here  [file dirname [file normalize [info script]]]
    variable root  [file dirname $here]
    variable cases [file join $here cases design]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design

    variable default [file join $root designs cim_column.tcl]
    variable folder  [file join $root build tests design]
}

# ---------------------------------------------------------------- variants
# Each case holds only the lines that it changes, laid over the default design.
proc ::design::test::variant {name} {
    variable default
    variable cases
    variable folder
    file mkdir $folder
    set path [file join $folder $name]
    set output [open $path w]
    foreach part [list $default [file join $cases $name]] {
        set input [open $part]
        puts $output [read $input]
        close $input
    }
    close $output
    return $path
}

# ---------------------------------------------------------------- default design

namespace eval ::design::test {
    test design-1.1 {the default design reads} -body {
        set design [design::read $default]
        list [dict get $design kit] [dict get $design vdd] [dict get $design lsb] \
            [dict get $design corners] [dict get $design unit_segments]
    } -result {ihp-sg13g2 1.2 1e-6 {tt ss ff} {1 2 3}}

    test design-1.2 {the default design sets every checked key} -body {
        set design [design::read $default]
        set missing {}
        foreach key [concat kit $::design::numbers $::design::lists] {
            if {![dict exists $design $key]} {
                lappend missing $key
            }
        }
        return $missing
    } -result {}
}

# ---------------------------------------------------------------- bad designs

namespace eval ::design::test {
    test design-2.1 {a missing design file fails} -body {
        design::read [file join $cases absent.tcl]
    } -returnCodes error -match glob -result {design file *absent.tcl does not exist}

    test design-2.2 {a garbled supply voltage fails} -body {
        design::read [variant vdd_garbled.tcl]
    } -returnCodes error -match glob -result {design file *vdd_garbled.tcl: design(vdd) is not a number: '1.2x'}

    test design-2.3 {a missing LSB current fails} -body {
        design::read [variant lsb_missing.tcl]
    } -returnCodes error -match glob -result {design file *lsb_missing.tcl: design(lsb) is missing}

    test design-2.4 {the kit name nokit fails} -body {
        design::read [variant kit_nokit.tcl]
    } -returnCodes error -match glob \
        -result {design file *kit_nokit.tcl: kit 'nokit' is not supported, only ihp-sg13g2}

    test design-2.5 {a unit length of 10 um fails} -body {
        design::read [variant length_ten.tcl]
    } -returnCodes error -match glob \
        -result {design file *length_ten.tcl: length 10 um lies outside the kit's model range of 0 to 10.0 um}

    test design-2.6 {a latch length of 12 um fails} -body {
        design::read [variant latch_long.tcl]
    } -returnCodes error -match glob \
        -result {design file *latch_long.tcl: length 12 um lies outside the kit's model range of 0 to 10.0 um}

    test design-2.7 {a fractional segment count fails} -body {
        design::read [variant segments_fraction.tcl]
    } -returnCodes error -match glob \
        -result {design file *segments_fraction.tcl: design(unit_segments) holds '2.5', which is no whole number of devices}

    test design-2.8 {a bitline window above the supply fails} -body {
        design::read [variant window_above.tcl]
    } -returnCodes error -match glob \
        -result {design file *window_above.tcl: the bitline window lies outside the supply}

    test design-2.9 {a bitline window below ground fails} -body {
        design::read [variant window_below.tcl]
    } -returnCodes error -match glob \
        -result {design file *window_below.tcl: the bitline window lies outside the supply}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::design::test {
    cleanupTests
}
