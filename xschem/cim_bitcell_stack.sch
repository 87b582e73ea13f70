v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -320 5150 0 0 0.4 0.4 {}
C {iopin.sym} 140 -250 3 0 {name=p1 lab=BL}
C {iopin.sym} 180 -250 3 0 {name=p2 lab=DUMP}
C {iopin.sym} 160 5050 1 0 {name=p3 lab=VSSC}
C {ipin.sym} -110 -250 1 0 {name=p4 lab=VBN}
C {ipin.sym} -130 -250 1 0 {name=p5 lab=WBL}
C {ipin.sym} -150 -250 1 0 {name=p6 lab=WBLB}
C {iopin.sym} 100 -250 3 0 {name=p7 lab=VDD}
C {iopin.sym} 120 5050 1 0 {name=p8 lab=VSS}
C {ipin.sym} -300 20 0 0 {name=p9 lab=WL0}
C {ipin.sym} -300 340 0 0 {name=p10 lab=WL1}
C {ipin.sym} -300 660 0 0 {name=p11 lab=WL2}
C {ipin.sym} -300 980 0 0 {name=p12 lab=WL3}
C {ipin.sym} -300 1300 0 0 {name=p13 lab=WL4}
C {ipin.sym} -300 1620 0 0 {name=p14 lab=WL5}
C {ipin.sym} -300 1940 0 0 {name=p15 lab=WL6}
C {ipin.sym} -300 2260 0 0 {name=p16 lab=WL7}
C {ipin.sym} -300 2580 0 0 {name=p17 lab=WL8}
C {ipin.sym} -300 2900 0 0 {name=p18 lab=WL9}
C {ipin.sym} -300 3220 0 0 {name=p19 lab=WL10}
C {ipin.sym} -300 3540 0 0 {name=p20 lab=WL11}
C {ipin.sym} -300 3860 0 0 {name=p21 lab=WL12}
C {ipin.sym} -300 4180 0 0 {name=p22 lab=WL13}
C {ipin.sym} -300 4500 0 0 {name=p23 lab=WL14}
C {ipin.sym} -300 4820 0 0 {name=p24 lab=WL15}
C {ipin.sym} -300 40 0 0 {name=p25 lab=IN0}
C {ipin.sym} -300 360 0 0 {name=p26 lab=IN1}
C {ipin.sym} -300 680 0 0 {name=p27 lab=IN2}
C {ipin.sym} -300 1000 0 0 {name=p28 lab=IN3}
C {ipin.sym} -300 1320 0 0 {name=p29 lab=IN4}
C {ipin.sym} -300 1640 0 0 {name=p30 lab=IN5}
C {ipin.sym} -300 1960 0 0 {name=p31 lab=IN6}
C {ipin.sym} -300 2280 0 0 {name=p32 lab=IN7}
C {ipin.sym} -300 2600 0 0 {name=p33 lab=IN8}
C {ipin.sym} -300 2920 0 0 {name=p34 lab=IN9}
C {ipin.sym} -300 3240 0 0 {name=p35 lab=IN10}
C {ipin.sym} -300 3560 0 0 {name=p36 lab=IN11}
C {ipin.sym} -300 3880 0 0 {name=p37 lab=IN12}
C {ipin.sym} -300 4200 0 0 {name=p38 lab=IN13}
C {ipin.sym} -300 4520 0 0 {name=p39 lab=IN14}
C {ipin.sym} -300 4840 0 0 {name=p40 lab=IN15}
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
N 140 -210 160 -210 {lab=BL}
N -40 -130 160 -130 {lab=BL}
N -40 190 160 190 {lab=BL}
N -40 510 160 510 {lab=BL}
N -40 830 160 830 {lab=BL}
N -40 1150 160 1150 {lab=BL}
N -40 1470 160 1470 {lab=BL}
N -40 1790 160 1790 {lab=BL}
N -40 2110 160 2110 {lab=BL}
N -40 2430 160 2430 {lab=BL}
N -40 2750 160 2750 {lab=BL}
N -40 3070 160 3070 {lab=BL}
N -40 3390 160 3390 {lab=BL}
N -40 3710 160 3710 {lab=BL}
N -40 4030 160 4030 {lab=BL}
N -40 4350 160 4350 {lab=BL}
N -40 4670 160 4670 {lab=BL}
N -40 -130 -40 -90 {lab=BL}
N -40 190 -40 230 {lab=BL}
N -40 510 -40 550 {lab=BL}
N -40 830 -40 870 {lab=BL}
N -40 1150 -40 1190 {lab=BL}
N -40 1470 -40 1510 {lab=BL}
N -40 1790 -40 1830 {lab=BL}
N -40 2110 -40 2150 {lab=BL}
N -40 2430 -40 2470 {lab=BL}
N -40 2750 -40 2790 {lab=BL}
N -40 3070 -40 3110 {lab=BL}
N -40 3390 -40 3430 {lab=BL}
N -40 3710 -40 3750 {lab=BL}
N -40 4030 -40 4070 {lab=BL}
N -40 4350 -40 4390 {lab=BL}
N -40 4670 -40 4710 {lab=BL}
N 140 -250 140 -210 {lab=BL}
N 160 -210 160 -130 {lab=BL}
N 160 -130 160 190 {lab=BL}
N 160 190 160 510 {lab=BL}
N 160 510 160 830 {lab=BL}
N 160 830 160 1150 {lab=BL}
N 160 1150 160 1470 {lab=BL}
N 160 1470 160 1790 {lab=BL}
N 160 1790 160 2110 {lab=BL}
N 160 2110 160 2430 {lab=BL}
N 160 2430 160 2750 {lab=BL}
N 160 2750 160 3070 {lab=BL}
N 160 3070 160 3390 {lab=BL}
N 160 3390 160 3710 {lab=BL}
N 160 3710 160 4030 {lab=BL}
N 160 4030 160 4350 {lab=BL}
N 160 4350 160 4670 {lab=BL}
N 0 -150 180 -150 {lab=DUMP}
N 0 170 180 170 {lab=DUMP}
N 0 490 180 490 {lab=DUMP}
N 0 810 180 810 {lab=DUMP}
N 0 1130 180 1130 {lab=DUMP}
N 0 1450 180 1450 {lab=DUMP}
N 0 1770 180 1770 {lab=DUMP}
N 0 2090 180 2090 {lab=DUMP}
N 0 2410 180 2410 {lab=DUMP}
N 0 2730 180 2730 {lab=DUMP}
N 0 3050 180 3050 {lab=DUMP}
N 0 3370 180 3370 {lab=DUMP}
N 0 3690 180 3690 {lab=DUMP}
N 0 4010 180 4010 {lab=DUMP}
N 0 4330 180 4330 {lab=DUMP}
N 0 4650 180 4650 {lab=DUMP}
N 0 -150 0 -90 {lab=DUMP}
N 0 170 0 230 {lab=DUMP}
N 0 490 0 550 {lab=DUMP}
N 0 810 0 870 {lab=DUMP}
N 0 1130 0 1190 {lab=DUMP}
N 0 1450 0 1510 {lab=DUMP}
N 0 1770 0 1830 {lab=DUMP}
N 0 2090 0 2150 {lab=DUMP}
N 0 2410 0 2470 {lab=DUMP}
N 0 2730 0 2790 {lab=DUMP}
N 0 3050 0 3110 {lab=DUMP}
N 0 3370 0 3430 {lab=DUMP}
N 0 3690 0 3750 {lab=DUMP}
N 0 4010 0 4070 {lab=DUMP}
N 0 4330 0 4390 {lab=DUMP}
N 0 4650 0 4710 {lab=DUMP}
N 180 -250 180 -150 {lab=DUMP}
N 180 -150 180 170 {lab=DUMP}
N 180 170 180 490 {lab=DUMP}
N 180 490 180 810 {lab=DUMP}
N 180 810 180 1130 {lab=DUMP}
N 180 1130 180 1450 {lab=DUMP}
N 180 1450 180 1770 {lab=DUMP}
N 180 1770 180 2090 {lab=DUMP}
N 180 2090 180 2410 {lab=DUMP}
N 180 2410 180 2730 {lab=DUMP}
N 180 2730 180 3050 {lab=DUMP}
N 180 3050 180 3370 {lab=DUMP}
N 180 3370 180 3690 {lab=DUMP}
N 180 3690 180 4010 {lab=DUMP}
N 180 4010 180 4330 {lab=DUMP}
N 180 4330 180 4650 {lab=DUMP}
N -300 40 -120 40 {lab=IN0}
N -300 360 -120 360 {lab=IN1}
N -300 3240 -120 3240 {lab=IN10}
N -300 3560 -120 3560 {lab=IN11}
N -300 3880 -120 3880 {lab=IN12}
N -300 4200 -120 4200 {lab=IN13}
N -300 4520 -120 4520 {lab=IN14}
N -300 4840 -120 4840 {lab=IN15}
N -300 680 -120 680 {lab=IN2}
N -300 1000 -120 1000 {lab=IN3}
N -300 1320 -120 1320 {lab=IN4}
N -300 1640 -120 1640 {lab=IN5}
N -300 1960 -120 1960 {lab=IN6}
N -300 2280 -120 2280 {lab=IN7}
N -300 2600 -120 2600 {lab=IN8}
N -300 2920 -120 2920 {lab=IN9}
N -130 -230 -110 -230 {lab=VBN}
N -130 -40 -120 -40 {lab=VBN}
N -130 280 -120 280 {lab=VBN}
N -130 600 -120 600 {lab=VBN}
N -130 920 -120 920 {lab=VBN}
N -130 1240 -120 1240 {lab=VBN}
N -130 1560 -120 1560 {lab=VBN}
N -130 1880 -120 1880 {lab=VBN}
N -130 2200 -120 2200 {lab=VBN}
N -130 2520 -120 2520 {lab=VBN}
N -130 2840 -120 2840 {lab=VBN}
N -130 3160 -120 3160 {lab=VBN}
N -130 3480 -120 3480 {lab=VBN}
N -130 3800 -120 3800 {lab=VBN}
N -130 4120 -120 4120 {lab=VBN}
N -130 4440 -120 4440 {lab=VBN}
N -130 4760 -120 4760 {lab=VBN}
N -130 -230 -130 -40 {lab=VBN}
N -130 -40 -130 280 {lab=VBN}
N -130 280 -130 600 {lab=VBN}
N -130 600 -130 920 {lab=VBN}
N -130 920 -130 1240 {lab=VBN}
N -130 1240 -130 1560 {lab=VBN}
N -130 1560 -130 1880 {lab=VBN}
N -130 1880 -130 2200 {lab=VBN}
N -130 2200 -130 2520 {lab=VBN}
N -130 2520 -130 2840 {lab=VBN}
N -130 2840 -130 3160 {lab=VBN}
N -130 3160 -130 3480 {lab=VBN}
N -130 3480 -130 3800 {lab=VBN}
N -130 3800 -130 4120 {lab=VBN}
N -130 4120 -130 4440 {lab=VBN}
N -130 4440 -130 4760 {lab=VBN}
N -110 -250 -110 -230 {lab=VBN}
N 100 -230 120 -230 {lab=VDD}
N 40 -110 120 -110 {lab=VDD}
N 40 210 120 210 {lab=VDD}
N 40 530 120 530 {lab=VDD}
N 40 850 120 850 {lab=VDD}
N 40 1170 120 1170 {lab=VDD}
N 40 1490 120 1490 {lab=VDD}
N 40 1810 120 1810 {lab=VDD}
N 40 2130 120 2130 {lab=VDD}
N 40 2450 120 2450 {lab=VDD}
N 40 2770 120 2770 {lab=VDD}
N 40 3090 120 3090 {lab=VDD}
N 40 3410 120 3410 {lab=VDD}
N 40 3730 120 3730 {lab=VDD}
N 40 4050 120 4050 {lab=VDD}
N 40 4370 120 4370 {lab=VDD}
N 40 4690 120 4690 {lab=VDD}
N 40 -110 40 -90 {lab=VDD}
N 40 210 40 230 {lab=VDD}
N 40 530 40 550 {lab=VDD}
N 40 850 40 870 {lab=VDD}
N 40 1170 40 1190 {lab=VDD}
N 40 1490 40 1510 {lab=VDD}
N 40 1810 40 1830 {lab=VDD}
N 40 2130 40 2150 {lab=VDD}
N 40 2450 40 2470 {lab=VDD}
N 40 2770 40 2790 {lab=VDD}
N 40 3090 40 3110 {lab=VDD}
N 40 3410 40 3430 {lab=VDD}
N 40 3730 40 3750 {lab=VDD}
N 40 4050 40 4070 {lab=VDD}
N 40 4370 40 4390 {lab=VDD}
N 40 4690 40 4710 {lab=VDD}
N 100 -250 100 -230 {lab=VDD}
N 120 -230 120 -110 {lab=VDD}
N 120 -110 120 210 {lab=VDD}
N 120 210 120 530 {lab=VDD}
N 120 530 120 850 {lab=VDD}
N 120 850 120 1170 {lab=VDD}
N 120 1170 120 1490 {lab=VDD}
N 120 1490 120 1810 {lab=VDD}
N 120 1810 120 2130 {lab=VDD}
N 120 2130 120 2450 {lab=VDD}
N 120 2450 120 2770 {lab=VDD}
N 120 2770 120 3090 {lab=VDD}
N 120 3090 120 3410 {lab=VDD}
N 120 3410 120 3730 {lab=VDD}
N 120 3730 120 4050 {lab=VDD}
N 120 4050 120 4370 {lab=VDD}
N 120 4370 120 4690 {lab=VDD}
N 20 110 140 110 {lab=VSS}
N 20 430 140 430 {lab=VSS}
N 20 750 140 750 {lab=VSS}
N 20 1070 140 1070 {lab=VSS}
N 20 1390 140 1390 {lab=VSS}
N 20 1710 140 1710 {lab=VSS}
N 20 2030 140 2030 {lab=VSS}
N 20 2350 140 2350 {lab=VSS}
N 20 2670 140 2670 {lab=VSS}
N 20 2990 140 2990 {lab=VSS}
N 20 3310 140 3310 {lab=VSS}
N 20 3630 140 3630 {lab=VSS}
N 20 3950 140 3950 {lab=VSS}
N 20 4270 140 4270 {lab=VSS}
N 20 4590 140 4590 {lab=VSS}
N 20 4910 140 4910 {lab=VSS}
N 120 5030 140 5030 {lab=VSS}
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
N 120 5030 120 5050 {lab=VSS}
N 140 110 140 430 {lab=VSS}
N 140 430 140 750 {lab=VSS}
N 140 750 140 1070 {lab=VSS}
N 140 1070 140 1390 {lab=VSS}
N 140 1390 140 1710 {lab=VSS}
N 140 1710 140 2030 {lab=VSS}
N 140 2030 140 2350 {lab=VSS}
N 140 2350 140 2670 {lab=VSS}
N 140 2670 140 2990 {lab=VSS}
N 140 2990 140 3310 {lab=VSS}
N 140 3310 140 3630 {lab=VSS}
N 140 3630 140 3950 {lab=VSS}
N 140 3950 140 4270 {lab=VSS}
N 140 4270 140 4590 {lab=VSS}
N 140 4590 140 4910 {lab=VSS}
N 140 4910 140 5030 {lab=VSS}
N -20 130 200 130 {lab=VSSC}
N -20 450 200 450 {lab=VSSC}
N -20 770 200 770 {lab=VSSC}
N -20 1090 200 1090 {lab=VSSC}
N -20 1410 200 1410 {lab=VSSC}
N -20 1730 200 1730 {lab=VSSC}
N -20 2050 200 2050 {lab=VSSC}
N -20 2370 200 2370 {lab=VSSC}
N -20 2690 200 2690 {lab=VSSC}
N -20 3010 200 3010 {lab=VSSC}
N -20 3330 200 3330 {lab=VSSC}
N -20 3650 200 3650 {lab=VSSC}
N -20 3970 200 3970 {lab=VSSC}
N -20 4290 200 4290 {lab=VSSC}
N -20 4610 200 4610 {lab=VSSC}
N -20 4930 200 4930 {lab=VSSC}
N 160 5010 200 5010 {lab=VSSC}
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
N 160 5010 160 5050 {lab=VSSC}
N 200 130 200 450 {lab=VSSC}
N 200 450 200 770 {lab=VSSC}
N 200 770 200 1090 {lab=VSSC}
N 200 1090 200 1410 {lab=VSSC}
N 200 1410 200 1730 {lab=VSSC}
N 200 1730 200 2050 {lab=VSSC}
N 200 2050 200 2370 {lab=VSSC}
N 200 2370 200 2690 {lab=VSSC}
N 200 2690 200 3010 {lab=VSSC}
N 200 3010 200 3330 {lab=VSSC}
N 200 3330 200 3650 {lab=VSSC}
N 200 3650 200 3970 {lab=VSSC}
N 200 3970 200 4290 {lab=VSSC}
N 200 4290 200 4610 {lab=VSSC}
N 200 4610 200 4930 {lab=VSSC}
N 200 4930 200 5010 {lab=VSSC}
N -160 -240 -130 -240 {lab=WBL}
N -160 -20 -120 -20 {lab=WBL}
N -160 300 -120 300 {lab=WBL}
N -160 620 -120 620 {lab=WBL}
N -160 940 -120 940 {lab=WBL}
N -160 1260 -120 1260 {lab=WBL}
N -160 1580 -120 1580 {lab=WBL}
N -160 1900 -120 1900 {lab=WBL}
N -160 2220 -120 2220 {lab=WBL}
N -160 2540 -120 2540 {lab=WBL}
N -160 2860 -120 2860 {lab=WBL}
N -160 3180 -120 3180 {lab=WBL}
N -160 3500 -120 3500 {lab=WBL}
N -160 3820 -120 3820 {lab=WBL}
N -160 4140 -120 4140 {lab=WBL}
N -160 4460 -120 4460 {lab=WBL}
N -160 4780 -120 4780 {lab=WBL}
N -160 -240 -160 -20 {lab=WBL}
N -160 -20 -160 300 {lab=WBL}
N -160 300 -160 620 {lab=WBL}
N -160 620 -160 940 {lab=WBL}
N -160 940 -160 1260 {lab=WBL}
N -160 1260 -160 1580 {lab=WBL}
N -160 1580 -160 1900 {lab=WBL}
N -160 1900 -160 2220 {lab=WBL}
N -160 2220 -160 2540 {lab=WBL}
N -160 2540 -160 2860 {lab=WBL}
N -160 2860 -160 3180 {lab=WBL}
N -160 3180 -160 3500 {lab=WBL}
N -160 3500 -160 3820 {lab=WBL}
N -160 3820 -160 4140 {lab=WBL}
N -160 4140 -160 4460 {lab=WBL}
N -160 4460 -160 4780 {lab=WBL}
N -130 -250 -130 -240 {lab=WBL}
N -180 -230 -150 -230 {lab=WBLB}
N -180 0 -120 0 {lab=WBLB}
N -180 320 -120 320 {lab=WBLB}
N -180 640 -120 640 {lab=WBLB}
N -180 960 -120 960 {lab=WBLB}
N -180 1280 -120 1280 {lab=WBLB}
N -180 1600 -120 1600 {lab=WBLB}
N -180 1920 -120 1920 {lab=WBLB}
N -180 2240 -120 2240 {lab=WBLB}
N -180 2560 -120 2560 {lab=WBLB}
N -180 2880 -120 2880 {lab=WBLB}
N -180 3200 -120 3200 {lab=WBLB}
N -180 3520 -120 3520 {lab=WBLB}
N -180 3840 -120 3840 {lab=WBLB}
N -180 4160 -120 4160 {lab=WBLB}
N -180 4480 -120 4480 {lab=WBLB}
N -180 4800 -120 4800 {lab=WBLB}
N -180 -230 -180 0 {lab=WBLB}
N -180 0 -180 320 {lab=WBLB}
N -180 320 -180 640 {lab=WBLB}
N -180 640 -180 960 {lab=WBLB}
N -180 960 -180 1280 {lab=WBLB}
N -180 1280 -180 1600 {lab=WBLB}
N -180 1600 -180 1920 {lab=WBLB}
N -180 1920 -180 2240 {lab=WBLB}
N -180 2240 -180 2560 {lab=WBLB}
N -180 2560 -180 2880 {lab=WBLB}
N -180 2880 -180 3200 {lab=WBLB}
N -180 3200 -180 3520 {lab=WBLB}
N -180 3520 -180 3840 {lab=WBLB}
N -180 3840 -180 4160 {lab=WBLB}
N -180 4160 -180 4480 {lab=WBLB}
N -180 4480 -180 4800 {lab=WBLB}
N -150 -250 -150 -230 {lab=WBLB}
N -300 20 -120 20 {lab=WL0}
N -300 340 -120 340 {lab=WL1}
N -300 3220 -120 3220 {lab=WL10}
N -300 3540 -120 3540 {lab=WL11}
N -300 3860 -120 3860 {lab=WL12}
N -300 4180 -120 4180 {lab=WL13}
N -300 4500 -120 4500 {lab=WL14}
N -300 4820 -120 4820 {lab=WL15}
N -300 660 -120 660 {lab=WL2}
N -300 980 -120 980 {lab=WL3}
N -300 1300 -120 1300 {lab=WL4}
N -300 1620 -120 1620 {lab=WL5}
N -300 1940 -120 1940 {lab=WL6}
N -300 2260 -120 2260 {lab=WL7}
N -300 2580 -120 2580 {lab=WL8}
N -300 2900 -120 2900 {lab=WL9}
