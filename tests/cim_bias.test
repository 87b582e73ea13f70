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
    variable t0      [dict get $schedule t0]
    variable rise    [dict get $schedule rise]
    variable fall    [dict get $schedule fall]
    variable pattern [dict get $schedule pattern]
    variable track   [dict get $schedule track]
    variable long    [dict get $schedule long]
    variable pd1     [dict get $schedule pd1]
    variable pd2     [dict get $schedule pd2]
    variable settled     [dict get $schedule settled]
    variable reference   [dict get $schedule reference]
    variable settled_end [dict get $schedule settled_end]
    lassign [dict get $schedule wakes] - first - second - third

    # limits of the bias cell's rows
    variable step_limit     0.1
    variable wake_limit     250
    variable hold_limit     2.5
    variable track_limit    17.5
    variable pd_limit       20
    variable drift_limit    0.05
    variable headroom_limit 0.3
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

# The supply current of a cell that meets its rows, phase by phase: power-down
# before each wake, the wake tracks, the holds and the long tracks. Levels is
# a dict that may set sleep, pd, wake, hold and track, in A.
proc ::cim_bias::test::supply {{levels {}}} {
    variable first
    variable second
    variable third
    variable track
    variable rise
    variable settled
    variable settled_end
    variable fall
    variable long
    variable pattern
    variable pd1
    variable pd2
    set l [dict merge {sleep 1e-8 pd 1e-8 wake 15e-6 hold 1.5e-6 track 4e-6} $levels]
    set edges {}
    foreach start [list $first $second $third] {
        lappend edges $start [dict get $l wake] [expr {$start + $track}] [dict get $l hold] \
            [expr {$start + $settled}] [dict get $l track] [expr {$start + $settled_end}] [dict get $l hold]
    }
    lappend edges $fall [dict get $l track] [expr {$fall + $long}] [dict get $l hold] \
        $pattern [dict get $l track] [expr {$pattern + $long}] [dict get $l hold] \
        $pd1 [dict get $l pd] $pd2 [dict get $l pd]
    return [list [dict get $l sleep] $edges]
}

# The plant of a deck: every waveform that the measures read, each a start
# level and edges, with the values of a cell that meets its rows unless a
# case changes them. The units on BL carry 16 uA through the first wake's
# tracks, 8 uA from the 16-to-8 step, 12 uA from the pattern step, 8 uA in
# the second wake and none in the third; those on DUMP carry the rest of
# 16 uA, fed from VDDC. A leak runs from DUMP into BL.
proc ::cim_bias::test::plant {changes} {
    variable full
    variable fall
    variable pattern
    variable second
    variable third
    set bitline [list $full [list $fall [expr {$full / 2}] $pattern [expr {$full * 0.75}] \
        [expr {$second - 100}] [expr {$full / 2}] [expr {$third - 100}] 0]]
    set dumped [list 0 [list $fall [expr {$full / 2}] $pattern [expr {$full * 0.25}] \
        [expr {$second - 100}] [expr {$full / 2}] [expr {$third - 100}] $full]]
    set plant [dict create \
        ibl    $bitline \
        idump  $dumped \
        leak   {0 {}} \
        ij     {8e-6 {}} \
        isink  {4e-6 {}} \
        itail  {2e-6 {}} \
        vref   {1.15 {}} \
        pin    {0.7 {}} \
        supply [supply] \
        iref   {0 {}}]
    return [dict merge $plant $changes]
}

# A level with a pulse of 10 ns of a relative size at a time, on edges
proc ::cim_bias::test::pulse {level edges at size} {
    return [list $level [concat $edges [list $at [expr {$level * (1 + $size)}] [expr {$at + 10}] $level]]]
}

# A level that is off by a relative size from a wake's start until a time
# after it, on the plant's own edges
proc ::cim_bias::test::high_after {wave start size after} {
    lassign $wave level edges
    return [list $level [concat $edges [list $start [expr {$level * (1 + $size)}] [expr {$start + $after}] $level]]]
}

proc ::cim_bias::test::deck {plant {omit {}}} {
    variable design
    variable schedule
    set lines [list "cim bias measures on planted currents" "vvdd VDD 0 1.2" "vvssc VSSC 0 0" "vj JD 0 0.6" \
        "vsinks KD 0 0.6" "vtail TD 0 0.6" "vvddb VDDB 0 1.2" "virefm IREFS IREF 0" \
        "vbitline BL 0 0.5" "vvddc VDDC 0 1.2" "vfollow VDDC DUMP 0.7"]
    foreach {name line} [list \
            ibl    "ibl BL VSSC" idump "idump DUMP VSSC" leak "ileak DUMP BL" \
            ij "ij JD 0" isink "isink KD 0" itail "itail 0 TD" \
            supply "isupply VDDB 0" iref "iref 0 IREFS" pin "vpin IREF 0"] {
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
    variable bitline [lindex [dict get [plant {}] ibl] 1]

    test cim_bias-1.1 {a deviation of 0.11% of full scale after half the track prints so and fails} -body {
        set figures [bench step_high [plant [list ibl [pulse $full $bitline [expr {$rise + $track / 2 + 20}] 0.0011]]]]
        list [within [dict get $figures vbn_step_pct] 0.11 0.002] [expr {[dict get $figures vbn_step_pct] > $step_limit}]
    } -result {1 1}

    test cim_bias-1.2 {a deviation of 0.09% of full scale prints so and meets the limit} -body {
        set figures [bench step_low [plant [list ibl [pulse $full $bitline [expr {$rise + $track / 2 + 20}] 0.0009]]]]
        list [within [dict get $figures vbn_step_pct] 0.09 0.002] [expr {[dict get $figures vbn_step_pct] <= $step_limit}]
    } -result {1 1}

    test cim_bias-1.3 {the larger deviation is taken when it follows the step to code 8} -body {
        set ibl [pulse $full $bitline [expr {$rise + $track / 2 + 20}] 0.0005]
        set later [list [expr {$fall + $track / 2 + 20}] [expr {$full / 2 + 0.0008 * $full}] \
            [expr {$fall + $track / 2 + 30}] [expr {$full / 2}]]
        set figures [bench step_fall [plant [list ibl [list $full [concat [lindex $ibl 1] $later]]]]]
        list [within [dict get $figures vbn_step_pct] 0.08 0.002] [within [dict get $figures step_rise_pct] 0.05 0.002]
    } -result {1 1}

    test cim_bias-1.4 {the larger deviation is taken when it follows the step to code 16} -body {
        set ibl [pulse $full $bitline [expr {$rise + $track / 2 + 20}] 0.0008]
        set later [list [expr {$fall + $track / 2 + 20}] [expr {$full / 2 + 0.0005 * $full}] \
            [expr {$fall + $track / 2 + 30}] [expr {$full / 2}]]
        set figures [bench step_rise [plant [list ibl [list $full [concat [lindex $ibl 1] $later]]]]]
        list [within [dict get $figures vbn_step_pct] 0.08 0.002] [within [dict get $figures step_fall_pct] 0.05 0.002]
    } -result {1 1}

    test cim_bias-1.5 {a deviation before half the track is not counted} -body {
        set figures [bench step_early [plant [list ibl [pulse $full $bitline [expr {$rise + 20}] 0.005]]]]
        expr {[dict get $figures vbn_step_pct] < 0.001}
    } -result 1
}

# ---------------------------------------------------------------- wake

namespace eval ::cim_bias::test {
    # I_BL 0.2% of full scale high from a wake until a time after it
    proc bitline_after {start after} {
        variable full
        variable second
        lassign [dict get [plant {}] ibl] level edges
        set at [expr {$start == $second ? $full / 2 : $full}]
        return [list $level [concat $edges [list $start [expr {$at + 0.002 * $full}] [expr {$start + $after}] $at]]]
    }

    test cim_bias-2.1 {I_BL settling 255 ns after PD falls prints so and fails} -body {
        set figures [bench wake_late [plant [list ibl [bitline_after $first 255]]]]
        list [within [dict get $figures wake_ns] 255 3] [expr {[dict get $figures wake_ns] > $wake_limit}]
    } -result {1 1}

    test cim_bias-2.2 {I_BL settling 245 ns after PD falls prints so and meets the limit} -body {
        set figures [bench wake_early [plant [list ibl [bitline_after $first 245]]]]
        list [within [dict get $figures wake_ns] 245 3] [expr {[dict get $figures wake_ns] <= $wake_limit}]
    } -result {1 1}

    test cim_bias-2.3 {the later of I_BL and J is taken when J is later} -body {
        set figures [bench wake_sink [plant [list ibl [bitline_after $first 200] \
            ij [high_after {8e-6 {}} $first 0.01 270]]]]
        list [within [dict get $figures wake_ns] 270 3] [within [dict get $figures wake_bitline_ns] 200 3]
    } -result {1 1}

    test cim_bias-2.4 {the later of J and the followers' sinks is taken when the sinks are later} -body {
        set figures [bench wake_follower [plant [list ij [high_after {8e-6 {}} $first 0.01 200] \
            isink [high_after {4e-6 {}} $first 0.01 280]]]]
        list [within [dict get $figures wake_ns] 280 3] [within [dict get $figures wake_sink_ns] 200 3]
    } -result {1 1}

    test cim_bias-2.5 {VREF 0.5 mV off until 400 ns after PD falls, in the first hold, is counted} -body {
        set figures [bench wake_vref [plant [list vref [high_after {1.15 {}} $first [expr {0.5e-3 / 1.15}] 400]]]]
        list [within [dict get $figures wake_ns] 400 3] [within [dict get $figures wake_vref_ns] 400 3] \
            [within [dict get $figures end_vref_mv] 0 0.01]
    } -result {1 1 1}

    test cim_bias-2.13 {J 1% high through the first track of the wake at code 0 shows 1% at the track's end} -body {
        set figures [bench wake_end [plant [list ij [high_after {8e-6 {}} $third 0.01 400]]]]
        list [within [dict get $figures end_sink_pct] 1 0.01] [within [dict get $figures wake_sink_ns] 300 3] \
            [within [dict get $figures end_bitline_pct] 0 0.001]
    } -result {1 1 1}

    test cim_bias-2.14 {VREF 0.5 mV off through the first read of the wake at code 8 shows 0.5 mV at the read} -body {
        set figures [bench wake_read [plant [list vref [high_after {1.15 {}} $second [expr {0.5e-3 / 1.15}] 900]]]]
        within [dict get $figures end_vref_mv] 0.5 0.01
    } -result 1

    test cim_bias-2.6 {VREF 0.2 mV off stays inside its band} -body {
        set figures [bench wake_vref_small [plant [list vref [high_after {1.15 {}} $first [expr {0.2e-3 / 1.15}] 400]]]]
        dict get $figures wake_vref_ns
    } -result 0

    test cim_bias-2.7 {the later of two wakes is taken when the wake at code 8 is later} -body {
        set ibl [bitline_after $second 230]
        set ibl [list [lindex $ibl 0] [concat [lindex $ibl 1] [lrange [lindex [bitline_after $first 180] 1] end-3 end]]]
        set figures [bench wake_second [plant [list ibl $ibl]]]
        list [within [dict get $figures wake_ns] 230 3] [within [dict get $figures wake_w16_ns] 180 3] \
            [within [dict get $figures wake_w8_ns] 230 3]
    } -result {1 1 1}

    test cim_bias-2.8 {the later of two wakes is taken when the wake at code 16 is later} -body {
        set ibl [bitline_after $second 180]
        set ibl [list [lindex $ibl 0] [concat [lindex $ibl 1] [lrange [lindex [bitline_after $first 230] 1] end-3 end]]]
        set figures [bench wake_first [plant [list ibl $ibl]]]
        list [within [dict get $figures wake_ns] 230 3] [within [dict get $figures wake_w8_ns] 180 3]
    } -result {1 1}

    test cim_bias-2.9 {J drifting by 0.06% after the reference window of the wake at code 0 fails the drift limit} -body {
        set at [expr {$third + $reference + 500}]
        set figures [bench drift_sink [plant [list ij [list 8e-6 [list $at [expr {8e-6 * 1.0006}]]]]]]
        list [within [dict get $figures drift_pct] 0.06 0.002] [expr {[dict get $figures drift_pct] > $drift_limit}] \
            [within [dict get $figures drift_sink_pct] 0.06 0.002] [within [dict get $figures drift_vref_pct] 0 0.001]
    } -result {1 1 1 1}

    test cim_bias-2.10 {J drifting by 0.04% after the reference window meets the drift limit} -body {
        set at [expr {$second + $reference + 500}]
        set figures [bench drift_small [plant [list ij [list 8e-6 [list $at [expr {8e-6 * 1.0004}]]]]]]
        list [within [dict get $figures drift_pct] 0.04 0.002] [expr {[dict get $figures drift_pct] <= $drift_limit}]
    } -result {1 1}

    # VREF falls by 2 mV over the first wake's long track in steps of 0.2 mV,
    # so that it still moves through the reference window.
    test cim_bias-2.11 {VREF still moving at the reference window fails the drift limit} -body {
        set edges {}
        for {set k 1} {$k <= 10} {incr k} {
            lappend edges [expr {$first + $settled + 250 * $k}] [expr {1.15 - 0.2e-3 * $k}]
        }
        set figures [bench drift_vref [plant [list vref [list 1.15 $edges]]]]
        expr {[dict get $figures drift_pct] > $drift_limit}
    } -result 1

    test cim_bias-2.12 {a deck that stops before the last wake's reference window fails} -body {
        set text [deck [plant {}]]
        set text [regsub {tran 0.5n \S+} $text [format "tran 0.5n %.1fn" [expr {$third + $reference - 100}]]]
        ngspice::run cim_bias-stops_early $text
    } -returnCodes error -match glob -result {*}
}

# ---------------------------------------------------------------- currents

namespace eval ::cim_bias::test {
    test cim_bias-3.1 {1.6 uA in hold with IREF's 1 uA prints 2.6 uA and fails} -body {
        set figures [bench hold_high [plant [list supply [supply {hold 1.6e-6}] iref [list 1e-6 {}]]]]
        list [within [dict get $figures hold_ua] 2.6 0.005] [expr {[dict get $figures hold_ua] > $hold_limit}]
    } -result {1 1}

    test cim_bias-3.2 {1.4 uA in hold prints 2.4 uA and meets the limit} -body {
        set figures [bench hold_low [plant [list supply [supply {hold 1.4e-6}] iref [list 1e-6 {}]]]]
        list [within [dict get $figures hold_ua] 2.4 0.005] [expr {[dict get $figures hold_ua] <= $hold_limit}]
    } -result {1 1}

    test cim_bias-3.3 {the track current is the wake track's when that is larger, 17.6 uA, and fails} -body {
        set figures [bench track_wake [plant [list supply [supply {wake 16.6e-6 track 4e-6}] iref [list 1e-6 {}]]]]
        list [within [dict get $figures track_ua] 17.6 0.05] [within [dict get $figures track_steady_ua] 5 0.01] \
            [expr {[dict get $figures track_ua] > $track_limit}]
    } -result {1 1 1}

    test cim_bias-3.4 {the track current is the steady track's when that is larger, 17.4 uA, and meets the limit} -body {
        set figures [bench track_steady [plant [list supply [supply {wake 10e-6 track 16.4e-6}] iref [list 1e-6 {}]]]]
        list [within [dict get $figures track_ua] 17.4 0.02] [within [dict get $figures track_wake_ua] 11 0.05] \
            [expr {[dict get $figures track_ua] <= $track_limit}]
    } -result {1 1 1}

    test cim_bias-3.5 {power-down takes the sleep's 21 nA over 12 nA entered from operation, and fails} -body {
        set figures [bench pd_sleep [plant [list supply [supply {sleep 21e-9 pd 12e-9}]]]]
        list [within [dict get $figures pd_na] 21 0.05] [within [dict get $figures pd_entered_na] 12 0.05] \
            [expr {[dict get $figures pd_na] > $pd_limit}]
    } -result {1 1 1}

    test cim_bias-3.6 {power-down takes 19 nA entered from operation over the sleep's 12 nA, and meets the limit} -body {
        set figures [bench pd_entered [plant [list supply [supply {sleep 12e-9 pd 19e-9}]]]]
        list [within [dict get $figures pd_na] 19 0.05] [within [dict get $figures pd_sleep_na] 12 0.05] \
            [expr {[dict get $figures pd_na] <= $pd_limit}]
    } -result {1 1 1}
}

# ---------------------------------------------------------------- IREF pin

namespace eval ::cim_bias::test {
    test cim_bias-7.1 {the IREF pin at 0.91 V leaves 0.29 V and fails the headroom} -body {
        set figures [bench pin_high [plant {pin {0.91 {}}}]]
        list [within [dict get $figures iref_headroom_v] 0.29 0.001] [expr {[dict get $figures iref_headroom_v] < $headroom_limit}]
    } -result {1 1}

    test cim_bias-7.2 {the IREF pin at 0.89 V leaves 0.31 V and meets it} -body {
        set figures [bench pin_low [plant {pin {0.89 {}}}]]
        list [within [dict get $figures iref_headroom_v] 0.31 0.001] [expr {[dict get $figures iref_headroom_v] >= $headroom_limit}]
    } -result {1 1}

    test cim_bias-7.3 {the least headroom is taken when the pin rises in the wake at code 0} -body {
        set figures [bench pin_late [plant [list pin [list 0.8 [list [expr {$third - 100}] 0.95]]]]]
        within [dict get $figures iref_headroom_v] 0.25 0.001
    } -result 1

    test cim_bias-7.4 {the least headroom is taken when the pin is highest in the first wake's track} -body {
        set figures [bench pin_early [plant [list pin [list 0.95 [list [expr {$second - 100}] 0.8]]]]]
        within [dict get $figures iref_headroom_v] 0.25 0.001
    } -result 1
}

# ---------------------------------------------------------------- dump line

namespace eval ::cim_bias::test {
    test cim_bias-5.1 {I_BL is the VSSC current less the VDDC current, whatever the dump line carries, in each wake's settled window too} -body {
        set figures [bench dumped [plant {}]]
        list [within [dict get $figures full_scale_pct] 0 0.01] [within [dict get $figures pattern_ua] 12 0.01] \
            [within [dict get $figures wake16_ua] 16 0.01] [within [dict get $figures wake8_ua] 8 0.01] \
            [within [dict get $figures wake0_ua] 0 0.01]
    } -result {1 1 1 1 1}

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
