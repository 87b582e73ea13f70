# ==========================================================================
# segments_fraction.tcl  design with a fractional segment count
# ==========================================================================

set design(unit_segments)   {1 2.5 3}
