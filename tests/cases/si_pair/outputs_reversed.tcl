# ==========================================================================
# outputs_reversed.tcl  design whose low output level tops the high one
# ==========================================================================

set design(pair_outputs)         {0.8 0.4}
