# ==========================================================================
# stack.test  checks the wiring of the bitcell stack
# ==========================================================================
package require tcltest 2.5

namespace eval ::stack::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    lappend ::auto_path [file join [file dirname $here] lib]
    package require trumirror::cells

    variable vertical {BL DUMP VSSC VBN WBL WBLB VDD VSS}
}

# ---------------------------------------------------------------- helpers

# The net on one pin of each instance, in row order
proc ::stack::test::column {pin} {
    lmap instance [dict get [cells::bitcell_stack] instances] {
        dict get $instance pins $pin
    }
}

proc ::stack::test::rows {prefix} {
    set result {}
    for {set row 0} {$row < 16} {incr row} {
        lappend result $prefix$row
    }
    return $result
}

# ---------------------------------------------------------------- instances

namespace eval ::stack::test {
    test stack-1.1 {sixteen bitcells named x0 to x15} -body {
        lmap instance [dict get [cells::bitcell_stack] instances] {
            list [dict get $instance name] [dict get $instance symbol]
        }
    } -result [lmap name [rows x] {list $name cim_bitcell.sym}]

    test stack-1.2 {each instance wires every pin of the bitcell} -body {
        set names [lmap port $cells::bitcell_ports {lindex $port 0}]
        lsort -unique [lmap instance [dict get [cells::bitcell_stack] instances] {
            expr {[dict keys [dict get $instance pins]] eq $names}
        }]
    } -result 1
}

# ---------------------------------------------------------------- nets

namespace eval ::stack::test {
    test stack-2.1 {row k takes the word line WLk} -body {
        column WL
    } -result [rows WL]

    test stack-2.2 {row k takes the input line INk} -body {
        column IN
    } -result [rows IN]

    test stack-2.3 {the vertical lines are shared by all rows} -body {
        lmap pin $vertical {lsort -unique [column $pin]}
    } -result $vertical
}

# ---------------------------------------------------------------- ports

namespace eval ::stack::test {
    test stack-3.1 {the ports are the vertical lines, then every WL and IN} -body {
        lmap port [dict get [cells::bitcell_stack] ports] {lindex $port 0}
    } -result [concat $vertical [rows WL] [rows IN]]

    test stack-3.2 {the ports keep the bitcell's directions} -body {
        set directions [dict create {*}[concat {*}$cells::bitcell_ports]]
        set wrong {}
        foreach port [dict get [cells::bitcell_stack] ports] {
            lassign $port name direction
            regsub {\d+$} $name {} line
            if {$direction ne [dict get $directions $line]} {
                lappend wrong $name
            }
        }
        set wrong
    } -result {}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::stack::test {
    cleanupTests
}
