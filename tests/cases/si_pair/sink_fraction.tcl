# ==========================================================================
# sink_fraction.tcl  design with a fractional sink of bias units
# ==========================================================================

set design(pair_sink_units)      16.5
