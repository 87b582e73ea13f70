# ==========================================================================
# ngspice.test  checks ngspice runs and their figures
# ==========================================================================
package require tcltest 2.5

namespace eval ::ngspice::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::ngspice

    # Runs go to a folder of their own, away from those of the tool.
    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests ngspice]
}

# ---------------------------------------------------------------- helpers

# A divider of two 1 k resistors on 1 V, with control lines of its own
proc ::ngspice::test::deck {control} {
    return [join [list "divider" \
        "vsupply top 0 1" \
        "rupper top middle 1k" \
        "rlower middle 0 1k" \
        .control op {*}$control .endc .end] \n]
}

# ---------------------------------------------------------------- figures

namespace eval ::ngspice::test {
    test ngspice-1.1 {figures of a run are parsed into a dict} -body {
        set figures [ngspice::run divider [deck {
            {let value = v(middle)}
            {echo "@fig middle $&value"}
            {let value = abs(i(vsupply))}
            {echo "@fig current $&value"}
        }]]
        list [lsort [dict keys $figures]] \
            [format %.6g [dict get $figures middle]] [format %.6g [dict get $figures current]]
    } -result {{current middle} 0.5 0.0005}

    test ngspice-1.2 {figure lines among other text} -body {
        ngspice::figures "Circuit: divider\n@fig gain 12.5\nNo. of Data Rows : 1\n@fig offset -3e-3\n"
    } -result {gain 12.5 offset -0.003}

    test ngspice-1.3 {a later figure of the same name wins} -body {
        ngspice::figures "@fig gain 1\n@fig gain 2\n"
    } -result {gain 2.0}
}

# ---------------------------------------------------------------- failures

namespace eval ::ngspice::test {
    test ngspice-2.1 {a figure line with a unit after its value fails} -body {
        ngspice::run garbled [deck {{echo "@fig middle 0.5 V"}}]
    } -returnCodes error -result {unreadable figure line: @fig middle 0.5 V}

    test ngspice-2.2 {a figure that is no number fails} -body {
        ngspice::run word [deck {{echo "@fig middle half"}}]
    } -returnCodes error -result {figure middle is not a number: half}

    test ngspice-2.3 {a deck placing an unknown subcircuit fails} -body {
        ngspice::run unknown [join [list "unknown subcircuit" \
            "vsupply top 0 1" "x1 top 0 nosuch" \
            .control op {echo "@fig middle 1"} .endc .end] \n]
    } -returnCodes error -match glob \
        -result {ngspice run unknown failed, see *run.log: Error: unknown subckt: x1 top 0 nosuch}

    test ngspice-2.4 {a deck that prints no figure fails} -body {
        ngspice::run silent [deck {{print v(middle)}}]
    } -returnCodes error -match glob -result {ngspice run silent printed no figure, see *run.log}

    # ngspice carries on after an error in its control section and still
    # exits with status 0, so the error line in the log is all there is.
    test ngspice-2.5 {a run whose log holds an error line fails} -body {
        ngspice::run control [deck {
            {let value = nosuch * 2}
            {echo "@fig middle 0.5"}
        }]
    } -returnCodes error -match glob \
        -result {ngspice run control reported an error, see *run.log: Error: RHS "nosuch * 2" invalid}

    test ngspice-2.6 {a missing ngspice fails} -setup {
        variable path $::env(PATH)
        unset -nocomplain ::auto_execs(ngspice)
        set ::env(PATH) ""
    } -body {
        ngspice::run absent [deck {{echo "@fig middle 0.5"}}]
    } -cleanup {
        set ::env(PATH) $path
        unset -nocomplain ::auto_execs(ngspice)
    } -returnCodes error -result {ngspice is not installed}

    # Tcl keeps the places of programs it has found, so the check must not
    # rely on a lookup made before the PATH changed.
    test ngspice-2.7 {a missing ngspice fails after an earlier run found it} -setup {
        variable path $::env(PATH)
        auto_execok ngspice
        set ::env(PATH) ""
    } -body {
        ngspice::run absent [deck {{echo "@fig middle 0.5"}}]
    } -cleanup {
        set ::env(PATH) $path
    } -returnCodes error -result {ngspice is not installed}

    test ngspice-2.8 {a missing kit fails} -setup {
        variable kit $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $root build runs tests nokit]
    } -body {
        ngspice::run nokit [deck {{echo "@fig middle 0.5"}}]
    } -cleanup {
        set ::env(PDK_ROOT) $kit
    } -returnCodes error -match glob -result {the kit ihp-sg13g2 is not installed under *nokit}
}

# ---------------------------------------------------------------- run folders

namespace eval ::ngspice::test {
    test ngspice-3.1 {each run has its own folder with one thread set} -body {
        ngspice::run_all [list first [deck {{echo "@fig middle 1"}}] second [deck {{echo "@fig middle 2"}}]]
        set init [open [file join $::ngspice::runs second .spiceinit]]
        set text [read $init]
        close $init
        list [file isfile [file join $::ngspice::runs first run.log]] \
            [file isfile [file join $::ngspice::runs second run.log]] \
            [regexp -line {^set num_threads=1$} $text]
    } -result {1 1 1}

    test ngspice-3.2 {results of several runs come back by name} -body {
        ngspice::run_all [list first [deck {{echo "@fig middle 1"}}] second [deck {{echo "@fig middle 2"}}]]
    } -result {first {middle 1.0} second {middle 2.0}}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::ngspice::test {
    set ::ngspice::runs $runs
    cleanupTests
}
