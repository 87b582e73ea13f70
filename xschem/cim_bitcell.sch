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
C {ipin.sym} -400 200 0 0 {name=p6 lab=WL}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=WELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MPR w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=QB}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=WELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MAL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MAR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 300 170 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 260 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 300 230 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 300 200 0 1 {name=l24 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 580 170 0 1 {name=l25 lab=BL}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 580 230 0 1 {name=l27 lab=N1}
C {lab_pin.sym} 580 200 0 1 {name=l28 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 860 170 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=N2}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MU1 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=N2}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=MU_1}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=SUB}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=MU2 w=0.75u l=8u ng=1 m=1 model=sg13_lv_nmos}
C {lab_pin.sym} 300 370 0 1 {name=l37 lab=MU_1}
C {lab_pin.sym} 260 400 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 300 430 0 1 {name=l39 lab=VSSC}
C {lab_pin.sym} 300 400 0 1 {name=l40 lab=SUB}
C {sg13g2_pr/ntap1.sym} 560 400 0 0 {name=RNT w=1e-06 l=1e-06 model=ntap1}
C {lab_pin.sym} 560 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 560 430 0 0 {name=l42 lab=WELL}
C {sg13g2_pr/ptap1.sym} 840 400 0 0 {name=RPT w=7.8e-07 l=7.8e-07 model=ptap1}
C {lab_pin.sym} 840 370 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 840 430 0 0 {name=l44 lab=SUB}
