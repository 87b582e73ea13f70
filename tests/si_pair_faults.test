# ==========================================================================
# si_pair_faults.test  predicts whether the spec faults break their rows
# ==========================================================================
package require tcltest 2.5

namespace eval ::si_pair_faults::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::cells
    package require trumirror::si_pair

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests si_pair_faults]
    variable design [design::read [file join $root designs cim_column.tcl]]
    variable sizes_file [file join $root build sizes cim_column.tcl]
    variable figures {held_error_pct offset_lsb inl_lsb}
    variable results {}
}

# ---------------------------------------------------------------- faults
# Each fault as the bench deck of the schematic pair at the point where the
# unfaulted pair comes closest to the row's limit. The W-halved fault
# patches the size step, so it reaches both cells; the layout faults reach
# the memory cell alone.
proc ::si_pair_faults::test::decks {} {
    variable design
    variable sizes_file
    variable figures
    set sizes [dict get [cells::read_sizes $sizes_file] si_pair]
    set cell [si_pair::subckt si_memory $sizes]

    set halved $sizes
    dict set halved memory w [expr {[dict get $sizes memory w] / 2.0}]
    set shorted [string map {"XMS C N1 VDD VDD" "XMS C VSS VDD VDD"} $cell]
    set opened  [string map {"XC2 G F " "XC2 GOPEN F "} $cell]
    foreach {text what} [list $shorted "regulating gate" $opened "C2"] {
        if {$text eq $cell} {
            error "the memory cell has no $what to plant the fault on"
        }
    }

    set jobs {}
    foreach {name deck} [list \
            halved  [si_pair::bench_deck $halved $design {ff 125 1.2}] \
            shorted [si_pair::bench_deck $sizes $design {tt 27 1.2} $shorted] \
            opened  [si_pair::bench_deck $sizes $design {ff 27 1.2} $opened]] {
        set echoes [lmap figure $figures {format {echo "@fig %s $&%s"} $figure $figure}]
        lappend jobs fault-$name [string map [list "\n.endc" "\n[join $echoes \n]\n.endc"] $deck]
    }
    return $jobs
}

proc ::si_pair_faults::test::figure {fault name} {
    variable results
    if {$results eq ""} {
        set results [ngspice::run_all [decks]]
    }
    return [dict get $results fault-$fault $name]
}

# ---------------------------------------------------------------- predictions

namespace eval ::si_pair_faults::test {
    test si_pair_faults-1.1 {the memory W halved breaks INL at ff and 125 C} -body {
        expr {[figure halved inl_lsb] > 0.5}
    } -result 1

    test si_pair_faults-1.2 {the regulating gate shorted to VSS breaks the held error} -body {
        expr {[figure shorted held_error_pct] > 1.0}
    } -result 1

    test si_pair_faults-1.3 {the memory cell's C2 opened breaks the offset at ff and 27 C} -body {
        expr {[figure opened offset_lsb] > 0.25}
    } -result 1
}

namespace eval ::si_pair_faults::test {
    set ::ngspice::runs $runs
    cleanupTests
}
