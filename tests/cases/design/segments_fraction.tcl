# ==========================================================================
# segments_fraction.tcl  design with a fractional segment count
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
set design(unit_segments)   {1 2.5 3}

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
set design(ntap_width)      1.0
set design(ntap_length)     1.0
set design(ptap_width)      0.78
set design(ptap_length)     0.78
