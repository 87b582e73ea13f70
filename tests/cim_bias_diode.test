# ==========================================================================
# cim_bias_diode.test  the bias bench with a plain diode on VBN, and the
# predictions of the size step against the bench
# ==========================================================================
package require tcltest 2.5

namespace eval ::cim_bias::diode {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::cells
    package require trumirror::cim_bias

    set ::ngspice::runs [file join $root build runs tests cim_bias_diode]

    variable design   [design::read [file join $root designs cim_column.tcl]]
    variable sizes    [dict get [cells::read_sizes [file join $root build sizes cim_column.tcl]] cim_bias]
    variable stack    [file join $root build netlists cim_bitcell_stack.spice]
    variable schedule [cim_bias::schedule $design]
    variable t0       [dict get $schedule t0]
    variable rise     [dict get $schedule rise]
    variable typical  [list tt 27 [dict get $design vdd]]
}

# ---------------------------------------------------------------- helpers

# The unit source of the sizes as SPICE text
proc ::cim_bias::diode::unit {} {
    variable sizes
    return [cim_bias::size_text [dict get $sizes unit]]
}

# The plain diode of design review R10: IREF into the replica's two strings
# with gate and drain on VBN. The driver's loop, sections, keeper, their
# sinks and the capacitors are left out; VBN's clamp, the copy and the bias
# lines stay.
proc ::cim_bias::diode::plain {} {
    set unit [unit]
    return [dict create MC [list {VMCS IREF VBN 0}] MXP {} MF {} MK {} MSK {} CX {} CH {} MHS {} \
        MRA1 [list "XMRA1 VBN VBN RA1 VSS sg13_lv_nmos $unit"] \
        MRB1 [list "XMRB1 VBN VBN RB1 VSS sg13_lv_nmos $unit"]]
}

# The dump line tied to VDDC in place of its follower, with the regulator's
# pair, load and tail left out, as the first probe of design review R27 had it
proc ::cim_bias::diode::tied {} {
    return [dict create MDF [list {VDUMPTIE VDDC DUMP 0}] MDA1 {} MDA2 {} MDL1 {} MDL2 {} MDT {} MDGC {} MDC {}]
}

# Figures printed as 'NAME = VALUE' by a deck run through ngspice
proc ::cim_bias::diode::run {name text} {
    ngspice::run cim_bias_diode-$name $text
    set channel [open [file join $::ngspice::runs cim_bias_diode-$name run.log]]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# The bench deck with SAMPLE and every input held high from t0 on, so that
# the wake runs until the step to code 16 would have come
proc ::cim_bias::diode::long_wake {text} {
    variable t0
    set lines {}
    foreach line [split $text \n] {
        switch -glob -- $line {
            "vsample *" { set line "vsample SAMPLE 0 pwl(0 0 [format %.1fn $t0] 0 [format %.1fn [expr {$t0 + 1}]] {vdd})" }
            "vinlow *"  { set line "vinlow INL 0 {vdd}" }
            "vinhigh *" { set line "vinhigh INH 0 {vdd}" }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc ::cim_bias::diode::wake_lines {} {
    variable t0
    variable rise
    set end [expr {$rise + 1200}]
    return [list \
        "let err_wake = abs(ibl / ibl_rise - 1) * 100" \
        [format "meas tran wake_10pct when err_wake=10 fall=last from=%.1fn to=%.1fn" $t0 $end] \
        [format "meas tran wake_1pct when err_wake=1 fall=last from=%.1fn to=%.1fn" $t0 $end] \
        [format "let wake_1pct_ns = (wake_1pct - %.1fe-9) * 1e9" $t0] \
        "let tail_ns = (wake_1pct - wake_10pct) / ln(10) * 1e9" \
        {echo "wake_1pct_ns = $&wake_1pct_ns"} {echo "tail_ns = $&tail_ns"} {echo "@fig finished 1"}]
}

# ---------------------------------------------------------------- the plain diode

namespace eval ::cim_bias::diode {
    variable bench [run plain [cim_bias::bench_deck $sizes $design $typical $stack [plain] {{echo "@fig finished 1"}}]]
    variable wake  [run plain_wake [long_wake [cim_bias::bench_deck $sizes $design $typical $stack [plain] [wake_lines]]]]

    variable dumped [run plain_tied [cim_bias::bench_deck $sizes $design $typical $stack [dict merge [plain] [tied]] \
        {{echo "@fig finished 1"}}]]

    # The two steps after the first wake's long track show the dump line: to
    # code 8, and to code 12 with four cells of weight 0.
    proc late_steps {figures} {
        return [expr {max([dict get $figures step_fall_pct], [dict get $figures step_pattern_pct])}]
    }

    test cim_bias_diode-1.1 {with a plain diode on VBN and DUMP tied to VDD, the steps after the wake leave I_BL over 0.1% off} -body {
        expr {[late_steps $dumped] > 0.1}
    } -result 1

    test cim_bias_diode-1.4 {with a plain diode on VBN, the regulated dump line leaves the later steps under a half of those with DUMP tied to VDD} -body {
        expr {[late_steps $bench] < 0.5 * [late_steps $dumped]}
    } -result 1

    test cim_bias_diode-1.2 {with a plain diode on VBN, I_BL is not in its band at the end of the first track} -body {
        expr {[dict get $bench wake_bitline_ns] >= [dict get $schedule track]}
    } -result 1

    test cim_bias_diode-1.3 {with a plain diode on VBN, the wake to within 1% takes longer than 1 us} -body {
        expr {[dict get $wake wake_1pct_ns] > 1000}
    } -result 1
}

# ---------------------------------------------------------------- predictions

namespace eval ::cim_bias::diode {
    variable product [run product [cim_bias::bench_deck $sizes $design $typical $stack {} {{echo "@fig finished 1"}}]]
    variable study   [cim_bias::size [dict merge $design {corners tt temps 27}] \
        [dict create w [dict get $sizes unit w] l [dict get $sizes unit l] segments 2]]
    variable predicted [lindex [dict get $study predictions] 0]

    proc ratio {measured predicted} {
        return [expr {double($measured) / $predicted}]
    }

    test cim_bias_diode-2.1 {the replica's VBN at tt, 27 C agrees with the bench's VBN within 2%} -body {
        set r [ratio [dict get $product vbn_v] [dict get $predicted vbn]]
        expr {$r > 0.98 && $r < 1.02}
    } -result 1

    test cim_bias_diode-2.2 {the predicted Vds1 agrees with VDD less the bench's VREF within 25%} -body {
        set r [ratio [expr {[dict get $design vdd] - [dict get $product vref_v]}] [dict get $predicted vds1]]
        expr {$r > 0.75 && $r < 1.25}
    } -result 1

    test cim_bias_diode-2.3 {the predicted VBL agrees with the bench's VBL within 5%} -body {
        set r [ratio [dict get $product vbl_v] [dict get $predicted vbl]]
        expr {$r > 0.95 && $r < 1.05}
    } -result 1

    test cim_bias_diode-2.4 {the predicted supply currents agree with the bench's within a factor of 2, in hold, in a steady track and in the first track after power-down} -body {
        set currents [dict get $study currents]
        set iref [dict get $currents iref]
        set hold [ratio [expr {[dict get $product hold_ua] * 1e-6}] [expr {[dict get $currents hold] + $iref}]]
        set track [ratio [expr {[dict get $product track_steady_ua] * 1e-6}] [expr {[dict get $currents track] + $iref}]]
        set first [ratio [expr {[dict get $product track_wake_ua] * 1e-6}] [expr {[dict get $currents wake] + $iref}]]
        list [expr {$hold > 0.5 && $hold < 2}] [expr {$track > 0.5 && $track < 2}] [expr {$first > 0.5 && $first < 2}]
    } -result {1 1 1}

    # Near the end of the wake the plain diode settles as one pole, the line
    # over the replica's gm; the run's 10% to 1% time over ln(10) measures it.
    test cim_bias_diode-2.5 {the plain diode's settling time constant agrees with C_line / gm within a factor of 2} -body {
        set r [ratio [expr {[dict get $wake tail_ns] * 1e-9}] [dict get $predicted diode_tau]]
        expr {$r > 0.5 && $r < 2}
    } -result 1
}

# ---------------------------------------------------------------- loop

# The full-scale bench with 20 nA stepped into the loop node, the IREF pin,
# at 2 us: the loop settles VBN to the replica's new current as one pole,
# C_X and the pin's capacitance over the replica's gm, as long as the line is
# fast beside it.
proc ::cim_bias::diode::loop_deck {} {
    variable sizes
    variable design
    set bench [cim_bias::full_scale_bench $sizes $design]
    set cap [dict get $sizes loop_cap]
    set lines [list "cim_bias loop step, tt 27 C" ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
        ".lib cornerRES.lib res_typ" ".temp 27"]
    foreach instance [dict get $bench instances] {
        lappend lines [cim_bias::instance_line $instance]
    }
    set replace [dict create CX [list \
        [format "XCX IREF VSS cap_cmim w=%.8g l=%.8g m=1" [expr {[dict get $cap w] * 1e-6}] [expr {[dict get $cap l] * 1e-6}]] \
        "IINJ 0 IREF pwl(0 0 2u 0 2.001u 20n)"]]
    variable stack
    lappend lines [cim_bias::subckt cim_bias $sizes $replace] ".include $stack" ".param vdd=[dict get $design vdd]" \
        ".option method=gear reltol=1e-4 rshunt=1e12" ".control" "tran 0.1n 2.6u 0 0.5n" \
        "meas tran before find v(VBN) at=1.99u" "meas tran after find v(VBN) at=2.55u" \
        "let target = before + 0.632 * (after - before)" \
        "meas tran crossed when v(VBN)=target cross=1 from=2.001u to=2.55u" \
        "let loop_ns = (crossed - 2.001e-6) * 1e9" "let shift_mv = (after - before) * 1e3" \
        {echo "loop_ns = $&loop_ns"} {echo "shift_mv = $&shift_mv"} {echo "@fig finished 1"} ".endc" ".end"
    return [join $lines \n]
}

namespace eval ::cim_bias::diode {
    variable loop [run loop [loop_deck]]

    test cim_bias_diode-2.6 {the loop's time constant agrees with C_X and the pin's capacitance over the replica's gm within a factor of 2} -body {
        set r [ratio [expr {[dict get $loop loop_ns] * 1e-9}] [dict get $predicted loop_tau]]
        expr {$r > 0.5 && $r < 2}
    } -result 1
}

# ---------------------------------------------------------------- dump line

namespace eval ::cim_bias::diode {
    test cim_bias_diode-2.7 {the predicted gap of a unit's drain at code 0 agrees with the bench's DUMP less VBL within a factor of 2} -body {
        set r [ratio [dict get $product gap_code0_mv] [expr {1e3 * [dict get $predicted gap_code0]}]]
        expr {$r > 0.5 && $r < 2}
    } -result 1
}

namespace eval ::cim_bias::diode {
    cleanupTests
}
