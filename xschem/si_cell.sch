v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -2820 480 0 0 0.4 0.4 {}
C {iopin.sym} 2300 -640 0 0 {name=p1 lab=B}
C {iopin.sym} 2300 -600 0 0 {name=p2 lab=O}
C {ipin.sym} -2800 -640 0 0 {name=p3 lab=VREF}
C {ipin.sym} -2800 -600 0 0 {name=p4 lab=VBL}
C {ipin.sym} -2800 -560 0 0 {name=p5 lab=NB}
C {ipin.sym} -2800 -520 0 0 {name=p6 lab=NC}
C {ipin.sym} -2800 -480 0 0 {name=p7 lab=PB}
C {ipin.sym} -2800 -440 0 0 {name=p8 lab=S2}
C {ipin.sym} -2800 -400 0 0 {name=p9 lab=S2B}
C {ipin.sym} -2800 -360 0 0 {name=p10 lab=S2F}
C {ipin.sym} -2800 -320 0 0 {name=p11 lab=S2FB}
C {ipin.sym} -2800 -280 0 0 {name=p12 lab=SD}
C {ipin.sym} -2800 -240 0 0 {name=p13 lab=SDB}
C {ipin.sym} -2800 -200 0 0 {name=p14 lab=S1}
C {ipin.sym} -2800 -160 0 0 {name=p15 lab=S1B}
C {ipin.sym} -2800 -120 0 0 {name=p16 lab=SO}
C {ipin.sym} -2800 -80 0 0 {name=p17 lab=SOB}
C {ipin.sym} -2800 -40 0 0 {name=p18 lab=EN}
C {ipin.sym} -2800 0 0 0 {name=p19 lab=ENB}
C {iopin.sym} 2300 -560 0 0 {name=p20 lab=VDD}
C {iopin.sym} 2300 -520 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -620 0 0 {name=M1 w=5.0u l=1.0u ng=1 m=4 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -440 0 0 {name=M2 w=10u l=0.3u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 160 0 0 {name=MJC w=1u l=1.0u ng=1 m=16 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 360 0 0 {name=MJ w=1u l=4u ng=1 m=16 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -440 0 0 {name=MF1 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 0 {name=MF1S w=1u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -440 0 0 {name=MF2 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MF2S w=1u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -50 0 0 {name=MRA w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -50 0 0 {name=MRB w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 360 0 0 {name=MRT w=1u l=4u ng=1 m=2 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -620 0 0 {name=MLA w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -620 0 0 {name=MLB w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -620 0 0 {name=MS w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 360 0 0 {name=MSL w=1u l=4u ng=1 m=4 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 -50 0 0 {name=MZN w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -50 0 1 {name=MZP w=0.15u l=2.5u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/cap_cmim.sym} 1830 -260 0 0 {name=CC model=cap_cmim w=5.11e-06 l=5.11e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2220 -620 0 0 {name=MIE w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2220 -440 0 0 {name=MIT w=1u l=2u ng=1 m=4 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2340 -260 0 0 {name=MIA w=2u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -260 0 0 {name=MIB w=2u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2340 160 0 0 {name=MNA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 160 0 0 {name=MNB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1590 160 0 0 {name=MNA2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 160 0 0 {name=MNB2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -620 0 0 {name=MPP w=1u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -1590 -620 0 0 {name=MPP2 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2490 360 0 0 {name=MCN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2010 -620 0 0 {name=MCP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/cap_cmim.sym} -1350 -260 0 0 {name=CIN model=cap_cmim w=1.408e-05 l=1.408e-05 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 -50 0 0 {name=M2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -930 -50 0 1 {name=M2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -690 -50 0 0 {name=MD2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -50 0 1 {name=MD2P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 160 0 0 {name=MFN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -930 160 0 1 {name=MFP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -690 160 0 0 {name=MDFN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 160 0 1 {name=MDFP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/cap_cmim.sym} -270 50 0 0 {name=C2 model=cap_cmim w=3.01e-06 l=3.01e-06 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -270 260 0 0 {name=C1 model=cap_cmim w=5.25e-06 l=5.25e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 -260 0 0 {name=MDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -930 -260 0 1 {name=MDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -50 0 0 {name=M1N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 -50 0 1 {name=M1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -260 0 0 {name=MON w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 -260 0 1 {name=MOP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 160 0 0 {name=MKN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 160 0 1 {name=MKP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
N -1570 -570 -1200 -570 {lab=A}
N -1200 -310 -1120 -310 {lab=A}
N -1120 -310 -950 -310 {lab=A}
N -1350 -210 -1200 -210 {lab=A}
N -1200 -100 -1120 -100 {lab=A}
N -1120 -100 -950 -100 {lab=A}
N -1570 110 -1200 110 {lab=A}
N -1200 110 -1120 110 {lab=A}
N -1120 110 -950 110 {lab=A}
N -1570 -590 -1570 -570 {lab=A}
N -1570 110 -1570 130 {lab=A}
N -1350 -230 -1350 -210 {lab=A}
N -1200 -570 -1200 -310 {lab=A}
N -1200 -310 -1200 -210 {lab=A}
N -1200 -210 -1200 -100 {lab=A}
N -1200 -100 -1200 110 {lab=A}
N -1120 -310 -1120 -290 {lab=A}
N -1120 -100 -1120 -80 {lab=A}
N -1120 110 -1120 130 {lab=A}
N -950 -310 -950 -290 {lab=A}
N -950 -100 -950 -80 {lab=A}
N -950 110 -950 130 {lab=A}
N -2370 -640 2300 -640 {lab=B}
N -2370 -350 -1350 -350 {lab=B}
N -2370 -260 -2360 -260 {lab=B}
N -2370 -140 200 -140 {lab=B}
N 200 -140 370 -140 {lab=B}
N -2370 70 200 70 {lab=B}
N 200 70 370 70 {lab=B}
N -2370 -640 -2370 -350 {lab=B}
N -2370 -350 -2370 -260 {lab=B}
N -2370 -260 -2370 -140 {lab=B}
N -2370 -140 -2370 70 {lab=B}
N -1350 -350 -1350 -290 {lab=B}
N 200 -140 200 -80 {lab=B}
N 200 70 200 130 {lab=B}
N 370 -140 370 -80 {lab=B}
N 370 70 370 130 {lab=B}
N -90 -550 1640 -550 {lab=C}
N -90 -440 -80 -440 {lab=C}
N -90 -120 1850 -120 {lab=C}
N -90 20 2020 20 {lab=C}
N -90 290 1640 290 {lab=C}
N -90 -550 -90 -440 {lab=C}
N -90 -440 -90 -120 {lab=C}
N -90 -120 -90 20 {lab=C}
N -90 20 -90 290 {lab=C}
N 1640 -590 1640 -550 {lab=C}
N 1640 290 1640 330 {lab=C}
N 1850 -120 1850 -80 {lab=C}
N 2020 -20 2020 20 {lab=C}
N 1830 -210 1870 -210 {lab=CZ}
N 1870 -100 2020 -100 {lab=CZ}
N 1850 0 1870 0 {lab=CZ}
N 1830 -230 1830 -210 {lab=CZ}
N 1850 -20 1850 0 {lab=CZ}
N 1870 -210 1870 -100 {lab=CZ}
N 1870 -100 1870 0 {lab=CZ}
N 2020 -100 2020 -80 {lab=CZ}
N -40 -310 200 -310 {lab=D}
N 200 -310 370 -310 {lab=D}
N -1120 -210 -950 -210 {lab=D}
N -950 -210 -40 -210 {lab=D}
N -40 0 200 0 {lab=D}
N 200 0 370 0 {lab=D}
N -1120 -230 -1120 -210 {lab=D}
N -950 -230 -950 -210 {lab=D}
N -40 -410 -40 -310 {lab=D}
N -40 -310 -40 -210 {lab=D}
N -40 -210 -40 0 {lab=D}
N -40 0 -40 130 {lab=D}
N 200 -310 200 -290 {lab=D}
N 200 -20 200 0 {lab=D}
N 370 -310 370 -290 {lab=D}
N 370 -20 370 0 {lab=D}
N -2040 -620 -2030 -620 {lab=EN}
N -2800 -40 -2040 -40 {lab=EN}
N -2040 -620 -2040 -40 {lab=EN}
N -2520 -620 -2240 -620 {lab=ENB}
N -2800 0 -2520 0 {lab=ENB}
N -2520 360 -2510 360 {lab=ENB}
N -2520 -620 -2520 0 {lab=ENB}
N -2520 0 -2520 360 {lab=ENB}
N -670 110 -500 110 {lab=F}
N -500 110 -270 110 {lab=F}
N -1120 210 -950 210 {lab=F}
N -950 210 -670 210 {lab=F}
N -670 210 -500 210 {lab=F}
N -500 210 -270 210 {lab=F}
N -1120 190 -1120 210 {lab=F}
N -950 190 -950 210 {lab=F}
N -670 110 -670 130 {lab=F}
N -670 190 -670 210 {lab=F}
N -500 110 -500 130 {lab=F}
N -500 190 -500 210 {lab=F}
N -270 80 -270 110 {lab=F}
N -270 110 -270 210 {lab=F}
N -270 210 -270 230 {lab=F}
N -270 -620 -80 -620 {lab=G}
N -670 -100 -500 -100 {lab=G}
N -500 -100 -270 -100 {lab=G}
N -1120 0 -950 0 {lab=G}
N -950 0 -670 0 {lab=G}
N -670 0 -500 0 {lab=G}
N -500 0 -270 0 {lab=G}
N -1120 -20 -1120 0 {lab=G}
N -950 -20 -950 0 {lab=G}
N -670 -100 -670 -80 {lab=G}
N -670 -20 -670 0 {lab=G}
N -500 -100 -500 -80 {lab=G}
N -500 -20 -500 0 {lab=G}
N -270 -620 -270 -100 {lab=G}
N -270 -100 -270 0 {lab=G}
N -270 0 -270 20 {lab=G}
N -2470 100 -2380 100 {lab=IA}
N -2380 100 -2320 100 {lab=IA}
N -2320 100 -1630 100 {lab=IA}
N -2380 160 -2360 160 {lab=IA}
N -1630 160 -1610 160 {lab=IA}
N -2470 100 -2470 330 {lab=IA}
N -2380 100 -2380 160 {lab=IA}
N -2320 -230 -2320 100 {lab=IA}
N -2320 100 -2320 130 {lab=IA}
N -1630 100 -1630 160 {lab=IA}
N -2140 120 -2080 120 {lab=IB}
N -2080 120 -1840 120 {lab=IB}
N -2140 160 -2120 160 {lab=IB}
N -1840 160 -1820 160 {lab=IB}
N -2140 120 -2140 160 {lab=IB}
N -2080 -230 -2080 120 {lab=IB}
N -2080 120 -2080 130 {lab=IB}
N -1840 120 -1840 160 {lab=IB}
N -2200 -590 -2200 -470 {lab=IE}
N -1840 -620 -1820 -620 {lab=IP}
N -1630 -620 -1610 -620 {lab=IP}
N -1990 -580 -1840 -580 {lab=IP}
N -1840 -580 -1780 -580 {lab=IP}
N -1780 -580 -1630 -580 {lab=IP}
N -1990 -590 -1990 -580 {lab=IP}
N -1840 -620 -1840 -580 {lab=IP}
N -1780 -590 -1780 -580 {lab=IP}
N -1780 -580 -1780 130 {lab=IP}
N -1630 -620 -1630 -580 {lab=IP}
N -2320 -300 -2200 -300 {lab=IT}
N -2200 -300 -2080 -300 {lab=IT}
N -2320 -300 -2320 -290 {lab=IT}
N -2200 -410 -2200 -300 {lab=IT}
N -2080 -300 -2080 -290 {lab=IT}
N -40 190 -40 330 {lab=JM}
N 1100 -620 1120 -620 {lab=N0}
N 1340 -620 1360 -620 {lab=N0}
N 1100 -580 1160 -580 {lab=N0}
N 1160 -580 1340 -580 {lab=N0}
N 1100 -620 1100 -580 {lab=N0}
N 1160 -590 1160 -580 {lab=N0}
N 1160 -580 1160 -80 {lab=N0}
N 1340 -620 1340 -580 {lab=N0}
N 1560 -620 1600 -620 {lab=N1}
N 1400 -570 1560 -570 {lab=N1}
N 1560 -310 1830 -310 {lab=N1}
N 1400 -100 1560 -100 {lab=N1}
N 1400 -590 1400 -570 {lab=N1}
N 1400 -100 1400 -80 {lab=N1}
N 1560 -620 1560 -570 {lab=N1}
N 1560 -570 1560 -310 {lab=N1}
N 1560 -310 1560 -100 {lab=N1}
N 1830 -310 1830 -290 {lab=N1}
N -2800 -560 -2740 -560 {lab=NB}
N -2740 -500 -140 -500 {lab=NB}
N -140 -500 580 -500 {lab=NB}
N 580 -500 820 -500 {lab=NB}
N 820 -500 1180 -500 {lab=NB}
N 1180 -500 1540 -500 {lab=NB}
N -140 360 -80 360 {lab=NB}
N 580 360 640 360 {lab=NB}
N 820 360 880 360 {lab=NB}
N 1180 360 1240 360 {lab=NB}
N 1540 360 1600 360 {lab=NB}
N -2740 -560 -2740 -500 {lab=NB}
N -140 -500 -140 360 {lab=NB}
N 580 -500 580 360 {lab=NB}
N 820 -500 820 360 {lab=NB}
N 1180 -500 1180 360 {lab=NB}
N 1540 -500 1540 360 {lab=NB}
N -2760 -700 -120 -700 {lab=NC}
N -2800 -520 -2760 -520 {lab=NC}
N -120 160 -80 160 {lab=NC}
N -2760 -700 -2760 -520 {lab=NC}
N -120 -700 -120 160 {lab=NC}
N 2240 -600 2300 -600 {lab=O}
N 200 -180 370 -180 {lab=O}
N 370 -180 2240 -180 {lab=O}
N 200 -230 200 -180 {lab=O}
N 370 -230 370 -180 {lab=O}
N 2240 -600 2240 -180 {lab=O}
N -2800 -480 -2260 -480 {lab=PB}
N -2260 -440 -2240 -440 {lab=PB}
N -2260 -480 -2260 -440 {lab=PB}
N 920 -90 1340 -90 {lab=RS}
N 1340 -50 1360 -50 {lab=RS}
N 920 -410 920 -90 {lab=RS}
N 920 -90 920 330 {lab=RS}
N 1340 -90 1340 -50 {lab=RS}
N -2800 -200 120 -200 {lab=S1}
N 120 -200 450 -200 {lab=S1}
N 120 -50 160 -50 {lab=S1}
N 410 160 450 160 {lab=S1}
N 120 -200 120 -50 {lab=S1}
N 450 -200 450 160 {lab=S1}
N -2800 -160 140 -160 {lab=S1B}
N 140 -160 430 -160 {lab=S1B}
N 410 -50 430 -50 {lab=S1B}
N 140 160 160 160 {lab=S1B}
N 140 -160 140 160 {lab=S1B}
N 430 -160 430 -50 {lab=S1B}
N -2800 -440 -2720 -440 {lab=S2}
N -2720 -120 -1240 -120 {lab=S2}
N -1240 -120 -380 -120 {lab=S2}
N -1240 -50 -1160 -50 {lab=S2}
N -460 -50 -380 -50 {lab=S2}
N -2720 -440 -2720 -120 {lab=S2}
N -1240 -120 -1240 -50 {lab=S2}
N -380 -120 -380 -50 {lab=S2}
N -2800 -400 -870 -400 {lab=S2B}
N -910 -50 -870 -50 {lab=S2B}
N -870 -50 -710 -50 {lab=S2B}
N -870 -400 -870 -50 {lab=S2B}
N -2800 -360 -1180 -360 {lab=S2F}
N -1180 -360 -440 -360 {lab=S2F}
N -1180 160 -1160 160 {lab=S2F}
N -460 160 -440 160 {lab=S2F}
N -1180 -360 -1180 160 {lab=S2F}
N -440 -360 -440 160 {lab=S2F}
N -2800 -320 -2760 -320 {lab=S2FB}
N -2760 50 -870 50 {lab=S2FB}
N -870 50 -750 50 {lab=S2FB}
N -910 160 -870 160 {lab=S2FB}
N -750 160 -710 160 {lab=S2FB}
N -2760 -320 -2760 50 {lab=S2FB}
N -870 50 -870 160 {lab=S2FB}
N -750 50 -750 160 {lab=S2FB}
N -2740 -330 -1220 -330 {lab=SD}
N -2800 -280 -2740 -280 {lab=SD}
N -1220 -260 -1160 -260 {lab=SD}
N -2740 -330 -2740 -280 {lab=SD}
N -1220 -330 -1220 -260 {lab=SD}
N -2780 -380 -890 -380 {lab=SDB}
N -910 -260 -890 -260 {lab=SDB}
N -2800 -240 -2780 -240 {lab=SDB}
N -2780 -380 -2780 -240 {lab=SDB}
N -890 -380 -890 -260 {lab=SDB}
N 140 -260 160 -260 {lab=SO}
N -2780 -180 140 -180 {lab=SO}
N -2800 -120 -2780 -120 {lab=SO}
N -2780 -180 -2780 -120 {lab=SO}
N 140 -260 140 -180 {lab=SO}
N 410 -260 470 -260 {lab=SOB}
N -2740 -90 470 -90 {lab=SOB}
N -2800 -80 -2740 -80 {lab=SOB}
N -2740 -90 -2740 -80 {lab=SOB}
N 470 -260 470 -90 {lab=SOB}
N 1160 -10 1280 -10 {lab=T}
N 1280 -10 1400 -10 {lab=T}
N 1160 -20 1160 -10 {lab=T}
N 1280 -10 1280 330 {lab=T}
N 1400 -20 1400 -10 {lab=T}
N -2800 -600 -2160 -600 {lab=VBL}
N -2160 -260 -2120 -260 {lab=VBL}
N -2160 250 200 250 {lab=VBL}
N 200 250 370 250 {lab=VBL}
N -2160 -600 -2160 -260 {lab=VBL}
N -2160 -260 -2160 250 {lab=VBL}
N 200 190 200 250 {lab=VBL}
N 370 190 370 250 {lab=VBL}
N -2200 -670 -2050 -670 {lab=VDD}
N -2050 -670 -1990 -670 {lab=VDD}
N -1990 -670 -1850 -670 {lab=VDD}
N -1850 -670 -1780 -670 {lab=VDD}
N -1780 -670 -1640 -670 {lab=VDD}
N -1640 -670 -1570 -670 {lab=VDD}
N -1570 -670 -1530 -670 {lab=VDD}
N -40 -670 -30 -670 {lab=VDD}
N 1160 -670 1170 -670 {lab=VDD}
N 1170 -670 1400 -670 {lab=VDD}
N 1400 -670 1410 -670 {lab=VDD}
N 1410 -670 1640 -670 {lab=VDD}
N 1640 -670 1650 -670 {lab=VDD}
N -2200 -620 -2190 -620 {lab=VDD}
N -2190 -620 -2050 -620 {lab=VDD}
N -1990 -620 -1850 -620 {lab=VDD}
N -1780 -620 -1640 -620 {lab=VDD}
N -1570 -620 -1530 -620 {lab=VDD}
N -1530 -620 -960 -620 {lab=VDD}
N -40 -620 -30 -620 {lab=VDD}
N -30 -620 -20 -620 {lab=VDD}
N 1160 -620 1170 -620 {lab=VDD}
N 1170 -620 1180 -620 {lab=VDD}
N 1400 -620 1410 -620 {lab=VDD}
N 1410 -620 1420 -620 {lab=VDD}
N 1640 -620 1650 -620 {lab=VDD}
N 1650 -620 1660 -620 {lab=VDD}
N 1650 -600 1730 -600 {lab=VDD}
N 1730 -560 1790 -560 {lab=VDD}
N 1790 -560 2300 -560 {lab=VDD}
N 260 -490 680 -490 {lab=VDD}
N 680 -490 920 -490 {lab=VDD}
N 920 -490 1170 -490 {lab=VDD}
N -2200 -440 -2190 -440 {lab=VDD}
N -2190 -440 -2180 -440 {lab=VDD}
N -40 -440 -30 -440 {lab=VDD}
N -30 -440 -20 -440 {lab=VDD}
N -30 -420 260 -420 {lab=VDD}
N -2190 -310 -2070 -310 {lab=VDD}
N -2320 -260 -2190 -260 {lab=VDD}
N -2080 -260 -2070 -260 {lab=VDD}
N -2070 -260 -2060 -260 {lab=VDD}
N -970 -260 -960 -260 {lab=VDD}
N -960 -260 -950 -260 {lab=VDD}
N 260 -260 360 -260 {lab=VDD}
N 360 -260 370 -260 {lab=VDD}
N -970 -50 -960 -50 {lab=VDD}
N -960 -50 -950 -50 {lab=VDD}
N -520 -50 -510 -50 {lab=VDD}
N -510 -50 -500 -50 {lab=VDD}
N 350 -50 360 -50 {lab=VDD}
N 360 -50 370 -50 {lab=VDD}
N 1790 -50 1810 -50 {lab=VDD}
N 2000 -50 2020 -50 {lab=VDD}
N -960 10 -510 10 {lab=VDD}
N -510 10 360 10 {lab=VDD}
N 1790 10 2000 10 {lab=VDD}
N -970 160 -960 160 {lab=VDD}
N -960 160 -950 160 {lab=VDD}
N -520 160 -510 160 {lab=VDD}
N -510 160 -500 160 {lab=VDD}
N 350 160 360 160 {lab=VDD}
N 360 160 370 160 {lab=VDD}
N -2200 -670 -2200 -650 {lab=VDD}
N -2190 -620 -2190 -440 {lab=VDD}
N -2190 -440 -2190 -310 {lab=VDD}
N -2190 -310 -2190 -260 {lab=VDD}
N -2070 -310 -2070 -260 {lab=VDD}
N -2050 -670 -2050 -620 {lab=VDD}
N -1990 -670 -1990 -650 {lab=VDD}
N -1850 -670 -1850 -620 {lab=VDD}
N -1780 -670 -1780 -650 {lab=VDD}
N -1640 -670 -1640 -620 {lab=VDD}
N -1570 -670 -1570 -650 {lab=VDD}
N -1530 -670 -1530 -620 {lab=VDD}
N -960 -620 -960 -260 {lab=VDD}
N -960 -260 -960 -50 {lab=VDD}
N -960 -50 -960 10 {lab=VDD}
N -960 10 -960 160 {lab=VDD}
N -510 -50 -510 10 {lab=VDD}
N -510 10 -510 160 {lab=VDD}
N -40 -670 -40 -650 {lab=VDD}
N -30 -670 -30 -620 {lab=VDD}
N -30 -620 -30 -440 {lab=VDD}
N -30 -440 -30 -420 {lab=VDD}
N 260 -490 260 -420 {lab=VDD}
N 260 -420 260 -260 {lab=VDD}
N 360 -260 360 -50 {lab=VDD}
N 360 -50 360 10 {lab=VDD}
N 360 10 360 160 {lab=VDD}
N 680 -490 680 -470 {lab=VDD}
N 920 -490 920 -470 {lab=VDD}
N 1160 -670 1160 -650 {lab=VDD}
N 1170 -670 1170 -620 {lab=VDD}
N 1170 -620 1170 -490 {lab=VDD}
N 1400 -670 1400 -650 {lab=VDD}
N 1410 -670 1410 -620 {lab=VDD}
N 1640 -670 1640 -650 {lab=VDD}
N 1650 -670 1650 -620 {lab=VDD}
N 1650 -620 1650 -600 {lab=VDD}
N 1730 -600 1730 -560 {lab=VDD}
N 1790 -560 1790 -50 {lab=VDD}
N 1790 -50 1790 10 {lab=VDD}
N 2000 -50 2000 10 {lab=VDD}
N -2780 -720 860 -720 {lab=VREF}
N -2800 -640 -2780 -640 {lab=VREF}
N 860 -440 880 -440 {lab=VREF}
N -2780 -720 -2780 -640 {lab=VREF}
N 860 -720 860 -440 {lab=VREF}
N 2260 -520 2300 -520 {lab=VSS}
N 680 -440 720 -440 {lab=VSS}
N 920 -440 960 -440 {lab=VSS}
N -1120 -260 -1080 -260 {lab=VSS}
N 200 -260 240 -260 {lab=VSS}
N -1120 -50 -1080 -50 {lab=VSS}
N -670 -50 -630 -50 {lab=VSS}
N 200 -50 240 -50 {lab=VSS}
N 1160 -50 1200 -50 {lab=VSS}
N 1400 -50 1440 -50 {lab=VSS}
N 1850 -50 1890 -50 {lab=VSS}
N 2060 -50 2100 -50 {lab=VSS}
N -2320 160 -2280 160 {lab=VSS}
N -2080 160 -2040 160 {lab=VSS}
N -1780 160 -1740 160 {lab=VSS}
N -1570 160 -1530 160 {lab=VSS}
N -1120 160 -1080 160 {lab=VSS}
N -670 160 -630 160 {lab=VSS}
N -40 160 0 160 {lab=VSS}
N 200 160 240 160 {lab=VSS}
N -2470 360 -2430 360 {lab=VSS}
N -40 360 0 360 {lab=VSS}
N 680 360 720 360 {lab=VSS}
N 920 360 960 360 {lab=VSS}
N 1280 360 1320 360 {lab=VSS}
N 1640 360 1680 360 {lab=VSS}
N -2470 400 -2430 400 {lab=VSS}
N -2430 400 -2320 400 {lab=VSS}
N -2320 400 -2280 400 {lab=VSS}
N -2280 400 -2080 400 {lab=VSS}
N -2080 400 -2040 400 {lab=VSS}
N -2040 400 -1780 400 {lab=VSS}
N -1780 400 -1740 400 {lab=VSS}
N -1740 400 -1570 400 {lab=VSS}
N -1570 400 -1530 400 {lab=VSS}
N -1530 400 -1080 400 {lab=VSS}
N -1080 400 -630 400 {lab=VSS}
N -630 400 -270 400 {lab=VSS}
N -270 400 -40 400 {lab=VSS}
N -40 400 0 400 {lab=VSS}
N 0 400 240 400 {lab=VSS}
N 240 400 680 400 {lab=VSS}
N 680 400 720 400 {lab=VSS}
N 720 400 920 400 {lab=VSS}
N 920 400 960 400 {lab=VSS}
N 960 400 1200 400 {lab=VSS}
N 1200 400 1280 400 {lab=VSS}
N 1280 400 1320 400 {lab=VSS}
N 1320 400 1440 400 {lab=VSS}
N 1440 400 1640 400 {lab=VSS}
N 1640 400 1680 400 {lab=VSS}
N 1680 400 1890 400 {lab=VSS}
N 1890 400 2100 400 {lab=VSS}
N 2100 400 2260 400 {lab=VSS}
N -2470 390 -2470 400 {lab=VSS}
N -2430 360 -2430 400 {lab=VSS}
N -2320 190 -2320 400 {lab=VSS}
N -2280 160 -2280 400 {lab=VSS}
N -2080 190 -2080 400 {lab=VSS}
N -2040 160 -2040 400 {lab=VSS}
N -1780 190 -1780 400 {lab=VSS}
N -1740 160 -1740 400 {lab=VSS}
N -1570 190 -1570 400 {lab=VSS}
N -1530 160 -1530 400 {lab=VSS}
N -1080 -260 -1080 -50 {lab=VSS}
N -1080 -50 -1080 160 {lab=VSS}
N -1080 160 -1080 400 {lab=VSS}
N -630 -50 -630 160 {lab=VSS}
N -630 160 -630 400 {lab=VSS}
N -270 290 -270 400 {lab=VSS}
N -40 390 -40 400 {lab=VSS}
N 0 160 0 360 {lab=VSS}
N 0 360 0 400 {lab=VSS}
N 240 -260 240 -50 {lab=VSS}
N 240 -50 240 160 {lab=VSS}
N 240 160 240 400 {lab=VSS}
N 680 390 680 400 {lab=VSS}
N 720 -440 720 360 {lab=VSS}
N 720 360 720 400 {lab=VSS}
N 920 390 920 400 {lab=VSS}
N 960 -440 960 360 {lab=VSS}
N 960 360 960 400 {lab=VSS}
N 1200 -50 1200 400 {lab=VSS}
N 1280 390 1280 400 {lab=VSS}
N 1320 360 1320 400 {lab=VSS}
N 1440 -50 1440 400 {lab=VSS}
N 1640 390 1640 400 {lab=VSS}
N 1680 360 1680 400 {lab=VSS}
N 1890 -50 1890 400 {lab=VSS}
N 2100 -50 2100 400 {lab=VSS}
N 2260 -520 2260 400 {lab=VSS}
N -40 -470 620 -470 {lab=X}
N 620 -440 640 -440 {lab=X}
N -40 -590 -40 -470 {lab=X}
N 620 -470 620 -440 {lab=X}
N 680 -50 1120 -50 {lab=XS}
N 680 -410 680 -50 {lab=XS}
N 680 -50 680 330 {lab=XS}
