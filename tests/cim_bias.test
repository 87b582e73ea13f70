# ==========================================================================
# cim_bias.test  checks the bias bench's measures on planted currents
# ==========================================================================
package require tcltest 2.5

namespace eval ::cim_bias::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::cim_bias

    set ::ngspice::runs [file join $root build runs tests cim_bias]

    variable design   [design::read [file join $root designs cim_column.tcl]]
    variable schedule [cim_bias::schedule $design]
    variable full     [expr {[dict get $design codes] * [dict get $design lsb]}]

    # times of the schedule in ns
    variable t0    [dict get $schedule t0]
    variable rise  [dict get $schedule rise]
    variable fall  [dict get $schedule fall]
    variable track [dict get $schedule track]
    variable long  [dict get $schedule long]

    # limits of the bias cell's rows
    variable step_limit 0.1
    variable wake_limit 250
    variable hold_limit 2.5
}

# ---------------------------------------------------------------- helpers

# A piecewise-linear source from a level and {time level} edges of 1 ns
proc ::cim_bias::test::steps {start edges} {
    set words [list 0 $start]
    set level $start
    foreach {time next} [lsort -real -stride 2 -index 0 $edges] {
        lappend words [format %.2fn $time] $level [format %.2fn [expr {$time + 1}]] $next
        set level $next
    }
    return "pwl([join $words { }])"
}

# The plant of a deck: every waveform that the measures read, each a start
# level and edges, with the values of a cell that meets its rows unless a
# case changes them. The units on BL carry 16 uA, and 8 uA from the 16-to-8
# step on; those on DUMP carry the rest of 16 uA, fed from VDDC. A leak
# runs from DUMP into BL.
proc ::cim_bias::test::plant {changes} {
    variable full
    variable fall
    variable rise
    variable long
    variable t0
    set plant [dict create \
        ibl    [list $full [list $fall [expr {$full / 2}]]] \
        idump  [list 0 [list $fall [expr {$full / 2}]]] \
        leak   {0 {}} \
        ij     {8e-6 {}} \
        isink  {4e-6 {}} \
        itail  {2e-6 {}} \
        vref   {1.15 {}} \
        supply [list 1e-8 [list $t0 1.5e-6 $rise 15e-6 [expr {$rise + $long}] 1.5e-6]] \
        iref   {0 {}}]
    return [dict merge $plant $changes]
}

# I_BL with a pulse of 10 ns of a relative size at a time
proc ::cim_bias::test::pulse {level edges at size} {
    return [list $level [concat $edges [list $at [expr {$level * (1 + $size)}] [expr {$at + 10}] $level]]]
}

proc ::cim_bias::test::deck {plant {omit {}}} {
    variable design
    variable schedule
    set lines [list "cim bias measures on planted currents" "vvssc VSSC 0 0" "vj JD 0 0.6" "vsinks KD 0 0.6" \
        "vtail TD 0 0.6" "vvddb VDDB 0 1.2" "virefm IREFS IREF 0" "rref IREF 0 1k" \
        "vbitline BL 0 0.5" "vvddc VDDC 0 1.2" "vfollow VDDC DUMP 0.7"]
    foreach {name line} [list \
            ibl    "ibl BL VSSC" idump "idump DUMP VSSC" leak "ileak DUMP BL" \
            ij "ij JD 0" isink "isink KD 0" itail "itail 0 TD" \
            supply "isupply VDDB 0" iref "iref 0 IREFS"] {
        lassign [dict get $plant $name] start edges
        lappend lines "$line [steps $start $edges]"
    }
    lassign [dict get $plant vref] start edges
    lappend lines "vvref VREF 0 [steps $start $edges]" "vvbl VBL 0 0.5" "vvbn VBN 0 0.56"
    set lines [lsearch -all -inline -not -glob $lines $omit]
    set measures [cim_bias::measures $design $schedule]
    return [join [concat $lines [list .control [format "tran 0.5n %.1fn 0 2n" [dict get $schedule end]]] \
        $measures [list {echo "@fig finished 1"} .endc .end]] \n]
}

# Figures that the deck prints as 'NAME = VALUE' in the log of a run
proc ::cim_bias::test::bench {name plant {omit {}}} {
    ngspice::run cim_bias-$name [deck $plant $omit]
    set channel [open [file join $::ngspice::runs cim_bias-$name run.log]]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc ::cim_bias::test::within {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# ---------------------------------------------------------------- steps

namespace eval ::cim_bias::test {
    variable edges [list $fall [expr {$full / 2}]]

    test cim_bias-1.1 {a deviation of 0.11% of full scale after half the track prints so and fails} -body {
        set figures [bench step_high [plant [list ibl [pulse $full $edges [expr {$rise + $track / 2 + 20}] 0.0011]]]]
        list [within [dict get $figures vbn_step_pct] 0.11 0.002] [expr {[dict get $figures vbn_step_pct] > $step_limit}]
    } -result {1 1}

    test cim_bias-1.2 {a deviation of 0.09% of full scale prints so and meets the limit} -body {
        set figures [bench step_low [plant [list ibl [pulse $full $edges [expr {$rise + $track / 2 + 20}] 0.0009]]]]
        list [within [dict get $figures vbn_step_pct] 0.09 0.002] [expr {[dict get $figures vbn_step_pct] <= $step_limit}]
    } -result {1 1}

    test cim_bias-1.3 {the larger deviation is taken when it follows the step to code 8} -body {
        set ibl [pulse $full $edges [expr {$rise + $track / 2 + 20}] 0.0005]
        set later [list [expr {$fall + $track / 2 + 20}] [expr {$full / 2 + 0.0008 * $full}] \
            [expr {$fall + $track / 2 + 30}] [expr {$full / 2}]]
        set figures [bench step_fall [plant [list ibl [list $full [concat [lindex $ibl 1] $later]]]]]
        list [within [dict get $figures vbn_step_pct] 0.08 0.002] [within [dict get $figures step_rise_pct] 0.05 0.002]
    } -result {1 1}

    test cim_bias-1.4 {the larger deviation is taken when it follows the step to code 16} -body {
        set ibl [pulse $full $edges [expr {$rise + $track / 2 + 20}] 0.0008]
        set later [list [expr {$fall + $track / 2 + 20}] [expr {$full / 2 + 0.0005 * $full}] \
            [expr {$fall + $track / 2 + 30}] [expr {$full / 2}]]
        set figures [bench step_rise [plant [list ibl [list $full [concat [lindex $ibl 1] $later]]]]]
        list [within [dict get $figures vbn_step_pct] 0.08 0.002] [within [dict get $figures step_fall_pct] 0.05 0.002]
    } -result {1 1}

    test cim_bias-1.5 {a deviation before half the track is not counted} -body {
        set figures [bench step_early [plant [list ibl [pulse $full $edges [expr {$rise + 20}] 0.005]]]]
        expr {[dict get $figures vbn_step_pct] < 0.001}
    } -result 1
}

# ---------------------------------------------------------------- wake

namespace eval ::cim_bias::test {
    # I_BL 0.2% high from t0 until a time, in ns after t0
    proc bitline_until {after} {
        variable full
        variable fall
        variable t0
        return [list $full [list $t0 [expr {$full * 1.002}] [expr {$t0 + $after}] $full $fall [expr {$full / 2}]]]
    }

    proc high_until {level size after} {
        variable t0
        return [list $level [list $t0 [expr {$level * (1 + $size)}] [expr {$t0 + $after}] $level]]
    }

    test cim_bias-2.1 {I_BL settling 260 ns after PD falls prints so and fails} -body {
        set figures [bench wake_late [plant [list ibl [bitline_until 260]]]]
        list [within [dict get $figures wake_ns] 260 3] [expr {[dict get $figures wake_ns] > $wake_limit}]
    } -result {1 1}

    test cim_bias-2.2 {I_BL settling 240 ns after PD falls prints so and meets the limit} -body {
        set figures [bench wake_early [plant [list ibl [bitline_until 240]]]]
        list [within [dict get $figures wake_ns] 240 3] [expr {[dict get $figures wake_ns] <= $wake_limit}]
    } -result {1 1}

    test cim_bias-2.3 {the later of I_BL and J is taken when J is later} -body {
        set figures [bench wake_sink [plant [list ibl [bitline_until 200] ij [high_until 8e-6 0.01 270]]]]
        list [within [dict get $figures wake_ns] 270 3] [within [dict get $figures wake_bitline_ns] 200 3]
    } -result {1 1}

    test cim_bias-2.4 {the later of J and the followers' sinks is taken when the sinks are later} -body {
        set figures [bench wake_follower [plant [list ij [high_until 8e-6 0.01 200] isink [high_until 4e-6 0.01 280]]]]
        list [within [dict get $figures wake_ns] 280 3] [within [dict get $figures wake_sink_ns] 200 3]
    } -result {1 1}

    test cim_bias-2.5 {VREF 0.5 mV off until 400 ns after PD falls, in the first hold, is counted} -body {
        set figures [bench wake_vref [plant [list vref [high_until 1.15 [expr {0.5e-3 / 1.15}] 400]]]]
        list [within [dict get $figures wake_ns] 400 3] [within [dict get $figures wake_vref_ns] 400 3]
    } -result {1 1}

    test cim_bias-2.6 {VREF 0.2 mV off stays inside its band} -body {
        set figures [bench wake_vref_small [plant [list vref [high_until 1.15 [expr {0.2e-3 / 1.15}] 400]]]]
        dict get $figures wake_vref_ns
    } -result 0
}

# ---------------------------------------------------------------- currents

namespace eval ::cim_bias::test {
    proc supply {hold track} {
        variable t0
        variable rise
        variable long
        return [list 1e-8 [list $t0 $hold $rise $track [expr {$rise + $long}] $hold]]
    }

    test cim_bias-3.1 {1.6 uA in hold with IREF's 1 uA prints 2.6 uA and fails} -body {
        set figures [bench hold_high [plant [list supply [supply 1.6e-6 15e-6] iref [list 1e-6 {}]]]]
        list [within [dict get $figures hold_ua] 2.6 0.005] [within [dict get $figures track_ua] 16 0.02] \
            [expr {[dict get $figures hold_ua] > $hold_limit}]
    } -result {1 1 1}

    test cim_bias-3.2 {1.4 uA in hold prints 2.4 uA and meets the limit} -body {
        set figures [bench hold_low [plant [list supply [supply 1.4e-6 15e-6] iref [list 1e-6 {}]]]]
        list [within [dict get $figures hold_ua] 2.4 0.005] [expr {[dict get $figures hold_ua] <= $hold_limit}]
    } -result {1 1}

    test cim_bias-3.3 {the power-down current is the supply's before t0, IREF off} -body {
        set figures [bench powerdown [plant [list supply [list 12e-9 [list 7000 1.5e-6]]]]]
        within [dict get $figures pd_na] 12 0.05
    } -result 1
}

# ---------------------------------------------------------------- dump line

namespace eval ::cim_bias::test {
    test cim_bias-5.1 {I_BL is the VSSC current less the VDDC current, whatever the dump line carries} -body {
        set figures [bench dumped [plant {}]]
        list [within [dict get $figures full_scale_pct] 0 0.01] [within [dict get $figures pattern_ua] 8 0.01]
    } -result {1 1}

    test cim_bias-5.2 {a leak of 0.4 uA from DUMP into BL lowers I_BL by 0.4 uA and breaks full scale} -body {
        set figures [bench leak [plant [list leak {0.4e-6 {}}]]]
        list [within [dict get $figures full_scale_pct] 2.5 0.01] [expr {[dict get $figures full_scale_pct] > 2}]
    } -result {1 1}
}

# ---------------------------------------------------------------- full-scale bench

# The full-scale bench's own lines on 16 units' worth on BL less a planted
# shortfall, with the standing sink of the dump line fed from VDDC
proc ::cim_bias::test::full_scale {name bitline} {
    variable design
    set bench [cim_bias::full_scale_bench {} $design]
    set measures [lindex [lsearch -inline -index 0 [dict get $bench code] measures] 1]
    set measures [regsub {tran \S+ \S+ 0 \S+} $measures "tran 1n 3000n 0 5n"]
    set text [join [list "full-scale measures on planted currents" "vvssc VSSC 0 0" "vbitline BL 0 0.5" \
        "vvddc VDDC 0 1.2" "vfollow VDDC DUMP 0.7" "ibl BL VSSC $bitline" "idump DUMP VSSC 0.25u" \
        [string map [list ".endc" "echo \"@fig finished 1\"\n.endc"] $measures] .end] \n]
    ngspice::run cim_bias-$name $text
    set channel [open [file join $::ngspice::runs cim_bias-$name run.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^full_scale_pct = (\S+)\s*$} $log -> value]} {
        error "the full-scale run $name printed no full_scale_pct"
    }
    return $value
}

namespace eval ::cim_bias::test {
    test cim_bias-6.1 {the full-scale bench leaves the standing sink of the dump line out of I_BL} -body {
        within [full_scale fs_exact 16u] 0 0.005
    } -result 1

    test cim_bias-6.2 {16.33 uA on BL prints 2.06% and fails the full-scale limit} -body {
        set value [full_scale fs_high 16.33u]
        list [within $value 2.0625 0.005] [expr {$value > 2}]
    } -result {1 1}

    test cim_bias-6.3 {15.7 uA on BL prints 1.875% and meets it} -body {
        set value [full_scale fs_low 15.7u]
        list [within $value 1.875 0.005] [expr {$value <= 2}]
    } -result {1 1}
}

# ---------------------------------------------------------------- broken input

namespace eval ::cim_bias::test {
    test cim_bias-4.1 {a deck without J's source fails} -body {
        bench missing [plant {}] "vj *"
    } -returnCodes error -match glob -result {*}

    test cim_bias-4.3 {a deck whose dump line is fed from VDD, with no VDDC source, fails} -body {
        set text [string map {"vfollow VDDC DUMP" "vfollow VDDB DUMP"} [deck [plant {}] "vvddc *"]]
        ngspice::run cim_bias-no_vddc $text
    } -returnCodes error -match glob -result {*reported an error*}

    test cim_bias-4.2 {a deck whose run stops before the steps fails} -body {
        set text [deck [plant {}]]
        set text [regsub {tran 0.5n \S+} $text "tran 0.5n 3000n"]
        ngspice::run cim_bias-short $text
    } -returnCodes error -match glob -result {*}
}

namespace eval ::cim_bias::test {
    cleanupTests
}
