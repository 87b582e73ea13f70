v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -400 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSC}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=WBL}
C {ipin.sym} -400 160 0 0 {name=p5 lab=WBLB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {ipin.sym} -400 280 0 0 {name=p8 lab=WL0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=WL1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=WL2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=WL3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=WL4}
C {ipin.sym} -400 480 0 0 {name=p13 lab=WL5}
C {ipin.sym} -400 520 0 0 {name=p14 lab=WL6}
C {ipin.sym} -400 560 0 0 {name=p15 lab=WL7}
C {ipin.sym} -400 600 0 0 {name=p16 lab=WL8}
C {ipin.sym} -400 640 0 0 {name=p17 lab=WL9}
C {ipin.sym} -400 680 0 0 {name=p18 lab=WL10}
C {ipin.sym} -400 720 0 0 {name=p19 lab=WL11}
C {ipin.sym} -400 760 0 0 {name=p20 lab=WL12}
C {ipin.sym} -400 800 0 0 {name=p21 lab=WL13}
C {ipin.sym} -400 840 0 0 {name=p22 lab=WL14}
C {ipin.sym} -400 880 0 0 {name=p23 lab=WL15}
C {ipin.sym} -400 920 0 0 {name=p24 lab=IN0}
C {ipin.sym} -400 960 0 0 {name=p25 lab=IN1}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=IN2}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=IN3}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=IN4}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=IN5}
C {ipin.sym} -400 1160 0 0 {name=p30 lab=IN6}
C {ipin.sym} -400 1200 0 0 {name=p31 lab=IN7}
C {ipin.sym} -400 1240 0 0 {name=p32 lab=IN8}
C {ipin.sym} -400 1280 0 0 {name=p33 lab=IN9}
C {ipin.sym} -400 1320 0 0 {name=p34 lab=IN10}
C {ipin.sym} -400 1360 0 0 {name=p35 lab=IN11}
C {ipin.sym} -400 1400 0 0 {name=p36 lab=IN12}
C {ipin.sym} -400 1440 0 0 {name=p37 lab=IN13}
C {ipin.sym} -400 1480 0 0 {name=p38 lab=IN14}
C {ipin.sym} -400 1520 0 0 {name=p39 lab=IN15}
C {cim_bitcell.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -20 -90 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 90 0 0 {name=l2 lab=VSSC}
C {lab_pin.sym} -100 -40 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=WBL}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=WBLB}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=WL0}
C {lab_pin.sym} -100 40 0 0 {name=l7 lab=IN0}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=VSS}
C {cim_bitcell.sym} 280 0 0 0 {name=x1}
C {lab_pin.sym} 260 -90 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 260 90 0 0 {name=l11 lab=VSSC}
C {lab_pin.sym} 180 -40 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 180 -20 0 0 {name=l13 lab=WBL}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=WBLB}
C {lab_pin.sym} 180 20 0 0 {name=l15 lab=WL1}
C {lab_pin.sym} 180 40 0 0 {name=l16 lab=IN1}
C {lab_pin.sym} 300 -90 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 300 90 0 1 {name=l18 lab=VSS}
C {cim_bitcell.sym} 560 0 0 0 {name=x2}
C {lab_pin.sym} 540 -90 0 0 {name=l19 lab=BL}
C {lab_pin.sym} 540 90 0 0 {name=l20 lab=VSSC}
C {lab_pin.sym} 460 -40 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 460 -20 0 0 {name=l22 lab=WBL}
C {lab_pin.sym} 460 0 0 0 {name=l23 lab=WBLB}
C {lab_pin.sym} 460 20 0 0 {name=l24 lab=WL2}
C {lab_pin.sym} 460 40 0 0 {name=l25 lab=IN2}
C {lab_pin.sym} 580 -90 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 580 90 0 1 {name=l27 lab=VSS}
C {cim_bitcell.sym} 840 0 0 0 {name=x3}
C {lab_pin.sym} 820 -90 0 0 {name=l28 lab=BL}
C {lab_pin.sym} 820 90 0 0 {name=l29 lab=VSSC}
C {lab_pin.sym} 740 -40 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 740 -20 0 0 {name=l31 lab=WBL}
C {lab_pin.sym} 740 0 0 0 {name=l32 lab=WBLB}
C {lab_pin.sym} 740 20 0 0 {name=l33 lab=WL3}
C {lab_pin.sym} 740 40 0 0 {name=l34 lab=IN3}
C {lab_pin.sym} 860 -90 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 860 90 0 1 {name=l36 lab=VSS}
C {cim_bitcell.sym} 0 200 0 0 {name=x4}
C {lab_pin.sym} -20 110 0 0 {name=l37 lab=BL}
C {lab_pin.sym} -20 290 0 0 {name=l38 lab=VSSC}
C {lab_pin.sym} -100 160 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} -100 180 0 0 {name=l40 lab=WBL}
C {lab_pin.sym} -100 200 0 0 {name=l41 lab=WBLB}
C {lab_pin.sym} -100 220 0 0 {name=l42 lab=WL4}
C {lab_pin.sym} -100 240 0 0 {name=l43 lab=IN4}
C {lab_pin.sym} 20 110 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l45 lab=VSS}
C {cim_bitcell.sym} 280 200 0 0 {name=x5}
C {lab_pin.sym} 260 110 0 0 {name=l46 lab=BL}
C {lab_pin.sym} 260 290 0 0 {name=l47 lab=VSSC}
C {lab_pin.sym} 180 160 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 180 180 0 0 {name=l49 lab=WBL}
C {lab_pin.sym} 180 200 0 0 {name=l50 lab=WBLB}
C {lab_pin.sym} 180 220 0 0 {name=l51 lab=WL5}
C {lab_pin.sym} 180 240 0 0 {name=l52 lab=IN5}
C {lab_pin.sym} 300 110 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 300 290 0 1 {name=l54 lab=VSS}
C {cim_bitcell.sym} 560 200 0 0 {name=x6}
C {lab_pin.sym} 540 110 0 0 {name=l55 lab=BL}
C {lab_pin.sym} 540 290 0 0 {name=l56 lab=VSSC}
C {lab_pin.sym} 460 160 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 460 180 0 0 {name=l58 lab=WBL}
C {lab_pin.sym} 460 200 0 0 {name=l59 lab=WBLB}
C {lab_pin.sym} 460 220 0 0 {name=l60 lab=WL6}
C {lab_pin.sym} 460 240 0 0 {name=l61 lab=IN6}
C {lab_pin.sym} 580 110 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 580 290 0 1 {name=l63 lab=VSS}
C {cim_bitcell.sym} 840 200 0 0 {name=x7}
C {lab_pin.sym} 820 110 0 0 {name=l64 lab=BL}
C {lab_pin.sym} 820 290 0 0 {name=l65 lab=VSSC}
C {lab_pin.sym} 740 160 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 740 180 0 0 {name=l67 lab=WBL}
C {lab_pin.sym} 740 200 0 0 {name=l68 lab=WBLB}
C {lab_pin.sym} 740 220 0 0 {name=l69 lab=WL7}
C {lab_pin.sym} 740 240 0 0 {name=l70 lab=IN7}
C {lab_pin.sym} 860 110 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 860 290 0 1 {name=l72 lab=VSS}
C {cim_bitcell.sym} 0 400 0 0 {name=x8}
C {lab_pin.sym} -20 310 0 0 {name=l73 lab=BL}
C {lab_pin.sym} -20 490 0 0 {name=l74 lab=VSSC}
C {lab_pin.sym} -100 360 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} -100 380 0 0 {name=l76 lab=WBL}
C {lab_pin.sym} -100 400 0 0 {name=l77 lab=WBLB}
C {lab_pin.sym} -100 420 0 0 {name=l78 lab=WL8}
C {lab_pin.sym} -100 440 0 0 {name=l79 lab=IN8}
C {lab_pin.sym} 20 310 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l81 lab=VSS}
C {cim_bitcell.sym} 280 400 0 0 {name=x9}
C {lab_pin.sym} 260 310 0 0 {name=l82 lab=BL}
C {lab_pin.sym} 260 490 0 0 {name=l83 lab=VSSC}
C {lab_pin.sym} 180 360 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 180 380 0 0 {name=l85 lab=WBL}
C {lab_pin.sym} 180 400 0 0 {name=l86 lab=WBLB}
C {lab_pin.sym} 180 420 0 0 {name=l87 lab=WL9}
C {lab_pin.sym} 180 440 0 0 {name=l88 lab=IN9}
C {lab_pin.sym} 300 310 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 300 490 0 1 {name=l90 lab=VSS}
C {cim_bitcell.sym} 560 400 0 0 {name=x10}
C {lab_pin.sym} 540 310 0 0 {name=l91 lab=BL}
C {lab_pin.sym} 540 490 0 0 {name=l92 lab=VSSC}
C {lab_pin.sym} 460 360 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 460 380 0 0 {name=l94 lab=WBL}
C {lab_pin.sym} 460 400 0 0 {name=l95 lab=WBLB}
C {lab_pin.sym} 460 420 0 0 {name=l96 lab=WL10}
C {lab_pin.sym} 460 440 0 0 {name=l97 lab=IN10}
C {lab_pin.sym} 580 310 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 580 490 0 1 {name=l99 lab=VSS}
C {cim_bitcell.sym} 840 400 0 0 {name=x11}
C {lab_pin.sym} 820 310 0 0 {name=l100 lab=BL}
C {lab_pin.sym} 820 490 0 0 {name=l101 lab=VSSC}
C {lab_pin.sym} 740 360 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 740 380 0 0 {name=l103 lab=WBL}
C {lab_pin.sym} 740 400 0 0 {name=l104 lab=WBLB}
C {lab_pin.sym} 740 420 0 0 {name=l105 lab=WL11}
C {lab_pin.sym} 740 440 0 0 {name=l106 lab=IN11}
C {lab_pin.sym} 860 310 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 860 490 0 1 {name=l108 lab=VSS}
C {cim_bitcell.sym} 0 600 0 0 {name=x12}
C {lab_pin.sym} -20 510 0 0 {name=l109 lab=BL}
C {lab_pin.sym} -20 690 0 0 {name=l110 lab=VSSC}
C {lab_pin.sym} -100 560 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} -100 580 0 0 {name=l112 lab=WBL}
C {lab_pin.sym} -100 600 0 0 {name=l113 lab=WBLB}
C {lab_pin.sym} -100 620 0 0 {name=l114 lab=WL12}
C {lab_pin.sym} -100 640 0 0 {name=l115 lab=IN12}
C {lab_pin.sym} 20 510 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 20 690 0 1 {name=l117 lab=VSS}
C {cim_bitcell.sym} 280 600 0 0 {name=x13}
C {lab_pin.sym} 260 510 0 0 {name=l118 lab=BL}
C {lab_pin.sym} 260 690 0 0 {name=l119 lab=VSSC}
C {lab_pin.sym} 180 560 0 0 {name=l120 lab=VBN}
C {lab_pin.sym} 180 580 0 0 {name=l121 lab=WBL}
C {lab_pin.sym} 180 600 0 0 {name=l122 lab=WBLB}
C {lab_pin.sym} 180 620 0 0 {name=l123 lab=WL13}
C {lab_pin.sym} 180 640 0 0 {name=l124 lab=IN13}
C {lab_pin.sym} 300 510 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 300 690 0 1 {name=l126 lab=VSS}
C {cim_bitcell.sym} 560 600 0 0 {name=x14}
C {lab_pin.sym} 540 510 0 0 {name=l127 lab=BL}
C {lab_pin.sym} 540 690 0 0 {name=l128 lab=VSSC}
C {lab_pin.sym} 460 560 0 0 {name=l129 lab=VBN}
C {lab_pin.sym} 460 580 0 0 {name=l130 lab=WBL}
C {lab_pin.sym} 460 600 0 0 {name=l131 lab=WBLB}
C {lab_pin.sym} 460 620 0 0 {name=l132 lab=WL14}
C {lab_pin.sym} 460 640 0 0 {name=l133 lab=IN14}
C {lab_pin.sym} 580 510 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 580 690 0 1 {name=l135 lab=VSS}
C {cim_bitcell.sym} 840 600 0 0 {name=x15}
C {lab_pin.sym} 820 510 0 0 {name=l136 lab=BL}
C {lab_pin.sym} 820 690 0 0 {name=l137 lab=VSSC}
C {lab_pin.sym} 740 560 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 740 580 0 0 {name=l139 lab=WBL}
C {lab_pin.sym} 740 600 0 0 {name=l140 lab=WBLB}
C {lab_pin.sym} 740 620 0 0 {name=l141 lab=WL15}
C {lab_pin.sym} 740 640 0 0 {name=l142 lab=IN15}
C {lab_pin.sym} 860 510 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 860 690 0 1 {name=l144 lab=VSS}
