# ==========================================================================
# cim_bias_powerdown.test  the bias cell's power-down state holds no net on
# its capacitance alone: its operating point with PD high is run at a gmin
# of 1e-12 and of 1e-15, and a net that moves by more than 10 mV between
# them floats
# ==========================================================================
package require tcltest 2.5

namespace eval ::cim_bias::powerdown {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::cells
    package require trumirror::cim_bias

    set ::ngspice::runs [file join $root build runs tests cim_bias_powerdown]

    variable design [design::read [file join $root designs cim_column.tcl]]
    variable sizes  [dict get [cells::read_sizes [file join $root build sizes cim_column.tcl]] cim_bias]
    variable stack  [file join $root build netlists cim_bitcell_stack.spice]
    variable limit  0.01
}

# ---------------------------------------------------------------- helpers

# The power-down state at each point and both values of gmin, with the
# devices of replace standing in; a dict of point to the nets that moved.
proc ::cim_bias::powerdown::moved {tag {replace {}}} {
    variable design
    variable sizes
    variable stack
    variable limit
    set jobs {}
    foreach condition [si_pair::conditions $design] {
        set point [string map {- m} [join [lrange $condition 0 1] _]]
        foreach gmin {1e-12 1e-15} {
            lappend jobs cim_bias_powerdown-$tag-$point-$gmin \
                [cim_bias::powerdown_deck $sizes $design $condition $stack $gmin $replace]
        }
    }
    set results [ngspice::run_all $jobs]
    set moved [dict create]
    foreach condition [si_pair::conditions $design] {
        set point [string map {- m} [join [lrange $condition 0 1] _]]
        set first [dict remove [dict get $results cim_bias_powerdown-$tag-$point-1e-12] finished]
        set second [dict remove [dict get $results cim_bias_powerdown-$tag-$point-1e-15] finished]
        set nets [cim_bias::floating $first $second $limit]
        if {[llength $nets] > 0} {
            dict set moved $point $nets
        }
    }
    return $moved
}

# The first cell's filter on the gate of VREF's sink: four long PMOS devices
# switched off by PD in front of a capacitor, which held the gate's level.
proc ::cim_bias::powerdown::first_filter {} {
    variable sizes
    set cap [dict get $sizes cascode_cap]
    set lines {}
    foreach {device from to} {MRF1 NC RF1 MRF2 RF1 RF2 MRF3 RF2 RF3 MRF4 RF3 NCR} {
        lappend lines "X$device $from PD $to VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1"
    }
    lappend lines [format "XCRF NCR VSS cap_cmim w=%.8g l=%.8g m=1" [expr {[dict get $cap w] * 1e-6}] \
        [expr {[dict get $cap l] * 1e-6}]] \
        "XMRS RSD NCR VSS VSS sg13_lv_nmos [cim_bias::size_text [dict get $sizes bias_cascode]]"
    return [dict create MRS $lines]
}

# ---------------------------------------------------------------- the cell

namespace eval ::cim_bias::powerdown {
    variable cell [moved cell]

    # One case a point, named by its place in the design's list of points
    set case 0
    foreach condition [si_pair::conditions $design] {
        set point [string map {- m} [join [lrange $condition 0 1] _]]
        test cim_bias_powerdown-1.1.[incr case] "no net of the cell moves by more than 10 mV between the two values of gmin, [si_pair::label $condition]" -body {
            expr {[dict exists $cell $point] ? [dict get $cell $point] : {}}
        } -result {}
    }

    test cim_bias_powerdown-1.2 {the first cell's filter, off in power-down, floats between the two values of gmin} -body {
        set moved [moved first_filter [first_filter]]
        set nets [lsort -unique [lmap net [concat {*}[dict values $moved]] {lindex $net 0}]]
        list [expr {[dict size $moved] > 0}] [expr {[llength [lsearch -all -glob $nets xbias.rf*]] > 0}]
    } -result {1 1}
}

# ---------------------------------------------------------------- the comparison

namespace eval ::cim_bias::powerdown {
    test cim_bias_powerdown-2.1 {a net 11 mV apart is reported and one 9 mV apart is not} -body {
        cim_bias::floating {a 0.500 b 0.700} {a 0.511 b 0.709} 0.01
    } -result {{a 0.01100000000000001}}

    test cim_bias_powerdown-2.2 {the larger move is reported first, in either order of the nets} -body {
        list [lindex [cim_bias::floating {a 0.5 b 0.5} {a 0.52 b 0.53} 0.01] 0 0] \
            [lindex [cim_bias::floating {a 0.5 b 0.5} {a 0.53 b 0.52} 0.01] 0 0]
    } -result {b a}

    test cim_bias_powerdown-2.3 {a net missing from one state is an error} -body {
        cim_bias::floating {a 0.5 b 0.5} {a 0.5} 0.01
    } -returnCodes error -result {the two power-down states hold different nets}

    test cim_bias_powerdown-2.4 {a state with no net is an error} -body {
        cim_bias::floating {} {} 0.01
    } -returnCodes error -result {the power-down state printed no net}

    test cim_bias_powerdown-2.5 {a level that is no number is an error} -body {
        cim_bias::floating {a 0.5} {a nan?} 0.01
    } -returnCodes error -match glob -result {net a has no level*}
}

namespace eval ::cim_bias::powerdown {
    cleanupTests
}
