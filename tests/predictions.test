# ==========================================================================
# predictions.test  checks the sizing predictions against circuit runs
# ==========================================================================
package require tcltest 2.5

namespace eval ::predictions::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::sizing

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests predictions]

    # The default design narrowed to the sizes that the size step picks, and
    # to the widest access device for the sense of the margin. The unit source
    # needs tt at 27 C for its mismatch, so it is checked there. The switch
    # and the latch are checked at ff and 125 C, their worst case.
    variable design [design::read [file join $root designs cim_column.tcl]]
    variable chosen {
        unit_widths    {0.75}
        unit_lengths   {8}
        unit_segments  {2}
        switch_lengths {0.13}
        access_widths  {0.3 0.6}
    }
    variable typical [dict merge $design $chosen {corners {tt} temps {27}}]
    variable worst   [dict merge $design $chosen {corners {ff} temps {125}}]
}

# ---------------------------------------------------------------- helpers

proc ::predictions::test::relative {value wanted} {
    return [expr {abs($value - $wanted) / abs($wanted)}]
}

# Instance lines of equal devices in series from drain to source
proc ::predictions::test::series {name drain gate source bulk model w l count} {
    set lines {}
    set top $drain
    for {set k 1} {$k <= $count} {incr k} {
        set bottom [expr {$k == $count ? $source : "${name}_$k"}]
        lappend lines "x${name}$k $top $gate $bottom $bulk $model w=${w}u l=${l}u ng=1 m=1"
        set top $bottom
    }
    return $lines
}

# Control lines that print node or branch expressions as figures
proc ::predictions::test::prints {pairs} {
    set lines {}
    foreach {name expression} $pairs {
        lappend lines "let value = $expression" "echo \"@fig $name \$&value\""
    }
    return $lines
}

# ---------------------------------------------------------------- latch deck
# The pull-up, gate at 0, fights each access device, gate at VDD and source
# at 0, for Q. The inverter with its input tied to its output sits at its
# trip point.
proc ::predictions::test::latch_deck {design} {
    set corner [dict get $design corners]
    set temp   [dict get $design temps]
    set vdd    [dict get $design vdd]
    set l      [dict get $design latch_length]
    set up     [dict get $design pullup_width]
    set down   [dict get $design pulldown_width]

    set lines [list "latch write and trip point at $corner, $temp C" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" "vsupply vdd 0 $vdd"]
    lappend lines {*}[series up   trip trip vdd vdd sg13_lv_pmos $up   $l 1]
    lappend lines {*}[series down trip trip 0   0   sg13_lv_nmos $down $l 1]
    set figures [list trip v(trip)]
    set index 0
    foreach width [dict get $design access_widths] {
        incr index
        lappend lines {*}[series hold$index   q$index 0   vdd vdd sg13_lv_pmos $up    $l 1]
        lappend lines {*}[series access$index q$index vdd 0   0   sg13_lv_nmos $width $l 1]
        lappend figures write$index v(q$index)
    }
    return [join [concat $lines .control op [prints $figures] .endc .end] \n]
}

# ---------------------------------------------------------------- stack deck
# A copy of the unit stack, held at VBL and 1 LSB by an ideal servo, biases
# two cell stacks. One is off by its weight switch with BL at the top of the
# window; the other has both switches on while BL is swept across the window.
proc ::predictions::test::stack_deck {design switch unit} {
    set corner [dict get $design corners]
    set temp   [dict get $design temps]
    set vdd    [dict get $design vdd]
    set vbl    [dict get $design vbl]
    set window [dict get $design bl_window]
    set lsb    [dict get $design lsb]
    set low    [expr {$vbl - $window}]
    set high   [expr {$vbl + $window}]
    set half   [expr {$vdd / 2.0}]
    lassign $switch switch_width switch_length
    lassign $unit   unit_width unit_length segments
    set nmos sg13_lv_nmos

    set lines [list "unit stack and switches at $corner, $temp C" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" "vsupply vdd 0 $vdd"]

    # bias copy
    lappend lines "ireference vdd reference $lsb" \
        "bservo bias 0 v = $half + $half * tanh(1000 * (v(reference) - $vbl))"
    lappend lines {*}[series copy reference bias 0 0 $nmos $unit_width $unit_length $segments]

    # off stack
    lappend lines "vleak leak 0 $high"
    lappend lines {*}[series offweight leak    0    offmid  0 $nmos $switch_width $switch_length 1]
    lappend lines {*}[series offinput  offmid  vdd  offunit 0 $nmos $switch_width $switch_length 1]
    lappend lines {*}[series offunit   offunit bias 0       0 $nmos $unit_width   $unit_length   $segments]

    # on stack
    lappend lines "vbitline bitline 0 $vbl"
    lappend lines {*}[series onweight bitline vdd onmid  0 $nmos $switch_width $switch_length 1]
    lappend lines {*}[series oninput  onmid   vdd onunit 0 $nmos $switch_width $switch_length 1]
    lappend lines {*}[series onunit   onunit  bias 0     0 $nmos $unit_width   $unit_length   $segments]

    set control [list .control op {*}[prints {bias v(bias) leakage -i(vleak)}] \
        "dc vbitline $low $high [expr {2 * $window}]" \
        {*}[prints {low -i(vbitline)[0] high -i(vbitline)[1]}] .endc]
    return [join [concat $lines $control .end] \n]
}

# ---------------------------------------------------------------- shared runs
# Each prediction and each circuit is run once, on first use, so that a
# failed run shows in the tests that need it.

proc ::predictions::test::latch_prediction {} {
    variable worst
    variable latch
    if {![info exists latch]} {
        set latch [sizing::latch $worst]
    }
    return $latch
}

proc ::predictions::test::latch_run {} {
    variable worst
    variable latch_run
    if {![info exists latch_run]} {
        set latch_run [ngspice::run predictions-latch [latch_deck $worst]]
    }
    return $latch_run
}

proc ::predictions::test::switch_prediction {} {
    variable worst
    variable switch
    if {![info exists switch]} {
        set switch [dict get [sizing::switches $worst] chosen]
    }
    return $switch
}

proc ::predictions::test::unit_prediction {} {
    variable typical
    variable unit
    if {![info exists unit]} {
        set unit [dict get [sizing::unit_source $typical] chosen]
    }
    return $unit
}

# The stack decks take their sizes from the narrowed design lists.
proc ::predictions::test::stack_run {which} {
    variable typical
    variable worst
    variable stack_runs
    if {![info exists stack_runs($which)]} {
        set design [set $which]
        set switch [list [dict get $design switch_width] [lindex [dict get $design switch_lengths] 0]]
        set unit   [list [lindex [dict get $design unit_widths] 0] [lindex [dict get $design unit_lengths] 0] \
            [lindex [dict get $design unit_segments] 0]]
        set stack_runs($which) [ngspice::run predictions-stack-$which [stack_deck $design $switch $unit]]
    }
    return $stack_runs($which)
}

# Predicted trip point, written level and margin of one access width
proc ::predictions::test::predicted {width} {
    foreach row [dict get [latch_prediction] candidates] {
        if {[dict get $row w] == $width} {
            lassign [lindex [dict get $row levels] 0] condition trip write
            return [list $trip $write [dict get $row margin]]
        }
    }
    error "no latch candidate of access width $width"
}

# Simulated trip point, written level and margin of one access width
proc ::predictions::test::simulated {width} {
    variable worst
    set index [expr {[lsearch -exact -real [dict get $worst access_widths] $width] + 1}]
    set figures [latch_run]
    set trip  [dict get $figures trip]
    set write [dict get $figures write$index]
    return [list $trip $write [expr {$trip - $write}]]
}

# Millivolts by which each simulated level misses its prediction
proc ::predictions::test::misses {width} {
    set result {}
    foreach name {trip write margin} guess [predicted $width] value [simulated $width] {
        lappend result $name [expr {round(1000 * abs($value - $guess))}]
    }
    return $result
}

# ---------------------------------------------------------------- latch

namespace eval ::predictions::test {
    test predictions-1.1 {the predicted trip point matches the tied inverter within 20 mV} -body {
        expr {[dict get [misses 0.3] trip] <= 20}
    } -result 1

    test predictions-1.2 {the predicted written level matches the pull-up against the access device within 20 mV} -body {
        lmap width {0.3 0.6} {expr {[dict get [misses $width] write] <= 20}}
    } -result {1 1}

    test predictions-1.3 {the predicted margin matches the simulated one within 20 mV} -body {
        lmap width {0.3 0.6} {expr {[dict get [misses $width] margin] <= 20}}
    } -result {1 1}

    test predictions-1.4 {a wider access device gives a larger predicted margin} -body {
        expr {[lindex [predicted 0.6] 2] > [lindex [predicted 0.3] 2]}
    } -result 1

    test predictions-1.5 {a wider access device gives a larger simulated margin} -body {
        expr {[lindex [simulated 0.6] 2] > [lindex [simulated 0.3] 2]}
    } -result 1

    test predictions-1.6 {the predicted levels are those of the checked condition} -body {
        lmap row [dict get [latch_prediction] candidates] {lindex [dict get $row levels] 0 0}
    } -result {{ff 125} {ff 125}}
}

# ---------------------------------------------------------------- switch leakage

namespace eval ::predictions::test {
    test predictions-2.1 {the off stack draws its leakage from BL} -body {
        expr {[dict get [stack_run worst] leakage] > 0}
    } -result 1

    test predictions-2.2 {the off stack leaks within 30% of the predicted single switch} -body {
        expr {[relative [dict get [stack_run worst] leakage] [dict get [switch_prediction] leakage]] < 0.3}
    } -result 1

    test predictions-2.3 {the off stack leaks within a decade of the predicted single switch} -body {
        expr {abs(log10([dict get [stack_run worst] leakage] / [dict get [switch_prediction] leakage])) < 1}
    } -result 1
}

# ---------------------------------------------------------------- unit source change

namespace eval ::predictions::test {
    test predictions-3.1 {the servo biases the stack near the predicted gate voltage} -body {
        expr {abs([dict get [stack_run typical] bias] - [lindex [dict get [unit_prediction] vgs] 0]) < 2e-3}
    } -result 1

    test predictions-3.2 {the cell stack draws more current at the top of the window} -body {
        set figures [stack_run typical]
        expr {[dict get $figures high] > [dict get $figures low]}
    } -result 1

    test predictions-3.3 {the current change over the window is within 30% of the prediction} -body {
        variable typical
        set figures [stack_run typical]
        set change [expr {([dict get $figures high] - [dict get $figures low]) / [dict get $typical lsb]}]
        expr {[relative $change [dict get [unit_prediction] change]] < 0.3}
    } -result 1
}

# ---------------------------------------------------------------- cleanup

namespace eval ::predictions::test {
    set ::ngspice::runs $runs
    cleanupTests
}
