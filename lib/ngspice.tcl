# ==========================================================================
# ngspice.tcl  runs ngspice decks in their own folders
# ==========================================================================
package provide trumirror::ngspice 1.0

namespace eval ngspice {
    variable runs    build/runs
    variable workers 0
}

# ---------------------------------------------------------------- kit set-up
proc ngspice::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $root]} {
        error "the kit ihp-sg13g2 is not installed under $::env(PDK_ROOT)"
    }
    return $root
}

proc ngspice::worker_count {} {
    variable workers
    if {$workers > 0} {
        return $workers
    }
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0} {
        return $::env(JOBS)
    }
    if {[catch {exec nproc} count]} {
        return 2
    }
    return $count
}

# One folder for each run, holding the kit's .spiceinit with one thread set.
proc ngspice::prepare {name deck} {
    variable runs
    # Tcl remembers where it found a program, even after PATH changes.
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    set init [file join [kit_root] libs.tech ngspice .spiceinit]
    set channel [open $init]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $text
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    return $folder
}

# ---------------------------------------------------------------- runs
# Runs {name deck} pairs, a few at a time, and returns {name figures} pairs.
proc ngspice::run_all {jobs} {
    set ::env(PDK) ihp-sg13g2
    kit_root
    set results {}
    set waiting $jobs
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $waiting] > 0 && [llength $running] < [worker_count]} {
            set waiting [lassign $waiting name deck]
            set folder [prepare $name $deck]
            set here [pwd]
            cd $folder
            set channel [open |[list ngspice -b -o run.log deck.sp 2>@1] r]
            cd $here
            lappend running [list $name $folder $channel]
        }
        set running [lassign $running job]
        lassign $job name folder channel
        set output [read $channel]
        set status [catch {close $channel} message]
        lappend results $name [finish $name $folder $status $output]
    }
    return $results
}

proc ngspice::run {name deck} {
    return [dict get [run_all [list $name $deck]] $name]
}

# A run that did not finish cleanly, or printed no figure, is an error.
proc ngspice::finish {name folder status output} {
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        error "ngspice run $name wrote no log in $folder"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        error "ngspice run $name failed, see $log: [first_error $text]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation interrupted|no convergence|timestep too small|could not find} $line]} {
            error "ngspice run $name reported an error, see $log: [string trim $line]"
        }
    }
    set figures [figures $text]
    if {[dict size $figures] == 0} {
        error "ngspice run $name printed no figure, see $log"
    }
    return $figures
}

proc ngspice::first_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            return [string trim $line]
        }
    }
    return "exit status non-zero"
}

# ---------------------------------------------------------------- figures
# Decks print figures as '@fig NAME VALUE'; a value that is no number is an error.
proc ngspice::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match "@fig *" $line]} {
            continue
        }
        if {![regexp {^@fig (\S+) (\S+)\s*$} $line -> name value]} {
            error "unreadable figure line: $line"
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}
