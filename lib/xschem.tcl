# ==========================================================================
# xschem.tcl  writes and netlists xschem schematics and symbols
# ==========================================================================
package provide xschem 1.0

namespace eval xschem {
    variable kit        ihp-sg13g2
    variable version    {xschem version=3.4.7 file_version=1.2}
    variable program    xschem
    variable folders    {}
    variable caller     schematics
    variable columns    4
    variable pitch      {280 200}
    variable pinSymbols {in ipin.sym out opin.sym inout iopin.sym}
    variable grounds    {^(VSS|GND|VNEG)}
    variable failures   {(?i)\merror\M|not found|unable to open|malformed|is missing|^skip}
    variable grid       10
    variable escapes    {20 40 60 80}
    variable reach      200
    variable weights    {bend 10 crossing 200 body 10000 text 2 crowding 4}
    variable turns      {{0 0} {0 1} {1 0} {3 0} {1 1} {3 1} {2 0} {2 1}}
    variable square     200
    variable rerouted   4
}

# ---------------------------------------------------------------- library

proc xschem::kitRoot {} {
    variable kit

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "xschem: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "xschem: kit $kit is not installed under PDK_ROOT ($root)"
    }
    return $root
}

proc xschem::rcfile {} {
    set rcfile [file join [kitRoot] libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "xschem: the kit has no xschemrc ($rcfile)"
    }
    return $rcfile
}

# The share folder sits beside the bin folder of the installed program, so a
# symbolic link to the program is followed before the folder is derived.
proc xschem::shareFolder {} {
    variable program

    if {[info exists ::env(XSCHEM_SHAREDIR)] && $::env(XSCHEM_SHAREDIR) ne ""} {
        return $::env(XSCHEM_SHAREDIR)
    }
    set found [auto_execok $program]
    if {$found eq ""} {
        error "xschem: program '$program' is not on PATH"
    }
    set path [file normalize [lindex $found 0]]
    for {set hops 0} {[file type $path] eq "link" && $hops < 16} {incr hops} {
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    set share [file join [file dirname [file dirname $path]] share xschem]
    if {![file isdirectory $share]} {
        error "xschem: no share folder beside $path, set XSCHEM_SHAREDIR"
    }
    return $share
}

# Same order as the kit xschemrc, so a name resolves to the file xschem reads.
proc xschem::libraryFolders {{extra {}}} {
    set share  [file join [shareFolder] xschem_library]
    set result [list [file join $share devices] $share [file join [kitRoot] libs.tech xschem]]
    if {[info exists ::env(HOME)]} {
        lappend result [file join $::env(HOME) .xschem xschem_library]
    }
    return [concat $result [userFolders $extra]]
}

proc xschem::userFolders {{extra {}}} {
    variable folders

    set result $extra
    if {[info exists ::env(XSCHEM_USER_LIBRARY_PATH)]} {
        lappend result {*}[split $::env(XSCHEM_USER_LIBRARY_PATH) :]
    }
    lappend result {*}$folders
    return [lsearch -all -inline -not -exact $result {}]
}

proc xschem::find {symbol {extra {}}} {
    if {[file pathtype $symbol] eq "absolute"} {
        if {[file isfile $symbol]} {
            return $symbol
        }
        error "xschem: symbol $symbol does not exist"
    }
    foreach folder [libraryFolders $extra] {
        set path [file join $folder $symbol]
        if {[file isfile $path]} {
            return [file normalize $path]
        }
    }
    error "xschem: symbol $symbol is not in the xschem library folders"
}

# ---------------------------------------------------------------- reading

proc xschem::number {value} {
    set value [expr {double($value)}]
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc xschem::lookup {pairs key fallback} {
    if {[dict exists $pairs $key]} {
        return [dict get $pairs $key]
    }
    return $fallback
}

proc xschem::attributes {text} {
    set result {}
    foreach {-> key value} [regexp -all -inline {(\w+)=("(?:[^"\\]|\\.)*"|[^\s"]\S*)} $text] {
        if {[string index $value 0] eq "\""} {
            set value [string map {\\\" \" \\\\ \\} [string range $value 1 end-1]]
        }
        dict set result $key $value
    }
    return $result
}

# Records may span lines inside braces, so a line opens a record only at
# brace depth zero.
proc xschem::records {path} {
    if {[catch {open $path} channel]} {
        error "xschem: cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![string match "v \{xschem version=*" $text]} {
        error "xschem: $path is not an xschem file (no version line)"
    }

    set records {}
    set record  ""
    set depth   0
    set number  0
    foreach line [split $text \n] {
        incr number
        if {$depth == 0} {
            if {[string trim $record] ne ""} {
                lappend records $record
            }
            set record $line
            set start  $number
        } else {
            append record \n $line
        }
        regsub -all {\\.} $line {} bare
        incr depth [expr {[regexp -all \{ $bare] - [regexp -all \} $bare]}]
        if {$depth < 0} {
            error "xschem: $path line $number: unbalanced closing brace"
        }
    }
    if {$depth != 0} {
        error "xschem: $path line $start: brace never closed"
    }
    if {[string trim $record] ne ""} {
        lappend records $record
    }
    return $records
}

proc xschem::pinBoxes {path} {
    set result {}
    foreach record [records $path] {
        if {![regexp {^B\s+5\s} $record]} {
            continue
        }
        set first [lindex [split $record \n] 0]
        if {![regexp {^B\s+5\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{(.*)\}\s*$} $record -> x1 y1 x2 y2 text]} {
            error "xschem: $path: malformed pin box '$first'"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "xschem: $path: pin box coordinate '$value' is not a number in '$first'"
            }
        }
        set attributes [attributes $text]
        if {![dict exists $attributes name] || [dict get $attributes name] eq ""} {
            error "xschem: $path: pin box without a name in '$first'"
        }
        set x [number [expr {($x1 + $x2) / 2.0}]]
        set y [number [expr {($y1 + $y2) / 2.0}]]
        dict set result [dict get $attributes name] [list $x $y [lookup $attributes dir inout]]
    }
    return $result
}

proc xschem::pins {symbol {extra {}}} {
    set path [expr {[file isfile $symbol] ? $symbol : [find $symbol $extra]}]
    set result {}
    dict for {name pin} [pinBoxes $path] {
        dict set result $name [lrange $pin 0 1]
    }
    return $result
}

# ---------------------------------------------------------------- writing

# Values are quoted for the attribute parser first, then escaped for the
# braces of the record around them.
proc xschem::quote {value} {
    if {$value eq "" || [regexp {[\s"\\=]} $value]} {
        set value "\"[string map {\\ \\\\ \" \\\"} $value]\""
    }
    return $value
}

proc xschem::escape {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

proc xschem::properties {pairs} {
    set words {}
    dict for {key value} $pairs {
        if {![regexp {^\w+$} $key]} {
            error "xschem: property name '$key' is not a word"
        }
        lappend words "$key=[quote $value]"
    }
    return [escape [join $words]]
}

proc xschem::netName {net where} {
    if {$net eq "" || [regexp {[\s"{}\\]} $net]} {
        error "xschem: $where: net name '$net' is not allowed"
    }
    return $net
}

proc xschem::placement {symbol x y orient {pairs {}}} {
    lassign $orient rotation flip
    return "C \{$symbol\} $x $y $rotation $flip \{[properties $pairs]\}"
}

proc xschem::wire {segment net} {
    lassign $segment x1 y1 x2 y2
    return "N $x1 $y1 $x2 $y2 \{[properties [dict create lab $net]]\}"
}

proc xschem::text {text x y size} {
    return "T \{[escape $text]\} $x $y 0 0 $size $size \{\}"
}

proc xschem::banner {command} {
    return "written by trumirrorsizer $command, do not edit"
}

proc xschem::header {{kinds {}}} {
    variable version

    set lines [list "v \{$version\}" "G \{\}"]
    lappend lines "K \{$kinds\}" "V \{\}" "S \{\}" "E \{\}"
    return $lines
}

proc xschem::save {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc xschem::checkCell {file cell suffix} {
    if {[file tail $file] ne "$cell$suffix"} {
        error "xschem: $file must be named $cell$suffix, xschem names the cell after the file"
    }
}

proc xschem::checkPorts {ports} {
    variable pinSymbols

    set seen {}
    foreach port $ports {
        if {[catch {llength $port} count] || $count ni {2 4}} {
            error "xschem: port '$port' is not a name and a direction, with an optional x and y"
        }
        lassign $port name direction
        netName $name "port $name"
        if {$count == 4} {
            position [lrange $port 2 3] "port $name"
        }
        if {![dict exists $pinSymbols $direction]} {
            error "xschem: port $name has direction '$direction', not in, out or inout"
        }
        if {$name in $seen} {
            error "xschem: port $name is listed twice"
        }
        lappend seen $name
    }
}

# Generated names skip those the caller already uses.
proc xschem::freshName {stateName prefix} {
    upvar 1 $stateName state
    set index [lookup [dict get $state next] $prefix 0]
    while {[dict exists $state used $prefix[incr index]]} {}
    dict set state next $prefix $index
    dict set state used $prefix$index 1
    return $prefix$index
}

proc xschem::claimName {stateName name what} {
    upvar 1 $stateName state
    if {[dict exists $state used $name]} {
        error "xschem: $what $name is used twice"
    }
    dict set state used $name 1
}

# ---------------------------------------------------------------- placement

proc xschem::position {value what} {
    if {[catch {llength $value} count] || $count != 2
        || ![string is double -strict [lindex $value 0]]
        || ![string is double -strict [lindex $value 1]]} {
        error "xschem: $what: position '$value' is not an x and a y"
    }
    return [lmap coordinate $value {number $coordinate}]
}

proc xschem::orientation {value what} {
    if {[catch {llength $value} count] || $count != 2
        || [lindex $value 0] ni {0 1 2 3} || [lindex $value 1] ni {0 1}} {
        error "xschem: $what: orient '$value' is not a rotation 0 to 3 and a flip 0 or 1"
    }
    return $value
}

# Flip mirrors x first, then each step of rotation turns a quarter clockwise
# on the sheet, whose y grows downwards.
proc xschem::turn {x y orient} {
    lassign $orient rotation flip
    if {$flip} {
        set x [expr {-$x}]
    }
    switch -- $rotation {
        0 {set result [list $x $y]}
        1 {set result [list [expr {-$y}] $x]}
        2 {set result [list [expr {-$x}] [expr {-$y}]]}
        3 {set result [list $y [expr {-$x}]]}
    }
    return [lmap value $result {number $value}]
}

proc xschem::turnBox {box orient x y} {
    lassign $box x1 y1 x2 y2
    lassign [turn $x1 $y1 $orient] ax ay
    lassign [turn $x2 $y2 $orient] bx by
    return [list [number [expr {min($ax, $bx) + $x}]] [number [expr {min($ay, $by) + $y}]] \
                 [number [expr {max($ax, $bx) + $x}]] [number [expr {max($ay, $by) + $y}]]]
}

# ---------------------------------------------------------------- outlines

# A pin leaves its symbol along the lead line that ends on it, else away from
# the centre of the body.
proc xschem::outline {path} {
    set body  {}
    set leads {}
    set texts {}
    set kinds {}
    foreach record [records $path] {
        set first [lindex [split $record \n] 0]
        set numbers {}
        switch -- [string index $record 0] {
            K {
                if {[regexp {^K\s*\{(.*)\}\s*$} $record -> text]} {
                    set kinds [attributes $text]
                }
            }
            L - B {
                if {[regexp {^B\s+5\s} $record]} {
                    continue
                }
                if {![regexp {^[LB]\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $record -> x1 y1 x2 y2]} {
                    error "xschem: $path: malformed record '$first'"
                }
                set numbers [list $x1 $y1 $x2 $y2]
                if {[string index $record 0] eq "L"} {
                    lappend leads $numbers
                }
            }
            P {
                if {![regexp {^P\s+\S+\s+\d+\s+([^\{]*)\{} $record -> numbers]} {
                    error "xschem: $path: malformed polygon '$first'"
                }
            }
            A {
                if {![regexp {^A\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)} $record -> x y radius]} {
                    error "xschem: $path: malformed arc '$first'"
                }
                set numbers [list $x $y $radius]
            }
            T {
                if {[regexp {^T\s+\{(.*)\}\s+(\S+)\s+(\S+)\s+(\d)\s+(\d)\s+(\S+)\s+(\S+)\s+\{(.*)\}\s*$} $record -> text x y rotation flip xscale yscale props]
                    && [string is double -strict $x] && [string is double -strict $y]
                    && [string is double -strict $xscale] && [string is double -strict $yscale]
                    && ![string match *hide=* $props]} {
                    lappend texts [list $text $x $y $rotation $flip $xscale $yscale]
                }
            }
        }
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "xschem: $path: coordinate '$value' is not a number in '$first'"
            }
        }
        if {[string index $record 0] eq "A"} {
            lassign $numbers x y radius
            set numbers [list [expr {$x - $radius}] [expr {$y - $radius}] [expr {$x + $radius}] [expr {$y + $radius}]]
        }
        lappend body {*}$numbers
    }

    # ------------------------------------------------------------ box
    set pins [pinBoxes $path]
    if {[llength $body] < 4} {
        dict for {name pin} $pins {
            lappend body {*}[lrange $pin 0 1]
        }
    }
    if {[llength $body] < 4} {
        error "xschem: $path: symbol has neither a body nor pins"
    }
    set xs  [lmap {x y} $body {set x}]
    set ys  [lmap {x y} $body {set y}]
    set box [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                              [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {number $value}]
    lassign $box x1 y1 x2 y2
    set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set half   [list [expr {max(($x2 - $x1) / 2.0, 1)}] [expr {max(($y2 - $y1) / 2.0, 1)}]]

    # ------------------------------------------------------------ leads
    set ways {}
    dict for {name pin} $pins {
        lassign $pin px py
        set way {}
        foreach lead $leads {
            lassign $lead ax ay bx by
            if {$ax != $bx && $ay != $by} {
                continue
            }
            if {$ax == $px && $ay == $py} {
                set way [list [sign [expr {$px - $bx}]] [sign [expr {$py - $by}]]]
            } elseif {$bx == $px && $by == $py} {
                set way [list [sign [expr {$px - $ax}]] [sign [expr {$py - $ay}]]]
            }
            if {$way ne "" && $way ne {0 0}} {
                break
            }
            set way {}
        }
        if {$way eq ""} {
            set across [expr {($px - [lindex $centre 0]) / [lindex $half 0]}]
            set down   [expr {($py - [lindex $centre 1]) / [lindex $half 1]}]
            if {$across == 0 && $down == 0} {
                error "xschem: $path: pin $name sits at the centre of its symbol, its side is unknown"
            }
            if {abs($across) >= abs($down)} {
                set way [list [sign $across] 0]
            } else {
                set way [list 0 [sign $down]]
            }
        }
        dict set ways $name [list $px $py {*}$way]
    }
    set lines [lmap lead $leads {
        lassign $lead ax ay bx by
        expr {$ax == $bx || $ay == $by ? [segment $ax $ay $bx $by] : [continue]}
    }]
    return [dict create pins $ways box $box lines $lines texts $texts kinds $kinds]
}

proc xschem::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# Texts are sized at about 30 by 50 units a character at scale 1. The boxes
# only keep wires off the device parameters, so a rough size will do.
proc xschem::textBox {text x y rotation flip xscale yscale values} {
    foreach word [lsort -unique [regexp -all -inline {@\w+} $text]] {
        set text [string map [list $word [lookup $values [string range $word 1 end] {}]] $text]
    }
    set width  [expr {[string length $text] * 30.0 * $xscale}]
    set height [expr {50.0 * $yscale}]
    switch -- $rotation$flip {
        00      {set box [list $x $y [expr {$x + $width}] [expr {$y + $height}]]}
        01      {set box [list [expr {$x - $width}] $y $x [expr {$y + $height}]]}
        20      {set box [list [expr {$x - $width}] [expr {$y - $height}] $x $y]}
        21      {set box [list $x [expr {$y - $height}] [expr {$x + $width}] $y]}
        10 - 11 {set box [list [expr {$x - $height}] $y $x [expr {$y + $width}]]}
        default {set box [list $x [expr {$y - $width}] [expr {$x + $height}] $y]}
    }
    return $box
}

# ---------------------------------------------------------------- wires

proc xschem::segment {x1 y1 x2 y2} {
    return [lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                             [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {number $value}]
}

proc xschem::touches {x y segment} {
    lassign $segment x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

proc xschem::crosses {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ay1 == $ay2 && $bx1 == $bx2} {
        return [expr {$bx1 > $ax1 && $bx1 < $ax2 && $ay1 > $by1 && $ay1 < $by2}]
    }
    if {$ax1 == $ax2 && $by1 == $by2} {
        return [expr {$ax1 > $bx1 && $ax1 < $bx2 && $by1 > $ay1 && $by1 < $ay2}]
    }
    return 0
}

# A wire along the edge of a body reads as part of the symbol, so the edge
# counts as inside. A lead that leaves a pin on the edge only touches it.
proc xschem::through {segment box} {
    lassign $segment x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    if {$y1 == $y2} {
        return [expr {$y1 >= $by1 && $y1 <= $by2 && min($x2, $bx2) > max($x1, $bx1)}]
    }
    return [expr {$x1 >= $bx1 && $x1 <= $bx2 && min($y2, $by2) > max($y1, $by1)}]
}

proc xschem::along {segment line} {
    lassign $segment x1 y1 x2 y2
    lassign $line lx1 ly1 lx2 ly2
    if {$y1 == $y2 && $ly1 == $ly2} {
        return [expr {$y1 == $ly1 && min($x2, $lx2) > max($x1, $lx1)}]
    }
    if {$x1 == $x2 && $lx1 == $lx2} {
        return [expr {$x1 == $lx1 && min($y2, $ly2) > max($y1, $ly1)}]
    }
    return 0
}

proc xschem::overlap {segment box} {
    lassign $segment x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    set wide [expr {min($x2, $bx2) - max($x1, $bx1)}]
    set tall [expr {min($y2, $by2) - max($y1, $by1)}]
    if {$wide < 0 || $tall < 0} {
        return 0
    }
    return [expr {max($wide, $tall)}]
}

# Parallel run one grid step apart
proc xschem::beside {a b} {
    variable grid
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ay1 == $ay2 && $by1 == $by2 && abs($ay1 - $by1) <= $grid} {
        return [expr {max(0, min($ax2, $bx2) - max($ax1, $bx1))}]
    }
    if {$ax1 == $ax2 && $bx1 == $bx2 && abs($ax1 - $bx1) <= $grid} {
        return [expr {max(0, min($ay2, $by2) - max($ay1, $by1))}]
    }
    return 0
}

proc xschem::meets {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc xschem::spans {spans} {
    set result {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $result] && $low <= [lindex $result end 1]} {
            lset result end 1 [expr {max([lindex $result end 1], $high)}]
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# Touching pieces on one line joined
proc xschem::merge {segments} {
    set rows    {}
    set columns {}
    foreach segment $segments {
        lassign $segment x1 y1 x2 y2
        if {$y1 == $y2 && $x1 != $x2} {
            dict lappend rows [expr {double($y1)}] [list $x1 $x2 $y1]
        } elseif {$x1 == $x2 && $y1 != $y2} {
            dict lappend columns [expr {double($x1)}] [list $y1 $y2 $x1]
        }
    }
    set result {}
    foreach key [lsort -real [dict keys $rows]] {
        set spans [dict get $rows $key]
        set y [lindex $spans 0 2]
        foreach span [spans $spans] {
            lassign $span low high
            lappend result [list $low $y $high $y]
        }
    }
    foreach key [lsort -real [dict keys $columns]] {
        set spans [dict get $columns $key]
        set x [lindex $spans 0 2]
        foreach span [spans $spans] {
            lassign $span low high
            lappend result [list $x $low $x $high]
        }
    }
    return $result
}

# Segments are cut at every junction and pin of their net, so that each
# joint is an end point and xschem draws its dot.
proc xschem::cut {segments points} {
    set rows     {}
    set columns  {}
    set across   {}
    set upright  {}
    foreach segment $segments {
        lassign $segment x1 y1 x2 y2
        lappend points [list $x1 $y1] [list $x2 $y2]
        if {$y1 == $y2} {
            lappend across $segment
        } else {
            lappend upright $segment
        }
    }
    foreach a $across {
        lassign $a ax1 ay ax2
        foreach b $upright {
            lassign $b bx by1 - by2
            if {$bx >= $ax1 && $bx <= $ax2 && $ay >= $by1 && $ay <= $by2} {
                lappend points [list $bx $ay]
            }
        }
    }
    foreach point $points {
        lassign $point x y
        dict lappend rows [expr {double($y)}] $x
        dict lappend columns [expr {double($x)}] $y
    }
    set result {}
    foreach segment $across {
        lassign $segment x1 y1 x2 y2
        set stops [lmap x [dict get $rows [expr {double($y1)}]] {expr {$x >= $x1 && $x <= $x2 ? $x : [continue]}}]
        set stops [lsort -real -unique $stops]
        foreach low [lrange $stops 0 end-1] high [lrange $stops 1 end] {
            lappend result [list $low $y1 $high $y1]
        }
    }
    foreach segment $upright {
        lassign $segment x1 y1 x2 y2
        set stops [lmap y [dict get $columns [expr {double($x1)}]] {expr {$y >= $y1 && $y <= $y2 ? $y : [continue]}}]
        set stops [lsort -real -unique $stops]
        foreach low [lrange $stops 0 end-1] high [lrange $stops 1 end] {
            lappend result [list $x1 $low $x1 $high]
        }
    }
    return $result
}

proc xschem::root {parentName key} {
    upvar 1 $parentName parent
    if {![dict exists $parent $key]} {
        dict set parent $key $key
    }
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

proc xschem::joined {pieces points} {
    set parent {}
    set keys   {}
    foreach point $points {
        lappend keys [root parent [lmap value $point {number $value}]]
    }
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        set a [root parent [list $x1 $y1]]
        set b [root parent [list $x2 $y2]]
        dict set parent $a $b
    }
    set roots [lsort -unique [lmap key [dict keys $parent] {root parent $key}]]
    return [expr {[llength $roots] <= 1}]
}

# ---------------------------------------------------------------- routing

# Where a net would join another
proc xschem::clash {net pieces pins wires} {
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        foreach pin $pins {
            lassign $pin other x y what
            if {$other ne $net && [touches $x $y $piece]} {
                return "a wire of $net runs over $what of $other at $x $y"
            }
        }
        foreach wire $wires {
            lassign $wire other segment
            if {$other eq $net} {
                continue
            }
            lassign $segment u1 v1 u2 v2
            foreach {x y} [list $x1 $y1 $x2 $y2] {
                if {[touches $x $y $segment]} {
                    return "a wire end of $net at $x $y lands on a wire of $other"
                }
            }
            foreach {x y} [list $u1 $v1 $u2 $v2] {
                if {[touches $x $y $piece]} {
                    return "a wire end of $other at $x $y lands on a wire of $net"
                }
            }
        }
    }
    return ""
}

proc xschem::penalty {net pieces wires bodies texts} {
    variable weights

    set crossings 0
    set inside    0
    set covered   0
    set crowded   0
    foreach piece $pieces {
        foreach wire $wires {
            if {[lindex $wire 0] ne $net} {
                incr crossings [crosses $piece [lindex $wire 1]]
                set crowded [expr {$crowded + [beside $piece [lindex $wire 1]]}]
            }
        }
        # Symbol lines are boxes without width.
        foreach box $bodies {
            if {[lindex $box 0] == [lindex $box 2] || [lindex $box 1] == [lindex $box 3]} {
                incr inside [along $piece $box]
            } else {
                incr inside [through $piece $box]
            }
        }
        foreach box $texts {
            set covered [expr {$covered + [overlap $piece $box]}]
        }
    }
    dict with weights {
        return [expr {$crossing * $crossings + $body * $inside + $text * $covered + $crowding * $crowded}]
    }
}

# One trunk, a row or a column, with a lead and a drop from each pin
proc xschem::trunk {terminals family level length} {
    set segments {}
    set taps     {}
    foreach terminal $terminals {
        lassign $terminal x y dx dy
        if {$family eq "column"} {
            lassign [list $y $x $dy $dx] x y dx dy
        }
        if {$dx == 0} {
            if {($level - $y) * $dy >= 0} {
                lappend segments [list $x $y $x $level]
            } else {
                set end [expr {$y + $dy * $length}]
                lappend segments [list $x $y $x $end] [list $x $end $x $level]
            }
            lappend taps $x
        } else {
            set end [expr {$x + $dx * $length}]
            lappend segments [list $x $y $end $y] [list $end $y $end $level]
            lappend taps $end
        }
    }
    lappend segments [list [tcl::mathfunc::min {*}$taps] $level [tcl::mathfunc::max {*}$taps] $level]
    set result {}
    foreach item $segments {
        lassign $item x1 y1 x2 y2
        if {$family eq "column"} {
            lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
        }
        lappend result [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
    return $result
}

# The ports stand on the edges of the sheet, and no wire runs beyond them.
proc xschem::inside {segment frame} {
    lassign $segment x1 y1 x2 y2
    lassign $frame left top right bottom
    expr {($left eq "" || $x1 >= $left) && ($right eq "" || $x2 <= $right)
          && ($top eq "" || $y1 >= $top) && ($bottom eq "" || $y2 <= $bottom)}
}

# ---------------------------------------------------------------- index
# Wires, pins, bodies and texts are filed in square cells of the sheet, so
# that a piece of wire is only checked against what lies near it.

proc xschem::squares {box} {
    variable grid
    variable square
    lassign $box x1 y1 x2 y2
    set keys {}
    for {set i [expr {int(floor(($x1 - $grid) / double($square)))}]} {$i <= int(floor(($x2 + $grid) / double($square)))} {incr i} {
        for {set j [expr {int(floor(($y1 - $grid) / double($square)))}]} {$j <= int(floor(($y2 + $grid) / double($square)))} {incr j} {
            lappend keys "$i $j"
        }
    }
    return $keys
}

proc xschem::enter {indexName kind item box} {
    upvar 1 $indexName index
    dict lappend index items [list $kind $item]
    set id [expr {[llength [dict get $index items]] - 1}]
    set cells [dict get $index cells]
    dict set index cells {}
    foreach key [squares $box] {
        dict lappend cells $key $id
    }
    dict set index cells $cells
    return $id
}

proc xschem::forget {indexName ids} {
    upvar 1 $indexName index
    set items [dict get $index items]
    dict set index items {}
    foreach id $ids {
        lset items $id {gone {}}
    }
    dict set index items $items
}

proc xschem::nearby {index box} {
    set ids {}
    set cells [dict get $index cells]
    foreach key [squares $box] {
        if {[dict exists $cells $key]} {
            lappend ids {*}[dict get $cells $key]
        }
    }
    set result [dict create wire {} pin {} body {} text {} gone {}]
    set items [dict get $index items]
    foreach id [lsort -integer -unique $ids] {
        lassign [lindex $items $id] kind item
        dict lappend result $kind $item
    }
    return $result
}

# Price of a drawn net
proc xschem::price {net pieces index} {
    variable weights

    set merged [merge $pieces]
    set total  [expr {[dict get $weights bend] * [llength $merged]}]
    foreach segment $merged {
        lassign $segment x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1 + $y2 - $y1}]
    }
    foreach piece $pieces {
        set near  [nearby $index $piece]
        set total [expr {$total + [penalty $net [list $piece] [dict get $near wire] [dict get $near body] [dict get $near text]]}]
    }
    return $total
}

# A trunk runs anywhere over the net's span and its reach beyond. Over a
# long span only the levels near its pins are tried, as the shortest trunks
# lie there.
proc xschem::levels {low high coordinates} {
    variable grid
    variable reach

    set first [expr {int(floor(($low - $reach) / double($grid))) * $grid}]
    set last  [expr {int(ceil(($high + $reach) / double($grid))) * $grid}]
    set result {}
    if {$high - $low <= 4 * $reach} {
        for {set level $first} {$level <= $last} {incr level $grid} {
            lappend result $level
        }
        return $result
    }
    for {set level $first} {$level <= $low + $reach} {incr level $grid} {
        lappend result $level
    }
    for {set level [expr {$last - 2 * $reach}]} {$level <= $last} {incr level $grid} {
        lappend result $level
    }
    foreach coordinate $coordinates {
        set centre [expr {int(round($coordinate / double($grid))) * $grid}]
        for {set step -5} {$step <= 5} {incr step} {
            lappend result [expr {$centre + $step * $grid}]
        }
    }
    return [lsort -integer -unique $result]
}

# Trunks are tried as rows and columns over the net's reach, cheapest
# first, and the first that clears every other net and costs least wins.
proc xschem::route {net terminals index} {
    variable grid
    variable escapes
    variable reach
    variable weights

    set points [lmap terminal $terminals {lrange $terminal 0 1}]
    set xs     [lmap point $points {lindex $point 0}]
    set ys     [lmap point $points {lindex $point 1}]
    set bounds [dict create \
        row    [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] \
        column [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]

    # ------------------------------------------------------------ candidates
    set seen       {}
    set candidates {}
    foreach family {row column} {
        lassign [dict get $bounds $family] low high
        set levels [levels $low $high [expr {$family eq "row" ? $ys : $xs}]]
        foreach length $escapes {
            foreach level $levels {
                set segments [merge [trunk $terminals $family $level $length]]
                if {[dict exists $seen $segments]} {
                    continue
                }
                dict set seen $segments 1
                set total 0
                foreach segment $segments {
                    lassign $segment x1 y1 x2 y2
                    set total [expr {$total + $x2 - $x1 + $y2 - $y1}]
                }
                lappend candidates [list [expr {$total + [dict get $weights bend] * [llength $segments]}] $segments]
            }
        }
    }

    # ------------------------------------------------------------ choice
    set best     {}
    set cheapest 1e300
    set reason   ""
    set judged   {}
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate base segments
        if {$base >= $cheapest} {
            break
        }
        set cost    $base
        set problem ""
        set pieces  [cut $segments $points]
        foreach piece $pieces {
            if {![inside $piece [dict get $index frame]]} {
                set problem "a wire of $net leaves the edges that the ports mark"
                break
            }
            if {![dict exists $judged $piece]} {
                set near [nearby $index $piece]
                dict set judged $piece [list \
                    [clash $net [list $piece] [dict get $near pin] [dict get $near wire]] \
                    [penalty $net [list $piece] [dict get $near wire] [dict get $near body] [dict get $near text]]]
            }
            lassign [dict get $judged $piece] problem extra
            if {$problem ne ""} {
                break
            }
            set cost [expr {$cost + $extra}]
        }
        if {$problem ne ""} {
            if {$reason eq ""} {
                set reason $problem
            }
            continue
        }
        if {$cost < $cheapest} {
            set best     $pieces
            set cheapest $cost
        }
    }
    if {$cheapest < 1e300} {
        return $best
    }

    # ------------------------------------------------------------ maze
    # Where no trunk clears the other nets, the net is threaded through
    # the grid instead and checked as strictly as a trunk.
    set pieces  [maze $net $terminals $index]
    set problem [clash $net $pieces [dict get [nearby $index [dict get $index area]] pin] \
                     [dict get [nearby $index [dict get $index area]] wire]]
    if {$problem ne ""} {
        error "xschem: no route for net $net clears the other nets, the trunks fail as $reason and the grid path as $problem"
    }
    return $pieces
}

# ---------------------------------------------------------------- maze

# Marks of the grid points for a maze search of one net: hard points and
# bodies take no wire, a point on a wire of another net is only crossed
# straight. A lead may leave its pin through the body around it.
proc xschem::obstacles {net index area marksName costlyName} {
    upvar 1 $marksName marks $costlyName costly
    variable grid

    lassign $area left top right bottom
    foreach item [dict get $index items] {
        lassign $item kind data
        switch -- $kind {
            pin {
                lassign $data other x y
                set marks($x,$y) hard
            }
            text {
                lassign $data x1 y1 x2 y2
                for {set x [expr {int(ceil($x1 / double($grid))) * $grid}]} {$x <= $x2} {incr x $grid} {
                    for {set y [expr {int(ceil($y1 / double($grid))) * $grid}]} {$y <= $y2} {incr y $grid} {
                        set costly($x,$y) 1
                    }
                }
            }
            body {
                lassign $data x1 y1 x2 y2
                set line [expr {$x1 == $x2 || $y1 == $y2}]
                for {set x [expr {int(ceil($x1 / double($grid))) * $grid}]} {$x <= $x2} {incr x $grid} {
                    for {set y [expr {int(ceil($y1 / double($grid))) * $grid}]} {$y <= $y2} {incr y $grid} {
                        if {($line || ($x > $x1 && $x < $x2 && $y > $y1 && $y < $y2)) && ![info exists marks($x,$y)]} {
                            set marks($x,$y) body
                        }
                    }
                }
            }
            wire {
                lassign $data other segment
                lassign $segment x1 y1 x2 y2
                set across [expr {$y1 == $y2 ? "row" : "column"}]
                if {$other eq $net} {
                    for {set x [expr {int(ceil($x1 / double($grid))) * $grid}]} {$x <= $x2} {incr x $grid} {
                        for {set y [expr {int(ceil($y1 / double($grid))) * $grid}]} {$y <= $y2} {incr y $grid} {
                            set marks($x,$y) own
                        }
                    }
                    continue
                }
                for {set x [expr {int(ceil($x1 / double($grid))) * $grid}]} {$x <= $x2} {incr x $grid} {
                    for {set y [expr {int(ceil($y1 / double($grid))) * $grid}]} {$y <= $y2} {incr y $grid} {
                        if {($x == $x1 && $y == $y1) || ($x == $x2 && $y == $y2)} {
                            set marks($x,$y) hard
                        } elseif {![info exists marks($x,$y)] || $marks($x,$y) eq "body"} {
                            set marks($x,$y) $across
                        } elseif {$marks($x,$y) ne $across} {
                            set marks($x,$y) hard
                        }
                    }
                }
            }
        }
    }
}

# Cheapest grid path from a point to any point marked as the net's own,
# with bends and crossings weighed as for trunks. The search is led by the
# distance to the box of those points, and as costs are whole numbers a
# bucket a cost serves as the queue.
proc xschem::search {start back area goal marksName costlyName} {
    upvar 1 $marksName marks $costlyName costly
    variable grid
    variable weights

    lassign $area left top right bottom
    lassign $goal gx1 gy1 gx2 gy2
    lassign $start sx sy
    set steps {{1 0} {0 1} {-1 0} {0 -1}}
    set bend  [dict get $weights bend]
    set cross [dict get $weights crossing]
    set text  [expr {[dict get $weights text] * $grid}]
    set guess [expr {max($gx1 - $sx, 0, $sx - $gx2) + max($gy1 - $sy, 0, $sy - $gy2)}]
    foreach way {0 1 2 3} {
        if {$way == $back} {
            continue
        }
        lappend buckets($guess) [list $sx $sy $way]
        set best($sx,$sy,$way) 0
        set from($sx,$sy,$way) {}
    }
    set rank $guess
    set last $guess
    while {$rank <= $last} {
        if {![info exists buckets($rank)]} {
            incr rank
            continue
        }
        # Steps towards the goal keep their rank, so the bucket may fill
        # again while it is served.
        set queue $buckets($rank)
        unset buckets($rank)
        foreach state $queue {
            lassign $state x y way
            set cost $best($x,$y,$way)
            if {$cost + max($gx1 - $x, 0, $x - $gx2) + max($gy1 - $y, 0, $y - $gy2) < $rank} {
                continue
            }
            set mark [expr {[info exists marks($x,$y)] ? $marks($x,$y) : ""}]
            if {$mark eq "own" && ($x != $sx || $y != $sy)} {
                set path [list [list $x $y]]
                set key "$x,$y,$way"
                while {$from($key) ne ""} {
                    set key $from($key)
                    lassign [split $key ,] px py
                    lappend path [list $px $py]
                }
                return [lreverse $path]
            }
            foreach next {0 1 2 3} {
                if {($next + 2) % 4 == $way && ($x != $sx || $y != $sy)} {
                    continue
                }
                if {($mark eq "row" || $mark eq "column") && $next != $way} {
                    continue
                }
                lassign [lindex $steps $next] dx dy
                set nx [expr {$x + $dx * $grid}]
                set ny [expr {$y + $dy * $grid}]
                if {$nx < $left || $nx > $right || $ny < $top || $ny > $bottom} {
                    continue
                }
                set step $grid
                if {[info exists marks($nx,$ny)]} {
                    set target $marks($nx,$ny)
                    if {$target eq "hard" || $target eq "body"
                        || ($target eq "row" && $dy == 0) || ($target eq "column" && $dx == 0)} {
                        continue
                    }
                    if {$target ne "own"} {
                        incr step $cross
                    }
                }
                if {$next != $way && ($x != $sx || $y != $sy)} {
                    incr step $bend
                }
                if {[info exists costly($nx,$ny)]} {
                    incr step $text
                }
                set total [expr {$cost + $step}]
                if {![info exists best($nx,$ny,$next)] || $total < $best($nx,$ny,$next)} {
                    set best($nx,$ny,$next) $total
                    set from($nx,$ny,$next) "$x,$y,$way"
                    set order [expr {$total + max($gx1 - $nx, 0, $nx - $gx2) + max($gy1 - $ny, 0, $ny - $gy2)}]
                    lappend buckets($order) [list $nx $ny $next]
                    if {$order > $last} {
                        set last $order
                    }
                }
            }
        }
        if {![info exists buckets($rank)]} {
            incr rank
        }
    }
    return {}
}

# Grid route of one net, nearest pin first
proc xschem::maze {net terminals index} {
    variable escapes
    variable grid

    set area [dict get $index area]
    obstacles $net $index $area marks costly

    # ------------------------------------------------------------ leads
    set lengths [lindex $escapes 0]
    for {set length $grid} {$length <= [lindex $escapes end]} {incr length $grid} {
        if {$length ni $lengths} {
            lappend lengths $length
        }
    }
    set leads {}
    foreach terminal $terminals {
        lassign $terminal x y dx dy what
        set found {}
        foreach length $lengths {
            set ex [expr {$x + $dx * $length}]
            set ey [expr {$y + $dy * $length}]
            set clear   1
            set allowed [expr {$dx == 0 ? "row" : "column"}]
            for {set step $grid} {$step <= $length} {incr step $grid} {
                set px [expr {$x + $dx * $step}]
                set py [expr {$y + $dy * $step}]
                if {![info exists marks($px,$py)] || $marks($px,$py) eq "own"} {
                    continue
                }
                if {$step == $length || $marks($px,$py) ni [list $allowed body]} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set found [list $ex $ey]
                break
            }
        }
        if {$found eq ""} {
            error "xschem: no lead out of $what of net $net clears the other nets"
        }
        lappend leads [list $x $y {*}$found $what [list $dx $dy]]
    }

    # ------------------------------------------------------------ joins
    set segments {}
    set first [lindex $leads 0]
    lassign $first x y ex ey
    lappend segments [segment $x $y $ex $ey]
    set marks($ex,$ey) own
    set waiting [lrange $leads 1 end]
    while {[llength $waiting]} {
        set waiting [lsort -real -index end [lmap lead $waiting {
            lassign $lead x y ex ey what way
            set distance [tcl::mathfunc::min {*}[lmap segment $segments {
                lassign $segment x1 y1 x2 y2
                expr {abs($ex - max($x1, min($ex, $x2))) + abs($ey - max($y1, min($ey, $y2)))}
            }]]
            list $x $y $ex $ey $what $way $distance
        }]]
        lassign [lindex $waiting 0] x y ex ey what way
        set waiting [lmap lead [lrange $waiting 1 end] {lrange $lead 0 end-1}]
        set goal [list \
            [tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 0}]] \
            [tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 1}]] \
            [tcl::mathfunc::max {*}[lmap segment $segments {lindex $segment 2}]] \
            [tcl::mathfunc::max {*}[lmap segment $segments {lindex $segment 3}]]]
        lappend segments [segment $x $y $ex $ey]
        if {[info exists marks($ex,$ey)] && $marks($ex,$ey) eq "own"} {
            continue
        }
        set back [lsearch -exact {{-1 0} {0 -1} {1 0} {0 1}} $way]
        set path [search [list $ex $ey] $back $area $goal marks costly]
        if {![llength $path]} {
            error "xschem: no grid path joins $what to the rest of net $net"
        }
        foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
            lappend segments [segment {*}$a {*}$b]
        }
        # Points where the path crosses another net stay closed to joints.
        foreach point $path {
            lassign $point px py
            if {![info exists marks($px,$py)]} {
                set marks($px,$py) own
            }
        }
    }
    return [cut [merge $segments] [lmap terminal $terminals {lrange $terminal 0 1}]]
}

# A route is one path of points, or a list of such paths.
proc xschem::given {net route terminals} {
    if {[catch {llength [lindex $route 0 0]} count]} {
        error "xschem: route of net $net is not a list of points: '$route'"
    }
    set paths [expr {$count == 1 ? [list $route] : $route}]
    set segments {}
    foreach path $paths {
        if {[catch {llength $path} count] || $count < 2} {
            error "xschem: route of net $net: path '$path' has fewer than two points"
        }
        set previous {}
        foreach point $path {
            lassign [position $point "route of net $net"] x y
            if {$previous ne ""} {
                lassign $previous px py
                if {$px != $x && $py != $y} {
                    error "xschem: route of net $net: the step from $px $py to $x $y is neither a row nor a column"
                }
                lappend segments [segment $px $py $x $y]
            }
            set previous [list $x $y]
        }
    }
    set points [lmap terminal $terminals {lrange $terminal 0 1}]
    set pieces [cut [merge $segments] $points]
    foreach terminal $terminals {
        lassign $terminal x y dx dy what
        set reached 0
        foreach piece $pieces {
            if {[touches $x $y $piece]} {
                set reached 1
                break
            }
        }
        if {!$reached} {
            error "xschem: route of net $net misses $what at $x $y"
        }
    }
    return $pieces
}

# ---------------------------------------------------------------- sheets

proc xschem::checkPins {name symbol nets symbolPins} {
    if {[catch {dict size $nets}]} {
        error "xschem: instance $name: pins '$nets' are not pairs of a pin and a net"
    }
    dict for {pin net} $nets {
        if {![dict exists $symbolPins $pin]} {
            error "xschem: instance $name: $symbol has no pin $pin"
        }
    }
    dict for {pin where} $symbolPins {
        if {![dict exists $nets $pin]} {
            error "xschem: instance $name leaves pin $pin of $symbol unconnected"
        }
    }
}

# Every instance and port placed, or none.
proc xschem::form {cell ports instances} {
    set placed {}
    set loose  {}
    foreach port $ports {
        if {[llength $port] == 4} {
            lappend placed "port [lindex $port 0]"
        } else {
            lappend loose "port [lindex $port 0] has no position"
        }
    }
    foreach instance $instances {
        set name [dict get $instance name]
        if {[dict exists $instance at]} {
            lappend placed "instance $name"
        } elseif {[dict exists $instance orient]} {
            error "xschem: instance $name has an orient but no at"
        } else {
            lappend loose "instance $name has no at"
        }
    }
    if {[llength $placed] == 0} {
        return grid
    }
    if {[llength $loose]} {
        error "xschem: $cell: [lindex $loose 0], while [lindex $placed 0] is placed"
    }
    if {![llength $instances]} {
        error "xschem: $cell: a placed schematic needs an instance"
    }
    return placed
}

proc xschem::gridSheet {ports instances code folder stateName} {
    upvar 1 $stateName state
    variable columns
    variable pitch
    variable pinSymbols

    # ------------------------------------------------------------ ports
    set lines {}
    set y 0
    foreach port $ports {
        lassign $port name direction
        set pairs [dict create name [freshName state p] lab $name]
        lappend lines [placement [dict get $pinSymbols $direction] -400 $y {0 0} $pairs]
        incr y 40
    }

    # ------------------------------------------------------------ devices
    lassign $pitch dx dy
    set index 0
    foreach instance $instances {
        set name   [dict get $instance name]
        set symbol [dict get $instance symbol]
        set props  [lookup $instance props {}]
        set nets   [lookup $instance pins {}]
        if {[catch {pins $symbol [list $folder]} symbolPins]} {
            error "xschem: instance $name: [regsub {^xschem: } $symbolPins {}]"
        }
        checkPins $name $symbol $nets $symbolPins

        set x [expr {($index % $columns) * $dx}]
        set y [expr {($index / $columns) * $dy}]
        incr index
        lappend lines [placement $symbol $x $y {0 0} [dict merge [dict create name $name] $props]]
        dict for {pin where} $symbolPins {
            lassign $where px py
            set net   [netName [dict get $nets $pin] "instance $name pin $pin"]
            set pairs [dict create name [freshName state l] lab $net]
            set flip  [expr {$px > 0}]
            lappend lines [placement lab_pin.sym [number [expr {$x + $px}]] [number [expr {$y + $py}]] [list 0 $flip] $pairs]
        }
    }

    # ------------------------------------------------------------ code
    set x [expr {$columns * $dx + 200}]
    foreach block $code {
        lassign $block name value
        set pairs [dict create name $name only_toplevel true value $value]
        lappend lines [placement devices/code_shown.sym $x 0 {0 0} $pairs]
        incr x 600
    }
    return [list -400 -200 $lines]
}

proc xschem::placedSheet {cell ports instances code routes folder stateName} {
    upvar 1 $stateName state
    variable pinSymbols
    variable escapes
    variable turns
    variable grid
    variable reach
    variable rerouted

    # ------------------------------------------------------------ devices
    set outlines  {}
    set terminals {}
    set bodies    {}
    set texts     {}
    set devices   {}
    foreach instance $instances {
        set name   [dict get $instance name]
        set symbol [dict get $instance symbol]
        set props  [lookup $instance props {}]
        set nets   [lookup $instance pins {}]
        lassign [position [dict get $instance at] "instance $name"] x y
        set orient [orientation [lookup $instance orient {0 0}] "instance $name"]
        if {[catch {find $symbol [list $folder]} path]} {
            error "xschem: instance $name: [regsub {^xschem: } $path {}]"
        }
        if {![dict exists $outlines $path]} {
            dict set outlines $path [outline $path]
        }
        set outline [dict get $outlines $path]
        checkPins $name $symbol $nets [dict get $outline pins]

        dict for {pin way} [dict get $outline pins] {
            lassign $way px py dx dy
            set net [netName [dict get $nets $pin] "instance $name pin $pin"]
            lassign [turn $px $py $orient] px py
            lassign [turn $dx $dy $orient] dx dy
            dict lappend terminals $net [list [number [expr {$x + $px}]] [number [expr {$y + $py}]] $dx $dy "$name pin $pin"]
        }
        lappend bodies [turnBox [dict get $outline box] $orient $x $y]
        foreach line [dict get $outline lines] {
            lappend bodies [turnBox $line $orient $x $y]
        }
        set values [dict merge [attributes [lookup [dict get $outline kinds] template {}]] $props [dict create name $name]]
        foreach text [dict get $outline texts] {
            lassign $text words tx ty rotation flip xscale yscale
            if {$xscale >= 0.2 && ![string match tcleval* $words]} {
                lappend texts [turnBox [textBox $words $tx $ty $rotation $flip $xscale $yscale $values] $orient $x $y]
            }
        }
        lappend devices [placement $symbol $x $y $orient [dict merge [dict create name $name] $props]]
    }
    set occupied [list \
        [tcl::mathfunc::min {*}[lmap box $bodies {lindex $box 0}]] \
        [tcl::mathfunc::min {*}[lmap box $bodies {lindex $box 1}]] \
        [tcl::mathfunc::max {*}[lmap box $bodies {lindex $box 2}]] \
        [tcl::mathfunc::max {*}[lmap box $bodies {lindex $box 3}]]]

    # ------------------------------------------------------------ ports
    # A port faces the devices from the edge it stands beyond.
    set pinLines {}
    foreach port $ports {
        lassign $port name direction x y
        lassign [position [list $x $y] "port $name"] x y
        lassign $occupied x1 y1 x2 y2
        set facing {}
        set most   0
        foreach excess [list [expr {$x1 - $x}] [expr {$x - $x2}] [expr {$y1 - $y}] [expr {$y - $y2}]] \
                way    {{1 0} {-1 0} {0 1} {0 -1}} {
            if {$excess > $most} {
                set most   $excess
                set facing $way
            }
        }
        if {$facing eq ""} {
            error "xschem: port $name at $x $y stands among the devices, not beyond an edge of them"
        }
        set symbol  [dict get $pinSymbols $direction]
        set path    [find $symbol]
        set outline [outline $path]
        lassign [dict get $outline pins p] px py dx dy
        set orient {}
        foreach turning $turns {
            if {[turn $dx $dy $turning] eq $facing} {
                set orient $turning
                break
            }
        }
        if {$orient eq ""} {
            error "xschem: port $name: no orientation of $symbol faces the devices"
        }
        dict lappend terminals $name [list $x $y {*}$facing "port $name"]
        lappend bodies [turnBox [dict get $outline box] $orient $x $y]
        lappend pinLines [placement $symbol $x $y $orient [dict create name [freshName state p] lab $name]]
    }

    # ------------------------------------------------------------ meeting pins
    set pins  {}
    set spots {}
    dict for {net group} $terminals {
        foreach terminal $group {
            lassign $terminal x y dx dy what
            if {[dict exists $spots [list $x $y]]} {
                lassign [dict get $spots [list $x $y]] other where
                if {$other ne $net} {
                    error "xschem: $cell: $where of net $other and $what of net $net meet at $x $y"
                }
            }
            dict set spots [list $x $y] [list $net $what]
            lappend pins [list $net $x $y $what]
        }
    }

    # ------------------------------------------------------------ index
    set frame {{} {} {} {}}
    foreach {side way pick} {0 {1 0} min 1 {0 1} min 2 {-1 0} max 3 {0 -1} max} {
        set edges {}
        dict for {net group} $terminals {
            foreach terminal $group {
                lassign $terminal x y dx dy what
                if {[string match "port *" $what] && [list $dx $dy] eq $way} {
                    lappend edges [expr {$side % 2 ? $y : $x}]
                }
            }
        }
        if {[llength $edges]} {
            lset frame $side [tcl::mathfunc::$pick {*}$edges]
        }
    }
    set xs [concat [lmap box $bodies {lindex $box 0}] [lmap box $bodies {lindex $box 2}] [lmap pin $pins {lindex $pin 1}]]
    set ys [concat [lmap box $bodies {lindex $box 1}] [lmap box $bodies {lindex $box 3}] [lmap pin $pins {lindex $pin 2}]]
    set area {}
    foreach value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] \
            side {0 1 2 3} sign {-1 -1 1 1} {
        set value [expr {int(round(($value + $sign * $reach) / double($grid))) * $grid}]
        set limit [lindex $frame $side]
        if {$limit ne ""} {
            set value [expr {$sign < 0 ? max($value, int(ceil($limit / double($grid))) * $grid)
                                       : min($value, int(floor($limit / double($grid))) * $grid)}]
        }
        lappend area $value
    }
    set index [dict create items {} cells {} frame $frame area $area]
    foreach pin $pins {
        lassign $pin net x y
        enter index pin $pin [list $x $y $x $y]
    }
    foreach box $bodies {
        enter index body $box $box
    }
    foreach box $texts {
        enter index text $box $box
    }

    # ------------------------------------------------------------ routes
    if {[catch {dict size $routes}]} {
        error "xschem: $cell: routes '$routes' are not pairs of a net and a route"
    }
    set wires {}
    dict for {net route} $routes {
        if {![dict exists $terminals $net]} {
            error "xschem: $cell: route of net $net, which no pin or port has"
        }
        set group  [dict get $terminals $net]
        set pieces [given $net $route $group]
        set problem [clash $net $pieces $pins $wires]
        if {$problem ne ""} {
            error "xschem: $cell: route of net $net: $problem"
        }
        if {![joined $pieces [lmap terminal $group {lrange $terminal 0 1}]]} {
            error "xschem: $cell: route of net $net falls into parts"
        }
        foreach piece $pieces {
            lappend wires [list $net $piece]
            enter index wire [list $net $piece] $piece
        }
    }

    # ------------------------------------------------------------ stubs
    set ports [lmap port $ports {lindex $port 0}]
    set order {}
    dict for {net group} $terminals {
        if {[dict exists $routes $net]} {
            continue
        }
        if {[llength $group] == 1} {
            lassign [lindex $group 0] x y dx dy what
            if {$net ni $ports} {
                error "xschem: $cell: net $net reaches only $what, a net of one pin must be a port"
            }
            set length [lindex $escapes 0]
            set pieces [list [segment $x $y [expr {$x + $dx * $length}] [expr {$y + $dy * $length}]]]
            set problem [clash $net $pieces $pins $wires]
            if {$problem ne ""} {
                error "xschem: $cell: the stub of port $net: $problem"
            }
            foreach piece $pieces {
                lappend wires [list $net $piece]
                enter index wire [list $net $piece] $piece
            }
            continue
        }
        set xs [lmap terminal $group {lindex $terminal 0}]
        set ys [lmap terminal $group {lindex $terminal 1}]
        set size [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        lappend order [list $size $net]
    }

    # ------------------------------------------------------------ routing
    # Small nets go first and spread nets take the channels around them.
    # The first pass sees only the nets before each one, so a second pass
    # redraws a net of few pins that later nets made dearer.
    set order  [lmap item [lsort -real -index 0 [lsort -index 1 $order]] {lindex $item 1}]
    set placed {}
    foreach pass {1 2} {
        foreach net $order {
            set group [dict get $terminals $net]
            if {[dict exists $placed $net]} {
                lassign [dict get $placed $net] ids pieces price
                if {[llength $group] > $rerouted || [llength [merge $pieces]] == 1
                    || [price $net $pieces $index] <= $price} {
                    continue
                }
                forget index $ids
                set wires [lmap wire $wires {expr {[lindex $wire 0] eq $net ? [continue] : $wire}}]
            }
            set pieces [route $net $group $index]
            if {![joined $pieces [lmap terminal $group {lrange $terminal 0 1}]]} {
                error "xschem: $cell: the route of net $net falls into parts"
            }
            set price [price $net $pieces $index]
            set ids {}
            foreach piece $pieces {
                lappend wires [list $net $piece]
                lappend ids [enter index wire [list $net $piece] $piece]
            }
            dict set placed $net [list $ids $pieces $price]
        }
    }

    # ------------------------------------------------------------ records
    set wireLines {}
    foreach wire [lsort -index 0 $wires] {
        lassign $wire net piece
        lappend wireLines [wire $piece $net]
    }
    set xs {}
    set ys {}
    foreach box [concat $bodies [lmap wire $wires {lindex $wire 1}]] {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set left   [expr {int(floor([tcl::mathfunc::min {*}$xs] / 10.0)) * 10}]
    set top    [expr {int(floor([tcl::mathfunc::min {*}$ys] / 10.0)) * 10}]
    set right  [expr {int(ceil([tcl::mathfunc::max {*}$xs] / 10.0)) * 10 + 200}]
    set bottom [expr {int(ceil([tcl::mathfunc::max {*}$ys] / 10.0)) * 10 + 80}]
    set lines  [concat $pinLines $devices $wireLines]
    foreach block $code {
        lassign $block name value
        set pairs [dict create name $name only_toplevel true value $value]
        lappend lines [placement devices/code_shown.sym $right $top {0 0} $pairs]
        incr right 600
    }
    return [list $left $bottom $lines]
}

# ---------------------------------------------------------------- schematic

proc xschem::schematic {file cell ports instances {code {}} {command {}} {routes {}}} {
    variable caller

    if {$command eq ""} {
        set command $caller
    }
    checkCell $file $cell .sch
    checkPorts $ports
    set folder [file dirname [file normalize $file]]
    set state  [dict create used {} next {}]

    # ------------------------------------------------------------ names
    foreach instance $instances {
        if {[catch {dict size $instance}]} {
            error "xschem: instance '$instance' is not a dict"
        }
        foreach key {name symbol} {
            if {![dict exists $instance $key] || [dict get $instance $key] eq ""} {
                error "xschem: instance '$instance' has no $key"
            }
        }
        set name [dict get $instance name]
        if {![regexp {^[\w.:\[\]-]+$} $name]} {
            error "xschem: instance name '$name' is not allowed"
        }
        claimName state $name instance
    }
    foreach block $code {
        if {[llength $block] != 2} {
            error "xschem: code block '$block' is not a name and a text"
        }
        claimName state [lindex $block 0] "code block"
    }

    # ------------------------------------------------------------ sheet
    set form [form $cell $ports $instances]
    if {$form eq "grid"} {
        if {$routes ne ""} {
            error "xschem: $cell: routes need placed instances and ports"
        }
        lassign [gridSheet $ports $instances $code $folder state] left top body
    } else {
        lassign [placedSheet $cell $ports $instances $code $routes $folder state] left top body
    }
    set lines [header]
    lappend lines [text [banner $command] $left $top 0.4]
    lappend lines {*}$body
    if {$form eq "grid"} {
        return [save $file $lines]
    }

    # ------------------------------------------------------------ check
    # The draft is netlisted away from the target, so that a sheet whose
    # wires miss their nets never replaces the one in place.
    set scratch [scratchFolder]
    try {
        set draft [save [file join $scratch $cell.sch] $lines]
        check $draft $cell $ports $instances $folder
    } finally {
        file delete -force $scratch
    }
    return [save $file $lines]
}

proc xschem::scratchFolder {} {
    close [file tempfile path xschem]
    file delete $path
    file mkdir $path
    return $path
}

# ---------------------------------------------------------------- check

proc xschem::cards {text cell subckt} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports    {}
    set elements {}
    set block    ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set block [lindex $words 1]
            if {$subckt && $block eq $cell && ![dict size $elements]} {
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set block ""
            continue
        }
        if {[string index $head 0] in {* .}} {
            continue
        }
        if {($subckt && $block eq $cell) || (!$subckt && $block eq "")} {
            dict set elements [lindex $words 0] [lrange $words 1 end]
        }
    }
    return [dict create ports $ports elements $elements]
}

# Port nets keep their names in the netlist. Internal nets may be renamed,
# one name for one name.
proc xschem::check {schematic cell ports instances folder} {
    variable folders

    set subckt  [expr {[llength $ports] > 0}]
    set options [expr {$subckt ? "-subckt" : ""}]
    set scratch [scratchFolder]
    set saved   $folders
    try {
        lappend folders $folder
        set netlist [netlist $schematic $scratch {*}$options]
        set channel [open $netlist]
        set text    [read $channel]
        close $channel
    } finally {
        set folders $saved
        file delete -force $scratch
    }
    set found [cards $text $cell $subckt]

    # ------------------------------------------------------------ ports
    set names  [lmap port $ports {lindex $port 0}]
    if {$subckt && [dict get $found ports] ne $names} {
        error "xschem: $cell: the netlist gives the ports as '[dict get $found ports]', not '$names'"
    }
    set intended {}
    set owners   {}
    foreach name $names {
        dict set intended $name $name
        dict set owners $name $name
    }

    # ------------------------------------------------------------ pins
    set elements [dict get $found elements]
    foreach instance $instances {
        set name    [dict get $instance name]
        set nets    [dict get $instance pins]
        set outline [outline [find [dict get $instance symbol] [list $folder]]]
        set kinds   [dict get $outline kinds]
        set format  [lookup $kinds format {}]
        set order   {}
        foreach token [regexp -all -inline {@pinlist|@@\w+} $format] {
            if {$token eq "@pinlist"} {
                lappend order {*}[dict keys [dict get $outline pins]]
            } else {
                lappend order [string range $token 2 end]
            }
        }
        if {![llength $order]} {
            error "xschem: $cell: the format of [dict get $instance symbol] lists no pins, instance $name cannot be checked"
        }
        set values  [dict merge [attributes [lookup $kinds template {}]] [lookup $instance props {}]]
        regsub {^tcleval\(} [lindex [regexp -inline {\S+} $format] 0] {} head
        set element [string map [list @spiceprefix [lookup $values spiceprefix {}] @name $name] $head]
        if {![dict exists $elements $element]} {
            error "xschem: $cell: the netlist has no element $element for instance $name"
        }
        set nodes [dict get $elements $element]
        if {[llength $nodes] < [llength $order]} {
            error "xschem: $cell: element $element has [llength $nodes] nodes for the [llength $order] pins of instance $name"
        }
        foreach pin $order node [lrange $nodes 0 [llength $order]-1] {
            set net [dict get $nets $pin]
            if {[dict exists $intended $net]} {
                set expected [dict get $intended $net]
                if {$expected eq $node} {
                    continue
                }
                if {$net in $names} {
                    error "xschem: $cell: instance $name pin $pin is on net $node in the netlist, not on port net $net"
                }
                error "xschem: $cell: instance $name pin $pin of net $net is on net $node in the netlist, apart from the other pins of $net on $expected"
            }
            if {[dict exists $owners $node]} {
                error "xschem: $cell: instance $name pin $pin of net $net is on net $node in the netlist, shorted to net [dict get $owners $node]"
            }
            dict set intended $net $node
            dict set owners $node $net
        }
    }
    return 1
}

# ---------------------------------------------------------------- symbol

proc xschem::symbol {file cell ports {command {}}} {
    variable caller
    variable grounds

    if {$command eq ""} {
        set command $caller
    }
    checkCell $file $cell .sym
    checkPorts $ports

    # ------------------------------------------------------------ sides
    set sides {left {} right {} top {} bottom {}}
    foreach port $ports {
        lassign $port name direction
        switch -- $direction {
            in      {dict lappend sides left  $name}
            out     {dict lappend sides right $name}
            default {
                if {[regexp -nocase $grounds $name]} {
                    dict lappend sides bottom $name
                } else {
                    dict lappend sides top $name
                }
            }
        }
    }
    set rows    [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 1)}]
    set columns [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]], 1)}]
    set height  [expr {$rows * 10 + 20}]
    set width   [expr {$columns * 20 + 40}]

    # ------------------------------------------------------------ body
    set kinds "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    set lines [header $kinds]
    lappend lines "L 4 -$width -$height $width -$height \{\}"
    lappend lines "L 4 -$width $height $width $height \{\}"
    lappend lines "L 4 -$width -$height -$width $height \{\}"
    lappend lines "L 4 $width -$height $width $height \{\}"
    lappend lines "T \{@name\} [expr {$width + 5}] [expr {-$height - 25}] 0 0 0.2 0.2 \{\}"
    lappend lines "T \{@symname\} [expr {$width + 5}] [expr {$height + 5}] 0 0 0.2 0.2 \{\}"
    lappend lines "T \{[escape [banner $command]]\} -$width [expr {$height + 30}] 0 0 0.15 0.15 \{hide=instance\}"

    # ------------------------------------------------------------ pins
    # Pin boxes follow the port order, since @pinlist lists them in file order.
    foreach port $ports {
        lassign $port name direction
        foreach side {left right top bottom} {
            set index [lsearch -exact [dict get $sides $side] $name]
            if {$index >= 0} {
                break
            }
        }
        set count [llength [dict get $sides $side]]
        switch -- $side {
            left {
                set x     [expr {-$width - 20}]
                set y     [expr {($index * 2 - $count + 1) * 10}]
                set stub  "$x $y -$width $y"
                set label "[expr {-$width + 5}] [expr {$y - 6}] 0 0"
            }
            right {
                set x     [expr {$width + 20}]
                set y     [expr {($index * 2 - $count + 1) * 10}]
                set stub  "$width $y $x $y"
                set label "[expr {$width - 5}] [expr {$y - 6}] 0 1"
            }
            top {
                set x     [expr {($index * 2 - $count + 1) * 20}]
                set y     [expr {-$height - 20}]
                set stub  "$x $y $x -$height"
                set label "[expr {$x - 8}] [expr {-$height + 4}] 0 0"
            }
            bottom {
                set x     [expr {($index * 2 - $count + 1) * 20}]
                set y     [expr {$height + 20}]
                set stub  "$x $height $x $y"
                set label "[expr {$x - 8}] [expr {$height - 16}] 0 0"
            }
        }
        set box [list [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]]
        lappend lines "L 4 $stub \{\}"
        lappend lines "B 5 [lmap value $box {number $value}] \{[properties [dict create name $name dir $direction]]\}"
        lappend lines "T \{$name\} $label 0.2 0.2 \{\}"
    }

    return [save $file $lines]
}

# ---------------------------------------------------------------- netlist

proc xschem::elements {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ni {* . +}} {
            incr count
        }
    }
    return $count
}

# Without -r xschem closes stdout and stderr when they are not a terminal, and
# its error messages never reach the caller.
proc xschem::run {schematic activity arguments} {
    variable kit
    variable program
    variable failures

    # ------------------------------------------------------------ home
    # Where HOME has no .xschem folder some runs exit 1 and write nothing.
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    # ------------------------------------------------------------ run
    set command [list $program {*}$arguments $schematic]
    set saved   {}
    foreach name {PDK XSCHEM_USER_LIBRARY_PATH} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set library [join [userFolders [list [file dirname $schematic]]] :]
    try {
        set ::env(PDK) $kit
        set ::env(XSCHEM_USER_LIBRARY_PATH) $library
        set status [catch {exec {*}$command << "" 2>@1} messages options]
    } finally {
        foreach name {PDK XSCHEM_USER_LIBRARY_PATH} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }

    # ------------------------------------------------------------ verdict
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "xschem: cannot run $program on $schematic: $messages"
        }
        regsub {\n?child process exited abnormally$} $messages {} messages
        error "xschem: $program exited with status [lindex $code 2] on $schematic\n$messages"
    }
    set problems [lsearch -all -inline -regexp [split $messages \n] $failures]
    if {[llength $problems]} {
        error "xschem: errors while $activity $schematic\n[join $problems \n]"
    }
    return $messages
}

proc xschem::netlist {schematic outdir args} {
    set subckt 0
    foreach option $args {
        if {$option ne "-subckt"} {
            error "xschem: unknown option '$option', expected -subckt"
        }
        set subckt 1
    }
    set schematic [file normalize $schematic]
    if {![file isfile $schematic]} {
        error "xschem: schematic $schematic does not exist"
    }
    set cell   [file rootname [file tail $schematic]]
    set outdir [file normalize $outdir]
    set output [file join $outdir $cell.spice]
    file mkdir $outdir
    file delete $output

    set settings "set undo_type memory; set top_is_subckt $subckt"
    run $schematic netlisting [list -n -s -q -x -r --rcfile [rcfile] --tcl $settings -o $outdir]

    # ------------------------------------------------------------ netlist
    if {![file isfile $output]} {
        error "xschem: no netlist was written for $schematic (expected $output)"
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    set missing [lsearch -all -inline -glob [split $text \n] {*IS MISSING*}]
    if {[llength $missing]} {
        error "xschem: netlist $output is incomplete\n[join $missing \n]"
    }
    if {[elements $text] == 0} {
        error "xschem: netlist $output is empty"
    }
    if {$subckt} {
        set found 0
        foreach line [split $text \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "xschem: netlist $output lacks the line .subckt $cell"
        }
    }

    # ------------------------------------------------------------ paths
    # Comment lines keep only file names, so netlists read the same anywhere.
    regsub -all -line {^(\*\* (?:sch|sym)_path: ).*/} $text {\1} text
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    return $output
}

# ---------------------------------------------------------------- drawing

# Box around the instance origins, texts and wires of a schematic
proc xschem::extent {schematic} {
    set xs {}
    set ys {}
    foreach record [records $schematic] {
        if {[regexp {^[CT]\s+\{[^\}]*\}\s+(\S+)\s+(\S+)} $record -> x y]} {
            lappend xs $x
            lappend ys $y
        } elseif {[regexp {^N\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $record -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "xschem: $schematic: coordinate '$value' is not a number"
        }
    }
    if {![llength $xs]} {
        error "xschem: $schematic holds no instance and no wire to draw"
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc xschem::render {schematic outdir} {
    set schematic [file normalize $schematic]
    if {![file isfile $schematic]} {
        error "xschem: schematic $schematic does not exist"
    }
    set cell   [file rootname [file tail $schematic]]
    set outdir [file normalize $outdir]
    set output [file join $outdir $cell.svg]
    file mkdir $outdir
    file delete $output

    # The page follows the sheet at about a pixel a unit, where the plain
    # --svg export would squeeze a tall column onto a landscape page. The
    # margin holds the labels, which renderers draw larger than xschem
    # sizes them.
    lassign [extent $schematic] x1 y1 x2 y2
    set area     [list [expr {$x1 - 150}] [expr {$y1 - 150}] [expr {$x2 + 150}] [expr {$y2 + 150}]]
    set scale    [expr {min(1.0, 6000.0 / max($x2 - $x1 + 300, $y2 - $y1 + 300))}]
    set width    [expr {int(($x2 - $x1 + 300) * $scale)}]
    set height   [expr {int(($y2 - $y1 + 300) * $scale)}]
    set settings "set undo_type memory; set dark_colorscheme 0"
    set commands [list xschem print svg $output $width $height {*}$area]
    run $schematic drawing [list -q -x -r --rcfile [rcfile] --tcl $settings --command $commands]
    if {![file isfile $output]} {
        error "xschem: no drawing was written for $schematic (expected $output)"
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    if {![string match "<svg *</svg>*" [string trim $text]] || ![string match "*<path *" $text]} {
        error "xschem: drawing $output of $schematic is not a whole SVG picture"
    }
    return $output
}
