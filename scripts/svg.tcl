# ==========================================================================
# svg.tcl  draws xschem schematics as SVG pictures
# ==========================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require xschem

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/svg.tcl FOLDER SCHEMATIC..."
    exit 2
}
set status 0
foreach schematic [lrange $argv 1 end] {
    if {[catch {xschem::render $schematic [lindex $argv 0]} result]} {
        puts stderr $result
        set status 1
    } else {
        puts "wrote $result"
    }
}
exit $status
