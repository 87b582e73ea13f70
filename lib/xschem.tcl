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

proc xschem::placement {symbol x y {flip 0} {pairs {}}} {
    return "C \{$symbol\} $x $y 0 $flip \{[properties $pairs]\}"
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
        if {[llength $port] != 2} {
            error "xschem: port '$port' is not a name and a direction"
        }
        lassign $port name direction
        netName $name "port $name"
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

# ---------------------------------------------------------------- schematic

proc xschem::schematic {file cell ports instances {code {}} {command {}}} {
    variable caller
    variable columns
    variable pitch
    variable pinSymbols

    if {$command eq ""} {
        set command $caller
    }
    checkCell $file $cell .sch
    checkPorts $ports
    set folder [file dirname [file normalize $file]]
    set lines  [header]
    set state  [dict create used {} next {}]

    # ------------------------------------------------------------ names
    foreach instance $instances {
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

    # ------------------------------------------------------------ title
    lappend lines [text [banner $command] -400 -200 0.4]

    # ------------------------------------------------------------ ports
    set y 0
    foreach port $ports {
        lassign $port name direction
        set pairs [dict create name [freshName state p] lab $name]
        lappend lines [placement [dict get $pinSymbols $direction] -400 $y 0 $pairs]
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

        set x [expr {($index % $columns) * $dx}]
        set y [expr {($index / $columns) * $dy}]
        incr index
        lappend lines [placement $symbol $x $y 0 [dict merge [dict create name $name] $props]]
        dict for {pin where} $symbolPins {
            lassign $where px py
            set net   [netName [dict get $nets $pin] "instance $name pin $pin"]
            set pairs [dict create name [freshName state l] lab $net]
            set flip  [expr {$px > 0}]
            lappend lines [placement lab_pin.sym [number [expr {$x + $px}]] [number [expr {$y + $py}]] $flip $pairs]
        }
    }

    # ------------------------------------------------------------ code
    set x [expr {$columns * $dx + 200}]
    foreach block $code {
        lassign $block name value
        set pairs [dict create name $name only_toplevel true value $value]
        lappend lines [placement devices/code_shown.sym $x 0 0 $pairs]
        incr x 600
    }

    return [save $file $lines]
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
proc xschem::netlist {schematic outdir args} {
    variable kit
    variable program
    variable failures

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

    # ------------------------------------------------------------ home
    # Where HOME has no .xschem folder some runs exit 1 and write nothing.
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    # ------------------------------------------------------------ run
    set settings "set undo_type memory; set top_is_subckt $subckt"
    set command  [list $program -n -s -q -x -r --rcfile [rcfile] --tcl $settings -o $outdir $schematic]
    set saved    {}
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
        error "xschem: errors while netlisting $schematic\n[join $problems \n]"
    }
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
