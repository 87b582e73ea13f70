v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* broken.sch  schematic whose instance record never closes
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=V1 value=1
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
