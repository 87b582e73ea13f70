# ==========================================================================
# si_pair.test  checks the SI pair's helpers, schedule and measures
# ==========================================================================
package require tcltest 2.5

namespace eval ::si_pair::test {
    namespace import ::tcltest::*

    variable here  [file dirname [file normalize [info script]]]
    variable root  [file dirname $here]
    variable cases [file join $here cases si_pair]
    lappend ::auto_path [file join $root lib]
    package require trumirror::design
    package require trumirror::si_pair

    variable runs $::ngspice::runs
    set ::ngspice::runs [file join $root build runs tests si_pair]

    variable default  [file join $root designs cim_column.tcl]
    variable folder   [file join $root build tests si_pair]
    variable design   [design::read $default]
    variable schedule [si_pair::schedule $design]
    variable lsb      [dict get $design lsb]
    variable codes    [dict get $design codes]

    # schedule times in ns
    variable read     [expr {[dict get $design pair_read] * 1e9}]
    variable track    [expr {[dict get $design pair_track] * 1e9}]

    # INL limit of the specification, in LSB
    variable inl_limit 0.5
}

# ---------------------------------------------------------------- helpers

# Each case holds only the lines that it changes, laid over the default design.
proc ::si_pair::test::variant {name} {
    variable default
    variable cases
    variable folder
    file mkdir $folder
    set path [file join $folder $name]
    set output [open $path w]
    foreach part [list $default [file join $cases $name]] {
        set input [open $part]
        puts $output [read $input]
        close $input
    }
    close $output
    return $path
}

# A value within 0.1% of the one wanted
proc ::si_pair::test::near {value wanted} {
    return [expr {abs($value - $wanted) <= 1e-3 * abs($wanted)}]
}

# Times of the edges of one phase, and of those that go to one level
proc ::si_pair::test::times {edges} {
    return [lmap {time level} $edges {set time}]
}

proc ::si_pair::test::times_to {edges wanted} {
    return [lmap {time level} $edges {expr {$level == $wanted ? $time : [continue]}}]
}

# Level of a phase once the ramps of its edges before the time are done
proc ::si_pair::test::level_at {edges start time} {
    set level $start
    foreach {edge next} $edges {
        if {$edge + 1 > $time} {
            break
        }
        set level $next
    }
    return $level
}

# Output closing and tracking start of each sample, in schedule order
proc ::si_pair::test::closings {} {
    variable schedule
    return [times_to [dict get $schedule edges SO] 1]
}

proc ::si_pair::test::starts {} {
    variable schedule
    return [lmap {time code after level} [dict get $schedule edges IBL] {set time}]
}

# ---------------------------------------------------------------- least droop

namespace eval ::si_pair::test {
    variable narrow   {w 14 droop -2e-9 fits 1}
    variable wide     {w 28 droop 3e-9  fits 1}
    variable unfit    {w 20 droop 1e-10 fits 0}
    variable equal    {w 40 droop 2e-9  fits 1}

    test si_pair-1.1 {the fitting row of least droop, least last} -body {
        si_pair::least_droop [list $wide $narrow]
    } -result $narrow

    test si_pair-1.2 {the fitting row of least droop, least first} -body {
        si_pair::least_droop [list $narrow $wide]
    } -result $narrow

    test si_pair-1.3 {a smaller droop that does not fit is passed over} -body {
        si_pair::least_droop [list $unfit $wide $narrow]
    } -result $narrow

    test si_pair-1.4 {equal droops go to the narrower width, narrower last} -body {
        si_pair::least_droop [list $equal $narrow]
    } -result $narrow

    test si_pair-1.5 {equal droops go to the narrower width, narrower first} -body {
        si_pair::least_droop [list $narrow $equal]
    } -result $narrow

    test si_pair-1.6 {no fitting row gives an empty pick} -body {
        si_pair::least_droop [list $unfit [dict replace $wide fits 0]]
    } -result {}
}

# ---------------------------------------------------------------- interpolation

namespace eval ::si_pair::test {
    variable curve {{0.2 1e-12} {0.6 5e-12} {1.0 13e-12}}

    test si_pair-2.1 {a level between points lies on the line between them} -body {
        format %.6g [si_pair::interpolate $curve 0.8]
    } -result 9e-12

    test si_pair-2.2 {a level on a point gives that point} -body {
        format %.6g [si_pair::interpolate $curve 0.6]
    } -result 5e-12

    test si_pair-2.3 {a level just under the curve fails} -body {
        si_pair::interpolate $curve 0.199
    } -returnCodes error -result {level 0.199 lies outside the curve from 0.2 to 1.0}

    test si_pair-2.4 {a level just over the curve fails} -body {
        si_pair::interpolate $curve 1.001
    } -returnCodes error -result {level 1.001 lies outside the curve from 0.2 to 1.0}
}

# ---------------------------------------------------------------- MIM side

namespace eval ::si_pair::test {
    variable density {area 1.5e-15 edge 4e-17 min_side 1.14}

    test si_pair-3.1 {a capacitance just over that of the least side gives the next grid step} -body {
        set capacitance [expr {[si_pair::mim_capacitance 1.15 $density] * 1.001}]
        si_pair::mim_side $capacitance $density
    } -result 1.15

    test si_pair-3.2 {a capacitance just under that of the least side fails} -body {
        set capacitance [expr {[si_pair::mim_capacitance 1.14 $density] * 0.999}]
        si_pair::mim_side $capacitance $density
    } -returnCodes error -match glob -result {a MIM of * F is under the kit's least side of 1.14 um}

    test si_pair-3.3 {the side keeps to the capacitance and the next 10 nm step does not} -body {
        lmap capacitance {2.5e-15 40e-15 123e-15 200e-15 1e-12} {
            set side [si_pair::mim_side $capacitance $density]
            list [expr {[si_pair::mim_capacitance $side $density] <= $capacitance}] \
                [expr {[si_pair::mim_capacitance [expr {$side + 0.01}] $density] > $capacitance}]
        }
    } -result {{1 1} {1 1} {1 1} {1 1} {1 1}}
}

# ---------------------------------------------------------------- code order

namespace eval ::si_pair::test {
    test si_pair-4.1 {sixteen codes alternate from the ends to the middle, then full scale} -body {
        si_pair::code_order 16
    } -result {16 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 16}

    test si_pair-4.2 {an odd count ends in its lower middle code, then full scale} -body {
        si_pair::code_order 5
    } -result {5 0 4 1 3 2 5}

    test si_pair-4.3 {an odd count reads every code once besides the last} -body {
        set order [si_pair::code_order 5]
        list [lsort -integer [lrange $order 0 end-1]] [lindex $order end]
    } -result {{0 1 2 3 4 5} 5}
}

# ---------------------------------------------------------------- schedule

namespace eval ::si_pair::test {
    test si_pair-5.1 {every edge list rises strictly in time} -body {
        set falling {}
        dict for {phase edges} [dict get $schedule edges] {
            set previous -Inf
            foreach time [times $edges] {
                if {$time <= $previous} {
                    lappend falling $phase $time
                }
                set previous $time
            }
        }
        return $falling
    } -result {}

    test si_pair-5.2 {each edge begins after the 1 ns ramp of the one before} -body {
        set close {}
        dict for {phase edges} [dict get $schedule edges] {
            set previous -Inf
            foreach time [times $edges] {
                if {$time < $previous + 1} {
                    lappend close $phase $time
                }
                set previous $time
            }
        }
        return $close
    } -result {}

    test si_pair-5.3 {there is one closing of the output and one start for each sample} -body {
        set count [llength [dict get $schedule samples]]
        list [expr {[llength [closings]] == $count}] [expr {[llength [starts]] == $count}]
    } -result {1 1}

    test si_pair-5.4 {every reading lies after the output closes and within the read time} -body {
        set outside {}
        foreach sample [dict get $schedule samples] closed [closings] {
            foreach item [dict get $sample readings] {
                set time [lindex $item 1]
                if {$time <= $closed || $time > $closed + $read + 1e-6} {
                    lappend outside [dict get $sample code] $time
                }
            }
        }
        return $outside
    } -result {}

    test si_pair-5.5 {the last reading of each pair sample lies at the read time} -body {
        set off {}
        foreach sample [dict get $schedule samples] closed [closings] {
            if {[dict get $sample kind] ne "pairs"} {
                continue
            }
            set time [lindex [dict get $sample readings] end 1]
            if {abs($time - ($closed + $read)) > 1e-6} {
                lappend off [dict get $sample code] $time
            }
        }
        return $off
    } -result {}

    test si_pair-5.6 {the bitline average lies in the last quarter of tracking} -body {
        set outside {}
        foreach sample [dict get $schedule samples] start [starts] {
            lassign [dict get $sample average] from to
            if {$from < $start + 0.75 * $track - 1e-6 || $to > $start + $track + 1e-6 || $from >= $to} {
                lappend outside [dict get $sample code] $from $to
            }
        }
        return $outside
    } -result {}

    test si_pair-5.7 {the outputs sit at the levels of each reading's pair when it is read} -body {
        set edges [dict get $schedule edges]
        lassign [lindex [si_pair::output_pairs $design] 0] outp outn
        set wrong {}
        foreach sample [dict get $schedule samples] {
            foreach item [dict get $sample readings] {
                lassign $item pair time
                set levels [list [level_at [dict get $edges OUTP] $outp $time] \
                    [level_at [dict get $edges OUTN] $outn $time]]
                if {$levels ne $pair} {
                    lappend wrong $time $levels
                }
            }
        }
        return $wrong
    } -result {}

    test si_pair-5.8 {the pair samples read the four output pairs in the order of output_pairs} -body {
        set order [lmap item [dict get [lindex [dict get $schedule samples] 0] readings] {lindex $item 0}]
        expr {$order eq [si_pair::output_pairs $design]}
    } -result 1
}

# ---------------------------------------------------------------- bad designs

namespace eval ::si_pair::test {
    test si_pair-6.1 {a low output level above the high one fails} -body {
        design::read [variant outputs_reversed.tcl]
    } -returnCodes error -match glob \
        -result {design file *outputs_reversed.tcl: design(pair_outputs) must be a low and a high level inside the supply}

    test si_pair-6.2 {a fractional sink of bias units fails} -body {
        design::read [variant sink_fraction.tcl]
    } -returnCodes error -match glob \
        -result {design file *sink_fraction.tcl: design(pair_sink_units) is no whole number of bias units}

    test si_pair-6.3 {a garbled crossing fails} -body {
        design::read [variant crossing_garbled.tcl]
    } -returnCodes error -match glob \
        -result {design file *crossing_garbled.tcl: crossing 'ff 125x 1.14' is not {corner temp vdd}}

    test si_pair-6.4 {a diode phase longer than the track time fails} -body {
        design::read [variant diode_long.tcl]
    } -returnCodes error -match glob \
        -result {design file *diode_long.tcl: the diode phase must end inside the track time}
}

# ---------------------------------------------------------------- measures

namespace eval ::si_pair::test {
    test si_pair-7.1 {a schedule without a sample of code 0 fails} -body {
        set samples [lmap sample [dict get $schedule samples] {
            expr {[dict get $sample code] == 0 ? [continue] : $sample}
        }]
        si_pair::measures $design [dict replace $schedule samples $samples]
    } -returnCodes error -result {the schedule samples neither code 0 nor code 16}
}

# ==========================================================================
# bench measures on planted currents
# ==========================================================================

# One row for each sample of the schedule: its code, kind, bitline current
# and the {OUTP OUTN} currents at each reading. Pair r reads the bitline
# current times its gain plus its offset, and both outputs carry a common
# current that H must cancel. Droop samples read the bitline current alone.
proc ::si_pair::test::planted {gains offsets} {
    variable schedule
    variable lsb
    set common 30e-9
    set rows {}
    foreach sample [dict get $schedule samples] {
        set code [dict get $sample code]
        set bitline [expr {$code * $lsb}]
        set readings {}
        set index 0
        foreach item [dict get $sample readings] {
            if {[dict get $sample kind] eq "pairs"} {
                set held [expr {$bitline * [lindex $gains $index] + [lindex $offsets $index]}]
            } else {
                set held $bitline
            }
            lappend readings [list [expr {$common + $held}] $common]
            incr index
        }
        lappend rows [dict create code $code kind [dict get $sample kind] bitline $bitline readings $readings]
    }
    return $rows
}

# Indices of the samples of a code and kind, and the first of them
proc ::si_pair::test::samples {rows code {kind pairs}} {
    set found {}
    set index 0
    foreach row $rows {
        if {[dict get $row code] == $code && [dict get $row kind] eq $kind} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "no $kind sample of code $code"
    }
    return $found
}

proc ::si_pair::test::sample {rows code {kind pairs}} {
    return [lindex [samples $rows $code $kind] 0]
}

# The rows with an amount added to OUTP at one reading, or at all of a sample
proc ::si_pair::test::shift {rows index reading amount} {
    set row [lindex $rows $index]
    set readings [dict get $row readings]
    for {set r 0} {$r < [llength $readings]} {incr r} {
        if {$reading eq "all" || $r == $reading} {
            lset readings $r 0 [expr {[lindex $readings $r 0] + $amount}]
        }
    }
    lset rows $index [dict replace $row readings $readings]
    return $rows
}

# ---------------------------------------------------------------- definitions
# H is I(OUTP) less I(OUTN). Each output pair has its own LSB, (H(16) -
# H(0)) / 16 from the first samples of 16 and 0.
proc ::si_pair::test::expected {rows} {
    variable codes
    variable lsb
    set full [expr {$codes * $lsb}]
    set held_rows {}
    set droops {}
    foreach row $rows {
        set held [lmap reading [dict get $row readings] {expr {[lindex $reading 0] - [lindex $reading 1]}}]
        if {[dict get $row kind] eq "pairs"} {
            lappend held_rows [list [dict get $row code] [dict get $row bitline] $held]
        } else {
            lappend droops $held
        }
    }
    set zero [lindex [lsearch -index 0 -inline -integer $held_rows 0] 2]
    set top  [lindex [lsearch -index 0 -inline -integer $held_rows $codes] 2]
    set steps [lmap h0 $zero h16 $top {expr {($h16 - $h0) / $codes}}]

    set offset 0.0
    foreach h0 $zero step $steps {
        set offset [expr {max($offset, abs($h0) / $step)}]
    }
    set inl 0.0
    set error 0.0
    foreach item $held_rows {
        lassign $item code bitline held
        foreach h $held h0 $zero step $steps {
            set inl [expr {max($inl, abs($h - $h0 - $code * $step) / $step)}]
            set error [expr {max($error, abs($h - $bitline))}]
        }
    }
    set droop 0.0
    foreach held $droops {
        lassign $held early late
        set droop [expr {max($droop, abs($late - $early))}]
    }
    return [dict create held_error_pct [expr {$error / $full * 100}] offset_lsb $offset inl_lsb $inl \
        droop_pct [expr {$droop / $full * 100}]]
}

# ---------------------------------------------------------------- decks
# Current steps from {time value} pairs, each value set by a 1 ns ramp
proc ::si_pair::test::steps {edges} {
    set level 0
    set points [list 0 0]
    foreach {time value} $edges {
        lappend points [format %.3fn $time] [format %.10g $level] \
            [format %.3fn [expr {$time + 1}]] [format %.10g $value]
        set level $value
    }
    return "pwl([join $points])"
}

# The bench's sources and measures with the pair replaced by current
# sources into OUTP and OUTN. Each planted current steps 50 ns before its
# reading, and the bitline current 10 ns before its average.
proc ::si_pair::test::deck {rows {stop {}} {measures {}}} {
    variable design
    variable schedule
    set edges [dict get $schedule edges]
    lassign [lindex [si_pair::output_pairs $design] 0] outp outn
    if {$stop eq ""} {
        set stop [dict get $schedule end]
    }
    if {$measures eq ""} {
        set measures [si_pair::measures $design $schedule]
    }

    # planted steps
    set memory    {}
    set reference {}
    set bitline   {}
    foreach row $rows sample [dict get $schedule samples] {
        lappend bitline [expr {[lindex [dict get $sample average] 0] - 10}] [dict get $row bitline]
        foreach reading [dict get $row readings] item [dict get $sample readings] {
            set time [expr {[lindex $item 1] - 50}]
            lappend memory    $time [lindex $reading 0]
            lappend reference $time [lindex $reading 1]
        }
    }

    # sources and control
    set lines [list "si pair measures on planted currents" \
        "voutp    OUTP 0    [si_pair::pwl [dict get $edges OUTP] $outp 1]" \
        "voutn    OUTN 0    [si_pair::pwl [dict get $edges OUTN] $outn 1]" \
        "ioutp    0    OUTP [steps $memory]" \
        "ioutn    0    OUTN [steps $reference]" \
        "vlevel   BL   0    [dict get $design vbl]" \
        "vbitline BL   BLI  0" \
        "ibitline BLI  0    [steps $bitline]" \
        .control [format "tran 0.1n %.2fn 0 2n" $stop]]
    # ngspice::run needs one figure in its own form, so the deck ends with one.
    return [join [concat $lines $measures [list {echo "@fig finished 1"} .endc .end]] \n]
}

# Figures that the bench prints as 'NAME = VALUE' in the log of a run
proc ::si_pair::test::bench {name rows {stop {}} {measures {}}} {
    ngspice::run si_pair-$name [deck $rows $stop $measures]
    set channel [open [file join $::ngspice::runs si_pair-$name run.log]]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# A printed figure against the one worked out from the plant
proc ::si_pair::test::printed {figures rows figure} {
    if {![dict exists $figures $figure]} {
        error "the bench printed no $figure"
    }
    return [near [dict get $figures $figure] [dict get [expected $rows] $figure]]
}

# ---------------------------------------------------------------- linearity

namespace eval ::si_pair::test {
    variable gains {1.0 1.02 0.98 1.01}
    variable none  {0 0 0 0}

    test si_pair-8.1 {an INL of 0.6 LSB at code 8 prints as planted and fails the limit} -body {
        set rows [planted $gains $none]
        set rows [shift $rows [sample $rows 8] 2 [expr {0.6 * [lindex $gains 2] * $lsb}]]
        set figures [bench inl_high $rows]
        list [printed $figures $rows inl_lsb] [near [dict get [expected $rows] inl_lsb] 0.6] \
            [expr {[dict get $figures inl_lsb] > $inl_limit}]
    } -result {1 1 1}

    test si_pair-8.2 {an INL of 0.4 LSB at code 8 prints as planted and meets the limit} -body {
        set rows [planted $gains $none]
        set rows [shift $rows [sample $rows 8] 1 [expr {-0.4 * [lindex $gains 1] * $lsb}]]
        set figures [bench inl_low $rows]
        list [printed $figures $rows inl_lsb] [near [dict get [expected $rows] inl_lsb] 0.4] \
            [expr {[dict get $figures inl_lsb] <= $inl_limit}]
    } -result {1 1 1}

    test si_pair-8.3 {the LSB comes from the first sample of full scale, not the last} -body {
        set rows [planted $gains $none]
        set rows [shift $rows [lindex [samples $rows $codes] end] 3 [expr {0.3 * [lindex $gains 3] * $lsb}]]
        set figures [bench inl_last $rows]
        list [printed $figures $rows inl_lsb] [near [dict get [expected $rows] inl_lsb] 0.3]
    } -result {1 1}
}

# ---------------------------------------------------------------- held error

namespace eval ::si_pair::test {
    variable unity {1 1 1 1}

    # The larger error sits at one output pair, the smaller at all four.

    test si_pair-9.1 {the larger of two held errors is taken when it comes first} -body {
        set rows [planted $unity $none]
        set rows [shift $rows [sample $rows 15] 2 0.24e-6]
        set rows [shift $rows [sample $rows 3] all -0.1e-6]
        set figures [bench held_first $rows]
        list [printed $figures $rows held_error_pct] [near [dict get [expected $rows] held_error_pct] 1.5]
    } -result {1 1}

    test si_pair-9.2 {the larger of two held errors is taken when it comes second} -body {
        set rows [planted $unity $none]
        set rows [shift $rows [sample $rows 15] all 0.1e-6]
        set rows [shift $rows [sample $rows 3] 3 -0.24e-6]
        set figures [bench held_second $rows]
        list [printed $figures $rows held_error_pct] [near [dict get [expected $rows] held_error_pct] 1.5]
    } -result {1 1}
}

# ---------------------------------------------------------------- offset
# Every pair carries a small offset, and the one pair a large one of
# 0.2 uA, read on that pair's own LSB.
proc ::si_pair::test::offset_case {pair} {
    variable gains
    variable lsb
    set offsets {0.03e-6 -0.02e-6 0.01e-6 -0.04e-6}
    lset offsets [expr {$pair - 1}] -0.2e-6
    set rows [planted $gains $offsets]
    set figures [bench offset$pair $rows]
    set wanted [expr {0.2e-6 / ([lindex $gains [expr {$pair - 1}]] * $lsb)}]
    return [list [printed $figures $rows offset_lsb] [near [dict get [expected $rows] offset_lsb] $wanted]]
}

namespace eval ::si_pair::test {
    test si_pair-10.1 {an offset at the first output pair, both outputs low, prints as planted} -body {
        offset_case 1
    } -result {1 1}

    test si_pair-10.2 {an offset at the second output pair, both outputs high, prints as planted} -body {
        offset_case 2
    } -result {1 1}

    test si_pair-10.3 {an offset at the third output pair, OUTP high, prints as planted} -body {
        offset_case 3
    } -result {1 1}

    test si_pair-10.4 {an offset at the fourth output pair, OUTN high, prints as planted} -body {
        offset_case 4
    } -result {1 1}
}

# ---------------------------------------------------------------- droop

namespace eval ::si_pair::test {
    test si_pair-11.1 {a droop in the sample with both outputs low prints as planted} -body {
        set rows [planted $unity $none]
        set rows [shift $rows [sample $rows $codes droop_low] 1 -0.05e-6]
        set figures [bench droop_low $rows]
        list [printed $figures $rows droop_pct] [near [dict get [expected $rows] droop_pct] 0.3125]
    } -result {1 1}

    test si_pair-11.2 {a droop in the sample with OUTN high prints as planted} -body {
        set rows [planted $unity $none]
        set rows [shift $rows [sample $rows $codes droop_high] 1 0.08e-6]
        set figures [bench droop_high $rows]
        list [printed $figures $rows droop_pct] [near [dict get [expected $rows] droop_pct] 0.5]
    } -result {1 1}
}

# ---------------------------------------------------------------- missing readings

namespace eval ::si_pair::test {
    test si_pair-12.1 {a run that ends before the last reading fails} -body {
        set last [lindex [dict get [lindex [dict get $schedule samples] end] readings] end 1]
        bench short [planted $unity $none] [expr {$last - 100}]
    } -returnCodes error -match glob -result {ngspice run si_pair-short reported an error*}

    test si_pair-12.2 {a deck without the measure of one reading fails} -body {
        set measures [lsearch -all -inline -not -glob [si_pair::measures $design $schedule] {meas tran s5r3p *}]
        bench dropped [planted $unity $none] {} $measures
    } -returnCodes error -match glob -result {ngspice run si_pair-dropped reported an error*}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::si_pair::test {
    set ::ngspice::runs $runs
    cleanupTests
}
