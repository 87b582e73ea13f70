# ==========================================================================
# unknown_key.tcl  sizes with a key other than w, l or segments
# ==========================================================================
dict set sizes cim_bitcell unit     w        0.75
dict set sizes cim_bitcell unit     fingers  2
