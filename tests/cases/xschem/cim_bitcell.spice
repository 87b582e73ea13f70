* ==========================================================================
* cim_bitcell.spice  reference netlist of the one-bit CIM cell
* ==========================================================================
.subckt cim_bitcell BL DUMP VSSC VBN WBL WBLB WL IN VDD VSS
XMPL Q QB VDD WELL sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPR QB Q VDD WELL sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNL Q QB VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNR QB Q VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAL WBL WL Q SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAR WBLB WL QB SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW BL Q N1 SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI N1 IN N2 SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMWB DUMP QB N1 SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIB N3 INB N2 SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA DUMP VDD N3 SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPI INB IN VDD WELL sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNI INB IN VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMU1 N2 VBN MU_1 SUB sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMU2 MU_1 VBN VSSC SUB sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XRNT VDD WELL ntap1 R=196 w=1e-06 l=1e-06
XRPT VSS SUB ptap1 R=262.8 w=7.8e-07 l=7.8e-07
XRPU VSS SUB ptap1 R=262.8 w=7.8e-07 l=7.8e-07
.ends
