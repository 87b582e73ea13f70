v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -370 80 -370 {}
L 4 -80 370 80 370 {}
L 4 -80 -370 -80 370 {}
L 4 80 -370 80 370 {}
T {@name} 85 -395 0 0 0.2 0.2 {}
T {@symname} 85 375 0 0 0.2 0.2 {}
T {written by trumirrorsizer schematics, do not edit} -80 400 0 0 0.15 0.15 {hide=instance}
L 4 -20 -390 -20 -370 {}
B 5 -22.5 -392.5 -17.5 -387.5 {name=BL dir=inout}
T {BL} -28 -366 0 0 0.2 0.2 {}
L 4 -20 370 -20 390 {}
B 5 -22.5 387.5 -17.5 392.5 {name=VSSC dir=inout}
T {VSSC} -28 354 0 0 0.2 0.2 {}
L 4 -100 -340 -80 -340 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=VBN dir=in}
T {VBN} -75 -346 0 0 0.2 0.2 {}
L 4 -100 -320 -80 -320 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=WBL dir=in}
T {WBL} -75 -326 0 0 0.2 0.2 {}
L 4 -100 -300 -80 -300 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=WBLB dir=in}
T {WBLB} -75 -306 0 0 0.2 0.2 {}
L 4 20 -390 20 -370 {}
B 5 17.5 -392.5 22.5 -387.5 {name=VDD dir=inout}
T {VDD} 12 -366 0 0 0.2 0.2 {}
L 4 20 370 20 390 {}
B 5 17.5 387.5 22.5 392.5 {name=VSS dir=inout}
T {VSS} 12 354 0 0 0.2 0.2 {}
L 4 -100 -280 -80 -280 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=WL0 dir=in}
T {WL0} -75 -286 0 0 0.2 0.2 {}
L 4 -100 -260 -80 -260 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=WL1 dir=in}
T {WL1} -75 -266 0 0 0.2 0.2 {}
L 4 -100 -240 -80 -240 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=WL2 dir=in}
T {WL2} -75 -246 0 0 0.2 0.2 {}
L 4 -100 -220 -80 -220 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=WL3 dir=in}
T {WL3} -75 -226 0 0 0.2 0.2 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=WL4 dir=in}
T {WL4} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=WL5 dir=in}
T {WL5} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=WL6 dir=in}
T {WL6} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=WL7 dir=in}
T {WL7} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WL8 dir=in}
T {WL8} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WL9 dir=in}
T {WL9} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WL10 dir=in}
T {WL10} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WL11 dir=in}
T {WL11} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WL12 dir=in}
T {WL12} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL13 dir=in}
T {WL13} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL14 dir=in}
T {WL14} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WL15 dir=in}
T {WL15} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IN0 dir=in}
T {IN0} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IN1 dir=in}
T {IN1} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IN2 dir=in}
T {IN2} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IN3 dir=in}
T {IN3} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IN4 dir=in}
T {IN4} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IN5 dir=in}
T {IN5} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=IN6 dir=in}
T {IN6} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=IN7 dir=in}
T {IN7} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=IN8 dir=in}
T {IN8} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=IN9 dir=in}
T {IN9} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=IN10 dir=in}
T {IN10} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=IN11 dir=in}
T {IN11} -75 254 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=IN12 dir=in}
T {IN12} -75 274 0 0 0.2 0.2 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=IN13 dir=in}
T {IN13} -75 294 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=IN14 dir=in}
T {IN14} -75 314 0 0 0.2 0.2 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=IN15 dir=in}
T {IN15} -75 334 0 0 0.2 0.2 {}
