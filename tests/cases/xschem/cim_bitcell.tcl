# ==========================================================================
# cim_bitcell.tcl  ports and devices of the one-bit CIM cell
# ==========================================================================
variable ports {
    {BL   inout}
    {VSSC inout}
    {VBN  in}
    {WBL  in}
    {WBLB in}
    {WL   in}
    {IN   in}
    {VDD  inout}
    {VSS  inout}
}
variable instances {
    {name MPL symbol sg13g2_pr/sg13_lv_pmos.sym
     props {w 0.15u l 0.13u ng 1 m 1 model sg13_lv_pmos}
     pins  {D Q    G QB  S VDD  B VDD}}
    {name MPR symbol sg13g2_pr/sg13_lv_pmos.sym
     props {w 0.15u l 0.13u ng 1 m 1 model sg13_lv_pmos}
     pins  {D QB   G Q   S VDD  B VDD}}
    {name MNL symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 0.3u  l 0.13u ng 1 m 1 model sg13_lv_nmos}
     pins  {D Q    G QB  S VSS  B VSS}}
    {name MNR symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 0.3u  l 0.13u ng 1 m 1 model sg13_lv_nmos}
     pins  {D QB   G Q   S VSS  B VSS}}
    {name MAL symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 0.3u  l 0.13u ng 1 m 1 model sg13_lv_nmos}
     pins  {D WBL  G WL  S Q    B VSS}}
    {name MAR symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 0.3u  l 0.13u ng 1 m 1 model sg13_lv_nmos}
     pins  {D WBLB G WL  S QB   B VSS}}
    {name MW  symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 0.5u  l 0.3u  ng 1 m 1 model sg13_lv_nmos}
     pins  {D BL   G Q   S N1   B VSS}}
    {name MI  symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 0.5u  l 0.3u  ng 1 m 1 model sg13_lv_nmos}
     pins  {D N1   G IN  S N2   B VSS}}
    {name MU  symbol sg13g2_pr/sg13_lv_nmos.sym
     props {w 1u    l 20u   ng 1 m 1 model sg13_lv_nmos}
     pins  {D N2   G VBN S VSSC B VSS}}
}
