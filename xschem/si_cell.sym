v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -190 100 -190 {}
L 4 -100 190 100 190 {}
L 4 -100 -190 -100 190 {}
L 4 100 -190 100 190 {}
T {@name} 105 -215 0 0 0.2 0.2 {}
T {@symname} 105 195 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -100 220 0 0 0.15 0.15 {hide=instance}
L 4 -40 -210 -40 -190 {}
B 5 -42.5 -212.5 -37.5 -207.5 {name=B dir=inout}
T {B} -48 -186 0 0 0.2 0.2 {}
L 4 0 -210 0 -190 {}
B 5 -2.5 -212.5 2.5 -207.5 {name=O dir=inout}
T {O} -8 -186 0 0 0.2 0.2 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VREF dir=in}
T {VREF} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VBL dir=in}
T {VBL} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=NB dir=in}
T {NB} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=NC dir=in}
T {NC} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=PB dir=in}
T {PB} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=S2 dir=in}
T {S2} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=S2B dir=in}
T {S2B} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S2F dir=in}
T {S2F} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=S2FB dir=in}
T {S2FB} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SD dir=in}
T {SD} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=SDB dir=in}
T {SDB} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=S1 dir=in}
T {S1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=S1B dir=in}
T {S1B} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=SO dir=in}
T {SO} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=SOB dir=in}
T {SOB} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=EN dir=in}
T {EN} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ENB dir=in}
T {ENB} -95 154 0 0 0.2 0.2 {}
L 4 40 -210 40 -190 {}
B 5 37.5 -212.5 42.5 -207.5 {name=VDD dir=inout}
T {VDD} 32 -186 0 0 0.2 0.2 {}
L 4 0 190 0 210 {}
B 5 -2.5 207.5 2.5 212.5 {name=VSS dir=inout}
T {VSS} -8 174 0 0 0.2 0.2 {}
