v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -370 100 -370 {}
L 4 -100 370 100 370 {}
L 4 -100 -370 -100 370 {}
L 4 100 -370 100 370 {}
T {@name} 105 -395 0 0 0.2 0.2 {}
T {@symname} 105 375 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -100 400 0 0 0.15 0.15 {hide=instance}
L 4 -40 -390 -40 -370 {}
B 5 -42.5 -392.5 -37.5 -387.5 {name=BL dir=inout}
T {BL} -48 -366 0 0 0.2 0.2 {}
L 4 0 -390 0 -370 {}
B 5 -2.5 -392.5 2.5 -387.5 {name=DUMP dir=inout}
T {DUMP} -8 -366 0 0 0.2 0.2 {}
L 4 -20 370 -20 390 {}
B 5 -22.5 387.5 -17.5 392.5 {name=VSSC dir=inout}
T {VSSC} -28 354 0 0 0.2 0.2 {}
L 4 -120 -340 -100 -340 {}
B 5 -122.5 -342.5 -117.5 -337.5 {name=VBN dir=in}
T {VBN} -95 -346 0 0 0.2 0.2 {}
L 4 -120 -320 -100 -320 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=WBL dir=in}
T {WBL} -95 -326 0 0 0.2 0.2 {}
L 4 -120 -300 -100 -300 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=WBLB dir=in}
T {WBLB} -95 -306 0 0 0.2 0.2 {}
L 4 40 -390 40 -370 {}
B 5 37.5 -392.5 42.5 -387.5 {name=VDD dir=inout}
T {VDD} 32 -366 0 0 0.2 0.2 {}
L 4 20 370 20 390 {}
B 5 17.5 387.5 22.5 392.5 {name=VSS dir=inout}
T {VSS} 12 354 0 0 0.2 0.2 {}
L 4 -120 -280 -100 -280 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=WL0 dir=in}
T {WL0} -95 -286 0 0 0.2 0.2 {}
L 4 -120 -260 -100 -260 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=WL1 dir=in}
T {WL1} -95 -266 0 0 0.2 0.2 {}
L 4 -120 -240 -100 -240 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=WL2 dir=in}
T {WL2} -95 -246 0 0 0.2 0.2 {}
L 4 -120 -220 -100 -220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=WL3 dir=in}
T {WL3} -95 -226 0 0 0.2 0.2 {}
L 4 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=WL4 dir=in}
T {WL4} -95 -206 0 0 0.2 0.2 {}
L 4 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=WL5 dir=in}
T {WL5} -95 -186 0 0 0.2 0.2 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=WL6 dir=in}
T {WL6} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=WL7 dir=in}
T {WL7} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=WL8 dir=in}
T {WL8} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=WL9 dir=in}
T {WL9} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=WL10 dir=in}
T {WL10} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=WL11 dir=in}
T {WL11} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=WL12 dir=in}
T {WL12} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WL13 dir=in}
T {WL13} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WL14 dir=in}
T {WL14} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WL15 dir=in}
T {WL15} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IN0 dir=in}
T {IN0} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IN1 dir=in}
T {IN1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IN2 dir=in}
T {IN2} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=IN3 dir=in}
T {IN3} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IN4 dir=in}
T {IN4} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=IN5 dir=in}
T {IN5} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=IN6 dir=in}
T {IN6} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=IN7 dir=in}
T {IN7} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=IN8 dir=in}
T {IN8} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=IN9 dir=in}
T {IN9} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=IN10 dir=in}
T {IN10} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=IN11 dir=in}
T {IN11} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=IN12 dir=in}
T {IN12} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=IN13 dir=in}
T {IN13} -95 294 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=IN14 dir=in}
T {IN14} -95 314 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=IN15 dir=in}
T {IN15} -95 334 0 0 0.2 0.2 {}
