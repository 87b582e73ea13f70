# ==========================================================================
# mismatch.test  checks the unit mismatch prediction by Monte Carlo
# ==========================================================================
package require tcltest 2.5

namespace eval ::mismatch::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::oppoint
    package require trumirror::equations
    package require trumirror::cells

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests mismatch]

    # The chosen unit source if the size step has run, else its known pick
    variable unit    {w 0.75 l 8 segments 2}
    variable sizes   [file join $root build sizes cim_column.tcl]
    variable current 1e-6
    variable drain   0.5
    variable samples 40
    variable seed    17
}

# ---------------------------------------------------------------- Monte Carlo
# One run draws all samples. mc_source reads the deck again, which draws new
# mismatch values, while reset would keep the first ones. Each sample is
# printed as its deviation from the bias current, so that the six digits of
# echo resolve it.
proc ::mismatch::test::deck {gate} {
    variable unit
    variable current
    variable drain
    variable samples
    variable seed

    set size "w=[dict get $unit w]u l=[dict get $unit l]u ng=1 m=1"
    set count [expr {[dict exists $unit segments] ? int([dict get $unit segments]) : 1}]
    set lines [list "unit source mismatch at tt, 27 C" \
        ".lib cornerMOSlv.lib mos_tt_mismatch" ".temp 27" \
        "vgate gate 0 $gate" "vdrain drain 0 $drain"]
    set top drain
    for {set k 1} {$k <= $count} {incr k} {
        set bottom [expr {$k == $count ? 0 : "stack$k"}]
        lappend lines "xm$k $top gate $bottom 0 sg13_lv_nmos $size"
        set top $bottom
    }
    lappend lines .control "setseed $seed" "let sample = 0" "repeat $samples" \
        "  mc_source" "  op" \
        "  let value = abs(i(vdrain)) / $current - 1" \
        "  echo \"@fig sample\$&sample \$&value\"" \
        "  let sample = sample + 1" "  destroy all" \
        end .endc .end
    return [join $lines \n]
}

# The bias point, the prediction and the drawn currents, worked out once
proc ::mismatch::test::outcome {} {
    variable outcome
    variable unit
    variable sizes
    variable current
    variable drain
    variable samples
    if {[info exists outcome]} {
        return $outcome
    }
    if {[file isfile $sizes]} {
        set unit [dict get [cells::read_sizes $sizes] cim_bitcell unit]
    }

    set point [oppoint::at tt 27 [dict merge {type nmos segments 1} $unit \
        [list id $current vds $drain]]]
    set gm_over_id [expr {[dict get $point gm] / [dict get $point id]}]
    set predicted [equations::current_sigma $gm_over_id [dict get $unit w] [dict get $unit l] \
        [dict get $point segments] [equations::mismatch_parameters nmos]]

    set figures [ngspice::run mismatch-unit [deck [dict get $point vgs]]]
    set currents {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend currents [expr {$current * (1 + [dict get $figures sample$k])}]
    }
    set mean [expr {[tcl::mathop::+ {*}$currents] / $samples}]
    set sum 0.0
    foreach value $currents {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($samples - 1)) / $mean}]
    set outcome [dict create predicted $predicted sigma $sigma mean $mean currents $currents]
    return $outcome
}

# ---------------------------------------------------------------- tests

namespace eval ::mismatch::test {
    test mismatch-1.1 {the Monte Carlo run draws 40 different currents} -body {
        set currents [dict get [outcome] currents]
        list [llength $currents] [llength [lsort -unique -real $currents]]
    } -result {40 40}

    test mismatch-1.2 {the mean drawn current lies within 1% of the bias current} -body {
        set mean [dict get [outcome] mean]
        expr {abs($mean - $current) < 0.01 * $current}
    } -result 1

    test mismatch-1.3 {sigma(I)/mean(I) lies within 25% of the predicted sigma} -body {
        set ratio [expr {[dict get [outcome] sigma] / [dict get [outcome] predicted]}]
        list [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.3f $ratio]
    } -match glob -result {1 *}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::mismatch::test {
    set ::ngspice::runs $runs
    cleanupTests
}
