v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -190 140 -190 {}
L 4 -140 190 140 190 {}
L 4 -140 -190 -140 190 {}
L 4 140 -190 140 190 {}
T {@name} 145 -215 0 0 0.2 0.2 {}
T {@symname} 145 195 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -140 220 0 0 0.15 0.15 {hide=instance}
L 4 -80 -210 -80 -190 {}
B 5 -82.5 -212.5 -77.5 -207.5 {name=BL dir=inout}
T {BL} -88 -186 0 0 0.2 0.2 {}
L 4 -40 -210 -40 -190 {}
B 5 -42.5 -212.5 -37.5 -207.5 {name=BLR dir=inout}
T {BLR} -48 -186 0 0 0.2 0.2 {}
L 4 0 -210 0 -190 {}
B 5 -2.5 -212.5 2.5 -207.5 {name=OUTP dir=inout}
T {OUTP} -8 -186 0 0 0.2 0.2 {}
L 4 40 -210 40 -190 {}
B 5 37.5 -212.5 42.5 -207.5 {name=OUTN dir=inout}
T {OUTN} 32 -186 0 0 0.2 0.2 {}
L 4 -160 -160 -140 -160 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=VREF dir=in}
T {VREF} -135 -166 0 0 0.2 0.2 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=VBL dir=in}
T {VBL} -135 -146 0 0 0.2 0.2 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=NB dir=in}
T {NB} -135 -126 0 0 0.2 0.2 {}
L 4 -160 -100 -140 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=NC dir=in}
T {NC} -135 -106 0 0 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=PB dir=in}
T {PB} -135 -86 0 0 0.2 0.2 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=S2 dir=in}
T {S2} -135 -66 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=S2B dir=in}
T {S2B} -135 -46 0 0 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=S2F dir=in}
T {S2F} -135 -26 0 0 0.2 0.2 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=S2FB dir=in}
T {S2FB} -135 -6 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=SD dir=in}
T {SD} -135 14 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=SDB dir=in}
T {SDB} -135 34 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=S1 dir=in}
T {S1} -135 54 0 0 0.2 0.2 {}
L 4 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=S1B dir=in}
T {S1B} -135 74 0 0 0.2 0.2 {}
L 4 -160 100 -140 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=SO dir=in}
T {SO} -135 94 0 0 0.2 0.2 {}
L 4 -160 120 -140 120 {}
B 5 -162.5 117.5 -157.5 122.5 {name=SOB dir=in}
T {SOB} -135 114 0 0 0.2 0.2 {}
L 4 -160 140 -140 140 {}
B 5 -162.5 137.5 -157.5 142.5 {name=EN dir=in}
T {EN} -135 134 0 0 0.2 0.2 {}
L 4 -160 160 -140 160 {}
B 5 -162.5 157.5 -157.5 162.5 {name=ENB dir=in}
T {ENB} -135 154 0 0 0.2 0.2 {}
L 4 80 -210 80 -190 {}
B 5 77.5 -212.5 82.5 -207.5 {name=VDD dir=inout}
T {VDD} 72 -186 0 0 0.2 0.2 {}
L 4 0 190 0 210 {}
B 5 -2.5 207.5 2.5 212.5 {name=VSS dir=inout}
T {VSS} -8 174 0 0 0.2 0.2 {}
