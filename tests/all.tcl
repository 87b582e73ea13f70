# ==========================================================================
# all.tcl  runs every tcltest file of the project
# ==========================================================================
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv

# ---------------------------------------------------------------- failures by name
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    variable numTests
    set before $numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$numTests(Failed) > $before} {
        lappend ::failed $name
    }
}
set failed {}

# In one process tcltest keeps running totals, so its last call holds them all.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
}
set passed 0

# ---------------------------------------------------------------- listed misses
# A case that fails and is listed as miss:NAME in signoff/pending stays in the
# suite without failing it; a listed case that passes must lose its row.
set misses {}
set pending [open [file join $root signoff pending]]
foreach line [split [read $pending] \n] {
    if {[regexp {^miss:(\S+)} $line -> name] && $name ne "*"} {
        lappend misses $name
    }
}
close $pending

tcltest::runAllTests

# ---------------------------------------------------------------- verdict
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
set listed   [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
set cleared  [lmap name $misses {expr {$name in $failed ? [continue] : $name}}]
foreach name $listed {
    puts "miss: $name fails and is listed in signoff/pending"
}
foreach name $cleared {
    puts "miss: $name is listed in signoff/pending but did not fail; remove its row"
}
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || [llength $cleared] > 0 || $passed == 0}]
