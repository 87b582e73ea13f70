# ==========================================================================
# si_pair_predictions.test  checks the SI pair's predictions against simulations
# ==========================================================================
package require tcltest 2.5

namespace eval ::si_pair_predictions::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::cells
    package require trumirror::si_pair

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests si_pair_predictions]

    # Output resistance, feedthrough and attenuation are checked at tt and
    # 27 C, droop at ff and 125 C, where it is largest.
    variable sizes_file [file join $root build sizes cim_column.tcl]
    variable design     [design::read [file join $root designs cim_column.tcl]]
    variable typical    [dict merge $design {corners {tt} temps {27}}]
    variable hot        [dict merge $design {corners {ff} temps {125}}]

    # Transient timing in ns, and the step driven onto F in V
    variable opening    10
    variable edge       1
    variable settled    10
    variable f_step     0.02
}

# ---------------------------------------------------------------- helpers

# A simulated figure agrees with its prediction when their ratio lies
# between 1/N and N for the expected N, which also asks for the same sign.
proc ::si_pair_predictions::test::within_factor {factor pair} {
    lassign $pair simulated predicted
    if {![string is double -strict $simulated] || ![string is double -strict $predicted] || $predicted == 0} {
        return 0
    }
    set ratio [expr {double($simulated) / $predicted}]
    return [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]
}
::tcltest::customMatch factor ::si_pair_predictions::test::within_factor

# A simulated figure is small when its size stays under the expected
# fraction of the prediction's.
proc ::si_pair_predictions::test::under_fraction {fraction pair} {
    lassign $pair simulated predicted
    if {![string is double -strict $simulated] || ![string is double -strict $predicted]} {
        return 0
    }
    return [expr {abs($simulated) < $fraction * abs($predicted)}]
}
::tcltest::customMatch fraction ::si_pair_predictions::test::under_fraction

proc ::si_pair_predictions::test::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no figure $name"
    }
    return [dict get $figures $name]
}

proc ::si_pair_predictions::test::nanoseconds {value} {
    return [format %.3fn $value]
}

# Control lines that print expressions as figures
proc ::si_pair_predictions::test::prints {pairs} {
    set lines {}
    foreach {name expression} $pairs {
        lappend lines "let value = $expression" "echo \"@fig $name \$&value\""
    }
    return $lines
}

# A MIM of one of the cell's roles. The sizes are in um and the kit's
# subcircuit takes metres, so they are scaled here.
proc ::si_pair_predictions::test::capacitor {name top bottom size} {
    return [format "%s %s %s cap_cmim w=%.8g l=%.8g m=1" $name $top $bottom \
        [expr {[dict get $size w] * 1e-6}] [expr {[dict get $size l] * 1e-6}]]
}

# The cell's subcircuit text less the named devices
proc ::si_pair_predictions::test::without {text devices} {
    set lines [split $text \n]
    foreach device $devices {
        set kept [lsearch -all -inline -not -glob $lines "X$device *"]
        if {[llength $kept] != [llength $lines] - 1} {
            error "the cell holds no single device $device"
        }
        set lines $kept
    }
    return [join $lines \n]
}

# ==========================================================================
# decks
# ==========================================================================

# ---------------------------------------------------------------- output resistance
# The hold deck's cell with an AC source on the output and the gate held.
# For the ideal sink, J's cascode drains a fixed source at D's level, so
# that J keeps its bias, and an ideal sink of J's current takes its place.
proc ::si_pair_predictions::test::resistance_deck {design sizes condition gate output {sink {}}} {
    set lines [si_pair::frame $design $condition $sizes $::si_pair::hold \
        "si_pair output resistance in hold, [si_pair::label $condition]"]
    if {$sink eq ""} {
        lappend lines [si_pair::subckt si_cell $sizes {} {G}] [si_pair::cell_instance x1 B O {G}]
    } else {
        lassign $sink level current
        lappend lines [si_pair::subckt si_cell $sizes {MJC.D JD} {G D JD}] \
            [si_pair::cell_instance x1 B O {G D JD}] \
            "vsinkdrain JD 0 $level" "isink D 0 $current"
    }
    lappend lines "vout O 0 dc $output ac 1" "vgate G 0 $gate" \
        .control op {*}[prints {held i(vout)}] \
        "ac lin 1 10 10" {*}[prints {rout mag(1/i(vout))}] .endc .end
    return [join $lines \n]
}

# ---------------------------------------------------------------- feedthrough
# The memory at Vds1 with its gate on one device of S2 or on the whole
# undummied transmission gate, of the switch size, whose far side holds the
# gate's level, opened as the bench opens S2. Given F's level, the switch is
# S2' on F instead, C1 holds F to VSS and C2 couples F to the gate, which
# floats from its tracked level, set by .ic for the operating point only.
# Tolerances are tightened because the steps are a few millivolts.
proc ::si_pair_predictions::test::switch_deck {design sizes condition gate types {f {}}} {
    variable opening
    variable edge
    variable settled
    lassign $condition corner temp vdd
    set switch [si_pair::size_text [dict get $sizes switch]]
    set closed [expr {$opening + $edge}]
    set names [join [lmap type $types {string toupper $type}] " and "]
    if {$f eq ""} {
        set node G
        set far  $gate
        set title "undummied S2, $names, opening onto the memory gate"
    } else {
        set node F
        set far  $f
        set title "undummied S2', $names, opening onto F of the attenuator"
    }
    set lines [list "$title, [si_pair::label $condition]" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" \
        "vvdd VDD 0 $vdd" \
        "vdrain X 0 [expr {$vdd - [dict get $design pair_vds1]}]" \
        "xmemory X G VDD VDD sg13_lv_pmos [si_pair::size_text [dict get $sizes memory]]" \
        "vfar A 0 $far" \
        "vs2 S2 0 pwl(0 $vdd [nanoseconds $opening] $vdd [nanoseconds $closed] 0)" \
        "vs2b S2B 0 pwl(0 0 [nanoseconds $opening] 0 [nanoseconds $closed] $vdd)"]
    if {"nmos" in $types} {
        lappend lines "xswitchn A S2 $node 0 sg13_lv_nmos $switch"
    }
    if {"pmos" in $types} {
        lappend lines "xswitchp A S2B $node VDD sg13_lv_pmos $switch"
    }
    if {$node eq "F"} {
        lappend lines ".lib cornerCAP.lib [si_pair::cap_corner $corner]" \
            [capacitor xc2 G F [dict get $sizes attenuator]] \
            [capacitor xc1 F 0 [dict get $sizes attenuator_hold]] \
            ".ic v(G)=$gate"
    }
    lappend lines ".option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9" \
        .control "tran 0.01n [nanoseconds [expr {$closed + 2 * $settled}]]"
    foreach {name at} [list before [expr {$opening - 1}] after [expr {$closed + $settled}]] {
        lappend lines "meas tran gate_$name find v(g) at=[nanoseconds $at]" \
            "meas tran current_$name find i(vdrain) at=[nanoseconds $at]"
    }
    lappend lines {*}[prints {step gate_after-gate_before change current_after-current_before}] .endc .end
    return [join $lines \n]
}

# ---------------------------------------------------------------- attenuation
# The held cell with G and F brought out. F starts at its tracked level
# and steps; G floats from its tracked level, set by .ic for the operating
# point only.
proc ::si_pair_predictions::test::attenuator_deck {design sizes condition gate f output present} {
    variable opening
    variable edge
    variable settled
    variable f_step
    set closed [expr {$opening + $edge}]
    set cell [si_pair::subckt si_cell $sizes {} {G F}]
    if {!$present} {
        set cell [without $cell C2]
    }
    set lines [si_pair::frame $design $condition $sizes $::si_pair::hold \
        "si_pair step on F, [si_pair::label $condition]"]
    lappend lines $cell [si_pair::cell_instance x1 B O {G F}] \
        "vout O 0 $output" \
        "vf F 0 pwl(0 $f [nanoseconds $opening] $f [nanoseconds $closed] [expr {$f + $f_step}])" \
        ".ic v(G)=$gate" \
        ".option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9" \
        .control "tran 0.01n [nanoseconds [expr {$closed + 2 * $settled}]]" \
        "meas tran gate_before find v(g) at=[nanoseconds [expr {$opening - 1}]]" \
        "meas tran gate_after find v(g) at=[nanoseconds [expr {$closed + $settled}]]" \
        {*}[prints {step gate_after-gate_before}] .endc .end
    return [join $lines \n]
}

# ---------------------------------------------------------------- droop
# The memory at Vds1 and full scale with its gate floating on its own
# capacitance, S2 and both dummies in their hold state. As in the leakage
# prediction, the far side of S2 sits at the gate's level.
proc ::si_pair_predictions::test::droop_deck {design sizes condition gate} {
    lassign $condition corner temp vdd
    set switch [si_pair::size_text [dict get $sizes switch]]
    set dummy  [si_pair::size_text [dict get $sizes dummy]]
    set read   [expr {round([dict get $design pair_read] * 1e9)}]
    set lines [list "held memory over the read time, [si_pair::label $condition]" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" \
        "vvdd VDD 0 $vdd" \
        "vdrain X 0 [expr {$vdd - [dict get $design pair_vds1]}]" \
        "xmemory X G VDD VDD sg13_lv_pmos [si_pair::size_text [dict get $sizes memory]]" \
        "vfar A 0 $gate" "vs2 S2 0 0" "vs2b S2B 0 $vdd" \
        "xswitchn A S2 G 0 sg13_lv_nmos $switch" \
        "xswitchp A S2B G VDD sg13_lv_pmos $switch" \
        "xdummyn G S2B G 0 sg13_lv_nmos $dummy" \
        "xdummyp G S2 G VDD sg13_lv_pmos $dummy" \
        ".ic v(G)=$gate" \
        ".option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9" \
        .control "tran 1n [nanoseconds [expr {$read + 10}]]" \
        "meas tran current_start find i(vdrain) at=0" \
        "meas tran current_end find i(vdrain) at=[nanoseconds $read]" \
        {*}[prints {droop current_end-current_start}] .endc .end]
    return [join $lines \n]
}

# ==========================================================================
# shared runs
# ==========================================================================
# Each prediction and each circuit is run once, on first use, so that a
# missing sizes file or a failed run shows in the tests that need it.

proc ::si_pair_predictions::test::sizes {} {
    variable sizes_file
    variable pair_sizes
    if {![info exists pair_sizes]} {
        set all [cells::read_sizes $sizes_file]
        if {![dict exists $all si_pair]} {
            error "the sizes file $sizes_file holds no si_pair"
        }
        set pair_sizes [dict get $all si_pair]
    }
    return $pair_sizes
}

proc ::si_pair_predictions::test::condition {} {
    variable typical
    return [lindex [si_pair::conditions $typical] 0]
}

proc ::si_pair_predictions::test::tracking {} {
    variable typical
    variable track_rows
    if {![info exists track_rows]} {
        set count [expr {[dict get $typical codes] + 1}]
        set figures [ngspice::run track [si_pair::track_deck $typical [sizes] [condition]]]
        set track_rows [si_pair::by_index $figures $count]
    }
    return $track_rows
}

proc ::si_pair_predictions::test::tracked {code} {
    return [lindex [tracking] $code]
}

proc ::si_pair_predictions::test::full_scale_gate {} {
    variable typical
    return [figure [tracked [dict get $typical codes]] v.G]
}

proc ::si_pair_predictions::test::top_output {} {
    variable typical
    return [lindex [dict get $typical pair_outputs] 1]
}

# The hold operating point at full scale with the output at the top
proc ::si_pair_predictions::test::holding {} {
    variable typical
    variable hold_row
    if {![info exists hold_row]} {
        set deck [si_pair::hold_deck $typical [sizes] [condition] [full_scale_gate] [top_output]]
        set hold_row [lindex [si_pair::by_index [ngspice::run hold $deck] 1] 0]
    }
    return $hold_row
}

proc ::si_pair_predictions::test::resistance_prediction {} {
    return [si_pair::output_resistance [holding]]
}

proc ::si_pair_predictions::test::resistance_runs {} {
    variable typical
    variable resistance_figures
    if {![info exists resistance_figures]} {
        set row [holding]
        set sink [list [figure $row v.D] [figure $row MJ.ids]]
        set gate [full_scale_gate]
        set resistance_figures [ngspice::run_all [list \
            resistance-cell  [resistance_deck $typical [sizes] [condition] $gate [top_output]] \
            resistance-ideal [resistance_deck $typical [sizes] [condition] $gate [top_output] $sink]]]
    }
    return $resistance_figures
}

proc ::si_pair_predictions::test::attenuator_capacitance {} {
    set side [dict get [sizes] attenuator w]
    return [si_pair::mim_capacitance $side [si_pair::mim_density]]
}

proc ::si_pair_predictions::test::feedthrough_prediction {code} {
    variable typical
    return [si_pair::feedthrough [tracked $code] [tracked 0] $typical [sizes] [attenuator_capacitance]]
}

# Each device of S2 alone and the whole gate at J and at full scale, and
# the NMOS of S2' alone on F at full scale
proc ::si_pair_predictions::test::feedthrough_runs {} {
    variable typical
    variable feedthrough_figures
    if {![info exists feedthrough_figures]} {
        set full [dict get $typical codes]
        set jobs {}
        foreach code [list 0 $full] {
            set gate [figure [tracked $code] v.G]
            foreach {name types} {nmos nmos pmos pmos gate {nmos pmos}} {
                lappend jobs direct-$name-$code [switch_deck $typical [sizes] [condition] $gate $types]
            }
        }
        set row [tracked $full]
        lappend jobs fine-nmos-$full \
            [switch_deck $typical [sizes] [condition] [figure $row v.G] nmos [figure $row v.F]]
        set feedthrough_figures [ngspice::run_all $jobs]
    }
    return $feedthrough_figures
}

proc ::si_pair_predictions::test::feedthrough_run {name} {
    return [dict get [feedthrough_runs] $name]
}

# The attenuated step of the F step, Cgs1 the memory's cgg in hold
proc ::si_pair_predictions::test::attenuation_prediction {} {
    variable f_step
    return [equations::attenuated_step $f_step [attenuator_capacitance] [figure [holding] M1.cgg]]
}

proc ::si_pair_predictions::test::attenuation_runs {} {
    variable typical
    variable attenuation_figures
    if {![info exists attenuation_figures]} {
        set row [tracked [dict get $typical codes]]
        set gate [figure $row v.G]
        set f [figure $row v.F]
        set jobs {}
        foreach {name present} {attenuator-present 1 attenuator-open 0} {
            lappend jobs $name [attenuator_deck $typical [sizes] [condition] $gate $f [top_output] $present]
        }
        set attenuation_figures [ngspice::run_all $jobs]
    }
    return $attenuation_figures
}

# The chosen memory's prediction at ff and 125 C
proc ::si_pair_predictions::test::droop_prediction {} {
    variable hot
    variable droop_point
    if {![info exists droop_point]} {
        set memory [dict get [sizes] memory]
        set narrowed [dict merge $hot [list pair_memory_widths [list [si_pair::memory_width [sizes]]] \
            pair_memory_length [dict get $memory l]]]
        set rows [dict get [si_pair::memory $narrowed [sizes]] candidates]
        set droop_point [lindex [dict get [lindex $rows 0] points] 0]
    }
    return $droop_point
}

proc ::si_pair_predictions::test::droop_run {} {
    variable hot
    variable droop_figures
    if {![info exists droop_figures]} {
        set point [droop_prediction]
        set droop_figures [ngspice::run droop \
            [droop_deck $hot [sizes] [dict get $point condition] [dict get $point gate_full]]]
    }
    return $droop_figures
}

# ==========================================================================
# tests
# ==========================================================================

# ---------------------------------------------------------------- output resistance

namespace eval ::si_pair_predictions::test {
    test si_pair_predictions-1.1 {the held cell's output resistance at full scale is within 2x of the predicted cell} -body {
        list [figure [dict get [resistance_runs] resistance-cell] rout] [dict get [resistance_prediction] cell]
    } -match factor -result 2

    test si_pair_predictions-1.2 {with an ideal J the output resistance is within 2x of the predicted regulated memory} -body {
        list [figure [dict get [resistance_runs] resistance-ideal] rout] [dict get [resistance_prediction] regulated]
    } -match factor -result 2

    test si_pair_predictions-1.3 {the ideal J carries the held current of the hold deck} -body {
        list [figure [dict get [resistance_runs] resistance-ideal] held] [figure [holding] held]
    } -match factor -result 1.01

    test si_pair_predictions-1.4 {the whole regulating gain predicts more resistance than the second stage alone} -body {
        set rout [resistance_prediction]
        expr {[dict get $rout regulated] > [dict get $rout single]}
    } -result 1
}

# ---------------------------------------------------------------- feedthrough

namespace eval ::si_pair_predictions::test {
    test si_pair_predictions-2.1 {the NMOS of S2 alone at J moves the gate within 2x of step_direct_n} -body {
        list [figure [feedthrough_run direct-nmos-0] step] [dict get [feedthrough_prediction 0] step_direct_n]
    } -match factor -result 2

    test si_pair_predictions-2.2 {the NMOS of S2 alone at J moves the memory current within 2x of current_direct_n} -body {
        list [figure [feedthrough_run direct-nmos-0] change] [dict get [feedthrough_prediction 0] current_direct_n]
    } -match factor -result 2

    test si_pair_predictions-2.3 {the PMOS of S2 alone at J moves the gate within 2x of step_direct_p} -body {
        list [figure [feedthrough_run direct-pmos-0] step] [dict get [feedthrough_prediction 0] step_direct_p]
    } -match factor -result 2

    test si_pair_predictions-2.4 {the PMOS of S2 alone at J moves the memory current within 2x of current_direct_p} -body {
        list [figure [feedthrough_run direct-pmos-0] change] [dict get [feedthrough_prediction 0] current_direct_p]
    } -match factor -result 2

    test si_pair_predictions-2.5 {the NMOS of S2 alone at full scale moves the gate within 2x of step_direct_n} -body {
        variable typical
        set code [dict get $typical codes]
        list [figure [feedthrough_run direct-nmos-$code] step] [dict get [feedthrough_prediction $code] step_direct_n]
    } -match factor -result 2

    test si_pair_predictions-2.6 {the NMOS of S2 alone at full scale moves the memory current within 2x of current_direct_n} -body {
        variable typical
        set code [dict get $typical codes]
        list [figure [feedthrough_run direct-nmos-$code] change] [dict get [feedthrough_prediction $code] current_direct_n]
    } -match factor -result 2

    test si_pair_predictions-2.7 {the PMOS of S2 alone at full scale moves the gate within 2x of step_direct_p} -body {
        variable typical
        set code [dict get $typical codes]
        list [figure [feedthrough_run direct-pmos-$code] step] [dict get [feedthrough_prediction $code] step_direct_p]
    } -match factor -result 2

    test si_pair_predictions-2.8 {the PMOS of S2 alone at full scale moves the memory current within 2x of current_direct_p} -body {
        variable typical
        set code [dict get $typical codes]
        list [figure [feedthrough_run direct-pmos-$code] change] [dict get [feedthrough_prediction $code] current_direct_p]
    } -match factor -result 2

    test si_pair_predictions-2.9 {the NMOS of S2' alone on F at full scale moves the gate within 2x of step_fine_n} -body {
        variable typical
        set code [dict get $typical codes]
        list [figure [feedthrough_run fine-nmos-$code] step] [dict get [feedthrough_prediction $code] step_fine_n]
    } -match factor -result 2

    # The whole gate's step is a small difference of two large ones that
    # the model does not resolve, so it is printed and not bounded.
    set parts {}
    foreach code [list 0 [dict get $typical codes]] {
        if {[catch {
            set simulated [figure [feedthrough_run direct-gate-$code] step]
            set predicted [dict get [feedthrough_prediction $code] step_direct]
            lappend parts [format "at code %d %+.3f against %+.3f" $code [expr {$simulated * 1e3}] [expr {$predicted * 1e3}]]
        } message]} {
            lappend parts "at code $code not simulated ($message)"
        }
    }
    puts [outputChannel] "si_pair_predictions net step of undummied S2 in mV, simulated against step_direct: [join $parts {, }]"
}

# ---------------------------------------------------------------- attenuation

namespace eval ::si_pair_predictions::test {
    test si_pair_predictions-3.1 {a step on F reaches the gate within 2x of the attenuated step} -body {
        list [figure [dict get [attenuation_runs] attenuator-present] step] [attenuation_prediction]
    } -match factor -result 2

    test si_pair_predictions-3.2 {with C2 open a step on F moves the gate under a tenth of the attenuated step} -body {
        list [figure [dict get [attenuation_runs] attenuator-open] step] [attenuation_prediction]
    } -match fraction -result 0.1
}

# ---------------------------------------------------------------- droop

namespace eval ::si_pair_predictions::test {
    test si_pair_predictions-4.1 {the prediction is taken at ff and 125 C} -body {
        lrange [dict get [droop_prediction] condition] 0 1
    } -result {ff 125}

    test si_pair_predictions-4.2 {the held memory droops within 2x of memory_droop over the read time} -body {
        list [figure [droop_run] droop] [dict get [droop_prediction] memory_droop]
    } -match factor -result 2
}

# ---------------------------------------------------------------- cleanup

namespace eval ::si_pair_predictions::test {
    set ::ngspice::runs $runs
    cleanupTests
}
