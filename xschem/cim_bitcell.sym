v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {@symname} 85 75 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -80 100 0 0 0.15 0.15 {hide=instance}
L 4 -20 -90 -20 -70 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=BL dir=inout}
T {BL} -28 -66 0 0 0.2 0.2 {}
L 4 -20 70 -20 90 {}
B 5 -22.5 87.5 -17.5 92.5 {name=VSSC dir=inout}
T {VSSC} -28 54 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBN dir=in}
T {VBN} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WBL dir=in}
T {WBL} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WBLB dir=in}
T {WBLB} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WL dir=in}
T {WL} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IN dir=in}
T {IN} -75 34 0 0 0.2 0.2 {}
L 4 20 -90 20 -70 {}
B 5 17.5 -92.5 22.5 -87.5 {name=VDD dir=inout}
T {VDD} 12 -66 0 0 0.2 0.2 {}
L 4 20 70 20 90 {}
B 5 17.5 87.5 22.5 92.5 {name=VSS dir=inout}
T {VSS} 12 54 0 0 0.2 0.2 {}
