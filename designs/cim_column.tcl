# ==========================================================================
# cim_column.tcl  default design of the CIM column
# ==========================================================================

# ---------------------------------------------------------------- process
set design(kit)             ihp-sg13g2
set design(vdd)             1.2
set design(corners)         {tt ss ff}
set design(temps)           {-40 27 125}

# ---------------------------------------------------------------- column
set design(lsb)             1e-6
set design(codes)           16

# The read-out holds BL at VBL while it tracks. Its input amplifier must keep
# BL inside this window at every code, and the unit sources are sized for it.
set design(vbl)             0.5
set design(bl_window)       0.025

# ---------------------------------------------------------------- unit source
# Predictions must meet the limits times the margin. A length beyond the kit's
# model range of 10 um is made of equal devices in series.
set design(unit_sigma)      0.01
set design(unit_change)     0.01
set design(unit_margin)     0.8
set design(unit_widths)     {0.5 0.75 1.0 1.5 2.0}
set design(unit_lengths)    {2 4 6 8 9.5}
set design(unit_segments)   {1 2 3}

# ---------------------------------------------------------------- switches
# The 16 off stacks may leak a fifth of the offset budget at code 0.
set design(off_max)         3e-9
set design(switch_width)    0.3
set design(switch_lengths)  {0.13 0.2 0.3}

# ---------------------------------------------------------------- latch
set design(latch_length)    0.13
set design(pullup_width)    0.15
set design(pulldown_width)  0.3
set design(access_widths)   {0.3 0.4 0.5 0.6}
set design(write_margin)    0.1

# ---------------------------------------------------------------- taps
# Both views draw the taps at these sizes, since the kit's LVS compares them.
set design(ntap_width)      1.0
set design(ntap_length)     1.0
set design(ptap_width)      0.78
set design(ptap_length)     0.78

# ---------------------------------------------------------------- read-out pair
# The memory works at Vds1 below VDD, held there by the regulating loop. Its
# bias sink J is a whole number of bias units, the unit being the current of
# the read-out's bias lines.
set design(pair_vds1)            0.05
set design(pair_bias_unit)       0.25e-6
set design(pair_sink_units)      16
set design(pair_outputs)         {0.4 0.8}

# The memory is the candidate of least predicted droop whose overdrive at J
# stays at or above this value at every point.
set design(pair_memory_widths)   {14 20 28 40}
set design(pair_memory_length)   1.0
set design(pair_memory_finger)   5.0
set design(pair_memory_vov)      0.05
set design(pair_attenuation)     10
set design(pair_hold_ratio)      3

# Cascode and the cascode of J, with the saturation margin every device in
# the current path keeps at the ends of the output range.
set design(pair_cascode_widths)  {5 10 20}
set design(pair_cascode_lengths) {0.3 0.5 1.0}
set design(pair_cascode_gain)    30
set design(pair_sink_lengths)    {0.5 1.0 2.0}
set design(pair_bias_widths)     {0.15 0.2 0.25 0.3 0.5}
set design(pair_bias_lengths)    {2 4 6 8}
set design(pair_margin)          0.05

# J's two devices need about 0.32 V of saturation voltage when hot, against
# the 0.4 V at the bottom of the output range, so they are only asked to stay
# saturated there.
set design(pair_sink_margin)     0.0

# Bench load of the bitline and the timing of one sample, in seconds. The
# track time holds the diode phase.
set design(pair_bitline_cap)     50e-15
set design(pair_diode)           60e-9
set design(pair_track)           270e-9
set design(pair_fine)            30e-9
set design(pair_gap)             5e-9
set design(pair_read)            500e-9
set design(pair_crossings)       {{ss -40 1.14} {ff 125 1.14}}

# ---------------------------------------------------------------- bias cell
# The VBN driver's loop capacitor, the capacitor that holds the loop in hold,
# the cascode gate's capacitor, and the capacitance outside the block on the
# IREF pin that every bench puts there, in F. The sections drive VBN in the
# first track after power-down, one unit current each, and the boosts feed
# NB and NC in bias units through the same track. Two sections keep that
# track within the bias cell's track share at ff, 125 C. The loop capacitor
# is large enough that the keeper's pole on the VBN line stays above the
# loop's crossing once the sections are off.
set design(bias_loop_cap)        0.5e-12
set design(bias_hold_cap)        1e-12
set design(bias_cascode_cap)     0.5e-12
set design(bias_pin_cap)         0.3e-12
set design(bias_sections)        2
set design(bias_boost)           8
set design(bias_cascode_boost)   4

# Candidate lengths in um of the reference resistor, which sets VREF = VDD -
# Vds1 at one bias unit, and of the VBL diode at an eighth of IREF.
set design(bias_ref_lengths)     {1 1.5 2 3 4 6}
set design(bias_vbl_lengths)     {10 15 20 25 30}

# The track time and the IN hold time of the bias bench until the read-out
# sets t_track and t_in_hold: the pair's track and fine phases, and four of
# its phase gaps. The shares of the read-out's 30 uA budget
# (architecture, section 3.6) and of the power-down current at 27 C, in A.
set design(bias_track)           300e-9
set design(bias_in_hold)         20e-9
set design(bias_hold_share)      2.5e-6
set design(bias_track_share)     17.5e-6
set design(bias_pd_share)        20e-9
