v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -320 5150 0 0 0.4 0.4 {}
C {iopin.sym} 140 -250 3 0 {name=p1 lab=BL}
C {iopin.sym} 160 5050 1 0 {name=p2 lab=VSSC}
C {ipin.sym} -110 -250 1 0 {name=p3 lab=VBN}
C {ipin.sym} -130 -250 1 0 {name=p4 lab=WBL}
C {ipin.sym} -150 -250 1 0 {name=p5 lab=WBLB}
C {iopin.sym} 100 -250 3 0 {name=p6 lab=VDD}
C {iopin.sym} 120 5050 1 0 {name=p7 lab=VSS}
C {ipin.sym} -300 20 0 0 {name=p8 lab=WL0}
C {ipin.sym} -300 340 0 0 {name=p9 lab=WL1}
C {ipin.sym} -300 660 0 0 {name=p10 lab=WL2}
C {ipin.sym} -300 980 0 0 {name=p11 lab=WL3}
C {ipin.sym} -300 1300 0 0 {name=p12 lab=WL4}
C {ipin.sym} -300 1620 0 0 {name=p13 lab=WL5}
C {ipin.sym} -300 1940 0 0 {name=p14 lab=WL6}
C {ipin.sym} -300 2260 0 0 {name=p15 lab=WL7}
C {ipin.sym} -300 2580 0 0 {name=p16 lab=WL8}
C {ipin.sym} -300 2900 0 0 {name=p17 lab=WL9}
C {ipin.sym} -300 3220 0 0 {name=p18 lab=WL10}
C {ipin.sym} -300 3540 0 0 {name=p19 lab=WL11}
C {ipin.sym} -300 3860 0 0 {name=p20 lab=WL12}
C {ipin.sym} -300 4180 0 0 {name=p21 lab=WL13}
C {ipin.sym} -300 4500 0 0 {name=p22 lab=WL14}
C {ipin.sym} -300 4820 0 0 {name=p23 lab=WL15}
C {ipin.sym} -300 40 0 0 {name=p24 lab=IN0}
C {ipin.sym} -300 360 0 0 {name=p25 lab=IN1}
C {ipin.sym} -300 680 0 0 {name=p26 lab=IN2}
C {ipin.sym} -300 1000 0 0 {name=p27 lab=IN3}
C {ipin.sym} -300 1320 0 0 {name=p28 lab=IN4}
C {ipin.sym} -300 1640 0 0 {name=p29 lab=IN5}
C {ipin.sym} -300 1960 0 0 {name=p30 lab=IN6}
C {ipin.sym} -300 2280 0 0 {name=p31 lab=IN7}
C {ipin.sym} -300 2600 0 0 {name=p32 lab=IN8}
C {ipin.sym} -300 2920 0 0 {name=p33 lab=IN9}
C {ipin.sym} -300 3240 0 0 {name=p34 lab=IN10}
C {ipin.sym} -300 3560 0 0 {name=p35 lab=IN11}
C {ipin.sym} -300 3880 0 0 {name=p36 lab=IN12}
C {ipin.sym} -300 4200 0 0 {name=p37 lab=IN13}
C {ipin.sym} -300 4520 0 0 {name=p38 lab=IN14}
C {ipin.sym} -300 4840 0 0 {name=p39 lab=IN15}
C {cim_bitcell.sym} 0 0 0 0 {name=x0}
C {cim_bitcell.sym} 0 320 0 0 {name=x1}
C {cim_bitcell.sym} 0 640 0 0 {name=x2}
C {cim_bitcell.sym} 0 960 0 0 {name=x3}
C {cim_bitcell.sym} 0 1280 0 0 {name=x4}
C {cim_bitcell.sym} 0 1600 0 0 {name=x5}
C {cim_bitcell.sym} 0 1920 0 0 {name=x6}
C {cim_bitcell.sym} 0 2240 0 0 {name=x7}
C {cim_bitcell.sym} 0 2560 0 0 {name=x8}
C {cim_bitcell.sym} 0 2880 0 0 {name=x9}
C {cim_bitcell.sym} 0 3200 0 0 {name=x10}
C {cim_bitcell.sym} 0 3520 0 0 {name=x11}
C {cim_bitcell.sym} 0 3840 0 0 {name=x12}
C {cim_bitcell.sym} 0 4160 0 0 {name=x13}
C {cim_bitcell.sym} 0 4480 0 0 {name=x14}
C {cim_bitcell.sym} 0 4800 0 0 {name=x15}
N -20 -130 140 -130 {lab=BL}
N -20 190 140 190 {lab=BL}
N -20 510 140 510 {lab=BL}
N -20 830 140 830 {lab=BL}
N -20 1150 140 1150 {lab=BL}
N -20 1470 140 1470 {lab=BL}
N -20 1790 140 1790 {lab=BL}
N -20 2110 140 2110 {lab=BL}
N -20 2430 140 2430 {lab=BL}
N -20 2750 140 2750 {lab=BL}
N -20 3070 140 3070 {lab=BL}
N -20 3390 140 3390 {lab=BL}
N -20 3710 140 3710 {lab=BL}
N -20 4030 140 4030 {lab=BL}
N -20 4350 140 4350 {lab=BL}
N -20 4670 140 4670 {lab=BL}
N -20 -130 -20 -90 {lab=BL}
N -20 190 -20 230 {lab=BL}
N -20 510 -20 550 {lab=BL}
N -20 830 -20 870 {lab=BL}
N -20 1150 -20 1190 {lab=BL}
N -20 1470 -20 1510 {lab=BL}
N -20 1790 -20 1830 {lab=BL}
N -20 2110 -20 2150 {lab=BL}
N -20 2430 -20 2470 {lab=BL}
N -20 2750 -20 2790 {lab=BL}
N -20 3070 -20 3110 {lab=BL}
N -20 3390 -20 3430 {lab=BL}
N -20 3710 -20 3750 {lab=BL}
N -20 4030 -20 4070 {lab=BL}
N -20 4350 -20 4390 {lab=BL}
N -20 4670 -20 4710 {lab=BL}
N 140 -250 140 -130 {lab=BL}
N 140 -130 140 190 {lab=BL}
N 140 190 140 510 {lab=BL}
N 140 510 140 830 {lab=BL}
N 140 830 140 1150 {lab=BL}
N 140 1150 140 1470 {lab=BL}
N 140 1470 140 1790 {lab=BL}
N 140 1790 140 2110 {lab=BL}
N 140 2110 140 2430 {lab=BL}
N 140 2430 140 2750 {lab=BL}
N 140 2750 140 3070 {lab=BL}
N 140 3070 140 3390 {lab=BL}
N 140 3390 140 3710 {lab=BL}
N 140 3710 140 4030 {lab=BL}
N 140 4030 140 4350 {lab=BL}
N 140 4350 140 4670 {lab=BL}
N -300 40 -100 40 {lab=IN0}
N -300 360 -100 360 {lab=IN1}
N -300 3240 -100 3240 {lab=IN10}
N -300 3560 -100 3560 {lab=IN11}
N -300 3880 -100 3880 {lab=IN12}
N -300 4200 -100 4200 {lab=IN13}
N -300 4520 -100 4520 {lab=IN14}
N -300 4840 -100 4840 {lab=IN15}
N -300 680 -100 680 {lab=IN2}
N -300 1000 -100 1000 {lab=IN3}
N -300 1320 -100 1320 {lab=IN4}
N -300 1640 -100 1640 {lab=IN5}
N -300 1960 -100 1960 {lab=IN6}
N -300 2280 -100 2280 {lab=IN7}
N -300 2600 -100 2600 {lab=IN8}
N -300 2920 -100 2920 {lab=IN9}
N -110 -40 -100 -40 {lab=VBN}
N -110 280 -100 280 {lab=VBN}
N -110 600 -100 600 {lab=VBN}
N -110 920 -100 920 {lab=VBN}
N -110 1240 -100 1240 {lab=VBN}
N -110 1560 -100 1560 {lab=VBN}
N -110 1880 -100 1880 {lab=VBN}
N -110 2200 -100 2200 {lab=VBN}
N -110 2520 -100 2520 {lab=VBN}
N -110 2840 -100 2840 {lab=VBN}
N -110 3160 -100 3160 {lab=VBN}
N -110 3480 -100 3480 {lab=VBN}
N -110 3800 -100 3800 {lab=VBN}
N -110 4120 -100 4120 {lab=VBN}
N -110 4440 -100 4440 {lab=VBN}
N -110 4760 -100 4760 {lab=VBN}
N -110 -250 -110 -40 {lab=VBN}
N -110 -40 -110 280 {lab=VBN}
N -110 280 -110 600 {lab=VBN}
N -110 600 -110 920 {lab=VBN}
N -110 920 -110 1240 {lab=VBN}
N -110 1240 -110 1560 {lab=VBN}
N -110 1560 -110 1880 {lab=VBN}
N -110 1880 -110 2200 {lab=VBN}
N -110 2200 -110 2520 {lab=VBN}
N -110 2520 -110 2840 {lab=VBN}
N -110 2840 -110 3160 {lab=VBN}
N -110 3160 -110 3480 {lab=VBN}
N -110 3480 -110 3800 {lab=VBN}
N -110 3800 -110 4120 {lab=VBN}
N -110 4120 -110 4440 {lab=VBN}
N -110 4440 -110 4760 {lab=VBN}
N 20 -110 100 -110 {lab=VDD}
N 20 210 100 210 {lab=VDD}
N 20 530 100 530 {lab=VDD}
N 20 850 100 850 {lab=VDD}
N 20 1170 100 1170 {lab=VDD}
N 20 1490 100 1490 {lab=VDD}
N 20 1810 100 1810 {lab=VDD}
N 20 2130 100 2130 {lab=VDD}
N 20 2450 100 2450 {lab=VDD}
N 20 2770 100 2770 {lab=VDD}
N 20 3090 100 3090 {lab=VDD}
N 20 3410 100 3410 {lab=VDD}
N 20 3730 100 3730 {lab=VDD}
N 20 4050 100 4050 {lab=VDD}
N 20 4370 100 4370 {lab=VDD}
N 20 4690 100 4690 {lab=VDD}
N 20 -110 20 -90 {lab=VDD}
N 20 210 20 230 {lab=VDD}
N 20 530 20 550 {lab=VDD}
N 20 850 20 870 {lab=VDD}
N 20 1170 20 1190 {lab=VDD}
N 20 1490 20 1510 {lab=VDD}
N 20 1810 20 1830 {lab=VDD}
N 20 2130 20 2150 {lab=VDD}
N 20 2450 20 2470 {lab=VDD}
N 20 2770 20 2790 {lab=VDD}
N 20 3090 20 3110 {lab=VDD}
N 20 3410 20 3430 {lab=VDD}
N 20 3730 20 3750 {lab=VDD}
N 20 4050 20 4070 {lab=VDD}
N 20 4370 20 4390 {lab=VDD}
N 20 4690 20 4710 {lab=VDD}
N 100 -250 100 -110 {lab=VDD}
N 100 -110 100 210 {lab=VDD}
N 100 210 100 530 {lab=VDD}
N 100 530 100 850 {lab=VDD}
N 100 850 100 1170 {lab=VDD}
N 100 1170 100 1490 {lab=VDD}
N 100 1490 100 1810 {lab=VDD}
N 100 1810 100 2130 {lab=VDD}
N 100 2130 100 2450 {lab=VDD}
N 100 2450 100 2770 {lab=VDD}
N 100 2770 100 3090 {lab=VDD}
N 100 3090 100 3410 {lab=VDD}
N 100 3410 100 3730 {lab=VDD}
N 100 3730 100 4050 {lab=VDD}
N 100 4050 100 4370 {lab=VDD}
N 100 4370 100 4690 {lab=VDD}
N 20 110 120 110 {lab=VSS}
N 20 430 120 430 {lab=VSS}
N 20 750 120 750 {lab=VSS}
N 20 1070 120 1070 {lab=VSS}
N 20 1390 120 1390 {lab=VSS}
N 20 1710 120 1710 {lab=VSS}
N 20 2030 120 2030 {lab=VSS}
N 20 2350 120 2350 {lab=VSS}
N 20 2670 120 2670 {lab=VSS}
N 20 2990 120 2990 {lab=VSS}
N 20 3310 120 3310 {lab=VSS}
N 20 3630 120 3630 {lab=VSS}
N 20 3950 120 3950 {lab=VSS}
N 20 4270 120 4270 {lab=VSS}
N 20 4590 120 4590 {lab=VSS}
N 20 4910 120 4910 {lab=VSS}
N 20 90 20 110 {lab=VSS}
N 20 410 20 430 {lab=VSS}
N 20 730 20 750 {lab=VSS}
N 20 1050 20 1070 {lab=VSS}
N 20 1370 20 1390 {lab=VSS}
N 20 1690 20 1710 {lab=VSS}
N 20 2010 20 2030 {lab=VSS}
N 20 2330 20 2350 {lab=VSS}
N 20 2650 20 2670 {lab=VSS}
N 20 2970 20 2990 {lab=VSS}
N 20 3290 20 3310 {lab=VSS}
N 20 3610 20 3630 {lab=VSS}
N 20 3930 20 3950 {lab=VSS}
N 20 4250 20 4270 {lab=VSS}
N 20 4570 20 4590 {lab=VSS}
N 20 4890 20 4910 {lab=VSS}
N 120 110 120 430 {lab=VSS}
N 120 430 120 750 {lab=VSS}
N 120 750 120 1070 {lab=VSS}
N 120 1070 120 1390 {lab=VSS}
N 120 1390 120 1710 {lab=VSS}
N 120 1710 120 2030 {lab=VSS}
N 120 2030 120 2350 {lab=VSS}
N 120 2350 120 2670 {lab=VSS}
N 120 2670 120 2990 {lab=VSS}
N 120 2990 120 3310 {lab=VSS}
N 120 3310 120 3630 {lab=VSS}
N 120 3630 120 3950 {lab=VSS}
N 120 3950 120 4270 {lab=VSS}
N 120 4270 120 4590 {lab=VSS}
N 120 4590 120 4910 {lab=VSS}
N 120 4910 120 5050 {lab=VSS}
N -20 130 160 130 {lab=VSSC}
N -20 450 160 450 {lab=VSSC}
N -20 770 160 770 {lab=VSSC}
N -20 1090 160 1090 {lab=VSSC}
N -20 1410 160 1410 {lab=VSSC}
N -20 1730 160 1730 {lab=VSSC}
N -20 2050 160 2050 {lab=VSSC}
N -20 2370 160 2370 {lab=VSSC}
N -20 2690 160 2690 {lab=VSSC}
N -20 3010 160 3010 {lab=VSSC}
N -20 3330 160 3330 {lab=VSSC}
N -20 3650 160 3650 {lab=VSSC}
N -20 3970 160 3970 {lab=VSSC}
N -20 4290 160 4290 {lab=VSSC}
N -20 4610 160 4610 {lab=VSSC}
N -20 4930 160 4930 {lab=VSSC}
N -20 90 -20 130 {lab=VSSC}
N -20 410 -20 450 {lab=VSSC}
N -20 730 -20 770 {lab=VSSC}
N -20 1050 -20 1090 {lab=VSSC}
N -20 1370 -20 1410 {lab=VSSC}
N -20 1690 -20 1730 {lab=VSSC}
N -20 2010 -20 2050 {lab=VSSC}
N -20 2330 -20 2370 {lab=VSSC}
N -20 2650 -20 2690 {lab=VSSC}
N -20 2970 -20 3010 {lab=VSSC}
N -20 3290 -20 3330 {lab=VSSC}
N -20 3610 -20 3650 {lab=VSSC}
N -20 3930 -20 3970 {lab=VSSC}
N -20 4250 -20 4290 {lab=VSSC}
N -20 4570 -20 4610 {lab=VSSC}
N -20 4890 -20 4930 {lab=VSSC}
N 160 130 160 450 {lab=VSSC}
N 160 450 160 770 {lab=VSSC}
N 160 770 160 1090 {lab=VSSC}
N 160 1090 160 1410 {lab=VSSC}
N 160 1410 160 1730 {lab=VSSC}
N 160 1730 160 2050 {lab=VSSC}
N 160 2050 160 2370 {lab=VSSC}
N 160 2370 160 2690 {lab=VSSC}
N 160 2690 160 3010 {lab=VSSC}
N 160 3010 160 3330 {lab=VSSC}
N 160 3330 160 3650 {lab=VSSC}
N 160 3650 160 3970 {lab=VSSC}
N 160 3970 160 4290 {lab=VSSC}
N 160 4290 160 4610 {lab=VSSC}
N 160 4610 160 4930 {lab=VSSC}
N 160 4930 160 5050 {lab=VSSC}
N -130 -20 -100 -20 {lab=WBL}
N -130 300 -100 300 {lab=WBL}
N -130 620 -100 620 {lab=WBL}
N -130 940 -100 940 {lab=WBL}
N -130 1260 -100 1260 {lab=WBL}
N -130 1580 -100 1580 {lab=WBL}
N -130 1900 -100 1900 {lab=WBL}
N -130 2220 -100 2220 {lab=WBL}
N -130 2540 -100 2540 {lab=WBL}
N -130 2860 -100 2860 {lab=WBL}
N -130 3180 -100 3180 {lab=WBL}
N -130 3500 -100 3500 {lab=WBL}
N -130 3820 -100 3820 {lab=WBL}
N -130 4140 -100 4140 {lab=WBL}
N -130 4460 -100 4460 {lab=WBL}
N -130 4780 -100 4780 {lab=WBL}
N -130 -250 -130 -20 {lab=WBL}
N -130 -20 -130 300 {lab=WBL}
N -130 300 -130 620 {lab=WBL}
N -130 620 -130 940 {lab=WBL}
N -130 940 -130 1260 {lab=WBL}
N -130 1260 -130 1580 {lab=WBL}
N -130 1580 -130 1900 {lab=WBL}
N -130 1900 -130 2220 {lab=WBL}
N -130 2220 -130 2540 {lab=WBL}
N -130 2540 -130 2860 {lab=WBL}
N -130 2860 -130 3180 {lab=WBL}
N -130 3180 -130 3500 {lab=WBL}
N -130 3500 -130 3820 {lab=WBL}
N -130 3820 -130 4140 {lab=WBL}
N -130 4140 -130 4460 {lab=WBL}
N -130 4460 -130 4780 {lab=WBL}
N -150 0 -100 0 {lab=WBLB}
N -150 320 -100 320 {lab=WBLB}
N -150 640 -100 640 {lab=WBLB}
N -150 960 -100 960 {lab=WBLB}
N -150 1280 -100 1280 {lab=WBLB}
N -150 1600 -100 1600 {lab=WBLB}
N -150 1920 -100 1920 {lab=WBLB}
N -150 2240 -100 2240 {lab=WBLB}
N -150 2560 -100 2560 {lab=WBLB}
N -150 2880 -100 2880 {lab=WBLB}
N -150 3200 -100 3200 {lab=WBLB}
N -150 3520 -100 3520 {lab=WBLB}
N -150 3840 -100 3840 {lab=WBLB}
N -150 4160 -100 4160 {lab=WBLB}
N -150 4480 -100 4480 {lab=WBLB}
N -150 4800 -100 4800 {lab=WBLB}
N -150 -250 -150 0 {lab=WBLB}
N -150 0 -150 320 {lab=WBLB}
N -150 320 -150 640 {lab=WBLB}
N -150 640 -150 960 {lab=WBLB}
N -150 960 -150 1280 {lab=WBLB}
N -150 1280 -150 1600 {lab=WBLB}
N -150 1600 -150 1920 {lab=WBLB}
N -150 1920 -150 2240 {lab=WBLB}
N -150 2240 -150 2560 {lab=WBLB}
N -150 2560 -150 2880 {lab=WBLB}
N -150 2880 -150 3200 {lab=WBLB}
N -150 3200 -150 3520 {lab=WBLB}
N -150 3520 -150 3840 {lab=WBLB}
N -150 3840 -150 4160 {lab=WBLB}
N -150 4160 -150 4480 {lab=WBLB}
N -150 4480 -150 4800 {lab=WBLB}
N -300 20 -100 20 {lab=WL0}
N -300 340 -100 340 {lab=WL1}
N -300 3220 -100 3220 {lab=WL10}
N -300 3540 -100 3540 {lab=WL11}
N -300 3860 -100 3860 {lab=WL12}
N -300 4180 -100 4180 {lab=WL13}
N -300 4500 -100 4500 {lab=WL14}
N -300 4820 -100 4820 {lab=WL15}
N -300 660 -100 660 {lab=WL2}
N -300 980 -100 980 {lab=WL3}
N -300 1300 -100 1300 {lab=WL4}
N -300 1620 -100 1620 {lab=WL5}
N -300 1940 -100 1940 {lab=WL6}
N -300 2260 -100 2260 {lab=WL7}
N -300 2580 -100 2580 {lab=WL8}
N -300 2900 -100 2900 {lab=WL9}
