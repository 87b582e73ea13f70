# ==========================================================================
# lvs_kit.test  the kit's LVS deck on the tiled stack and on joined nets
# ==========================================================================
package require tcltest 2.5

namespace eval ::lvs_kit::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable runs [file join $root build lvs-kit-tests]
}

# scripts/lvs_kit.sh on one layout and schematic: its exit status and output.
proc ::lvs_kit::test::kit {layout schematic folder args} {
    variable root
    set status [catch {
        exec sh [file join $root scripts lvs_kit.sh] $layout $schematic $folder {*}$args 2>@1
    } output]
    if {$status} {
        set status [lindex $::errorCode 2]
    }
    return [list $status [string trim $output]]
}

# The bitcell drawn from a copy of its generator with a patch applied. The
# kit's PCells are found through KLAYOUT_PATH, set here for klayout only.
proc ::lvs_kit::test::patched_bitcell {name patch} {
    variable root
    variable runs
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir [file join $folder layout]
    foreach file {cim_bitcell.py common.py} {
        file copy [file join $root layout $file] [file join $folder layout $file]
    }
    exec patch -s -d $folder -p1 -i [file join $root tests cases lvs_kit $patch]
    set gds [file join $folder cim_bitcell.gds]
    exec env PDK=ihp-sg13g2 KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
        klayout -zz -r [file join $folder layout cim_bitcell.py] \
        -rd sizes=[file join $root build sizes cim_column.tcl] -rd output=$gds
    return $gds
}

# ---------------------------------------------------------------- stack
# The stack is built by make; a missing view fails the case like a mismatch.
namespace eval ::lvs_kit::test {
    test lvs_kit-1.1 {the kit's LVS deck matches the 16-cell stack} -body {
        set cell cim_bitcell_stack
        kit [file join $root build gds $cell.gds] [file join $root build netlists $cell.spice] \
            [file join $root build lvs-kit-stack $cell] VSS
    } -match glob -result {0 {lvs-kit cim_bitcell_stack: match*}}
}

# ---------------------------------------------------------------- joined nets
# The bitcell's two VSS rails meet in metal only at the level above.
namespace eval ::lvs_kit::test {
    variable gds     [file join $root build gds cim_bitcell.gds]
    variable netlist [file join $root build netlists cim_bitcell.spice]

    test lvs_kit-2.1 {the bitcell matches with VSS joined above} -body {
        kit $gds $netlist [file join $runs joined] VSS
    } -match glob -result {0 {lvs-kit cim_bitcell: match with VSS joined above, *}}

    test lvs_kit-2.2 {without VSS joined, the bitcell's two VSS rails do not match one VSS} -body {
        lindex [kit $gds $netlist [file join $runs apart]] 0
    } -result 1

    test lvs_kit-2.3 {the far substrate tap cut from its rail mismatches with VSS joined} -body {
        set cut [patched_bitcell far_tap_open far_tap_open.patch]
        lindex [kit $cut $netlist [file join $runs far_tap_open lvs] VSS] 0
    } -result 1

    test lvs_kit-3.1 {joined nets split by a space are refused} -body {
        kit $gds $netlist [file join $runs garbled] "VSS VDD"
    } -match glob -result {2 {*not names split by commas*}}

    test lvs_kit-3.2 {joined nets that end in a comma are refused} -body {
        kit $gds $netlist [file join $runs comma] "VSS,"
    } -match glob -result {2 {*not names split by commas*}}

    cleanupTests
}
