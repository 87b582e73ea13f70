# ==========================================================================
# sizing.test  checks the picks of the one-bit cell sizing
# ==========================================================================
package require tcltest 2.5

namespace eval ::sizing::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::sizing

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests sizing]

    # The default design at tt and 27 C alone
    variable design [design::read [file join $root designs cim_column.tcl]]
    dict set design corners {tt}
    dict set design temps   {27}
}

# ---------------------------------------------------------------- helpers

# The design with some keys changed
proc ::sizing::test::shrunk {args} {
    variable design
    return [dict merge $design $args]
}

# The size keys of a pick
proc ::sizing::test::size {row} {
    return [dict filter $row key w l segments]
}

# A table of two roles, each a list of currents on the levels 0 to 0.3 V
proc ::sizing::test::table {first first_currents second second_currents} {
    set rows {}
    foreach level {0.0 0.1 0.2 0.3} one $first_currents two $second_currents {
        lappend rows [list role $first level $level id $one] [list role $second level $level id $two]
    }
    return $rows
}

# ---------------------------------------------------------------- smallest

namespace eval ::sizing::test {
    variable large  {w 1.5  l 4 segments 1 area 6.0  fits 1}
    variable small  {w 0.5  l 4 segments 2 area 4.0  fits 1}
    variable tiny   {w 0.5  l 2 segments 1 area 1.0  fits 0}
    variable single {w 1.5  l 8 segments 1 area 12.0 fits 1}
    variable double {w 0.75 l 8 segments 2 area 12.0 fits 1}

    test sizing-1.1 {the smaller of two fitting areas, smaller last} -body {
        sizing::smallest [list $large $small]
    } -result $small

    test sizing-1.2 {the smaller of two fitting areas, smaller first} -body {
        sizing::smallest [list $small $large]
    } -result $small

    test sizing-1.3 {equal areas go to fewer segments, fewer last} -body {
        sizing::smallest [list $double $single]
    } -result $single

    test sizing-1.4 {equal areas go to fewer segments, fewer first} -body {
        sizing::smallest [list $single $double]
    } -result $single

    test sizing-1.5 {a smaller row that does not fit is passed over} -body {
        sizing::smallest [list $tiny $large $small]
    } -result $small

    test sizing-1.6 {no fitting row gives an empty pick} -body {
        sizing::smallest [list $tiny [dict replace $large fits 0]]
    } -result {}

    test sizing-1.7 {no rows give an empty pick} -body {
        sizing::smallest {}
    } -result {}

    # The unit source works out each area as W x L x segments. Both areas
    # are 0.6 um2, yet the products differ in their last bit.
    test sizing-1.8 {equal areas from decimal sizes go to fewer segments} -body {
        set one [list w 0.4 l 1.5 segments 1 area [expr {0.4 * 1.5 * 1}] fits 1]
        set two [list w 0.3 l 1   segments 2 area [expr {0.3 * 1 * 2}]   fits 1]
        dict get [sizing::smallest [list $two $one]] segments
    } -result 1
}

# ---------------------------------------------------------------- crossing

namespace eval ::sizing::test {
    # Differences of down less up: -5, -3, -0.5 and 2 uA, so they cross at
    # 0.2 + 0.1 x 0.5 / 2.5 = 0.22 V.
    variable crossing [table up {5e-6 4e-6 3e-6 2e-6} down {0 1e-6 2.5e-6 4e-6}]

    test sizing-2.1 {currents cross between grid levels} -body {
        format %.6f [sizing::crossing $crossing up down]
    } -result 0.220000

    test sizing-2.2 {the crossing holds with the roles exchanged} -body {
        format %.6f [sizing::crossing $crossing down up]
    } -result 0.220000

    test sizing-2.3 {the crossing holds with the rows in reverse order} -body {
        format %.6f [sizing::crossing [lreverse $crossing] up down]
    } -result 0.220000

    test sizing-2.4 {currents that meet on a grid level cross there} -body {
        format %.6f [sizing::crossing [table up {5e-6 4e-6 3e-6 2e-6} down {0 1e-6 3e-6 4e-6}] up down]
    } -result 0.200000

    test sizing-2.5 {rows of other roles are left out} -body {
        set rows [concat $crossing [table hold {1 1 1 1} other {2 0 2 0}]]
        format %.6f [sizing::crossing $rows up down]
    } -result 0.220000

    test sizing-2.6 {currents that never cross fail} -body {
        sizing::crossing [table up {5e-6 4e-6 3e-6 2e-6} down {0 1e-6 1.5e-6 1.9e-6}] up down
    } -returnCodes error -result {the currents of up and down do not cross on the grid}
}

# ---------------------------------------------------------------- unit source

namespace eval ::sizing::test {
    # At tt and 27 C the four candidates predict sigmas of 1.03, 0.87, 0.93
    # and 0.75% and changes near 0.4%, so only 0.75 um x 8 um x 2 meets
    # 0.8 x 1%.
    test sizing-3.1 {the unit source that alone meets sigma} -body {
        set unit [sizing::unit_source [shrunk unit_widths {0.5 0.75} unit_lengths {6 8} unit_segments {2}]]
        list [size [dict get $unit chosen]] [lmap row [dict get $unit candidates] {dict get $row fits}]
    } -result {{w 0.75 l 8 segments 2} {0 0 0 1}}

    test sizing-3.2 {a unit source limit that no candidate meets fails} -body {
        sizing::unit_source [shrunk unit_widths {0.75} unit_lengths {8} unit_segments {2} unit_sigma 0.001]
    } -returnCodes error -result {no unit source of the listed sizes meets sigma 0.001 and change 0.01 with margin 0.8}

    test sizing-3.3 {a design without tt at 27 C fails} -body {
        sizing::unit_source [shrunk corners {ss} unit_widths {0.75} unit_lengths {8} unit_segments {2}]
    } -returnCodes error -result {the design has no tt corner at 27 C, where mismatch is predicted}
}

# The one candidate 0.75 um x 8 um x 2, with each limit set a part in a
# million above or below its own sigma or change over the margin
proc ::sizing::test::unit_limits {sigma_factor change_factor} {
    variable unit_row
    set candidate [shrunk unit_widths {0.75} unit_lengths {8} unit_segments {2}]
    if {![info exists unit_row]} {
        set loose [dict merge $candidate {unit_sigma 1 unit_change 1}]
        set unit_row [dict get [sizing::unit_source $loose] chosen]
    }
    set margin [dict get $candidate unit_margin]
    return [dict merge $candidate [list \
        unit_sigma  [expr {[dict get $unit_row sigma]  / $margin * $sigma_factor}] \
        unit_change [expr {[dict get $unit_row change] / $margin * $change_factor}]]]
}

namespace eval ::sizing::test {
    test sizing-3.4 {a unit source just inside both limits fits} -body {
        size [dict get [sizing::unit_source [unit_limits 1.000001 1.000001]] chosen]
    } -result {w 0.75 l 8 segments 2}

    test sizing-3.5 {a unit source with sigma just above margin x limit does not fit} -body {
        sizing::unit_source [unit_limits 0.999999 1.000001]
    } -returnCodes error -match glob -result {no unit source of the listed sizes meets sigma *}

    test sizing-3.6 {a unit source with a change just above margin x limit does not fit} -body {
        sizing::unit_source [unit_limits 1.000001 0.999999]
    } -returnCodes error -match glob -result {no unit source of the listed sizes meets sigma *}
}

# ---------------------------------------------------------------- switches

namespace eval ::sizing::test {
    # At tt and 27 C an off switch of L 0.3 um leaks some 25 pA and one of
    # L 0.13 um some 3 pA. Under 0.8 x 10 pA only the second fits.
    test sizing-4.1 {the switch length that alone keeps the leakage} -body {
        variable switch [sizing::switches [shrunk switch_lengths {0.3 0.13} off_max 1e-11]]
        list [dict get $switch chosen w] [dict get $switch chosen l] \
            [lmap row [dict get $switch candidates] {dict get $row fits}]
    } -result {0.3 0.13 {0 1}}

    test sizing-4.2 {a switch leaking just above margin x limit does not fit} -body {
        set leakage [dict get [lindex [dict get $switch candidates] 1] leakage]
        set limit [expr {$leakage / [dict get $design unit_margin] * 0.999999}]
        sizing::switches [shrunk switch_lengths {0.3 0.13} off_max $limit]
    } -returnCodes error -match glob -result {no switch length of the list keeps the off current under * A}

    test sizing-4.3 {a switch leaking just below margin x limit fits} -body {
        set leakage [dict get [lindex [dict get $switch candidates] 1] leakage]
        set limit [expr {$leakage / [dict get $design unit_margin] * 1.000001}]
        dict get [sizing::switches [shrunk switch_lengths {0.3 0.13} off_max $limit]] chosen l
    } -result 0.13

    test sizing-4.4 {a leakage limit that no switch meets fails} -body {
        sizing::switches [shrunk switch_lengths {0.3 0.13} off_max 1e-15]
    } -returnCodes error -result {no switch length of the list keeps the off current under 1e-15 A}
}

# ---------------------------------------------------------------- latch

namespace eval ::sizing::test {
    # At tt and 27 C the trip point lies near 0.57 V and a 0.3 um access
    # device writes Q down to some 0.13 V, a 0.6 um one to some 0.06 V, so
    # the margins are 0.44 and 0.51 V. A margin of 0.47 V needs 0.6 um.
    test sizing-5.1 {the access width that alone writes with the margin} -body {
        variable latch [sizing::latch [shrunk access_widths {0.3 0.6} write_margin 0.47]]
        list [dict get $latch chosen w] [lmap row [dict get $latch candidates] {dict get $row fits}] \
            [dict get $latch pullup] [dict get $latch pulldown]
    } -result {0.6 {0 1} {w 0.15 l 0.13} {w 0.3 l 0.13}}

    test sizing-5.2 {the margin is the trip point less the written level} -body {
        set row [lindex [dict get $latch candidates] 0]
        lassign [lindex [dict get $row levels] 0] condition trip write
        list $condition [expr {abs([dict get $row margin] - ($trip - $write)) < 1e-12}] \
            [expr {$trip > 0.5 && $trip < 0.7}] [expr {$write > 0.05 && $write < 0.2}]
    } -result {{tt 27} 1 1 1}

    test sizing-5.3 {an access device just short of the margin does not fit} -body {
        set margin [dict get [lindex [dict get $latch candidates] 0] margin]
        set result [sizing::latch [shrunk access_widths {0.3 0.6} write_margin [expr {$margin * 1.000001}]]]
        dict get $result chosen w
    } -result 0.6

    test sizing-5.4 {a write margin that no access width meets fails} -body {
        set margin [dict get [lindex [dict get $latch candidates] 1] margin]
        sizing::latch [shrunk access_widths {0.3 0.6} write_margin [expr {$margin * 1.000001}]]
    } -returnCodes error -match glob -result {no access width of the list writes the latch with a margin of * V}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::sizing::test {
    set ::ngspice::runs $runs
    cleanupTests
}
