# ==========================================================================
# design.tcl  reads and checks a design file
# ==========================================================================
package provide trumirror::design 1.0

namespace eval design {
    variable kits    {ihp-sg13g2}
    variable numbers {
        vdd lsb codes vbl bl_window unit_sigma unit_change unit_margin
        off_max switch_width latch_length pullup_width pulldown_width
        write_margin ntap_width ntap_length ptap_width ptap_length
        pair_vds1 pair_bias_unit pair_sink_units pair_memory_length
        pair_memory_finger pair_memory_vov pair_attenuation pair_hold_ratio pair_cascode_gain
        pair_margin pair_sink_margin pair_bitline_cap pair_diode pair_track pair_fine pair_gap
        pair_read bias_loop_cap bias_hold_cap bias_cascode_cap bias_pin_cap bias_sections
        bias_boost bias_cascode_boost bias_track bias_in_hold bias_hold_share bias_track_share bias_pd_share
    }
    variable lists   {
        corners temps unit_widths unit_lengths unit_segments switch_lengths access_widths
        pair_outputs pair_memory_widths pair_cascode_widths pair_cascode_lengths
        pair_sink_lengths pair_bias_widths pair_bias_lengths bias_ref_lengths bias_vbl_lengths
    }
    variable length_limit 10.0
    variable corners {tt ss ff}
}

# ---------------------------------------------------------------- read
# The file runs in a safe interpreter, so it can set values and nothing else.
proc design::read {path} {
    variable kits
    variable numbers
    variable lists
    variable corners
    variable length_limit

    if {![file isfile $path]} {
        error "design file $path does not exist"
    }
    set child [interp create -safe]
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "design file $path: $message"
    }
    if {[catch {$child eval {array get design}} pairs] || $pairs eq ""} {
        interp delete $child
        error "design file $path sets no design() values"
    }
    interp delete $child
    array set design $pairs

    # ------------------------------------------------------------ kit
    if {![info exists design(kit)]} {
        error "design file $path: design(kit) is missing"
    }
    if {$design(kit) ni $kits} {
        error "design file $path: kit '$design(kit)' is not supported, only [join $kits {, }]"
    }

    # ------------------------------------------------------------ values
    foreach key $numbers {
        if {![info exists design($key)]} {
            error "design file $path: design($key) is missing"
        }
        if {![string is double -strict $design($key)]} {
            error "design file $path: design($key) is not a number: '$design($key)'"
        }
    }
    foreach key $lists {
        if {![info exists design($key)] || ![string is list $design($key)] || [llength $design($key)] == 0} {
            error "design file $path: design($key) must be a list of values"
        }
        if {$key in {corners}} {
            foreach corner $design($key) {
                if {$corner ni $corners} {
                    error "design file $path: corner '$corner' is not one of [join $corners {, }]"
                }
            }
            continue
        }
        foreach value $design($key) {
            if {![string is double -strict $value]} {
                error "design file $path: design($key) holds '$value', which is not a number"
            }
        }
    }
    foreach key {
        vdd lsb codes bl_window unit_sigma unit_change off_max pair_vds1 pair_bias_unit
        pair_sink_units pair_memory_finger pair_attenuation pair_hold_ratio pair_bitline_cap pair_diode
        pair_track pair_fine pair_gap pair_read
    } {
        if {$design($key) <= 0} {
            error "design file $path: design($key) must be positive"
        }
    }

    # The kit's models hold for lengths under 10 um only.
    foreach value [concat $design(unit_lengths) $design(switch_lengths) $design(latch_length) \
            $design(pair_memory_length) $design(pair_cascode_lengths) $design(pair_sink_lengths) \
            $design(pair_bias_lengths)] {
        if {$value <= 0 || $value >= $length_limit} {
            error "design file $path: length $value um lies outside the kit's model range of 0 to $length_limit um"
        }
    }
    foreach value $design(unit_segments) {
        if {![string is integer -strict $value] || $value < 1} {
            error "design file $path: design(unit_segments) holds '$value', which is no whole number of devices"
        }
    }
    if {$design(vbl) - $design(bl_window) <= 0 || $design(vbl) + $design(bl_window) >= $design(vdd)} {
        error "design file $path: the bitline window lies outside the supply"
    }

    # ------------------------------------------------------------ read-out pair
    if {![string is integer -strict $design(pair_sink_units)]} {
        error "design file $path: design(pair_sink_units) is no whole number of bias units"
    }
    if {[llength $design(pair_outputs)] != 2
            || [lindex $design(pair_outputs) 0] <= 0
            || [lindex $design(pair_outputs) 0] >= [lindex $design(pair_outputs) 1]
            || [lindex $design(pair_outputs) 1] >= $design(vdd)} {
        error "design file $path: design(pair_outputs) must be a low and a high level inside the supply"
    }
    if {$design(pair_vds1) >= $design(vdd) / 2} {
        error "design file $path: design(pair_vds1) leaves no room for the cascode"
    }
    if {$design(pair_attenuation) < 1} {
        error "design file $path: design(pair_attenuation) must be at least 1"
    }
    if {$design(pair_diode) >= $design(pair_track)} {
        error "design file $path: the diode phase must end inside the track time"
    }
    if {![info exists design(pair_crossings)] || ![string is list $design(pair_crossings)]} {
        error "design file $path: design(pair_crossings) must be a list of {corner temp vdd}"
    }
    foreach crossing $design(pair_crossings) {
        if {[llength $crossing] != 3 || [lindex $crossing 0] ni $corners
                || ![string is double -strict [lindex $crossing 1]]
                || ![string is double -strict [lindex $crossing 2]] || [lindex $crossing 2] <= 0} {
            error "design file $path: crossing '$crossing' is not {corner temp vdd}"
        }
    }
    return [array get design]
}
