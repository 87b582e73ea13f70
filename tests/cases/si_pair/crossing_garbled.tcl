# ==========================================================================
# crossing_garbled.tcl  design with a crossing whose temperature is garbled
# ==========================================================================

set design(pair_crossings)       {{ss -40 1.14} {ff 125x 1.14}}
