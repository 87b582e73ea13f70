v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -340 660 0 0 0.4 0.4 {}
C {iopin.sym} 580 -420 3 0 {name=p1 lab=BL}
C {iopin.sym} 900 -420 3 0 {name=p2 lab=DUMP}
C {iopin.sym} 580 560 1 0 {name=p3 lab=VSSC}
C {ipin.sym} 520 560 3 0 {name=p4 lab=VBN}
C {ipin.sym} -320 -140 0 0 {name=p5 lab=WBL}
C {ipin.sym} 380 -420 1 0 {name=p6 lab=WBLB}
C {ipin.sym} -320 -320 0 0 {name=p7 lab=WL}
C {ipin.sym} 470 560 3 0 {name=p8 lab=IN}
C {iopin.sym} 40 -420 3 0 {name=p9 lab=VDD}
C {iopin.sym} 60 560 1 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 1 {name=MPL w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MPR w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 1 {name=MNL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MNR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -60 0 1 {name=MAL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=MAR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=MW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=MI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 80 0 0 {name=MWB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 180 0 0 {name=MIB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 80 0 0 {name=MA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -160 0 0 {name=MPI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 40 0 0 {name=MNI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=MU1 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 380 0 0 {name=MU2 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {sg13g2_pr/ntap1.sym} 100 -260 2 0 {name=RNT w=1e-06 l=1e-06 model=ntap1}
C {sg13g2_pr/ptap1.sym} 100 150 0 0 {name=RPT w=7.8e-07 l=7.8e-07 model=ptap1}
C {sg13g2_pr/ptap1.sym} 160 150 0 0 {name=RPU w=7.8e-07 l=7.8e-07 model=ptap1}
N 580 -420 580 50 {lab=BL}
N 740 -20 900 -20 {lab=DUMP}
N 740 -20 740 50 {lab=DUMP}
N 900 -420 900 -20 {lab=DUMP}
N 900 -20 900 50 {lab=DUMP}
N 1040 -160 1060 -160 {lab=IN}
N 1040 40 1060 40 {lab=IN}
N 520 180 540 180 {lab=IN}
N 470 240 520 240 {lab=IN}
N 520 240 1040 240 {lab=IN}
N 470 240 470 560 {lab=IN}
N 520 180 520 240 {lab=IN}
N 1040 -160 1040 40 {lab=IN}
N 1040 40 1040 240 {lab=IN}
N 840 0 1100 0 {lab=INB}
N 840 180 860 180 {lab=INB}
N 840 0 840 180 {lab=INB}
N 1100 -130 1100 0 {lab=INB}
N 1100 0 1100 10 {lab=INB}
N 580 310 580 350 {lab=MU_1}
N 580 150 740 150 {lab=N1}
N 580 110 580 150 {lab=N1}
N 740 110 740 150 {lab=N1}
N 580 220 900 220 {lab=N2}
N 580 210 580 220 {lab=N2}
N 580 220 580 250 {lab=N2}
N 900 210 900 220 {lab=N2}
N 900 110 900 150 {lab=N3}
N 160 -160 180 -160 {lab=Q}
N -180 0 -20 0 {lab=Q}
N -20 0 160 0 {lab=Q}
N 160 0 520 0 {lab=Q}
N 160 40 180 40 {lab=Q}
N 520 80 540 80 {lab=Q}
N -180 -30 -180 0 {lab=Q}
N -20 -130 -20 0 {lab=Q}
N -20 0 -20 10 {lab=Q}
N 160 -160 160 0 {lab=Q}
N 160 0 160 40 {lab=Q}
N 520 0 520 80 {lab=Q}
N 20 -160 40 -160 {lab=QB}
N 40 -20 220 -20 {lab=QB}
N 220 -20 380 -20 {lab=QB}
N 380 -20 680 -20 {lab=QB}
N 20 40 40 40 {lab=QB}
N 680 80 700 80 {lab=QB}
N 40 -160 40 -20 {lab=QB}
N 40 -20 40 40 {lab=QB}
N 220 -130 220 -20 {lab=QB}
N 220 -20 220 10 {lab=QB}
N 380 -30 380 -20 {lab=QB}
N 680 -20 680 80 {lab=QB}
N -200 -60 -180 -60 {lab=SUB}
N 380 -60 400 -60 {lab=SUB}
N -40 40 -20 40 {lab=SUB}
N 220 40 240 40 {lab=SUB}
N 1100 40 1120 40 {lab=SUB}
N 580 80 600 80 {lab=SUB}
N 740 80 760 80 {lab=SUB}
N 900 80 920 80 {lab=SUB}
N 580 180 600 180 {lab=SUB}
N 900 180 920 180 {lab=SUB}
N 580 280 600 280 {lab=SUB}
N -200 320 -40 320 {lab=SUB}
N -40 320 100 320 {lab=SUB}
N 100 320 160 320 {lab=SUB}
N 160 320 240 320 {lab=SUB}
N 240 320 400 320 {lab=SUB}
N 400 320 600 320 {lab=SUB}
N 600 320 760 320 {lab=SUB}
N 760 320 920 320 {lab=SUB}
N 920 320 1120 320 {lab=SUB}
N 580 380 600 380 {lab=SUB}
N -200 -60 -200 320 {lab=SUB}
N -40 40 -40 320 {lab=SUB}
N 100 180 100 320 {lab=SUB}
N 160 180 160 320 {lab=SUB}
N 240 40 240 320 {lab=SUB}
N 400 -60 400 320 {lab=SUB}
N 600 80 600 180 {lab=SUB}
N 600 180 600 280 {lab=SUB}
N 600 280 600 320 {lab=SUB}
N 600 320 600 380 {lab=SUB}
N 760 80 760 320 {lab=SUB}
N 920 80 920 180 {lab=SUB}
N 920 180 920 320 {lab=SUB}
N 1120 40 1120 320 {lab=SUB}
N 520 280 540 280 {lab=VBN}
N 520 380 540 380 {lab=VBN}
N 520 280 520 380 {lab=VBN}
N 520 380 520 560 {lab=VBN}
N -20 -220 40 -220 {lab=VDD}
N 40 -220 100 -220 {lab=VDD}
N 100 -220 220 -220 {lab=VDD}
N 220 -220 820 -220 {lab=VDD}
N 820 -220 1100 -220 {lab=VDD}
N 820 80 860 80 {lab=VDD}
N -20 -220 -20 -190 {lab=VDD}
N 40 -420 40 -220 {lab=VDD}
N 100 -230 100 -220 {lab=VDD}
N 220 -220 220 -190 {lab=VDD}
N 820 -220 820 80 {lab=VDD}
N 1100 -220 1100 -190 {lab=VDD}
N 60 60 100 60 {lab=VSS}
N 100 60 160 60 {lab=VSS}
N -20 130 60 130 {lab=VSS}
N 60 130 220 130 {lab=VSS}
N 220 130 1100 130 {lab=VSS}
N -20 70 -20 130 {lab=VSS}
N 60 60 60 130 {lab=VSS}
N 60 130 60 560 {lab=VSS}
N 100 60 100 120 {lab=VSS}
N 160 60 160 120 {lab=VSS}
N 220 70 220 130 {lab=VSS}
N 1100 70 1100 130 {lab=VSS}
N 580 410 580 560 {lab=VSSC}
N -320 -140 -180 -140 {lab=WBL}
N -180 -140 -180 -90 {lab=WBL}
N 380 -420 380 -90 {lab=WBLB}
N -40 -300 100 -300 {lab=WELL}
N 100 -300 240 -300 {lab=WELL}
N 240 -300 1120 -300 {lab=WELL}
N -40 -160 -20 -160 {lab=WELL}
N 220 -160 240 -160 {lab=WELL}
N 1100 -160 1120 -160 {lab=WELL}
N -40 -300 -40 -160 {lab=WELL}
N 100 -300 100 -290 {lab=WELL}
N 240 -300 240 -160 {lab=WELL}
N 1120 -300 1120 -160 {lab=WELL}
N -320 -320 -130 -320 {lab=WL}
N -140 -60 -130 -60 {lab=WL}
N -130 -60 340 -60 {lab=WL}
N -130 -320 -130 -60 {lab=WL}
