v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
T {@name} 105 -125 0 0 0.2 0.2 {}
T {@symname} 105 105 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -100 130 0 0 0.15 0.15 {hide=instance}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IREF dir=in}
T {IREF} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PD dir=in}
T {PD} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SAMPLE dir=in}
T {SAMPLE} -95 14 0 0 0.2 0.2 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VBN dir=out}
T {VBN} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VBL dir=out}
T {VBL} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VREF dir=out}
T {VREF} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=NB dir=out}
T {NB} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=NC dir=out}
T {NC} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=PB dir=out}
T {PB} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=PRM dir=out}
T {PRM} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=PRR dir=out}
T {PRR} 95 64 0 1 0.2 0.2 {}
L 4 -40 -120 -40 -100 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=DUMP dir=inout}
T {DUMP} -48 -96 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDC dir=inout}
T {VDDC} -8 -96 0 0 0.2 0.2 {}
L 4 -20 100 -20 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSSC dir=inout}
T {VSSC} -28 84 0 0 0.2 0.2 {}
L 4 40 -120 40 -100 {}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
T {VDD} 32 -96 0 0 0.2 0.2 {}
L 4 20 100 20 120 {}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {VSS} 12 84 0 0 0.2 0.2 {}
