# ==========================================================================
# good.tcl  sizes of the one-bit cell as the size step writes them
# ==========================================================================
dict set sizes cim_bitcell pullup   w        0.15
dict set sizes cim_bitcell pullup   l        0.13
dict set sizes cim_bitcell pulldown w        0.3
dict set sizes cim_bitcell pulldown l        0.13
dict set sizes cim_bitcell access   w        0.3
dict set sizes cim_bitcell access   l        0.13
dict set sizes cim_bitcell weight   w        0.3
dict set sizes cim_bitcell weight   l        0.13
dict set sizes cim_bitcell input    w        0.3
dict set sizes cim_bitcell input    l        0.13

# dump path and the input's inverter
dict set sizes cim_bitcell dump       w      0.3
dict set sizes cim_bitcell dump       l      0.13
dict set sizes cim_bitcell always     w      0.3
dict set sizes cim_bitcell always     l      0.13
dict set sizes cim_bitcell input_bar  w      0.3
dict set sizes cim_bitcell input_bar  l      0.13
dict set sizes cim_bitcell inverter_p w      0.15
dict set sizes cim_bitcell inverter_p l      0.13
dict set sizes cim_bitcell inverter_n w      0.3
dict set sizes cim_bitcell inverter_n l      0.13

# unit source
dict set sizes cim_bitcell unit     w        0.75
dict set sizes cim_bitcell unit     l        8
dict set sizes cim_bitcell unit     segments 2

# taps
dict set sizes cim_bitcell ntap     w        1.0
dict set sizes cim_bitcell ntap     l        1.0
dict set sizes cim_bitcell ptap     w        0.78
dict set sizes cim_bitcell ptap     l        0.78
