v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -4020 890 0 0 0.4 0.4 {}
C {ipin.sym} -4000 -600 0 0 {name=p1 lab=IREF}
C {ipin.sym} -4000 -560 0 0 {name=p2 lab=PD}
C {ipin.sym} -4000 -520 0 0 {name=p3 lab=SAMPLE}
C {opin.sym} 3400 -600 0 0 {name=p4 lab=VBN}
C {opin.sym} 3400 -560 0 0 {name=p5 lab=VBL}
C {opin.sym} 3400 -520 0 0 {name=p6 lab=VREF}
C {opin.sym} 3400 -480 0 0 {name=p7 lab=NB}
C {opin.sym} 3400 -440 0 0 {name=p8 lab=NC}
C {opin.sym} 3400 -400 0 0 {name=p9 lab=PB}
C {opin.sym} 3400 -360 0 0 {name=p10 lab=PRM}
C {opin.sym} 3400 -320 0 0 {name=p11 lab=PRR}
C {iopin.sym} 3400 -280 0 0 {name=p12 lab=DUMP}
C {iopin.sym} 3400 -240 0 0 {name=p13 lab=VDDC}
C {iopin.sym} 3400 -200 0 0 {name=p14 lab=VSSC}
C {iopin.sym} 3400 -160 0 0 {name=p15 lab=VDD}
C {iopin.sym} 3400 -120 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -3600 -440 0 0 {name=MLI1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 -600 0 0 {name=MLI2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3440 -440 0 0 {name=MLN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3440 -300 0 0 {name=MLN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3440 -600 0 0 {name=MLN3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3280 -600 0 0 {name=MLN4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3120 -440 0 0 {name=MLI3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3120 -600 0 0 {name=MLI4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2960 -440 0 0 {name=MLH1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2960 -300 0 0 {name=MLH2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2960 -600 0 0 {name=MLH3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2800 -600 0 0 {name=MLH4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2640 -440 0 0 {name=MLH5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2640 -600 0 0 {name=MLH6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3600 300 0 0 {name=MLW1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3280 300 0 0 {name=MLWC w=1u l=1u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3440 300 0 0 {name=MLW2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 140 0 0 {name=MLW3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 0 0 0 {name=MLW4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3120 300 0 0 {name=MLW5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2960 300 0 0 {name=MLW6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3120 140 0 0 {name=MLW7 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3120 0 0 0 {name=MLW8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2800 300 0 0 {name=MLE1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2640 300 0 0 {name=MLE2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2800 140 0 0 {name=MLE3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2800 0 0 0 {name=MLE4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3600 760 0 0 {name=MLE5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3600 600 0 0 {name=MLE6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3440 760 0 0 {name=MLD1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3440 600 0 0 {name=MLD2 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3280 760 0 0 {name=MLD3 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3280 600 0 0 {name=MLD4 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -3120 760 0 0 {name=MLD5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -3120 600 0 0 {name=MLD6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 200 0 0 {name=MDV0 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 40 0 0 {name=MDV1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -120 0 0 {name=MDV2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -280 0 0 {name=MDV3 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -440 0 0 {name=MDV4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -600 0 0 {name=MDV5 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2160 -440 0 0 {name=MIS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2160 -600 0 0 {name=MIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -600 0 0 {name=MXP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -280 0 0 {name=MC w=1u l=1u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2160 -120 0 0 {name=MRP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -80 0 0 {name=MRA1 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 80 0 0 {name=MRA2 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 240 0 0 {name=MRA3 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 400 0 0 {name=MRA4 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 -80 0 0 {name=MRB1 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 80 0 0 {name=MRB2 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 240 0 0 {name=MRB3 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 400 0 0 {name=MRB4 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/cap_cmim.sym} -1840 -280 0 0 {name=CX model=cap_cmim w=1.82e-05 l=1.82e-05 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1700 -280 0 0 {name=CH model=cap_cmim w=2.576e-05 l=2.576e-05 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -600 0 0 {name=MHS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -600 0 0 {name=MDS w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 -440 0 0 {name=MF w=1u l=0.13u ng=1 m=11 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 200 0 0 {name=MSK w=2u l=0.3u ng=1 m=11 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -600 0 0 {name=MKD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -440 0 0 {name=MK w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 200 0 0 {name=MKS1 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 360 0 0 {name=MKS2 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 200 0 0 {name=MVC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -80 0 0 {name=MCP1 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 80 0 0 {name=MCP2 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 240 0 0 {name=MCP3 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 400 0 0 {name=MCP4 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -600 0 0 {name=MPB w=1u l=2u ng=1 m=2 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -440 0 0 {name=MPBS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -600 0 0 {name=MMNF w=1u l=2u ng=1 m=4 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -440 0 0 {name=MNFS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 200 0 0 {name=MNSS w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -600 0 0 {name=MMNB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -440 0 0 {name=MNBW w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 200 0 0 {name=MNB w=1u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 200 0 0 {name=MNBC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -600 0 0 {name=MMBB w=1u l=2u ng=1 m=8 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -440 0 0 {name=MBS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 0 {name=MBD w=1u l=4u ng=1 m=8 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -120 0 0 {name=MBS2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MBS3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MMNC w=1u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=MNCW w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNC w=0.25u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MNCC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -600 0 0 {name=MMCB w=1u l=2u ng=1 m=4 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -440 0 0 {name=MCS1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MCD w=0.25u l=8u ng=1 m=4 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -120 0 0 {name=MCS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -120 0 0 {name=MCS3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -600 0 0 {name=MMVC w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=MVCS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/cap_cmim.sym} 1240 -440 0 0 {name=CVC model=cap_cmim w=1.82e-05 l=1.82e-05 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MVCD w=0.15u l=1.2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -40 0 0 {name=MVB1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 0 {name=MVB2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 280 0 0 {name=MVB3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MVF w=0.15u l=1.2u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MVFS w=1u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -600 0 0 {name=MRR w=0.15u l=3u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=MRF1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -440 0 0 {name=MRF2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -440 0 0 {name=MRF3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -440 0 0 {name=MRF4 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/cap_cmim.sym} 2280 -200 0 0 {name=CRF model=cap_cmim w=1.82e-05 l=1.82e-05 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 40 0 0 {name=MRSW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MRS w=0.25u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -280 0 0 {name=MDA1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -280 0 1 {name=MDA2 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -760 0 0 {name=MDE w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -600 0 0 {name=MDL1 w=2u l=8u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -600 0 1 {name=MDL2 w=2u l=8u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -40 0 0 {name=MDT w=1u l=4u ng=1 m=2 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -440 0 0 {name=MDF w=20u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 200 0 0 {name=MDK w=1u l=4u ng=1 m=4 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -120 0 0 {name=MDGC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MDC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
N 10 -390 60 -390 {lab=BF}
N 10 -170 60 -170 {lab=BF}
N 60 -170 220 -170 {lab=BF}
N 10 150 60 150 {lab=BF}
N 10 200 20 200 {lab=BF}
N 10 -390 10 -170 {lab=BF}
N 10 -170 10 150 {lab=BF}
N 10 150 10 200 {lab=BF}
N 60 -410 60 -390 {lab=BF}
N 60 -170 60 -150 {lab=BF}
N 60 150 60 170 {lab=BF}
N 220 -170 220 -150 {lab=BF}
N 60 -570 60 -470 {lab=BS}
N 690 -390 740 -390 {lab=CF}
N 690 -170 740 -170 {lab=CF}
N 740 -170 900 -170 {lab=CF}
N 690 150 740 150 {lab=CF}
N 690 200 700 200 {lab=CF}
N 690 -390 690 -170 {lab=CF}
N 690 -170 690 150 {lab=CF}
N 690 150 690 200 {lab=CF}
N 740 -410 740 -390 {lab=CF}
N 740 -170 740 -150 {lab=CF}
N 740 150 740 170 {lab=CF}
N 900 -170 900 -150 {lab=CF}
N -940 -50 -940 50 {lab=CP1}
N -940 110 -940 210 {lab=CP2}
N -940 270 -940 370 {lab=CP3}
N 740 -570 740 -470 {lab=CS}
N 2540 -640 2660 -640 {lab=DE}
N 2660 -640 2740 -640 {lab=DE}
N 2540 -640 2540 -630 {lab=DE}
N 2660 -730 2660 -640 {lab=DE}
N 2740 -640 2740 -630 {lab=DE}
N 3000 -440 3020 -440 {lab=DG}
N 2740 -410 2900 -410 {lab=DG}
N 2900 -410 3000 -410 {lab=DG}
N 2740 -570 2740 -410 {lab=DG}
N 2740 -410 2740 -310 {lab=DG}
N 2900 -410 2900 -150 {lab=DG}
N 3000 -440 3000 -410 {lab=DG}
N -1300 -570 -1300 -470 {lab=DK}
N 2580 -600 2640 -600 {lab=DM}
N 2640 -600 2700 -600 {lab=DM}
N 2540 -560 2640 -560 {lab=DM}
N 2540 -570 2540 -560 {lab=DM}
N 2540 -560 2540 -310 {lab=DM}
N 2640 -600 2640 -560 {lab=DM}
N -1460 -570 -1460 -470 {lab=DS}
N 2540 -230 2650 -230 {lab=DT}
N 2650 -230 2740 -230 {lab=DT}
N 2650 -90 2660 -90 {lab=DT}
N 2540 -250 2540 -230 {lab=DT}
N 2650 -230 2650 -90 {lab=DT}
N 2660 -90 2660 -70 {lab=DT}
N 2740 -250 2740 -230 {lab=DT}
N 2660 -320 3060 -320 {lab=DUMP}
N 3060 -320 3220 -320 {lab=DUMP}
N 3220 -320 3360 -320 {lab=DUMP}
N 2660 -280 2700 -280 {lab=DUMP}
N 3360 -280 3400 -280 {lab=DUMP}
N 2660 -320 2660 -280 {lab=DUMP}
N 3060 -410 3060 -320 {lab=DUMP}
N 3060 -320 3060 170 {lab=DUMP}
N 3220 -320 3220 170 {lab=DUMP}
N 3360 -320 3360 -280 {lab=DUMP}
N -3660 -480 -2620 -480 {lab=H}
N -3660 0 -3620 0 {lab=H}
N -3660 300 -3620 300 {lab=H}
N -3660 -480 -3660 0 {lab=H}
N -3660 0 -3660 300 {lab=H}
N -2620 -570 -2620 -480 {lab=H}
N -2620 -480 -2620 -470 {lab=H}
N -2680 -600 -2660 -600 {lab=HB}
N -1740 -600 -1720 -600 {lab=HB}
N -2940 -530 -2780 -530 {lab=HB}
N -2780 -530 -2680 -530 {lab=HB}
N -2680 -530 -1740 -530 {lab=HB}
N -2680 -440 -2660 -440 {lab=HB}
N -2940 -570 -2940 -530 {lab=HB}
N -2940 -530 -2940 -470 {lab=HB}
N -2780 -570 -2780 -530 {lab=HB}
N -2680 -600 -2680 -530 {lab=HB}
N -2680 -530 -2680 -440 {lab=HB}
N -1740 -600 -1740 -530 {lab=HB}
N -3800 -670 -2140 -670 {lab=IREF}
N -4000 -600 -3800 -600 {lab=IREF}
N -3800 -510 -2140 -510 {lab=IREF}
N -3800 -670 -3800 -600 {lab=IREF}
N -3800 -600 -3800 -510 {lab=IREF}
N -2140 -670 -2140 -630 {lab=IREF}
N -2140 -510 -2140 -470 {lab=IREF}
N -1300 230 -1300 330 {lab=KS}
N -2780 30 -2780 110 {lab=LE1}
N -2940 -410 -2940 -330 {lab=LHM}
N -3420 -410 -3420 -330 {lab=LNM}
N -3580 30 -3580 110 {lab=LW1}
N -3100 30 -3100 110 {lab=LW2}
N 3320 -480 3400 -480 {lab=NB}
N 2540 -40 2620 -40 {lab=NB}
N -380 80 -260 80 {lab=NB}
N -260 80 -100 80 {lab=NB}
N -100 80 60 80 {lab=NB}
N 60 80 220 80 {lab=NB}
N 220 80 1300 80 {lab=NB}
N 1300 80 2540 80 {lab=NB}
N 2540 80 2940 80 {lab=NB}
N 2940 80 3320 80 {lab=NB}
N 1300 120 1380 120 {lab=NB}
N -380 200 -300 200 {lab=NB}
N 2940 200 3020 200 {lab=NB}
N -380 80 -380 200 {lab=NB}
N -260 -410 -260 80 {lab=NB}
N -260 80 -260 170 {lab=NB}
N -100 80 -100 170 {lab=NB}
N 60 -90 60 80 {lab=NB}
N 220 -90 220 80 {lab=NB}
N 1300 80 1300 120 {lab=NB}
N 2540 -40 2540 80 {lab=NB}
N 2940 80 2940 200 {lab=NB}
N 3320 -480 3320 80 {lab=NB}
N -260 -570 -260 -470 {lab=NBF}
N 3340 -440 3400 -440 {lab=NC}
N 320 0 420 0 {lab=NC}
N 420 0 580 0 {lab=NC}
N 580 0 740 0 {lab=NC}
N 740 0 900 0 {lab=NC}
N 900 0 1820 0 {lab=NC}
N 1820 0 3340 0 {lab=NC}
N 320 200 380 200 {lab=NC}
N 320 0 320 200 {lab=NC}
N 420 -410 420 0 {lab=NC}
N 420 0 420 170 {lab=NC}
N 580 0 580 170 {lab=NC}
N 740 -90 740 0 {lab=NC}
N 900 -90 900 0 {lab=NC}
N 1820 -410 1820 0 {lab=NC}
N 3340 -440 3340 0 {lab=NC}
N 420 -570 420 -470 {lab=NCF}
N 1580 -550 2300 -550 {lab=NCR}
N 1580 -310 2280 -310 {lab=NCR}
N 1580 200 1620 200 {lab=NCR}
N 1580 -550 1580 -310 {lab=NCR}
N 1580 -310 1580 200 {lab=NCR}
N 2280 -310 2280 -230 {lab=NCR}
N 2300 -550 2300 -470 {lab=NCR}
N -420 -570 -420 -470 {lab=NF}
N -1520 160 -480 160 {lab=NSS}
N -480 160 -420 160 {lab=NSS}
N -1520 200 -1500 200 {lab=NSS}
N -480 200 -460 200 {lab=NSS}
N -1520 160 -1520 200 {lab=NSS}
N -480 160 -480 200 {lab=NSS}
N -420 -410 -420 160 {lab=NSS}
N -420 160 -420 170 {lab=NSS}
N -2440 40 -2420 40 {lab=P1}
N -2440 80 -2380 80 {lab=P1}
N -2380 80 -2360 80 {lab=P1}
N -2380 200 -2360 200 {lab=P1}
N -2440 40 -2440 80 {lab=P1}
N -2380 70 -2380 80 {lab=P1}
N -2380 80 -2380 170 {lab=P1}
N -2360 80 -2360 200 {lab=P1}
N -2440 -120 -2420 -120 {lab=P2}
N -2440 -80 -2380 -80 {lab=P2}
N -2380 -80 -2360 -80 {lab=P2}
N -2380 40 -2360 40 {lab=P2}
N -2440 -120 -2440 -80 {lab=P2}
N -2380 -90 -2380 -80 {lab=P2}
N -2380 -80 -2380 10 {lab=P2}
N -2360 -80 -2360 40 {lab=P2}
N -2440 -600 -2420 -600 {lab=P5}
N -2440 -560 -2380 -560 {lab=P5}
N -2380 -560 -2360 -560 {lab=P5}
N -2380 -440 -2360 -440 {lab=P5}
N -2440 -600 -2440 -560 {lab=P5}
N -2380 -570 -2380 -560 {lab=P5}
N -2380 -560 -2380 -470 {lab=P5}
N -2360 -560 -2360 -440 {lab=P5}
N -500 -600 -460 -600 {lab=PB}
N -340 -600 -300 -600 {lab=PB}
N -20 -600 20 -600 {lab=PB}
N 340 -600 380 -600 {lab=PB}
N 660 -600 700 -600 {lab=PB}
N 1020 -600 1060 -600 {lab=PB}
N 3360 -400 3400 -400 {lab=PB}
N -940 -370 -500 -370 {lab=PB}
N -500 -370 -340 -370 {lab=PB}
N -340 -370 -20 -370 {lab=PB}
N -20 -370 340 -370 {lab=PB}
N 340 -370 660 -370 {lab=PB}
N 660 -370 1020 -370 {lab=PB}
N 1020 -370 3360 -370 {lab=PB}
N -940 -410 -940 -370 {lab=PB}
N -500 -600 -500 -370 {lab=PB}
N -340 -600 -340 -370 {lab=PB}
N -20 -600 -20 -370 {lab=PB}
N 340 -600 340 -370 {lab=PB}
N 660 -600 660 -370 {lab=PB}
N 1020 -600 1020 -370 {lab=PB}
N 3360 -400 3360 -370 {lab=PB}
N -990 -600 -980 -600 {lab=PBD}
N -990 -550 -940 -550 {lab=PBD}
N -990 -490 -940 -490 {lab=PBD}
N -990 -130 -940 -130 {lab=PBD}
N -990 -600 -990 -550 {lab=PBD}
N -990 -550 -990 -490 {lab=PBD}
N -990 -490 -990 -130 {lab=PBD}
N -940 -570 -940 -550 {lab=PBD}
N -940 -490 -940 -470 {lab=PBD}
N -940 -130 -940 -110 {lab=PBD}
N 2540 -760 2620 -760 {lab=PD}
N -3920 -690 -3700 -690 {lab=PD}
N -3700 -690 -3220 -690 {lab=PD}
N -3220 -690 -2900 -690 {lab=PD}
N -2900 -690 -2740 -690 {lab=PD}
N -2740 -690 -2260 -690 {lab=PD}
N -2260 -690 -1420 -690 {lab=PD}
N -1420 -690 -1260 -690 {lab=PD}
N -1260 -690 -1060 -690 {lab=PD}
N -1060 -690 -380 -690 {lab=PD}
N -380 -690 -220 -690 {lab=PD}
N -220 -690 300 -690 {lab=PD}
N 300 -690 460 -690 {lab=PD}
N 460 -690 980 -690 {lab=PD}
N 980 -690 1700 -690 {lab=PD}
N 1700 -690 1860 -690 {lab=PD}
N 1860 -690 2020 -690 {lab=PD}
N 2020 -690 2180 -690 {lab=PD}
N 2180 -690 2540 -690 {lab=PD}
N 2540 -690 2780 -690 {lab=PD}
N 2780 -690 3100 -690 {lab=PD}
N -3700 -600 -3620 -600 {lab=PD}
N -2260 -600 -2180 -600 {lab=PD}
N -1420 -600 -1340 -600 {lab=PD}
N -4000 -560 -3920 -560 {lab=PD}
N -3700 -440 -3620 -440 {lab=PD}
N -2260 -440 -2180 -440 {lab=PD}
N -1060 -440 -980 -440 {lab=PD}
N -380 -440 -300 -440 {lab=PD}
N 300 -440 380 -440 {lab=PD}
N 980 -440 1060 -440 {lab=PD}
N 1700 -440 1780 -440 {lab=PD}
N 1860 -440 1940 -440 {lab=PD}
N 2020 -440 2100 -440 {lab=PD}
N 2180 -440 2260 -440 {lab=PD}
N -2260 -120 -2180 -120 {lab=PD}
N 2780 -120 2860 -120 {lab=PD}
N -3220 0 -3140 0 {lab=PD}
N -2900 140 -2820 140 {lab=PD}
N -1260 200 -1180 200 {lab=PD}
N -220 200 -140 200 {lab=PD}
N 460 200 540 200 {lab=PD}
N 3100 200 3180 200 {lab=PD}
N -3220 300 -3140 300 {lab=PD}
N -2740 300 -2660 300 {lab=PD}
N -3920 -690 -3920 -560 {lab=PD}
N -3700 -690 -3700 -600 {lab=PD}
N -3700 -600 -3700 -440 {lab=PD}
N -3220 -690 -3220 0 {lab=PD}
N -3220 0 -3220 300 {lab=PD}
N -2900 -690 -2900 140 {lab=PD}
N -2740 -690 -2740 300 {lab=PD}
N -2260 -690 -2260 -600 {lab=PD}
N -2260 -600 -2260 -440 {lab=PD}
N -2260 -440 -2260 -120 {lab=PD}
N -1420 -690 -1420 -600 {lab=PD}
N -1260 -690 -1260 200 {lab=PD}
N -1060 -690 -1060 -440 {lab=PD}
N -380 -690 -380 -440 {lab=PD}
N -220 -690 -220 200 {lab=PD}
N 300 -690 300 -440 {lab=PD}
N 460 -690 460 200 {lab=PD}
N 980 -690 980 -440 {lab=PD}
N 1700 -690 1700 -440 {lab=PD}
N 1860 -690 1860 -440 {lab=PD}
N 2020 -690 2020 -440 {lab=PD}
N 2180 -690 2180 -440 {lab=PD}
N 2540 -760 2540 -690 {lab=PD}
N 2780 -690 2780 -120 {lab=PD}
N 3100 -690 3100 200 {lab=PD}
N -3360 -600 -3300 -600 {lab=PDB}
N -2880 -600 -2820 -600 {lab=PDB}
N -2080 -600 -2020 -600 {lab=PDB}
N -3580 -500 -3520 -500 {lab=PDB}
N -3520 -500 -3360 -500 {lab=PDB}
N -3360 -500 -3040 -500 {lab=PDB}
N -3040 -500 -2880 -500 {lab=PDB}
N -2880 -500 -2080 -500 {lab=PDB}
N -2080 -500 1000 -500 {lab=PDB}
N 1000 -500 1560 -500 {lab=PDB}
N -3520 -300 -3460 -300 {lab=PDB}
N -3040 -300 -2980 -300 {lab=PDB}
N 1560 40 1620 40 {lab=PDB}
N 1000 280 1060 280 {lab=PDB}
N -3580 -570 -3580 -500 {lab=PDB}
N -3580 -500 -3580 -470 {lab=PDB}
N -3520 -500 -3520 -300 {lab=PDB}
N -3360 -600 -3360 -500 {lab=PDB}
N -3040 -500 -3040 -300 {lab=PDB}
N -2880 -600 -2880 -500 {lab=PDB}
N -2080 -600 -2080 -500 {lab=PDB}
N 1000 -500 1000 280 {lab=PDB}
N 1560 -500 1560 40 {lab=PDB}
N -2390 -360 3400 -360 {lab=PRM}
N -2440 -280 -2420 -280 {lab=PRM}
N -2420 -280 -2390 -280 {lab=PRM}
N -2390 -230 -2380 -230 {lab=PRM}
N -2390 -170 -2380 -170 {lab=PRM}
N -2390 -120 -2380 -120 {lab=PRM}
N -2380 -120 -2360 -120 {lab=PRM}
N -2390 -360 -2390 -280 {lab=PRM}
N -2390 -280 -2390 -230 {lab=PRM}
N -2390 -230 -2390 -170 {lab=PRM}
N -2390 -170 -2390 -120 {lab=PRM}
N -2380 -250 -2380 -230 {lab=PRM}
N -2380 -170 -2380 -150 {lab=PRM}
N -1980 -660 3390 -660 {lab=PRR}
N -2130 -650 -1980 -650 {lab=PRR}
N -2440 -440 -2420 -440 {lab=PRR}
N -2440 -390 -2380 -390 {lab=PRR}
N -2380 -390 -2130 -390 {lab=PRR}
N -2380 -330 -2370 -330 {lab=PRR}
N 3390 -320 3400 -320 {lab=PRR}
N -2380 -280 -2370 -280 {lab=PRR}
N -2370 -280 -2360 -280 {lab=PRR}
N -2440 -440 -2440 -390 {lab=PRR}
N -2380 -410 -2380 -390 {lab=PRR}
N -2380 -390 -2380 -330 {lab=PRR}
N -2380 -330 -2380 -310 {lab=PRR}
N -2370 -330 -2370 -280 {lab=PRR}
N -2130 -650 -2130 -390 {lab=PRR}
N -1980 -660 -1980 -650 {lab=PRR}
N -1980 -650 -1980 -630 {lab=PRR}
N 3390 -660 3390 -320 {lab=PRR}
N -1990 -230 -1980 -230 {lab=R}
N -2140 -170 -1990 -170 {lab=R}
N -1990 -130 -1980 -130 {lab=R}
N -1980 -130 -1820 -130 {lab=R}
N -2140 -170 -2140 -150 {lab=R}
N -1990 -230 -1990 -170 {lab=R}
N -1990 -170 -1990 -130 {lab=R}
N -1980 -250 -1980 -230 {lab=R}
N -1980 -130 -1980 -110 {lab=R}
N -1820 -130 -1820 -110 {lab=R}
N -1980 -50 -1980 50 {lab=RA1}
N -1980 110 -1980 210 {lab=RA2}
N -1980 270 -1980 370 {lab=RA3}
N -1820 -50 -1820 50 {lab=RB1}
N -1820 110 -1820 210 {lab=RB2}
N -1820 270 -1820 370 {lab=RB3}
N 1770 -490 1820 -490 {lab=RF1}
N 1770 -390 1980 -390 {lab=RF1}
N 1770 -490 1770 -390 {lab=RF1}
N 1820 -490 1820 -470 {lab=RF1}
N 1980 -410 1980 -390 {lab=RF1}
N 1980 -490 2010 -490 {lab=RF2}
N 2010 -390 2140 -390 {lab=RF2}
N 1980 -490 1980 -470 {lab=RF2}
N 2010 -490 2010 -390 {lab=RF2}
N 2140 -410 2140 -390 {lab=RF2}
N 2140 -490 2170 -490 {lab=RF3}
N 2170 -390 2300 -390 {lab=RF3}
N 2140 -490 2140 -470 {lab=RF3}
N 2170 -490 2170 -390 {lab=RF3}
N 2300 -410 2300 -390 {lab=RF3}
N 1660 70 1660 170 {lab=RSD}
N -3100 -570 -3100 -470 {lab=S}
N -3480 -600 -3460 -600 {lab=SAMPLE}
N -3980 -530 -3480 -530 {lab=SAMPLE}
N -4000 -520 -3980 -520 {lab=SAMPLE}
N -3480 -440 -3460 -440 {lab=SAMPLE}
N -3980 -530 -3980 -520 {lab=SAMPLE}
N -3480 -600 -3480 -530 {lab=SAMPLE}
N -3480 -530 -3480 -440 {lab=SAMPLE}
N -3160 -600 -3140 -600 {lab=SB}
N -3000 -600 -2980 -600 {lab=SB}
N -3420 -560 -3260 -560 {lab=SB}
N -3260 -560 -3160 -560 {lab=SB}
N -3160 -560 -3000 -560 {lab=SB}
N -3160 -440 -3140 -440 {lab=SB}
N -3000 -440 -2980 -440 {lab=SB}
N -3420 -570 -3420 -560 {lab=SB}
N -3420 -560 -3420 -470 {lab=SB}
N -3260 -570 -3260 -560 {lab=SB}
N -3160 -600 -3160 -560 {lab=SB}
N -3160 -560 -3160 -440 {lab=SB}
N -3000 -600 -3000 -560 {lab=SB}
N -3000 -560 -3000 -440 {lab=SB}
N 1050 -130 1100 -130 {lab=VB0}
N 1050 -110 1100 -110 {lab=VB0}
N 1050 -40 1060 -40 {lab=VB0}
N 1050 120 1060 120 {lab=VB0}
N 1050 -130 1050 -110 {lab=VB0}
N 1050 -110 1050 -40 {lab=VB0}
N 1050 -40 1050 120 {lab=VB0}
N 1100 -170 1100 -130 {lab=VB0}
N 1100 -110 1100 -70 {lab=VB0}
N 1100 -10 1100 90 {lab=VB1}
N 1100 150 1100 250 {lab=VB2}
N 2650 -560 3400 -560 {lab=VBL}
N 2580 -280 2600 -280 {lab=VBL}
N 2600 -280 2650 -280 {lab=VBL}
N 1190 -150 1420 -150 {lab=VBL}
N 1420 -150 2600 -150 {lab=VBL}
N 1190 70 1420 70 {lab=VBL}
N -2140 670 1190 670 {lab=VBL}
N -2140 -90 -2140 670 {lab=VBL}
N 1190 -150 1190 70 {lab=VBL}
N 1190 70 1190 670 {lab=VBL}
N 1420 -170 1420 -150 {lab=VBL}
N 1420 70 1420 90 {lab=VBL}
N 2600 -280 2600 -150 {lab=VBL}
N 2650 -560 2650 -280 {lab=VBL}
N 3360 -600 3400 -600 {lab=VBN}
N -2060 -430 -1900 -430 {lab=VBN}
N -1900 -430 -1460 -430 {lab=VBN}
N -1460 -430 -1380 -430 {lab=VBN}
N -1380 -430 -1300 -430 {lab=VBN}
N -1300 -430 -1140 -430 {lab=VBN}
N -1140 -430 -1020 -430 {lab=VBN}
N -1020 -430 3360 -430 {lab=VBN}
N -2060 -80 -2020 -80 {lab=VBN}
N -1900 -80 -1860 -80 {lab=VBN}
N -1020 -80 -980 -80 {lab=VBN}
N -2060 80 -2020 80 {lab=VBN}
N -1900 80 -1860 80 {lab=VBN}
N -1020 80 -980 80 {lab=VBN}
N -1380 200 -1340 200 {lab=VBN}
N -2060 240 -2020 240 {lab=VBN}
N -1900 240 -1860 240 {lab=VBN}
N -1020 240 -980 240 {lab=VBN}
N -1380 360 -1340 360 {lab=VBN}
N -2060 400 -2020 400 {lab=VBN}
N -1900 400 -1860 400 {lab=VBN}
N -1020 400 -980 400 {lab=VBN}
N -2060 -430 -2060 -80 {lab=VBN}
N -2060 -80 -2060 80 {lab=VBN}
N -2060 80 -2060 240 {lab=VBN}
N -2060 240 -2060 400 {lab=VBN}
N -1900 -430 -1900 -80 {lab=VBN}
N -1900 -80 -1900 80 {lab=VBN}
N -1900 80 -1900 240 {lab=VBN}
N -1900 240 -1900 400 {lab=VBN}
N -1460 -430 -1460 -410 {lab=VBN}
N -1460 -410 -1460 170 {lab=VBN}
N -1380 -430 -1380 200 {lab=VBN}
N -1380 200 -1380 360 {lab=VBN}
N -1300 -430 -1300 -410 {lab=VBN}
N -1300 -410 -1300 170 {lab=VBN}
N -1140 -430 -1140 170 {lab=VBN}
N -1020 -430 -1020 -80 {lab=VBN}
N -1020 -80 -1020 80 {lab=VBN}
N -1020 80 -1020 240 {lab=VBN}
N -1020 240 -1020 400 {lab=VBN}
N 3360 -600 3360 -430 {lab=VBN}
N -2040 -420 1040 -420 {lab=VC}
N 1040 -420 1100 -420 {lab=VC}
N 1100 -420 1240 -420 {lab=VC}
N 1240 -420 1360 -420 {lab=VC}
N -2040 -280 -2020 -280 {lab=VC}
N 1040 -200 1060 -200 {lab=VC}
N 1360 -200 1380 -200 {lab=VC}
N -2040 -420 -2040 -280 {lab=VC}
N 1040 -420 1040 -200 {lab=VC}
N 1100 -420 1100 -410 {lab=VC}
N 1100 -410 1100 -230 {lab=VC}
N 1240 -490 1240 -470 {lab=VC}
N 1240 -470 1240 -420 {lab=VC}
N 1360 -420 1360 -200 {lab=VC}
N 1100 -570 1100 -470 {lab=VCF}
N 2660 -810 2670 -810 {lab=VDD}
N 2660 -760 2670 -760 {lab=VDD}
N 2670 -760 2680 -760 {lab=VDD}
N -3580 -650 -3570 -650 {lab=VDD}
N -3570 -650 -3420 -650 {lab=VDD}
N -3420 -650 -3410 -650 {lab=VDD}
N -3410 -650 -3260 -650 {lab=VDD}
N -3260 -650 -3250 -650 {lab=VDD}
N -3250 -650 -3100 -650 {lab=VDD}
N -3100 -650 -3090 -650 {lab=VDD}
N -3090 -650 -2940 -650 {lab=VDD}
N -2940 -650 -2930 -650 {lab=VDD}
N -2930 -650 -2780 -650 {lab=VDD}
N -2780 -650 -2770 -650 {lab=VDD}
N -2770 -650 -2620 -650 {lab=VDD}
N -2620 -650 -2610 -650 {lab=VDD}
N -2610 -650 -2380 -650 {lab=VDD}
N -2380 -650 -2370 -650 {lab=VDD}
N -1460 -650 -1300 -650 {lab=VDD}
N -1300 -650 -1290 -650 {lab=VDD}
N -1290 -650 -940 -650 {lab=VDD}
N -940 -650 -930 -650 {lab=VDD}
N -930 -650 -420 -650 {lab=VDD}
N -420 -650 -410 -650 {lab=VDD}
N -410 -650 -260 -650 {lab=VDD}
N -260 -650 -250 -650 {lab=VDD}
N -250 -650 60 -650 {lab=VDD}
N 60 -650 70 -650 {lab=VDD}
N 70 -650 420 -650 {lab=VDD}
N 420 -650 430 -650 {lab=VDD}
N 430 -650 740 -650 {lab=VDD}
N 740 -650 750 -650 {lab=VDD}
N 750 -650 1100 -650 {lab=VDD}
N 1100 -650 1110 -650 {lab=VDD}
N 1110 -650 1660 -650 {lab=VDD}
N 1660 -650 1670 -650 {lab=VDD}
N 2500 -650 2680 -650 {lab=VDD}
N 2680 -650 2750 -650 {lab=VDD}
N -2370 -640 -2120 -640 {lab=VDD}
N -2120 -640 -1970 -640 {lab=VDD}
N -1970 -640 -1670 -640 {lab=VDD}
N -1670 -640 -1460 -640 {lab=VDD}
N -1460 -640 -1450 -640 {lab=VDD}
N -3580 -600 -3570 -600 {lab=VDD}
N -3570 -600 -3560 -600 {lab=VDD}
N -3420 -600 -3410 -600 {lab=VDD}
N -3410 -600 -3400 -600 {lab=VDD}
N -3260 -600 -3250 -600 {lab=VDD}
N -3250 -600 -3240 -600 {lab=VDD}
N -3100 -600 -3090 -600 {lab=VDD}
N -3090 -600 -3080 -600 {lab=VDD}
N -2940 -600 -2930 -600 {lab=VDD}
N -2930 -600 -2920 -600 {lab=VDD}
N -2780 -600 -2770 -600 {lab=VDD}
N -2770 -600 -2760 -600 {lab=VDD}
N -2620 -600 -2610 -600 {lab=VDD}
N -2610 -600 -2600 -600 {lab=VDD}
N -2380 -600 -2370 -600 {lab=VDD}
N -2370 -600 -2360 -600 {lab=VDD}
N -2140 -600 -2120 -600 {lab=VDD}
N -1980 -600 -1970 -600 {lab=VDD}
N -1970 -600 -1960 -600 {lab=VDD}
N -1680 -600 -1670 -600 {lab=VDD}
N -1670 -600 -1660 -600 {lab=VDD}
N -1460 -600 -1450 -600 {lab=VDD}
N -1450 -600 -1440 -600 {lab=VDD}
N -1300 -600 -1290 -600 {lab=VDD}
N -1290 -600 -1280 -600 {lab=VDD}
N -940 -600 -930 -600 {lab=VDD}
N -930 -600 -920 -600 {lab=VDD}
N -420 -600 -410 -600 {lab=VDD}
N -410 -600 -400 -600 {lab=VDD}
N -260 -600 -250 -600 {lab=VDD}
N -250 -600 -240 -600 {lab=VDD}
N 60 -600 70 -600 {lab=VDD}
N 70 -600 80 -600 {lab=VDD}
N 420 -600 430 -600 {lab=VDD}
N 430 -600 440 -600 {lab=VDD}
N 740 -600 750 -600 {lab=VDD}
N 750 -600 760 -600 {lab=VDD}
N 1100 -600 1110 -600 {lab=VDD}
N 1110 -600 1120 -600 {lab=VDD}
N 1660 -600 1670 -600 {lab=VDD}
N 1670 -600 1680 -600 {lab=VDD}
N 2310 -600 2500 -600 {lab=VDD}
N 2500 -600 2540 -600 {lab=VDD}
N 2740 -600 2750 -600 {lab=VDD}
N 2750 -600 2760 -600 {lab=VDD}
N 1670 -580 1830 -580 {lab=VDD}
N 1830 -500 1990 -500 {lab=VDD}
N 1990 -500 2150 -500 {lab=VDD}
N 2150 -500 2310 -500 {lab=VDD}
N -940 -440 -930 -440 {lab=VDD}
N -930 -440 -920 -440 {lab=VDD}
N -420 -440 -410 -440 {lab=VDD}
N -410 -440 -400 -440 {lab=VDD}
N -260 -440 -250 -440 {lab=VDD}
N -250 -440 -240 -440 {lab=VDD}
N 60 -440 70 -440 {lab=VDD}
N 70 -440 230 -440 {lab=VDD}
N 420 -440 430 -440 {lab=VDD}
N 430 -440 440 -440 {lab=VDD}
N 740 -440 750 -440 {lab=VDD}
N 750 -440 910 -440 {lab=VDD}
N 1100 -440 1110 -440 {lab=VDD}
N 1110 -440 1120 -440 {lab=VDD}
N 1820 -440 1830 -440 {lab=VDD}
N 1830 -440 1840 -440 {lab=VDD}
N 1980 -440 1990 -440 {lab=VDD}
N 1990 -440 2000 -440 {lab=VDD}
N 2140 -440 2150 -440 {lab=VDD}
N 2150 -440 2160 -440 {lab=VDD}
N 2300 -440 2310 -440 {lab=VDD}
N 2310 -440 2320 -440 {lab=VDD}
N 2310 -420 2410 -420 {lab=VDD}
N 1190 -250 1420 -250 {lab=VDD}
N 910 -160 1190 -160 {lab=VDD}
N 3390 -160 3400 -160 {lab=VDD}
N 220 -120 230 -120 {lab=VDD}
N 230 -120 240 -120 {lab=VDD}
N 900 -120 910 -120 {lab=VDD}
N 910 -120 920 -120 {lab=VDD}
N -3580 -50 -3570 -50 {lab=VDD}
N -3100 -50 -2780 -50 {lab=VDD}
N -2780 -50 -2770 -50 {lab=VDD}
N -3570 -40 -3100 -40 {lab=VDD}
N -3100 -40 -3090 -40 {lab=VDD}
N -3580 0 -3570 0 {lab=VDD}
N -3570 0 -3560 0 {lab=VDD}
N -3100 0 -3090 0 {lab=VDD}
N -3090 0 -3080 0 {lab=VDD}
N -2780 0 -2770 0 {lab=VDD}
N -2770 0 -2760 0 {lab=VDD}
N -3580 140 -3570 140 {lab=VDD}
N -3570 140 -3560 140 {lab=VDD}
N -3100 140 -3090 140 {lab=VDD}
N -3090 140 -3080 140 {lab=VDD}
N -2780 140 -2770 140 {lab=VDD}
N -2770 140 -2760 140 {lab=VDD}
N 2410 250 3390 250 {lab=VDD}
N -3580 550 -3570 550 {lab=VDD}
N -3570 550 -3420 550 {lab=VDD}
N -3420 550 -3410 550 {lab=VDD}
N -3410 550 -3260 550 {lab=VDD}
N -3260 550 -3250 550 {lab=VDD}
N -3250 550 -3100 550 {lab=VDD}
N -3100 550 -3090 550 {lab=VDD}
N -3580 600 -3570 600 {lab=VDD}
N -3570 600 -3560 600 {lab=VDD}
N -3420 600 -3410 600 {lab=VDD}
N -3410 600 -3400 600 {lab=VDD}
N -3260 600 -3250 600 {lab=VDD}
N -3250 600 -3240 600 {lab=VDD}
N -3100 600 -3090 600 {lab=VDD}
N -3090 600 -3080 600 {lab=VDD}
N -3580 -650 -3580 -630 {lab=VDD}
N -3580 -50 -3580 -30 {lab=VDD}
N -3580 550 -3580 570 {lab=VDD}
N -3570 -650 -3570 -600 {lab=VDD}
N -3570 -600 -3570 -50 {lab=VDD}
N -3570 -50 -3570 -40 {lab=VDD}
N -3570 -40 -3570 0 {lab=VDD}
N -3570 0 -3570 140 {lab=VDD}
N -3570 140 -3570 550 {lab=VDD}
N -3570 550 -3570 600 {lab=VDD}
N -3420 -650 -3420 -630 {lab=VDD}
N -3420 550 -3420 570 {lab=VDD}
N -3410 -650 -3410 -600 {lab=VDD}
N -3410 550 -3410 600 {lab=VDD}
N -3260 -650 -3260 -630 {lab=VDD}
N -3260 550 -3260 570 {lab=VDD}
N -3250 -650 -3250 -600 {lab=VDD}
N -3250 550 -3250 600 {lab=VDD}
N -3100 -650 -3100 -630 {lab=VDD}
N -3100 -50 -3100 -40 {lab=VDD}
N -3100 -40 -3100 -30 {lab=VDD}
N -3100 550 -3100 570 {lab=VDD}
N -3090 -650 -3090 -600 {lab=VDD}
N -3090 -40 -3090 0 {lab=VDD}
N -3090 0 -3090 140 {lab=VDD}
N -3090 550 -3090 600 {lab=VDD}
N -2940 -650 -2940 -630 {lab=VDD}
N -2930 -650 -2930 -600 {lab=VDD}
N -2780 -650 -2780 -630 {lab=VDD}
N -2780 -50 -2780 -30 {lab=VDD}
N -2770 -650 -2770 -600 {lab=VDD}
N -2770 -50 -2770 0 {lab=VDD}
N -2770 0 -2770 140 {lab=VDD}
N -2620 -650 -2620 -630 {lab=VDD}
N -2610 -650 -2610 -600 {lab=VDD}
N -2380 -650 -2380 -630 {lab=VDD}
N -2370 -650 -2370 -640 {lab=VDD}
N -2370 -640 -2370 -600 {lab=VDD}
N -2120 -640 -2120 -600 {lab=VDD}
N -1970 -640 -1970 -600 {lab=VDD}
N -1670 -640 -1670 -600 {lab=VDD}
N -1460 -650 -1460 -640 {lab=VDD}
N -1460 -640 -1460 -630 {lab=VDD}
N -1450 -640 -1450 -600 {lab=VDD}
N -1300 -650 -1300 -630 {lab=VDD}
N -1290 -650 -1290 -600 {lab=VDD}
N -940 -650 -940 -630 {lab=VDD}
N -930 -650 -930 -600 {lab=VDD}
N -930 -600 -930 -440 {lab=VDD}
N -420 -650 -420 -630 {lab=VDD}
N -410 -650 -410 -600 {lab=VDD}
N -410 -600 -410 -440 {lab=VDD}
N -260 -650 -260 -630 {lab=VDD}
N -250 -650 -250 -600 {lab=VDD}
N -250 -600 -250 -440 {lab=VDD}
N 60 -650 60 -630 {lab=VDD}
N 70 -650 70 -600 {lab=VDD}
N 70 -600 70 -440 {lab=VDD}
N 230 -440 230 -120 {lab=VDD}
N 420 -650 420 -630 {lab=VDD}
N 430 -650 430 -600 {lab=VDD}
N 430 -600 430 -440 {lab=VDD}
N 740 -650 740 -630 {lab=VDD}
N 750 -650 750 -600 {lab=VDD}
N 750 -600 750 -440 {lab=VDD}
N 910 -440 910 -160 {lab=VDD}
N 910 -160 910 -120 {lab=VDD}
N 1100 -650 1100 -630 {lab=VDD}
N 1110 -650 1110 -600 {lab=VDD}
N 1110 -600 1110 -440 {lab=VDD}
N 1190 -250 1190 -160 {lab=VDD}
N 1420 -250 1420 -230 {lab=VDD}
N 1660 -650 1660 -630 {lab=VDD}
N 1670 -650 1670 -600 {lab=VDD}
N 1670 -600 1670 -580 {lab=VDD}
N 1830 -580 1830 -500 {lab=VDD}
N 1830 -500 1830 -440 {lab=VDD}
N 1990 -500 1990 -440 {lab=VDD}
N 2150 -500 2150 -440 {lab=VDD}
N 2310 -600 2310 -500 {lab=VDD}
N 2310 -500 2310 -440 {lab=VDD}
N 2310 -440 2310 -420 {lab=VDD}
N 2410 -420 2410 250 {lab=VDD}
N 2500 -650 2500 -600 {lab=VDD}
N 2660 -810 2660 -790 {lab=VDD}
N 2670 -810 2670 -760 {lab=VDD}
N 2680 -760 2680 -650 {lab=VDD}
N 2750 -650 2750 -600 {lab=VDD}
N 3390 -160 3390 250 {lab=VDD}
N 3060 -490 3240 -490 {lab=VDDC}
N 3240 -240 3400 -240 {lab=VDDC}
N 3060 -490 3060 -470 {lab=VDDC}
N 3240 -490 3240 -240 {lab=VDDC}
N 1660 -520 3400 -520 {lab=VREF}
N 1660 -570 1660 -520 {lab=VREF}
N 1660 -520 1660 10 {lab=VREF}
N 1600 -600 1620 -600 {lab=VSS}
N -1450 -480 -1290 -480 {lab=VSS}
N -3580 -440 -3560 -440 {lab=VSS}
N -3420 -440 -3410 -440 {lab=VSS}
N -3410 -440 -3400 -440 {lab=VSS}
N -3100 -440 -3090 -440 {lab=VSS}
N -3090 -440 -3080 -440 {lab=VSS}
N -2940 -440 -2930 -440 {lab=VSS}
N -2930 -440 -2920 -440 {lab=VSS}
N -2620 -440 -2610 -440 {lab=VSS}
N -2610 -440 -2600 -440 {lab=VSS}
N -2140 -440 -2120 -440 {lab=VSS}
N -1460 -440 -1450 -440 {lab=VSS}
N -1450 -440 -1440 -440 {lab=VSS}
N -1300 -440 -1290 -440 {lab=VSS}
N -1290 -440 -1280 -440 {lab=VSS}
N 3060 -440 3070 -440 {lab=VSS}
N 3070 -440 3080 -440 {lab=VSS}
N -2610 -400 -2450 -400 {lab=VSS}
N -2450 -400 -2140 -400 {lab=VSS}
N -2140 -400 -2120 -400 {lab=VSS}
N -3580 -390 -3560 -390 {lab=VSS}
N -3410 -390 -3100 -390 {lab=VSS}
N -3100 -390 -3090 -390 {lab=VSS}
N -2930 -390 -2620 -390 {lab=VSS}
N -2620 -390 -2610 -390 {lab=VSS}
N 1110 -390 1240 -390 {lab=VSS}
N 1240 -390 1600 -390 {lab=VSS}
N -3420 -300 -3410 -300 {lab=VSS}
N -3410 -300 -3400 -300 {lab=VSS}
N -2940 -300 -2930 -300 {lab=VSS}
N -2930 -300 -2920 -300 {lab=VSS}
N -1980 -280 -1970 -280 {lab=VSS}
N -1970 -280 -1960 -280 {lab=VSS}
N 2420 -280 2540 -280 {lab=VSS}
N 2740 -280 2750 -280 {lab=VSS}
N 2750 -280 2760 -280 {lab=VSS}
N -3560 -260 -3420 -260 {lab=VSS}
N -3420 -260 -3410 -260 {lab=VSS}
N -3090 -260 -2940 -260 {lab=VSS}
N -2940 -260 -2930 -260 {lab=VSS}
N 1110 -260 1430 -260 {lab=VSS}
N -2120 -240 -1970 -240 {lab=VSS}
N -1970 -230 -1840 -230 {lab=VSS}
N -1840 -230 -1810 -230 {lab=VSS}
N -1810 -230 -1700 -230 {lab=VSS}
N 1100 -200 1110 -200 {lab=VSS}
N 1110 -200 1120 -200 {lab=VSS}
N 1420 -200 1430 -200 {lab=VSS}
N 1430 -200 1440 -200 {lab=VSS}
N 2280 -140 2420 -140 {lab=VSS}
N 2420 -140 2670 -140 {lab=VSS}
N 2670 -140 2750 -140 {lab=VSS}
N -2140 -120 -2120 -120 {lab=VSS}
N 60 -120 70 -120 {lab=VSS}
N 70 -120 80 -120 {lab=VSS}
N 740 -120 750 -120 {lab=VSS}
N 750 -120 760 -120 {lab=VSS}
N 2900 -120 2910 -120 {lab=VSS}
N 2910 -120 2920 -120 {lab=VSS}
N 3370 -120 3400 -120 {lab=VSS}
N -1980 -80 -1970 -80 {lab=VSS}
N -1970 -80 -1960 -80 {lab=VSS}
N -1820 -80 -1810 -80 {lab=VSS}
N -1810 -80 -1800 -80 {lab=VSS}
N -940 -80 -930 -80 {lab=VSS}
N -930 -80 -920 -80 {lab=VSS}
N 2750 -80 2900 -80 {lab=VSS}
N 2900 -80 2910 -80 {lab=VSS}
N 1100 -40 1110 -40 {lab=VSS}
N 1110 -40 1120 -40 {lab=VSS}
N 2660 -40 2670 -40 {lab=VSS}
N 2670 -40 2680 -40 {lab=VSS}
N 1670 10 2280 10 {lab=VSS}
N 2660 10 2670 10 {lab=VSS}
N 2670 10 3070 10 {lab=VSS}
N 1660 40 1670 40 {lab=VSS}
N 1670 40 1680 40 {lab=VSS}
N -1980 80 -1970 80 {lab=VSS}
N -1970 80 -1960 80 {lab=VSS}
N -1820 80 -1810 80 {lab=VSS}
N -1810 80 -1800 80 {lab=VSS}
N -940 80 -930 80 {lab=VSS}
N -930 80 -920 80 {lab=VSS}
N 1100 120 1110 120 {lab=VSS}
N 1110 120 1120 120 {lab=VSS}
N 1420 120 1430 120 {lab=VSS}
N 1430 120 1440 120 {lab=VSS}
N 3070 160 3230 160 {lab=VSS}
N 3230 160 3370 160 {lab=VSS}
N 1110 170 1420 170 {lab=VSS}
N 1420 170 1430 170 {lab=VSS}
N -2450 200 -2420 200 {lab=VSS}
N -1460 200 -1450 200 {lab=VSS}
N -1450 200 -1440 200 {lab=VSS}
N -1300 200 -1290 200 {lab=VSS}
N -1290 200 -1280 200 {lab=VSS}
N -1140 200 -1130 200 {lab=VSS}
N -1130 200 -930 200 {lab=VSS}
N -420 200 -410 200 {lab=VSS}
N -410 200 -400 200 {lab=VSS}
N -260 200 -250 200 {lab=VSS}
N -250 200 -240 200 {lab=VSS}
N -100 200 -90 200 {lab=VSS}
N -90 200 -80 200 {lab=VSS}
N 60 200 70 200 {lab=VSS}
N 70 200 80 200 {lab=VSS}
N 420 200 430 200 {lab=VSS}
N 430 200 440 200 {lab=VSS}
N 580 200 590 200 {lab=VSS}
N 590 200 600 200 {lab=VSS}
N 740 200 750 200 {lab=VSS}
N 750 200 760 200 {lab=VSS}
N 1660 200 1670 200 {lab=VSS}
N 1670 200 1680 200 {lab=VSS}
N 3060 200 3070 200 {lab=VSS}
N 3070 200 3080 200 {lab=VSS}
N 3220 200 3230 200 {lab=VSS}
N 3230 200 3240 200 {lab=VSS}
N -3260 230 -3250 230 {lab=VSS}
N -2450 240 -2380 240 {lab=VSS}
N -1980 240 -1970 240 {lab=VSS}
N -1970 240 -1960 240 {lab=VSS}
N -1820 240 -1810 240 {lab=VSS}
N -1810 240 -1460 240 {lab=VSS}
N -1460 240 -1450 240 {lab=VSS}
N -1450 240 -1290 240 {lab=VSS}
N -1290 240 -1140 240 {lab=VSS}
N -1140 240 -1130 240 {lab=VSS}
N -940 240 -930 240 {lab=VSS}
N -930 240 -420 240 {lab=VSS}
N -420 240 -410 240 {lab=VSS}
N -410 240 -260 240 {lab=VSS}
N -260 240 -250 240 {lab=VSS}
N -250 240 -100 240 {lab=VSS}
N -100 240 -90 240 {lab=VSS}
N -90 240 60 240 {lab=VSS}
N 60 240 70 240 {lab=VSS}
N 70 240 420 240 {lab=VSS}
N 420 240 430 240 {lab=VSS}
N 430 240 580 240 {lab=VSS}
N 580 240 590 240 {lab=VSS}
N 590 240 740 240 {lab=VSS}
N 740 240 750 240 {lab=VSS}
N 1430 240 1660 240 {lab=VSS}
N 1660 240 1670 240 {lab=VSS}
N 3220 260 3230 260 {lab=VSS}
N 1100 280 1110 280 {lab=VSS}
N 1110 280 1120 280 {lab=VSS}
N -3580 300 -3550 300 {lab=VSS}
N -3550 300 -3490 300 {lab=VSS}
N -3420 300 -3330 300 {lab=VSS}
N -3260 300 -3250 300 {lab=VSS}
N -3250 300 -3240 300 {lab=VSS}
N -3100 300 -3010 300 {lab=VSS}
N -2940 300 -2850 300 {lab=VSS}
N -2780 300 -2760 300 {lab=VSS}
N -2620 300 -2580 300 {lab=VSS}
N -2580 300 -2450 300 {lab=VSS}
N -3240 320 -3140 320 {lab=VSS}
N -2760 320 -2660 320 {lab=VSS}
N 740 320 1100 320 {lab=VSS}
N 1100 320 1110 320 {lab=VSS}
N -3580 350 -3550 350 {lab=VSS}
N -3490 350 -3420 350 {lab=VSS}
N -3420 350 -3330 350 {lab=VSS}
N -3330 350 -3260 350 {lab=VSS}
N -3260 350 -3240 350 {lab=VSS}
N -3140 350 -3100 350 {lab=VSS}
N -3100 350 -3040 350 {lab=VSS}
N -3040 350 -3010 350 {lab=VSS}
N -3010 350 -2940 350 {lab=VSS}
N -2940 350 -2850 350 {lab=VSS}
N -2850 350 -2780 350 {lab=VSS}
N -2780 350 -2760 350 {lab=VSS}
N -2660 350 -2620 350 {lab=VSS}
N -2620 350 -2580 350 {lab=VSS}
N -1300 360 -1290 360 {lab=VSS}
N -1290 360 -1280 360 {lab=VSS}
N -1980 400 -1970 400 {lab=VSS}
N -1970 400 -1960 400 {lab=VSS}
N -1820 400 -1810 400 {lab=VSS}
N -1810 400 -1800 400 {lab=VSS}
N -940 400 -930 400 {lab=VSS}
N -930 400 -920 400 {lab=VSS}
N -1300 410 -1290 410 {lab=VSS}
N -1980 450 -1970 450 {lab=VSS}
N -1970 450 -1820 450 {lab=VSS}
N -1820 450 -1810 450 {lab=VSS}
N -940 450 -930 450 {lab=VSS}
N -3580 760 -3560 760 {lab=VSS}
N -3420 760 -3330 760 {lab=VSS}
N -3260 760 -3170 760 {lab=VSS}
N -3100 760 -3060 760 {lab=VSS}
N -3060 760 -3040 760 {lab=VSS}
N -3560 780 -3460 780 {lab=VSS}
N -3580 810 -3560 810 {lab=VSS}
N -3460 810 -3420 810 {lab=VSS}
N -3420 810 -3330 810 {lab=VSS}
N -3330 810 -3260 810 {lab=VSS}
N -3260 810 -3170 810 {lab=VSS}
N -3170 810 -3100 810 {lab=VSS}
N -3100 810 -3060 810 {lab=VSS}
N -3580 -410 -3580 -390 {lab=VSS}
N -3580 330 -3580 350 {lab=VSS}
N -3580 790 -3580 810 {lab=VSS}
N -3560 -440 -3560 -390 {lab=VSS}
N -3560 -390 -3560 -260 {lab=VSS}
N -3560 760 -3560 780 {lab=VSS}
N -3560 780 -3560 810 {lab=VSS}
N -3550 300 -3550 350 {lab=VSS}
N -3490 300 -3490 350 {lab=VSS}
N -3460 780 -3460 810 {lab=VSS}
N -3420 -270 -3420 -260 {lab=VSS}
N -3420 -260 -3420 -250 {lab=VSS}
N -3420 330 -3420 350 {lab=VSS}
N -3420 790 -3420 810 {lab=VSS}
N -3410 -440 -3410 -390 {lab=VSS}
N -3410 -390 -3410 -300 {lab=VSS}
N -3410 -300 -3410 -260 {lab=VSS}
N -3330 300 -3330 350 {lab=VSS}
N -3330 760 -3330 810 {lab=VSS}
N -3260 230 -3260 270 {lab=VSS}
N -3260 330 -3260 350 {lab=VSS}
N -3260 790 -3260 810 {lab=VSS}
N -3250 230 -3250 300 {lab=VSS}
N -3240 300 -3240 320 {lab=VSS}
N -3240 320 -3240 350 {lab=VSS}
N -3170 760 -3170 810 {lab=VSS}
N -3140 320 -3140 350 {lab=VSS}
N -3100 -410 -3100 -390 {lab=VSS}
N -3100 330 -3100 350 {lab=VSS}
N -3100 790 -3100 810 {lab=VSS}
N -3090 -440 -3090 -390 {lab=VSS}
N -3090 -390 -3090 -260 {lab=VSS}
N -3060 760 -3060 810 {lab=VSS}
N -3040 350 -3040 760 {lab=VSS}
N -3010 300 -3010 350 {lab=VSS}
N -2940 -270 -2940 -260 {lab=VSS}
N -2940 -260 -2940 -250 {lab=VSS}
N -2940 330 -2940 350 {lab=VSS}
N -2930 -440 -2930 -390 {lab=VSS}
N -2930 -390 -2930 -300 {lab=VSS}
N -2930 -300 -2930 -260 {lab=VSS}
N -2850 300 -2850 350 {lab=VSS}
N -2780 330 -2780 350 {lab=VSS}
N -2760 300 -2760 320 {lab=VSS}
N -2760 320 -2760 350 {lab=VSS}
N -2660 320 -2660 350 {lab=VSS}
N -2620 -410 -2620 -390 {lab=VSS}
N -2620 330 -2620 350 {lab=VSS}
N -2610 -440 -2610 -400 {lab=VSS}
N -2610 -400 -2610 -390 {lab=VSS}
N -2580 300 -2580 350 {lab=VSS}
N -2450 -400 -2450 200 {lab=VSS}
N -2450 200 -2450 240 {lab=VSS}
N -2450 240 -2450 300 {lab=VSS}
N -2380 230 -2380 240 {lab=VSS}
N -2140 -410 -2140 -400 {lab=VSS}
N -2120 -440 -2120 -400 {lab=VSS}
N -2120 -400 -2120 -240 {lab=VSS}
N -2120 -240 -2120 -120 {lab=VSS}
N -1980 430 -1980 450 {lab=VSS}
N -1970 -280 -1970 -240 {lab=VSS}
N -1970 -240 -1970 -230 {lab=VSS}
N -1970 -230 -1970 -80 {lab=VSS}
N -1970 -80 -1970 80 {lab=VSS}
N -1970 80 -1970 240 {lab=VSS}
N -1970 240 -1970 400 {lab=VSS}
N -1970 400 -1970 450 {lab=VSS}
N -1840 -250 -1840 -230 {lab=VSS}
N -1820 430 -1820 450 {lab=VSS}
N -1810 -230 -1810 -80 {lab=VSS}
N -1810 -80 -1810 80 {lab=VSS}
N -1810 80 -1810 240 {lab=VSS}
N -1810 400 -1810 450 {lab=VSS}
N -1700 -250 -1700 -230 {lab=VSS}
N -1460 230 -1460 240 {lab=VSS}
N -1450 -480 -1450 -440 {lab=VSS}
N -1450 -440 -1450 200 {lab=VSS}
N -1450 200 -1450 240 {lab=VSS}
N -1300 390 -1300 410 {lab=VSS}
N -1290 -480 -1290 -440 {lab=VSS}
N -1290 200 -1290 240 {lab=VSS}
N -1290 240 -1290 360 {lab=VSS}
N -1290 360 -1290 410 {lab=VSS}
N -1140 230 -1140 240 {lab=VSS}
N -1130 200 -1130 240 {lab=VSS}
N -940 430 -940 450 {lab=VSS}
N -930 -80 -930 80 {lab=VSS}
N -930 80 -930 200 {lab=VSS}
N -930 200 -930 240 {lab=VSS}
N -930 240 -930 400 {lab=VSS}
N -930 400 -930 450 {lab=VSS}
N -420 230 -420 240 {lab=VSS}
N -410 200 -410 240 {lab=VSS}
N -260 230 -260 240 {lab=VSS}
N -250 200 -250 240 {lab=VSS}
N -100 230 -100 240 {lab=VSS}
N -90 200 -90 240 {lab=VSS}
N 60 230 60 240 {lab=VSS}
N 70 -120 70 200 {lab=VSS}
N 70 200 70 240 {lab=VSS}
N 420 230 420 240 {lab=VSS}
N 430 200 430 240 {lab=VSS}
N 580 230 580 240 {lab=VSS}
N 590 200 590 240 {lab=VSS}
N 740 230 740 240 {lab=VSS}
N 740 240 740 320 {lab=VSS}
N 750 -120 750 200 {lab=VSS}
N 750 200 750 240 {lab=VSS}
N 1100 310 1100 320 {lab=VSS}
N 1100 320 1100 330 {lab=VSS}
N 1110 -390 1110 -260 {lab=VSS}
N 1110 -260 1110 -200 {lab=VSS}
N 1110 -200 1110 -40 {lab=VSS}
N 1110 -40 1110 120 {lab=VSS}
N 1110 120 1110 170 {lab=VSS}
N 1110 170 1110 280 {lab=VSS}
N 1110 280 1110 320 {lab=VSS}
N 1240 -410 1240 -390 {lab=VSS}
N 1420 150 1420 170 {lab=VSS}
N 1430 -260 1430 -200 {lab=VSS}
N 1430 120 1430 170 {lab=VSS}
N 1430 170 1430 240 {lab=VSS}
N 1600 -600 1600 -390 {lab=VSS}
N 1660 230 1660 240 {lab=VSS}
N 1660 240 1660 250 {lab=VSS}
N 1670 10 1670 40 {lab=VSS}
N 1670 40 1670 200 {lab=VSS}
N 1670 200 1670 240 {lab=VSS}
N 2280 -170 2280 -140 {lab=VSS}
N 2280 -140 2280 10 {lab=VSS}
N 2420 -280 2420 -140 {lab=VSS}
N 2660 -10 2660 10 {lab=VSS}
N 2670 -140 2670 -40 {lab=VSS}
N 2670 -40 2670 10 {lab=VSS}
N 2750 -280 2750 -140 {lab=VSS}
N 2750 -140 2750 -80 {lab=VSS}
N 2900 -90 2900 -80 {lab=VSS}
N 2900 -80 2900 -70 {lab=VSS}
N 2910 -120 2910 -80 {lab=VSS}
N 3070 -440 3070 10 {lab=VSS}
N 3070 10 3070 160 {lab=VSS}
N 3070 160 3070 200 {lab=VSS}
N 3220 230 3220 260 {lab=VSS}
N 3230 160 3230 200 {lab=VSS}
N 3230 200 3230 260 {lab=VSS}
N 3370 -120 3370 160 {lab=VSS}
N 3350 -200 3400 -200 {lab=VSSC}
N 3060 270 3350 270 {lab=VSSC}
N 3060 230 3060 270 {lab=VSSC}
N 3350 -200 3350 270 {lab=VSSC}
N -3160 140 -3140 140 {lab=WK}
N -3580 260 -3420 260 {lab=WK}
N -3420 260 -3320 260 {lab=WK}
N -3320 260 -3160 260 {lab=WK}
N -3160 260 -3000 260 {lab=WK}
N -3320 300 -3300 300 {lab=WK}
N -3000 300 -2980 300 {lab=WK}
N -3580 170 -3580 260 {lab=WK}
N -3580 260 -3580 270 {lab=WK}
N -3420 260 -3420 270 {lab=WK}
N -3320 260 -3320 300 {lab=WK}
N -3160 140 -3160 260 {lab=WK}
N -3000 260 -3000 300 {lab=WK}
N -2840 0 -2820 0 {lab=WKB}
N -3640 140 -3620 140 {lab=WKB}
N -3640 240 -3480 240 {lab=WKB}
N -3480 240 -3100 240 {lab=WKB}
N -3100 240 -2940 240 {lab=WKB}
N -2940 240 -2840 240 {lab=WKB}
N -3480 300 -3460 300 {lab=WKB}
N -2840 300 -2820 300 {lab=WKB}
N -3640 140 -3640 240 {lab=WKB}
N -3480 240 -3480 300 {lab=WKB}
N -3100 170 -3100 240 {lab=WKB}
N -3100 240 -3100 270 {lab=WKB}
N -2940 240 -2940 270 {lab=WKB}
N -2840 0 -2840 240 {lab=WKB}
N -2840 240 -2840 300 {lab=WKB}
N -3160 600 -3140 600 {lab=WKD}
N -3260 640 -3160 640 {lab=WKD}
N -3160 760 -3140 760 {lab=WKD}
N -3260 630 -3260 640 {lab=WKD}
N -3260 640 -3260 730 {lab=WKD}
N -3160 600 -3160 640 {lab=WKD}
N -3160 640 -3160 760 {lab=WKD}
N -3320 600 -3300 600 {lab=WKD1}
N -3420 640 -3320 640 {lab=WKD1}
N -3320 760 -3300 760 {lab=WKD1}
N -3420 630 -3420 640 {lab=WKD1}
N -3420 640 -3420 730 {lab=WKD1}
N -3320 600 -3320 640 {lab=WKD1}
N -3320 640 -3320 760 {lab=WKD1}
N -40 -440 20 -440 {lab=WKDB}
N 640 -440 700 -440 {lab=WKDB}
N -3100 640 -40 640 {lab=WKDB}
N -40 640 640 640 {lab=WKDB}
N -3100 630 -3100 640 {lab=WKDB}
N -3100 640 -3100 730 {lab=WKDB}
N -40 -440 -40 640 {lab=WKDB}
N 640 -440 640 640 {lab=WKDB}
N -60 -120 20 -120 {lab=WKE}
N 620 -120 700 -120 {lab=WKE}
N -3700 250 -3540 250 {lab=WKE}
N -3540 250 -2780 250 {lab=WKE}
N -2780 250 -2620 250 {lab=WKE}
N -2620 250 -60 250 {lab=WKE}
N -60 250 620 250 {lab=WKE}
N -3700 600 -3620 600 {lab=WKE}
N -3540 600 -3460 600 {lab=WKE}
N -3700 760 -3620 760 {lab=WKE}
N -3540 760 -3460 760 {lab=WKE}
N -3700 250 -3700 600 {lab=WKE}
N -3700 600 -3700 760 {lab=WKE}
N -3540 250 -3540 600 {lab=WKE}
N -3540 600 -3540 760 {lab=WKE}
N -2780 170 -2780 250 {lab=WKE}
N -2780 250 -2780 270 {lab=WKE}
N -2620 250 -2620 270 {lab=WKE}
N -60 -120 -60 250 {lab=WKE}
N 620 -120 620 250 {lab=WKE}
N -1560 -600 -1500 -600 {lab=WKEB}
N -520 -440 -460 -440 {lab=WKEB}
N 120 -120 180 -120 {lab=WKEB}
N 800 -120 860 -120 {lab=WKEB}
N -3580 660 -1560 660 {lab=WKEB}
N -1560 660 -520 660 {lab=WKEB}
N -520 660 120 660 {lab=WKEB}
N 120 660 800 660 {lab=WKEB}
N -3580 630 -3580 660 {lab=WKEB}
N -3580 660 -3580 730 {lab=WKEB}
N -1560 -600 -1560 660 {lab=WKEB}
N -520 -440 -520 660 {lab=WKEB}
N 120 -120 120 660 {lab=WKEB}
N 800 -120 800 660 {lab=WKEB}
N -1890 -650 -1680 -650 {lab=X}
N -1680 -650 -1520 -650 {lab=X}
N -2140 -550 -1980 -550 {lab=X}
N -1980 -550 -1890 -550 {lab=X}
N -1520 -440 -1500 -440 {lab=X}
N -1360 -440 -1340 -440 {lab=X}
N -1520 -400 -1360 -400 {lab=X}
N -1980 -330 -1840 -330 {lab=X}
N -2140 -570 -2140 -550 {lab=X}
N -1980 -570 -1980 -550 {lab=X}
N -1980 -550 -1980 -330 {lab=X}
N -1980 -330 -1980 -310 {lab=X}
N -1890 -650 -1890 -550 {lab=X}
N -1840 -330 -1840 -310 {lab=X}
N -1680 -650 -1680 -630 {lab=X}
N -1520 -650 -1520 -440 {lab=X}
N -1520 -440 -1520 -400 {lab=X}
N -1360 -440 -1360 -400 {lab=X}
N -1700 -560 -1680 -560 {lab=XH}
N -1700 -560 -1700 -310 {lab=XH}
N -1680 -570 -1680 -560 {lab=XH}
