v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* orphan.sch  schematic placing a symbol that no library holds
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nosuch.sym} 0 0 0 0 {name=M1}
C {devices/vsource.sym} 200 0 0 0 {name=V1 value=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=0}
