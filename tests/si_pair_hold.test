# ==========================================================================
# si_pair_hold.test  shows a rail across S2 raising the droop
# ==========================================================================
package require tcltest 2.5

namespace eval ::si_pair_hold::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::cells
    package require trumirror::si_pair

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests si_pair_hold]
    variable design [design::read [file join $root designs cim_column.tcl]]
    variable sizes_file [file join $root build sizes cim_column.tcl]
    variable condition {ff 125 1.2}
    variable ratio     1.5
    variable anchor    "XM2N A S2 G "
    variable results   {}

    # SO rises 5 ns after S2' opens and is low again before S2 closes, so
    # the pull holds A at VSS through the whole hold and never while tracking.
    variable pull "XMPULL A SO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1"
}

# ---------------------------------------------------------------- decks
# The product's bench and a copy of it whose cells pull A, the far side of
# S2, to VSS in hold. The bench deck takes a text for the memory cell
# alone, so the copy's reference cell is patched in the deck text.
proc ::si_pair_hold::test::pulled {text name} {
    variable pull
    variable anchor
    set result [string map [list "\n.ends $name" "\n$pull\n.ends $name"] $text]
    if {$result eq $text || [string first $anchor $text] < 0} {
        error "the cell $name has no S2 from A to G to pull A on"
    }
    return $result
}

# Per cell of each deck, whether it has S2 from A and how many pulls
proc ::si_pair_hold::test::planted {} {
    variable pull
    variable anchor
    set counts {}
    foreach {name deck} [decks] {
        set lines [split $deck \n]
        foreach cell {si_cell si_memory} {
            set first [lsearch -glob $lines ".subckt $cell *"]
            set last  [lsearch -exact $lines ".ends $cell"]
            if {$first < 0 || $last < $first} {
                error "the deck $name has no subcircuit $cell"
            }
            set body [lrange $lines $first $last]
            lappend counts $name [expr {[lsearch -glob $body "$anchor*"] >= 0}] \
                [llength [lsearch -all -exact $body $pull]]
        }
    }
    return $counts
}

# Each droop sample's reading as the bench's droop figure takes it
proc ::si_pair_hold::test::echoes {} {
    variable design
    set full [expr {[dict get $design codes] * [dict get $design lsb]}]
    set lines {{echo "@fig droop_pct $&droop_pct"}}
    set index 0
    foreach sample [dict get [si_pair::schedule $design] samples] {
        incr index
        set kind [dict get $sample kind]
        if {$kind in {droop_low droop_high}} {
            lappend lines "let ${kind}_pct = abs(s${index}r2 - s${index}r1) / $full * 100" \
                "echo \"@fig ${kind}_pct \$&${kind}_pct\""
        }
    }
    return $lines
}

proc ::si_pair_hold::test::decks {} {
    variable design
    variable sizes_file
    variable condition
    set sizes [dict get [cells::read_sizes $sizes_file] si_pair]

    set product [si_pair::bench_deck $sizes $design $condition]
    set memory  [pulled [si_pair::subckt si_memory $sizes] si_memory]
    set cell    [si_pair::subckt si_cell $sizes]
    set copy    [si_pair::bench_deck $sizes $design $condition $memory]
    set patched [string map [list $cell [pulled $cell si_cell]] $copy]
    if {$patched eq $copy} {
        error "the bench deck holds no si_cell text to patch the reference cell in"
    }

    set jobs {}
    foreach {name deck} [list product $product pulled $patched] {
        lappend jobs hold-$name [string map [list "\n.endc" "\n[join [echoes] \n]\n.endc"] $deck]
    }
    return $jobs
}

proc ::si_pair_hold::test::figure {deck name} {
    variable results
    if {$results eq ""} {
        set results [ngspice::run_all [decks]]
    }
    return [dict get $results hold-$deck $name]
}

# ---------------------------------------------------------------- copy

namespace eval ::si_pair_hold::test {
    test si_pair_hold-1.1 {the copy pulls A in both cells and the product in neither} -body {
        planted
    } -result {hold-product 1 0 hold-product 1 0 hold-pulled 1 1 hold-pulled 1 1}

    test si_pair_hold-1.2 {the two droop samples make up the bench's droop figure} -body {
        set worst [expr {max([figure product droop_low_pct], [figure product droop_high_pct])}]
        expr {abs([figure product droop_pct] - $worst) <= 1e-5 * $worst}
    } -result 1
}

# ---------------------------------------------------------------- droop

namespace eval ::si_pair_hold::test {
    test si_pair_hold-2.1 {A pulled to VSS raises the droop with OUTN at 0.4 V at ff and 125 C} -body {
        expr {[figure pulled droop_low_pct] > $ratio * [figure product droop_low_pct]}
    } -result 1

    test si_pair_hold-2.2 {A pulled to VSS raises the droop with OUTN at 0.8 V at ff and 125 C} -body {
        expr {[figure pulled droop_high_pct] > $ratio * [figure product droop_high_pct]}
    } -result 1
}

namespace eval ::si_pair_hold::test {
    set ::ngspice::runs $runs
    cleanupTests
}
