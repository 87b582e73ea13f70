# ==========================================================================
# garbled.tcl  sizes with a width that is no number
# ==========================================================================
dict set sizes cim_bitcell pullup   w        0.15
dict set sizes cim_bitcell pullup   l        0.13
dict set sizes cim_bitcell unit     w        0.75u
dict set sizes cim_bitcell unit     l        8
