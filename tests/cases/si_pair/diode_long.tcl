# ==========================================================================
# diode_long.tcl  design whose diode phase outlasts the track time
# ==========================================================================

set design(pair_diode)           300e-9
