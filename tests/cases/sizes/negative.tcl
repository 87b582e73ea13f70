# ==========================================================================
# negative.tcl  sizes with a length below zero
# ==========================================================================
dict set sizes cim_bitcell unit     w        0.75
dict set sizes cim_bitcell unit     l        -8
