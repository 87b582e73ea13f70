# ==========================================================================
# guard_ring.test  the guard-ring check on drawn test layouts
# ==========================================================================
package require tcltest 2.5

namespace eval ::guard_ring::test {
    namespace import ::tcltest::*

    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable cases   [file join $here cases guard_ring]
    variable runs    [file join $root build guard-ring-test]
    variable check   [file join $root layout check_guard_ring.py]
    variable klayout [expr {[info exists ::env(KLAYOUT)] ? $::env(KLAYOUT) : "klayout"}]
    variable limit   10000
}

# ---------------------------------------------------------------- helpers

# Exit status and output lines of a command, without the line exec adds
# for a non-zero exit
proc ::guard_ring::test::run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

# The kit's PCells are found through KLAYOUT_PATH, set here for klayout only.
proc ::guard_ring::test::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    return [list env PDK=ihp-sg13g2 KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]]
}

# Drawing every case takes seconds, so later calls reuse the first run.
proc ::guard_ring::test::layout {name} {
    variable cases
    variable runs
    variable klayout
    variable drawn
    if {![info exists drawn]} {
        file delete -force $runs
        set drawn [run {*}[kit] $klayout -zz -r [file join $cases layouts.py] -rd output=$runs]
    }
    lassign $drawn status lines
    if {$status != 0} {
        error "layouts.py exited with status $status: [join $lines \n]"
    }
    return [file join $runs $name.gds]
}

# Width and height of a drawn case in um, as layouts.py reports them
proc ::guard_ring::test::size {name} {
    variable drawn
    layout $name
    set line [lsearch -inline -glob [lindex $drawn 1] "layouts.py: $name.gds *"]
    if {![regexp {(\S+) x (\S+) um$} $line -> width height]} {
        error "layouts.py reports no size of $name"
    }
    return [list $width $height]
}

proc ::guard_ring::test::check {gds args} {
    variable check
    variable klayout
    set options [dict merge {top si_pair group si_pair_memory} $args]
    set command [list {*}[kit] $klayout -zz -r $check]
    if {$gds ne ""} {
        lappend command -rd gds=$gds
    }
    dict for {key value} $options {
        lappend command -rd $key=$value
    }
    return [run {*}$command]
}

# A non-zero exit, a failed line naming the reason, and the last line; a
# crash exits non-zero too, so the reason is what tells a catch from it.
proc ::guard_ring::test::caught {reason gds args} {
    lassign [check $gds {*}$args] status lines
    set named [lsearch -glob $lines "check-guard-ring: fail *$reason*"]
    return [list [expr {$status != 0}] [expr {$named >= 0}] [lindex $lines end]]
}

proc ::guard_ring::test::write {path bytes} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# ---------------------------------------------------------------- good layouts

namespace eval ::guard_ring::test {
    test guard_ring-1.1 {the good layout of kit PCells passes every requirement} -body {
        lassign [check [layout good]] status lines
        list $status [llength [lsearch -all -glob $lines "check-guard-ring: pass *"]] [lindex $lines end]
    } -result {0 13 {check-guard-ring: PASS}}

    test guard_ring-1.2 {a group of plain shapes passes} -body {
        lassign [check [layout good_plain]] status lines
        list $status [lindex $lines end]
    } -result {0 {check-guard-ring: PASS}}

    test guard_ring-1.3 {a layout of 100 um by 100 um passes within seconds} -body {
        set gds [layout large]
        lassign [size large] width height
        set started [clock milliseconds]
        lassign [check $gds] status lines
        set elapsed [expr {[clock milliseconds] - $started}]
        list $status [lindex $lines end] [expr {$width >= 100 && $height >= 100}] [expr {$elapsed < $limit}]
    } -result {0 {check-guard-ring: PASS} 1 1}
}

# ---------------------------------------------------------------- n-tap ring

namespace eval ::guard_ring::test {
    test guard_ring-2.1 {a ring with one contact left out fails} -body {
        caught {n-tap ring contacts open} [layout contact_gap]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.10 {a ring with its corner contact left out fails} -body {
        caught {n-tap ring contacts open} [layout corner_gap]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.2 {a cut one contact wide through diffusion and Metal1 fails} -body {
        caught {no closed n-tap ring around si_pair_memory} [layout ring_gap]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.3 {a cut one contact wide through Metal1 alone fails} -body {
        caught {n-tap ring Metal1 open} [layout metal_gap]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.4 {an inner ring under pSD is a p-tap and fails} -body {
        caught {no closed n-tap ring around si_pair_memory} [layout wrong_type]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.5 {a ring drawn beside the group fails} -body {
        caught {no closed n-tap ring around si_pair_memory} [layout ring_beside]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.6 {a ring with no path to the VDD label fails} -body {
        caught {n-tap ring not tied to VDD} [layout untied]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.7 {a ring tied to VSS instead of VDD fails} -body {
        caught {n-tap ring tied to VSS, not VDD} [layout wrong_supply]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.8 {a ring whose net carries VDD and VSS fails} -body {
        caught {carries VDD and VSS, a short} [layout short]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-2.9 {a group outside the ring's n-well fails} -body {
        caught {si_pair_memory not in the n-well} [layout well_hole]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}
}

# ---------------------------------------------------------------- p-tap ring

namespace eval ::guard_ring::test {
    test guard_ring-3.1 {a p-tap ring with a gap fails} -body {
        caught {no closed p-tap ring around the n-tap ring} [layout ptap_gap]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-3.2 {a p-tap ring without the VSS label fails} -body {
        caught {p-tap ring not tied to VSS} [layout ptap_untied]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}
}

# ---------------------------------------------------------------- inputs

namespace eval ::guard_ring::test {
    test guard_ring-4.1 {a missing GDS file fails} -body {
        caught {does not exist} [file join $runs absent.gds]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.2 {a file of bytes that are not GDS fails} -body {
        caught {is not a GDS file} [write [file join $runs garbled.gds] "a text file, not a stream\n"]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.3 {a GDS file cut short fails} -body {
        set channel [open [layout good] rb]
        set head [read $channel 200]
        close $channel
        caught {does not read} [write [file join $runs truncated.gds] $head]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.4 {a missing group cell fails} -body {
        caught {group cell si_pair_spare is not in} [layout good] group si_pair_spare
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.5 {a group cell not placed under the top cell fails} -body {
        caught {not placed under si_pair} [layout unplaced]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.6 {a missing top cell fails} -body {
        caught {top cell si_pair_top is not in} [layout good] top si_pair_top
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.7 {layers without shapes fail and are named} -body {
        caught {no shapes under si_pair on NWell, pSD} [layout no_layers]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.8 {a run without a GDS file fails} -body {
        caught {no GDS given} ""
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}

    test guard_ring-4.9 {an error inside the check fails with a FAIL line} -body {
        lassign [run {*}[kit] $klayout -zz -rm [file join $cases broken_tracer.py] -r $check \
            -rd gds=[layout good] -rd top=si_pair -rd group=si_pair_memory] status lines
        list [expr {$status != 0}] \
            [expr {[lsearch -glob $lines "check-guard-ring: fail *RuntimeError: net tracer broken*"] >= 0}] \
            [lindex $lines end]
    } -result {1 1 {check-guard-ring: FAIL (1 problem)}}
}

# ---------------------------------------------------------------- drawn pair
# The pair's layout is drawn by make; until it is, this case fails.
namespace eval ::guard_ring::test {
    test guard_ring-5.1 {the drawn si_pair passes through make check-guard-ring} -body {
        if {![file isfile [file join $root build gds si_pair.gds]]} {
            error "build/gds/si_pair.gds is not drawn"
        }
        lassign [run make --no-print-directory -C $root check-guard-ring] status lines
        list $status [lindex $lines end]
    } -result {0 {check-guard-ring: PASS}}

    cleanupTests
}
