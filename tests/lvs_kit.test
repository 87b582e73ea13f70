# ==========================================================================
# lvs_kit.test  the kit's LVS deck on the tiled stack
# ==========================================================================
package require tcltest 2.5

namespace eval ::lvs_kit::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

# ---------------------------------------------------------------- stack
# The stack is built by make; a missing view fails the case like a mismatch.
namespace eval ::lvs_kit::test {
    test lvs_kit-1.1 {the kit's LVS deck matches the 16-cell stack} -body {
        set cell cim_bitcell_stack
        set status [catch {
            exec sh [file join $root scripts lvs_kit.sh] \
                [file join $root build gds $cell.gds] \
                [file join $root build netlists $cell.spice] \
                [file join $root build lvs-kit-stack $cell] 2>@1
        } output]
        list $status [string trim $output]
    } -match glob -result {0 {lvs-kit cim_bitcell_stack: match*}}

    cleanupTests
}
