v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
T {@symname} 105 75 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -100 100 0 0 0.15 0.15 {hide=instance}
L 4 -40 -90 -40 -70 {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=BL dir=inout}
T {BL} -48 -66 0 0 0.2 0.2 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=DUMP dir=inout}
T {DUMP} -8 -66 0 0 0.2 0.2 {}
L 4 -20 70 -20 90 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VSSC dir=inout}
T {VSSC} -28 54 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBN dir=in}
T {VBN} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WBL dir=in}
T {WBL} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WBLB dir=in}
T {WBLB} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WL dir=in}
T {WL} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IN dir=in}
T {IN} -95 34 0 0 0.2 0.2 {}
L 4 40 -90 40 -70 {}
B 5 37.5 -92.5 42.5 -87.5 {name=VDD dir=inout}
T {VDD} 32 -66 0 0 0.2 0.2 {}
L 4 20 70 20 90 {}
B 5 17.5 87.5 22.5 92.5 {name=VSS dir=inout}
T {VSS} 12 54 0 0 0.2 0.2 {}
