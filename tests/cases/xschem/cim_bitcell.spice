* ==========================================================================
* cim_bitcell.spice  reference netlist of the one-bit CIM cell
* ==========================================================================
.subckt cim_bitcell BL VSSC VBN WBL WBLB WL IN VDD VSS
XMPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNL Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNR QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAL WBL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAR WBLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW BL Q N1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMI N1 IN N2 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMU N2 VBN VSSC VSS sg13_lv_nmos w=1u l=20u ng=1 m=1
.ends
