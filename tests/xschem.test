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

# Devices with their internal nets renamed in order of appearance, since
# xschem names the nets that carry no label itself
proc ::xschem::test::canonical {path} {
    set ports  [lrange [regexp -all -inline {\S+} [subcktLine $path]] 2 end]
    set names  {}
    set result {}
    foreach {name device} [devices $path] {
        lassign $device nodes model params
        set renamed [lmap node $nodes {
            if {$node ni $ports && ![dict exists $names $node]} {
                dict set names $node n[dict size $names]
            }
            expr {$node in $ports ? $node : [dict get $names $node]}
        }]
        lappend result $name [list $renamed $model $params]
    }
    return $result
}

# Routing and checking the bitcell takes seconds, so later calls write the
# first sheet again.
proc ::xschem::test::bitcell {} {
    variable cells
    variable ports
    variable instances
    variable written
    set path [file join $cells cim_bitcell.sch]
    if {![info exists written]} {
        ::xschem::schematic $path cim_bitcell $ports $instances
        set written [join [lines $path] \n]
    }
    file mkdir $cells
    set channel [open $path w]
    puts -nonewline $channel $written
    close $channel
    return $path
}

# An inverter at fixed positions, with its ports on the edges of the sheet
proc ::xschem::test::inverterPorts {} {
    return {{A in -200 0} {Y out 200 0} {VDD inout 20 -250} {VSS inout 20 250}}
}

proc ::xschem::test::inverterDevices {} {
    return [list \
        [dict create name MP symbol sg13g2_pr/sg13_lv_pmos.sym at {0 -100} \
            props {w 1u l 0.13u ng 1 m 1 model sg13_lv_pmos} pins {D Y G A S VDD B VDD}] \
        [dict create name MN symbol sg13g2_pr/sg13_lv_nmos.sym at {0 100} orient {0 0} \
            props {w 1u l 0.13u ng 1 m 1 model sg13_lv_nmos} pins {D Y G A S VSS B VSS}]]
}

proc ::xschem::test::inverter {{ports {}} {devices {}} {routes {}}} {
    variable cells
    if {$ports eq ""} {
        set ports [inverterPorts]
    }
    if {$devices eq ""} {
        set devices [inverterDevices]
    }
    return [::xschem::schematic [file join $cells inverter.sch] inverter $ports $devices {} {} $routes]
}

proc ::xschem::test::records {path kind} {
    lsearch -all -inline -glob [lines $path] "$kind *"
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
        list [expr {[canonical $netlist] eq [canonical $reference]}] \
            [expr {[subcktLine $netlist] eq [subcktLine $reference]}] \
            [llength [dict keys [devices $netlist]]]
    } -result {1 1 18}

    test xschem-2.2 {the schematic carries the banner text} -body {
        lsearch -inline -glob [lines [bitcell]] {T *}
    } -match glob -result {T {written by trumirrorsizer schematics, do not edit} * 0 0 0.4 0.4 {}}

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

# ---------------------------------------------------------------- placed schematics

namespace eval ::xschem::test {
    test xschem-5.1 {a placed inverter is wired and netlists to its nets} -body {
        set sheet   [inverter]
        set netlist [::xschem::netlist $sheet $netlists -subckt]
        list [llength [records $sheet N]] \
            [lsearch -all -inline -glob [lines $sheet] {C {lab_pin.sym}*}] \
            [lmap {name device} [devices $netlist] {list $name [lindex $device 0]}] \
            [subcktLine $netlist]
    } -match glob -result {[1-9]* {} {{XMN {Y A VSS VSS}} {XMP {Y A VDD VDD}}} {.subckt inverter A Y VDD VSS}}

    test xschem-5.2 {no wire end of one net lies on a wire or pin of another} -body {
        set wires {}
        foreach record [records [bitcell] N] {
            regexp {^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}} $record -> x1 y1 x2 y2 net
            lappend wires [list $net [::xschem::segment $x1 $y1 $x2 $y2]]
        }
        set touching {}
        foreach a $wires {
            lassign $a net segment
            lassign $segment x1 y1 x2 y2
            foreach b $wires {
                lassign $b other piece
                if {$other ne $net && ([::xschem::touches $x1 $y1 $piece] || [::xschem::touches $x2 $y2 $piece])} {
                    lappend touching "$net $other"
                }
            }
        }
        list [expr {[llength $wires] > 40}] $touching
    } -result {1 {}}

    test xschem-5.3 {the bitcell labels its ports only} -body {
        set sheet [bitcell]
        list [llength [lsearch -all -glob [lines $sheet] {C {lab_pin.sym}*}]] \
            [llength [lsearch -all -regexp [lines $sheet] {^C \{(i|o|io)pin\.sym\}}]]
    } -result {0 10}

    test xschem-5.4 {pins of two nets placed on one spot fail} -body {
        set devices [inverterDevices]
        lset devices 1 [dict replace [lindex $devices 1] at {0 -100}]
        inverter {} $devices
    } -returnCodes error -result {xschem: inverter: MN pin D of net Y and MP pin S of net VDD meet at 20 -130}

    test xschem-5.5 {a route that runs over a pin of another net fails} -body {
        inverter {} {} {Y {{{20 -70} {20 110}} {{20 0} {200 0}}}}
    } -returnCodes error -result {xschem: inverter: route of net Y: a wire of Y runs over MN pin B of VSS at 20 100}

    test xschem-5.6 {a route that ends on a wire of another net fails} -body {
        inverter {} {} {A {{{-200 0} {-40 0} {-40 -100} {-20 -100}} {{-40 0} {-40 100} {-20 100}}}
                        Y {{{20 -70} {20 70}} {{20 0} {200 0}} {{-40 50} {20 50}}}}
    } -returnCodes error -result {xschem: inverter: route of net Y: a wire end of Y at -40 50 lands on a wire of A}

    test xschem-5.7 {a route given by the caller is drawn as given} -body {
        set sheet [inverter {} {} {Y {{{20 -70} {20 70}} {{20 0} {200 0}}}}]
        lsort [lsearch -all -inline -glob [records $sheet N] {*lab=Y*}]
    } -result {{N 20 -70 20 0 {lab=Y}} {N 20 0 20 70 {lab=Y}} {N 20 0 200 0 {lab=Y}}}

    test xschem-5.8 {a route that misses a pin of its net fails} -body {
        inverter {} {} {Y {{20 -70} {20 0} {200 0}}}
    } -returnCodes error -result {xschem: route of net Y misses MN pin D at 20 70}

    test xschem-5.9 {a port without a position among placed ones fails} -body {
        set edges [inverterPorts]
        lset edges 1 {Y out}
        inverter $edges
    } -returnCodes error -result {xschem: inverter: port Y has no position, while port A is placed}

    test xschem-5.10 {an instance without a place among placed ones fails} -body {
        set devices [inverterDevices]
        lset devices 1 [dict remove [lindex $devices 1] at orient]
        inverter {} $devices
    } -returnCodes error -result {xschem: inverter: instance MN has no at, while port A is placed}

    test xschem-5.11 {a position that is not two numbers fails} -body {
        set devices [inverterDevices]
        lset devices 0 [dict replace [lindex $devices 0] at {0 -1OO}]
        inverter {} $devices
    } -returnCodes error -result {xschem: instance MP: position '0 -1OO' is not an x and a y}

    test xschem-5.12 {an orientation out of range fails} -body {
        set devices [inverterDevices]
        lset devices 1 [dict replace [lindex $devices 1] orient {4 0}]
        inverter {} $devices
    } -returnCodes error -result {xschem: instance MN: orient '4 0' is not a rotation 0 to 3 and a flip 0 or 1}

    test xschem-5.13 {a port position with an open brace fails} -body {
        set edges [inverterPorts]
        lset edges 0 "A in -200 \{0"
        inverter $edges
    } -returnCodes error -match glob -result {xschem: port 'A in -200 ?0' is not a name and a direction*}

    test xschem-5.14 {a net on a pin the symbol lacks fails} -body {
        set devices [inverterDevices]
        lset devices 1 [dict replace [lindex $devices 1] pins {D Y G A S VSS B VSS W Y}]
        inverter {} $devices
    } -returnCodes error -result {xschem: instance MN: sg13g2_pr/sg13_lv_nmos.sym has no pin W}

    test xschem-5.15 {an internal net on one pin only fails} -body {
        set devices [inverterDevices]
        lset devices 1 [dict replace [lindex $devices 1] pins {D Y G A S LOOSE B VSS}]
        inverter {} $devices
    } -returnCodes error -result {xschem: inverter: net LOOSE reaches only MN pin S, a net of one pin must be a port}

    test xschem-5.16 {a port on no pin gets a stub} -body {
        set sheet [inverter [concat [inverterPorts] {{SPARE in -200 150}}]]
        lsearch -all -inline -glob [records $sheet N] {*lab=SPARE*}
    } -result {{N -200 150 -180 150 {lab=SPARE}}}

    test xschem-5.17 {a port among the devices fails} -body {
        set edges [inverterPorts]
        lset edges 0 {A in 0 0}
        inverter $edges
    } -returnCodes error -result {xschem: port A at 0 0 stands among the devices, not beyond an edge of them}

    test xschem-5.18 {the check fails on a wire that shorts two ports} -setup {
        set sheet [inverter]
        set channel [open $sheet a]
        puts $channel "N 200 0 200 250 {lab=Y}\nN 20 250 200 250 {lab=Y}"
        close $channel
    } -body {
        ::xschem::check $sheet inverter [inverterPorts] [inverterDevices] $cells
    } -returnCodes error -match glob -result {xschem: xschem exited with status * on *inverter.sch*Net shorted: Y - VSS*}

    test xschem-5.19 {the check finds a pin that lost its wire} -setup {
        set sheet [inverter]
        set kept [lsearch -all -inline -not -glob [lines $sheet] {N * 20 70 {lab=Y}}]
        set channel [open $sheet w]
        puts $channel [join $kept \n]
        close $channel
    } -body {
        ::xschem::check $sheet inverter [inverterPorts] [inverterDevices] $cells
    } -returnCodes error -match glob -result {xschem: inverter: instance MN pin D is on net * in the netlist, not on port net Y}

    test xschem-5.20 {the check names a pin drawn on another internal net} -body {
        set intended [lmap instance $instances {
            expr {[dict get $instance name] eq "MW" ? [dict set instance pins G QB] : $instance}
        }]
        ::xschem::check [bitcell] cim_bitcell $ports $intended $cells
    } -returnCodes error -match glob -result {xschem: cim_bitcell: instance MW pin G of net QB is on net * in the netlist, apart from the other pins of QB on *}

    test xschem-5.21 {the check names two internal nets drawn as one} -body {
        set intended [lmap instance $instances {
            expr {[dict get $instance name] eq "MW" ? [dict set instance pins G QW] : $instance}
        }]
        ::xschem::check [bitcell] cim_bitcell $ports $intended $cells
    } -returnCodes error -match glob -result {xschem: cim_bitcell: instance MW pin G of net QW is on net * in the netlist, shorted to net Q}

    test xschem-5.22 {a sheet that fails leaves no file behind} -body {
        set devices [inverterDevices]
        lset devices 1 [dict replace [lindex $devices 1] orient {0 2}]
        set target [file join $cells unwritten.sch]
        list [catch {::xschem::schematic $target unwritten [inverterPorts] $devices} message] \
            [file exists $target] $message
    } -result {1 0 {xschem: instance MN: orient '0 2' is not a rotation 0 to 3 and a flip 0 or 1}}

    test xschem-5.23 {the grid search goes round a wall to the net} -body {
        array set marks {100,0 own}
        for {set y -50} {$y <= 50} {incr y 10} {
            set marks(50,$y) hard
        }
        set path [::xschem::search {0 0} 2 {-200 -200 200 200} {100 0 100 0} marks costly]
        set blocked [lmap point $path {expr {[info exists marks([join $point ,])] && $marks([join $point ,]) eq "hard" ? $point : [continue]}}]
        list [lindex $path 0] [lindex $path end] $blocked [expr {[llength $path] > 20}]
    } -result {{0 0} {100 0} {} 1}

    test xschem-5.24 {routes with unplaced instances fail} -body {
        ::xschem::schematic [file join $cells loose.sch] loose {} \
            {{name M1 symbol sg13g2_pr/sg13_lv_nmos.sym pins {D d G g S 0 B 0}}} {} {} {d {{0 0} {0 10}}}
    } -returnCodes error -result {xschem: loose: routes need placed instances and ports}
}

# ---------------------------------------------------------------- drawings

namespace eval ::xschem::test {
    test xschem-6.1 {a schematic renders to an SVG drawing with its wires} -body {
        set drawing [::xschem::render [inverter] [file join $scratch svg]]
        set channel [open $drawing]
        set text [read $channel]
        close $channel
        list [file tail $drawing] [string match "<svg *</svg>*" [string trim $text]] \
            [expr {[regexp -all {<path } $text] > 10}] [regexp {>Y<} $text]
    } -result {inverter.svg 1 1 1}

    test xschem-6.2 {rendering a missing schematic fails} -body {
        ::xschem::render [file join $cells absent.sch] [file join $scratch svg]
    } -returnCodes error -match glob -result {xschem: schematic *absent.sch does not exist}

    test xschem-6.3 {rendering a schematic with an unknown symbol fails} -body {
        ::xschem::render [file join $cases orphan.sch] [file join $scratch svg]
    } -returnCodes error -match glob -result {xschem: errors while drawing *orphan.sch*Symbol not found*}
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
    } -result {top top bottom left left left left left top bottom}

    test xschem-3.2 {an instance of the symbol netlists with ports in order} -body {
        bitcell
        set netlist [lines [::xschem::netlist [bench] $netlists]]
        list [lindex $netlist 0] \
            [lsearch -inline -glob $netlist x1*] \
            [lsearch -inline -glob $netlist .lib*] \
            [lsearch -inline -glob $netlist echo*] \
            [lindex [lsearch -all -inline -not -exact $netlist {}] end]
    } -result {{** sch_path: tb_cim_bitcell.sch} {x1 bl dump vssc vbn wbl wblb wl in vdd vss cim_bitcell} {.lib cornerMOSlv.lib mos_tt} {echo "bench {done}"} .end}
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
