# ==========================================================================
# xschem.test  checks written schematics, symbols and their netlists
# ==========================================================================
package require tcltest 2.5

namespace eval ::xschem::test {
    namespace import ::tcltest::*

    variable here  [file dirname [file normalize [info script]]]
    variable cases [file join $here cases xschem]
    lappend ::auto_path [file join [file dirname $here] lib]
    package require xschem

    # ------------------------------------------------------------ scratch
    # HOME points at an empty folder, as in CI, so the missing .xschem
    # folder is exercised on every run.
    variable scratch
    close [file tempfile scratch xschem]
    file delete $scratch
    file mkdir $scratch
    variable cells    [file join $scratch cells]
    variable netlists [file join $scratch netlists]
    variable home     [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) [file join $scratch home]
    file mkdir $::env(HOME)

    # The bitcell as the tool builds it from a sizes file written here.
    package require trumirror::cells
    variable ports
    variable instances
    set bitcell [cells::bitcell [cells::read_sizes [file join [file dirname $cases] sizes good.tcl]]]
    set ports     [dict get $bitcell ports]
    set instances [dict get $bitcell instances]
}

# ---------------------------------------------------------------- helpers

proc ::xschem::test::lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc ::xschem::test::devices {path} {
    set result {}
    foreach line [lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* . +}} {
            continue
        }
        set words  [regexp -all -inline {\S+} $line]
        set params [lsearch -all -inline -glob $words *=*]
        set nodes  [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set pairs  [lsort -index 0 [lmap param $params {split $param =}]]
        dict set result [lindex $words 0] [list [lrange $nodes 0 end-1] [lindex $nodes end] $pairs]
    }
    return [dict get [lsort -stride 2 -index 0 $result]]
}

proc ::xschem::test::subcktLine {path} {
    return [lsearch -inline -regexp [lines $path] {(?i)^\.subckt\s}]
}

proc ::xschem::test::bitcell {} {
    variable cells
    variable ports
    variable instances
    return [::xschem::schematic [file join $cells cim_bitcell.sch] cim_bitcell $ports $instances]
}

proc ::xschem::test::bench {} {
    variable cells
    variable ports

    ::xschem::symbol [file join $cells cim_bitcell.sym] cim_bitcell $ports
    set pins {}
    set sources {}
    foreach port $ports {
        set net [string tolower [lindex $port 0]]
        dict set pins [lindex $port 0] $net
        lappend sources [dict create name V$net symbol devices/vsource.sym \
            props {value 0} pins [dict create p $net m 0]]
    }
    set instances [list [dict create name x1 symbol cim_bitcell.sym pins $pins] {*}$sources]
    set code [list \
        {MODEL {.lib cornerMOSlv.lib mos_tt}} \
        [list NGSPICE ".control\nop\necho \"bench {done}\"\n.endc"]]
    return [::xschem::schematic [file join $cells tb_cim_bitcell.sch] tb_cim_bitcell {} $instances $code benches]
}

# ---------------------------------------------------------------- symbols

namespace eval ::xschem::test {
    test xschem-1.1 {kit and system symbols are found by name} -body {
        set found [lmap name {sg13g2_pr/sg13_lv_nmos.sym devices/vsource.sym ipin.sym} {
            file isfile [::xschem::find $name]
        }]
        list $found [string match $::env(PDK_ROOT)/ihp-sg13g2/* [::xschem::find sg13g2_pr/sg13_lv_pmos.sym]]
    } -result {{1 1 1} 1}

    test xschem-1.2 {pins of a kit symbol are the centres of its pin boxes} -body {
        set path [::xschem::find sg13g2_pr/sg13_lv_nmos.sym]
        set pins [::xschem::pins $path]
        set agree 1
        foreach line [lines $path] {
            if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
                lassign [dict get $pins $name] x y
                set agree [expr {$agree && $x == ($x1 + $x2) / 2.0 && $y == ($y1 + $y2) / 2.0}]
            }
        }
        list $agree $pins
    } -result {1 {D {20 -30} G {-20 0} S {20 30} B {20 0}}}

    test xschem-1.3 {a missing symbol fails} -body {
        ::xschem::pins sg13g2_pr/sg13_lv_nosuch.sym
    } -returnCodes error -match glob -result {*sg13g2_pr/sg13_lv_nosuch.sym is not in the xschem library folders}

    test xschem-1.4 {a pin box with a word for a coordinate fails} -body {
        ::xschem::pins [file join $cases garbled.sym]
    } -returnCodes error -match glob -result {*garbled.sym: pin box coordinate 'half' is not a number*}

    test xschem-1.5 {a brace that never closes fails} -body {
        ::xschem::pins [file join $cases unclosed.sym]
    } -returnCodes error -match glob -result {*unclosed.sym line 7: brace never closed}
}

# ---------------------------------------------------------------- schematics

namespace eval ::xschem::test {
    test xschem-2.1 {the bitcell netlists to the reference devices and ports} -body {
        set netlist [::xschem::netlist [bitcell] $netlists -subckt]
        set reference [file join $cases cim_bitcell.spice]
        list [expr {[devices $netlist] eq [devices $reference]}] \
            [expr {[subcktLine $netlist] eq [subcktLine $reference]}] \
            [llength [dict keys [devices $netlist]]]
    } -result {1 1 12}

    test xschem-2.2 {the schematic carries the banner text} -body {
        lsearch -inline -glob [lines [bitcell]] {T *}
    } -result {T {written by trumirrorsizer schematics, do not edit} -400 -200 0 0 0.4 0.4 {}}

    test xschem-2.3 {netlisting creates the missing .xschem folder} -body {
        file delete -force [file join $::env(HOME) .xschem]
        ::xschem::netlist [bitcell] $netlists -subckt
        file isdirectory [file join $::env(HOME) .xschem]
    } -result 1

    test xschem-2.4 {an instance of a missing symbol fails} -body {
        ::xschem::schematic [file join $cells orphan.sch] orphan {} \
            {{name M1 symbol sg13g2_pr/sg13_lv_nosuch.sym pins {}}}
    } -returnCodes error -match glob -result {*instance M1: symbol sg13g2_pr/sg13_lv_nosuch.sym is not in*}

    test xschem-2.5 {an unconnected pin fails} -body {
        ::xschem::schematic [file join $cells loose.sch] loose {} \
            {{name M1 symbol sg13g2_pr/sg13_lv_nmos.sym pins {D d G g S 0}}}
    } -returnCodes error -result {xschem: instance M1 leaves pin B of sg13g2_pr/sg13_lv_nmos.sym unconnected}
}

# ---------------------------------------------------------------- symbol and bench

namespace eval ::xschem::test {
    test xschem-3.1 {symbol pins sit on the sides their directions ask for} -body {
        set pins [::xschem::pins [::xschem::symbol [file join $cells cim_bitcell.sym] cim_bitcell $ports]]
        lmap port $ports {
            lassign [dict get $pins [lindex $port 0]] x y
            if {abs($x) > abs($y)} {
                expr {$x < 0 ? "left" : "right"}
            } else {
                expr {$y < 0 ? "top" : "bottom"}
            }
        }
    } -result {top bottom left left left left left top bottom}

    test xschem-3.2 {an instance of the symbol netlists with ports in order} -body {
        bitcell
        set netlist [lines [::xschem::netlist [bench] $netlists]]
        list [lindex $netlist 0] \
            [lsearch -inline -glob $netlist x1*] \
            [lsearch -inline -glob $netlist .lib*] \
            [lsearch -inline -glob $netlist echo*] \
            [lindex [lsearch -all -inline -not -exact $netlist {}] end]
    } -result {{** sch_path: tb_cim_bitcell.sch} {x1 bl vssc vbn wbl wblb wl in vdd vss cim_bitcell} {.lib cornerMOSlv.lib mos_tt} {echo "bench {done}"} .end}
}

# ---------------------------------------------------------------- failures

namespace eval ::xschem::test {
    test xschem-4.1 {a schematic with a record that never closes fails} -body {
        ::xschem::netlist [file join $cases broken.sch] $netlists
    } -returnCodes error -match glob -result {xschem: errors while netlisting *broken.sch*SKIPPING*}

    test xschem-4.2 {a schematic placing an unknown symbol fails} -body {
        ::xschem::netlist [file join $cases orphan.sch] $netlists
    } -returnCodes error -match glob -result {*Symbol not found: sg13g2_pr/sg13_lv_nosuch.sym}

    test xschem-4.3 {a schematic without devices fails} -body {
        ::xschem::netlist [::xschem::schematic [file join $cells hollow.sch] hollow {{A in}} {}] $netlists -subckt
    } -returnCodes error -match glob -result {xschem: netlist *hollow.spice is empty}

    test xschem-4.4 {a non-zero exit of xschem fails} -setup {
        set schematic [bitcell]
        set ::xschem::program false
    } -body {
        ::xschem::netlist $schematic $netlists
    } -cleanup {
        set ::xschem::program xschem
    } -returnCodes error -match glob -result {xschem: false exited with status 1 on *cim_bitcell.sch*}

    test xschem-4.5 {an unknown kit fails} -setup {
        set ::xschem::kit nokit
    } -body {
        ::xschem::netlist [file join $cases orphan.sch] $netlists
    } -cleanup {
        set ::xschem::kit ihp-sg13g2
    } -returnCodes error -match glob -result {xschem: kit nokit is not installed under PDK_ROOT*}

    test xschem-4.6 {a missing schematic fails} -body {
        ::xschem::netlist [file join $cells absent.sch] $netlists
    } -returnCodes error -match glob -result {xschem: schematic *absent.sch does not exist}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::xschem::test {
    if {$home eq ""} {
        unset -nocomplain ::env(HOME)
    } else {
        set ::env(HOME) $home
    }
    file delete -force $scratch
    cleanupTests
}
