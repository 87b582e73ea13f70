# ==========================================================================
# pkgIndex.tcl  package index of the tool's libraries
# ==========================================================================
package ifneeded trumirror::design    1.0 [list source [file join $dir design.tcl]]
package ifneeded trumirror::ngspice   1.0 [list source [file join $dir ngspice.tcl]]
package ifneeded trumirror::oppoint   1.0 [list source [file join $dir oppoint.tcl]]
package ifneeded trumirror::equations 1.0 [list source [file join $dir equations.tcl]]
package ifneeded trumirror::sizing    1.0 [list source [file join $dir sizing.tcl]]
package ifneeded trumirror::cells     1.0 [list source [file join $dir cells.tcl]]
package ifneeded xschem               1.0 [list source [file join $dir xschem.tcl]]
package ifneeded trumirror::si_pair   1.0 [list source [file join $dir si_pair.tcl]]
package ifneeded trumirror::cim_bias  1.0 [list source [file join $dir cim_bias.tcl]]
