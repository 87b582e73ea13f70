# ==========================================================================
# oppoint.tcl  operating points of single kit devices
# ==========================================================================
package provide trumirror::oppoint 1.0
package require trumirror::ngspice

namespace eval oppoint {
    variable models     {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable parameters {ids gm gds cgg vth vdss}
    variable sweep_step 1e-3
    variable step       1e-3
    variable count      0
}

# ---------------------------------------------------------------- deck
# Each point is a dict of type (nmos or pmos), w and l in um, vds, and vgs or
# id. Voltages and currents are magnitudes; PMOS points get their signs here.
# A point given by id first finds its vgs on a shared gate sweep of 1 mV steps,
# then every point is solved at its own vgs. Found values are kept in string
# variables, because the operating point opens a plot of its own.
proc oppoint::deck {corner temp points} {
    variable models
    variable parameters
    variable sweep_step
    variable step

    set lines [list "operating points at $corner, $temp C" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" \
        "vsweep ngate 0 0" "einvert pgate 0 ngate 0 -1"]
    set search {}
    set alters {}
    set prints {}
    set index 0
    foreach point $points {
        incr index
        set type [dict get $point type]
        if {![dict exists $models $type]} {
            error "device type '$type' is not nmos or pmos"
        }
        foreach key {w l vds} {
            if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
                error "point $index has no number for $key"
            }
        }
        set sign  [expr {$type eq "pmos" ? -1 : 1}]
        set gate  [expr {$type eq "pmos" ? "pgate" : "ngate"}]
        set model [dict get $models $type]
        set segments [expr {[dict exists $point segments] ? [dict get $point segments] : 1}]
        if {![string is integer -strict $segments] || $segments < 1} {
            error "point $index has no whole number of segments"
        }
        set fingers [expr {[dict exists $point ng] ? [dict get $point ng] : 1}]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "point $index has no whole number of fingers"
        }
        set size "w=[dict get $point w]u l=[dict get $point l]u ng=$fingers m=1"
        set vds [expr {$sign * [dict get $point vds]}]
        lappend lines "vgate$index g$index $gate 0" "vdrain$index d$index 0 $vds"
        lappend lines {*}[stack xm$index d$index g$index $model $size $segments]
        if {$segments > 1} {
            lappend lines "vgatet$index gt$index $gate 0" "vdraint$index dt$index 0 $vds"
            lappend lines {*}[stack xt$index dt$index gt$index $model $size $segments]
        }
        if {[dict exists $point id]} {
            set id [dict get $point id]
            if {![string is double -strict $id] || $id <= 0} {
                error "point $index has no positive current"
            }
            lappend search \
                "let current = abs(i(vdrain$index))" \
                "meas dc found$index when current=$id" \
                "let signed = $sign * found$index"
        } elseif {[dict exists $point vgs] && [string is double -strict [dict get $point vgs]]} {
            lappend search "let signed = [expr {$sign * [dict get $point vgs]}]"
        } else {
            error "point $index has neither vgs nor id"
        }
        lappend search "set keep$index = \"\$&signed\""
        lappend alters "alter vgate$index dc = \$keep$index"
        set device "@n.xm$index[expr {$segments > 1 ? "_1" : ""}].n$model"
        foreach parameter $parameters {
            lappend prints "let value = abs($device\[$parameter\])" \
                "echo \"@fig p$index.$parameter \$&value\""
        }

        # A stack's gm is its twin's current 1 mV further on, less its own.
        # Its gds, cgg, vth and vdss stay those of its drain-end device.
        if {$segments > 1} {
            lappend search "let shifted = signed + $sign * $step" "set twin$index = \"\$&shifted\""
            lappend alters "alter vgatet$index dc = \$twin$index"
            lappend prints \
                "let value = abs(i(vdrain$index))" "echo \"@fig p$index.ids \$&value\"" \
                "let value = abs(i(vdraint$index)) - abs(i(vdrain$index))" \
                "let value = value / $step" "echo \"@fig p$index.gm \$&value\""
        }
        lappend prints \
            "let value = abs(v(g$index))" "echo \"@fig p$index.vgs \$&value\"" \
            "let value = abs(v(d$index))" "echo \"@fig p$index.vds \$&value\"" \
            "let value = abs(i(vgate$index))" "echo \"@fig p$index.ig \$&value\""
    }
    set sweep {}
    if {[lsearch -glob $search "meas *"] >= 0} {
        set sweep [list "dc vsweep 0 1.2 $sweep_step"]
    }
    set control [concat .control $sweep $search [list "alter vsweep dc = 0"] $alters op $prints .endc]
    return [join [concat $lines $control .end] \n]
}

# Devices in series from drain to ground with one gate, the drain end first.
proc oppoint::stack {name drain gate model size segments} {
    set lines {}
    set top $drain
    for {set k 1} {$k <= $segments} {incr k} {
        set bottom [expr {$k == $segments ? 0 : "${name}_$k"}]
        lappend lines "${name}_$k $top $gate $bottom 0 $model $size"
        set top $bottom
    }
    if {$segments == 1} {
        set lines [list "$name $drain $gate 0 0 $model $size"]
    }
    return $lines
}

# ---------------------------------------------------------------- tables
# Points at several {corner temp} conditions, run side by side. Returns a list
# with one list of point dicts for each condition, in the order given.
proc oppoint::tables {conditions points} {
    return [tables_each $conditions [lrepeat [llength $conditions] $points]]
}

# The same, with a list of points of its own for each condition.
proc oppoint::tables_each {conditions point_lists} {
    variable count
    variable parameters
    set jobs {}
    set names {}
    foreach condition $conditions points $point_lists {
        lassign $condition corner temp
        set name "op[incr count]-$corner-[string map {- m} $temp]"
        lappend jobs $name [deck $corner $temp $points]
        lappend names $name
    }
    set results [ngspice::run_all $jobs]
    set tables {}
    foreach name $names points $point_lists {
        set figures [dict get $results $name]
        set table {}
        for {set index 1} {$index <= [llength $points]} {incr index} {
            set row [lindex $points [expr {$index - 1}]]
            foreach parameter [concat $parameters vgs vds ig] {
                set key p$index.$parameter
                if {![dict exists $figures $key]} {
                    error "ngspice run $name did not print $key"
                }
                dict set row $parameter [dict get $figures $key]
            }
            dict set row id [dict get $row ids]
            lappend table $row
        }
        lappend tables $table
    }
    return $tables
}

proc oppoint::table {corner temp points} {
    return [lindex [tables [list [list $corner $temp]] $points] 0]
}

proc oppoint::at {corner temp point} {
    return [lindex [table $corner $temp [list $point]] 0]
}
