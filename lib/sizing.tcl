# ==========================================================================
# sizing.tcl  sizes the one-bit CIM cell from operating points
# ==========================================================================
package provide trumirror::sizing 1.0
package require trumirror::oppoint
package require trumirror::equations

namespace eval sizing {
    variable step 0.02
}

proc sizing::conditions {design} {
    set conditions {}
    foreach corner [dict get $design corners] {
        foreach temp [dict get $design temps] {
            lappend conditions [list $corner $temp]
        }
    }
    return $conditions
}

proc sizing::typical {design} {
    set conditions [conditions $design]
    set index [lsearch -exact $conditions {tt 27}]
    if {$index < 0} {
        error "the design has no tt corner at 27 C, where mismatch is predicted"
    }
    return $index
}

# ---------------------------------------------------------------- unit source
# Every candidate is biased at one LSB with its drain at VBL, then held at
# that gate voltage with its drain at both ends of the bitline window.
proc sizing::unit_source {design} {
    set conditions [conditions $design]
    set lsb    [dict get $design lsb]
    set vbl    [dict get $design vbl]
    set window [dict get $design bl_window]
    set margin [dict get $design unit_margin]
    set mismatch [equations::mismatch_parameters nmos]

    set candidates {}
    foreach segments [dict get $design unit_segments] {
        foreach w [dict get $design unit_widths] {
            foreach l [dict get $design unit_lengths] {
                lappend candidates [list type nmos w $w l $l segments $segments id $lsb vds $vbl]
            }
        }
    }
    set biased [oppoint::tables $conditions $candidates]

    set ends {}
    foreach table $biased {
        set points {}
        foreach row $table {
            foreach vds [list [expr {$vbl - $window}] [expr {$vbl + $window}]] {
                lappend points [list type nmos w [dict get $row w] l [dict get $row l] \
                    segments [dict get $row segments] vgs [dict get $row vgs] vds $vds]
            }
        }
        lappend ends $points
    }
    set swept [oppoint::tables_each $conditions $ends]
    set swept [lmap table $swept {
        set low  [lmap {a b} $table {set a}]
        set high [lmap {a b} $table {set b}]
        list $low $high
    }]

    set typical [typical $design]
    set rows {}
    foreach candidate $candidates index [lsearch -all $candidates *] {
        set w [dict get $candidate w]
        set l [dict get $candidate l]
        set segments [dict get $candidate segments]
        set at_typical [lindex $biased $typical $index]
        set gm_over_id [expr {[dict get $at_typical gm] / [dict get $at_typical id]}]
        set sigma [equations::current_sigma $gm_over_id $w $l $segments $mismatch]
        set change 0.0
        set worst {}
        foreach pair $swept condition $conditions {
            lassign $pair low high
            set delta [expr {abs([dict get [lindex $high $index] id] - [dict get [lindex $low $index] id]) / $lsb}]
            if {$delta > $change} {
                set change $delta
                set worst $condition
            }
        }
        set fits [expr {$sigma <= $margin * [dict get $design unit_sigma]
                     && $change <= $margin * [dict get $design unit_change]}]
        lappend rows [dict create w $w l $l segments $segments area [expr {$w * $l * $segments}] sigma $sigma \
            gm_over_id $gm_over_id change $change worst $worst fits $fits \
            vgs [lmap table $biased {dict get [lindex $table $index] vgs}]]
    }
    set chosen [smallest $rows]
    if {$chosen eq ""} {
        error "no unit source of the listed sizes meets sigma [dict get $design unit_sigma] and change [dict get $design unit_change] with margin $margin"
    }
    return [dict create chosen $chosen candidates $rows]
}

# The fitting row of least area; of equal areas, the one of fewer segments.
# Areas within a part in a million are equal, since W L n is rounded.
proc sizing::smallest {rows} {
    set best {}
    foreach row $rows {
        if {![dict get $row fits]} {
            continue
        }
        if {$best eq ""} {
            set best $row
            continue
        }
        set area [dict get $row area]
        set least [dict get $best area]
        set equal [expr {abs($area - $least) <= 1e-6 * $least}]
        if {(!$equal && $area < $least) || ($equal && [dict get $row segments] < [dict get $best segments])} {
            set best $row
        }
    }
    return $best
}

# ---------------------------------------------------------------- switches
# An off switch sees the top of the bitline window across it.
proc sizing::switches {design} {
    set conditions [conditions $design]
    set w [dict get $design switch_width]
    set vds [expr {[dict get $design vbl] + [dict get $design bl_window]}]
    set points [lmap l [dict get $design switch_lengths] {list type nmos w $w l $l vgs 0 vds $vds}]
    set tables [oppoint::tables $conditions $points]
    set limit [expr {[dict get $design unit_margin] * [dict get $design off_max]}]
    set rows {}
    foreach point $points index [lsearch -all $points *] {
        set leakage 0.0
        set worst {}
        foreach table $tables condition $conditions {
            set current [dict get [lindex $table $index] id]
            if {$current > $leakage} {
                set leakage $current
                set worst $condition
            }
        }
        lappend rows [dict create w $w l [dict get $point l] leakage $leakage worst $worst \
            fits [expr {$leakage <= $limit}]]
    }
    foreach row $rows {
        if {[dict get $row fits]} {
            return [dict create chosen $row candidates $rows]
        }
    }
    error "no switch length of the list keeps the off current under [dict get $design off_max] A"
}

# ---------------------------------------------------------------- latch
# Writing a 0 pulls Q through the access device against the pull-up. Q must
# fall below the trip point of the other inverter, less the write margin.
# Writing a 1 is the same contest on QB.
# Both levels are the crossings of single-device currents on a 20 mV grid.
proc sizing::latch {design} {
    variable step
    set conditions [conditions $design]
    set vdd  [dict get $design vdd]
    set l    [dict get $design latch_length]
    set up   [dict get $design pullup_width]
    set down [dict get $design pulldown_width]
    set grid {}
    for {set v 0.0} {$v <= $vdd + 1e-9} {set v [expr {$v + $step}]} {
        lappend grid [expr {round($v * 1000) / 1000.0}]
    }

    # ------------------------------------------------------------ points
    set points {}
    foreach v $grid {
        set rest [expr {$vdd - $v}]
        lappend points [list type pmos w $up l $l vgs $rest vds $rest role trip_up level $v]
        lappend points [list type nmos w $down l $l vgs $v vds $v role trip_down level $v]
        lappend points [list type pmos w $up l $l vgs $vdd vds $rest role hold level $v]
        foreach width [dict get $design access_widths] {
            lappend points [list type nmos w $width l $l vgs $vdd vds $v role access$width level $v]
        }
    }
    set tables [oppoint::tables $conditions $points]

    # ------------------------------------------------------------ crossings
    set rows {}
    foreach width [dict get $design access_widths] {
        set margin Inf
        set worst {}
        set levels {}
        foreach table $tables condition $conditions {
            set trip  [crossing $table trip_up trip_down]
            set write [crossing $table hold access$width]
            set left [expr {$trip - $write}]
            lappend levels [list $condition $trip $write]
            if {$left < $margin} {
                set margin $left
                set worst $condition
            }
        }
        lappend rows [dict create w $width l $l margin $margin worst $worst levels $levels \
            fits [expr {$margin >= [dict get $design write_margin]}]]
    }
    foreach row $rows {
        if {[dict get $row fits]} {
            return [dict create chosen $row candidates $rows \
                pullup [list w $up l $l] pulldown [list w $down l $l]]
        }
    }
    error "no access width of the list writes the latch with a margin of [dict get $design write_margin] V"
}

# The first level where the currents of roles a and b are equal.
proc sizing::crossing {table a b} {
    set currents [dict create]
    foreach row $table {
        set role [dict get $row role]
        if {$role in [list $a $b]} {
            dict set currents [dict get $row level] $role [dict get $row id]
        }
    }
    set previous {}
    foreach level [lsort -real [dict keys $currents]] {
        set difference [expr {[dict get $currents $level $b] - [dict get $currents $level $a]}]
        if {$previous ne ""} {
            lassign $previous last_level last_difference
            if {($last_difference < 0) != ($difference < 0)} {
                return [expr {$last_level + ($level - $last_level) * $last_difference / ($last_difference - $difference)}]
            }
        }
        set previous [list $level $difference]
    }
    error "the currents of $a and $b do not cross on the grid"
}

# ---------------------------------------------------------------- cell
proc sizing::bitcell {design} {
    set unit    [unit_source $design]
    set switch  [switches $design]
    set latch   [latch $design]
    set sizes [dict create]
    dict set sizes pullup     [dict get $latch pullup]
    dict set sizes pulldown   [dict get $latch pulldown]
    dict set sizes access     [list w [dict get $latch chosen w] l [dict get $latch chosen l]]
    dict set sizes weight     [list w [dict get $switch chosen w] l [dict get $switch chosen l]]
    dict set sizes input      [list w [dict get $switch chosen w] l [dict get $switch chosen l]]

    # The dump path copies the bitline path device for device, so that a
    # unit's drain sits at one level whichever way it steers.
    dict set sizes dump       [dict get $sizes weight]
    dict set sizes always     [dict get $sizes weight]
    dict set sizes input_bar  [dict get $sizes input]
    dict set sizes inverter_p [dict get $latch pullup]
    dict set sizes inverter_n [dict get $latch pulldown]
    dict set sizes unit       [list w [dict get $unit chosen w] l [dict get $unit chosen l] \
        segments [dict get $unit chosen segments]]
    dict set sizes ntap       [list w [dict get $design ntap_width] l [dict get $design ntap_length]]
    dict set sizes ptap       [list w [dict get $design ptap_width] l [dict get $design ptap_length]]
    return [dict create sizes $sizes unit $unit switch $switch latch $latch]
}
