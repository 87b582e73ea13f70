v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer schematics, do not edit} -420 550 0 0 0.4 0.4 {}
C {iopin.sym} 800 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} 800 -160 0 0 {name=p2 lab=BLR}
C {iopin.sym} 800 -120 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 800 -80 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=VBL}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=NC}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=PB}
C {ipin.sym} -400 0 0 0 {name=p10 lab=S2}
C {ipin.sym} -400 40 0 0 {name=p11 lab=S2B}
C {ipin.sym} -400 80 0 0 {name=p12 lab=S2F}
C {ipin.sym} -400 120 0 0 {name=p13 lab=S2FB}
C {ipin.sym} -400 160 0 0 {name=p14 lab=SD}
C {ipin.sym} -400 200 0 0 {name=p15 lab=SDB}
C {ipin.sym} -400 240 0 0 {name=p16 lab=S1}
C {ipin.sym} -400 280 0 0 {name=p17 lab=S1B}
C {ipin.sym} -400 320 0 0 {name=p18 lab=SO}
C {ipin.sym} -400 360 0 0 {name=p19 lab=SOB}
C {ipin.sym} -400 400 0 0 {name=p20 lab=EN}
C {ipin.sym} -400 440 0 0 {name=p21 lab=ENB}
C {iopin.sym} 800 -40 0 0 {name=p22 lab=VDD}
C {iopin.sym} 800 0 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 400 0 0 {name=MDM w=5.0u l=1.0u ng=1 m=2 model=sg13_lv_pmos}
C {si_cell.sym} 0 0 0 0 {name=xmem}
C {si_cell.sym} 560 0 0 0 {name=xref}
N -40 -330 780 -330 {lab=BL}
N 780 -200 800 -200 {lab=BL}
N -40 -330 -40 -210 {lab=BL}
N 780 -330 780 -200 {lab=BL}
N 520 -220 720 -220 {lab=BLR}
N 720 -160 800 -160 {lab=BLR}
N 520 -220 520 -210 {lab=BLR}
N 720 -220 720 -160 {lab=BLR}
N -260 140 -120 140 {lab=EN}
N -120 140 440 140 {lab=EN}
N -400 400 -260 400 {lab=EN}
N -260 140 -260 400 {lab=EN}
N -240 160 -120 160 {lab=ENB}
N -120 160 440 160 {lab=ENB}
N -400 440 -240 440 {lab=ENB}
N -240 160 -240 440 {lab=ENB}
N -380 -220 -140 -220 {lab=NB}
N -140 -220 420 -220 {lab=NB}
N -400 -120 -380 -120 {lab=NB}
N -140 -120 -120 -120 {lab=NB}
N 420 -120 440 -120 {lab=NB}
N -380 -220 -380 -120 {lab=NB}
N -140 -220 -140 -120 {lab=NB}
N 420 -220 420 -120 {lab=NB}
N -360 -240 -160 -240 {lab=NC}
N -160 -240 400 -240 {lab=NC}
N -160 -100 -120 -100 {lab=NC}
N 400 -100 440 -100 {lab=NC}
N -400 -80 -360 -80 {lab=NC}
N -360 -240 -360 -80 {lab=NC}
N -160 -240 -160 -100 {lab=NC}
N 400 -240 400 -100 {lab=NC}
N 560 -290 690 -290 {lab=OUTN}
N 690 -80 800 -80 {lab=OUTN}
N 560 -290 560 -210 {lab=OUTN}
N 690 -290 690 -80 {lab=OUTN}
N 0 -310 740 -310 {lab=OUTP}
N 740 -120 800 -120 {lab=OUTP}
N 0 -310 0 -210 {lab=OUTP}
N 740 -310 740 -120 {lab=OUTP}
N -320 -260 -200 -260 {lab=PB}
N -200 -260 360 -260 {lab=PB}
N -200 -80 -120 -80 {lab=PB}
N 360 -80 440 -80 {lab=PB}
N -400 -40 -320 -40 {lab=PB}
N -320 -260 -320 -40 {lab=PB}
N -200 -260 -200 -80 {lab=PB}
N 360 -260 360 -80 {lab=PB}
N -390 60 -120 60 {lab=S1}
N -120 60 440 60 {lab=S1}
N -400 240 -390 240 {lab=S1}
N -390 60 -390 240 {lab=S1}
N -330 80 -120 80 {lab=S1B}
N -120 80 440 80 {lab=S1B}
N -400 280 -330 280 {lab=S1B}
N -330 80 -330 280 {lab=S1B}
N -180 -60 -120 -60 {lab=S2}
N 380 -60 440 -60 {lab=S2}
N -340 -50 -180 -50 {lab=S2}
N -180 -50 380 -50 {lab=S2}
N -400 0 -340 0 {lab=S2}
N -340 -50 -340 0 {lab=S2}
N -180 -60 -180 -50 {lab=S2}
N 380 -60 380 -50 {lab=S2}
N -160 -40 -120 -40 {lab=S2B}
N 400 -40 440 -40 {lab=S2B}
N -400 40 -360 40 {lab=S2B}
N -360 220 -160 220 {lab=S2B}
N -160 220 400 220 {lab=S2B}
N -360 40 -360 220 {lab=S2B}
N -160 -40 -160 220 {lab=S2B}
N 400 -40 400 220 {lab=S2B}
N -180 -20 -120 -20 {lab=S2F}
N 380 -20 440 -20 {lab=S2F}
N -400 80 -340 80 {lab=S2F}
N -340 240 -180 240 {lab=S2F}
N -180 240 380 240 {lab=S2F}
N -340 80 -340 240 {lab=S2F}
N -180 -20 -180 240 {lab=S2F}
N 380 -20 380 240 {lab=S2F}
N -140 0 -120 0 {lab=S2FB}
N 420 0 440 0 {lab=S2FB}
N -400 120 -380 120 {lab=S2FB}
N -380 260 -140 260 {lab=S2FB}
N -140 260 420 260 {lab=S2FB}
N -380 120 -380 260 {lab=S2FB}
N -140 0 -140 260 {lab=S2FB}
N 420 0 420 260 {lab=S2FB}
N -200 20 -120 20 {lab=SD}
N 360 20 440 20 {lab=SD}
N -400 160 -320 160 {lab=SD}
N -320 280 -200 280 {lab=SD}
N -200 280 360 280 {lab=SD}
N -320 160 -320 280 {lab=SD}
N -200 20 -200 280 {lab=SD}
N 360 20 360 280 {lab=SD}
N -300 40 -120 40 {lab=SDB}
N -120 40 440 40 {lab=SDB}
N -400 200 -300 200 {lab=SDB}
N -300 40 -300 200 {lab=SDB}
N -130 100 -120 100 {lab=SO}
N -120 100 440 100 {lab=SO}
N -400 320 -130 320 {lab=SO}
N -130 100 -130 320 {lab=SO}
N -280 120 -120 120 {lab=SOB}
N -120 120 440 120 {lab=SOB}
N -400 360 -280 360 {lab=SOB}
N -280 120 -280 360 {lab=SOB}
N -340 -280 -180 -280 {lab=VBL}
N -180 -280 380 -280 {lab=VBL}
N -400 -160 -340 -160 {lab=VBL}
N -180 -140 -120 -140 {lab=VBL}
N 380 -140 440 -140 {lab=VBL}
N -340 -280 -340 -160 {lab=VBL}
N -180 -280 -180 -140 {lab=VBL}
N 380 -280 380 -140 {lab=VBL}
N 40 -250 600 -250 {lab=VDD}
N 600 -250 670 -250 {lab=VDD}
N 670 -40 800 -40 {lab=VDD}
N 300 330 670 330 {lab=VDD}
N 220 400 260 400 {lab=VDD}
N 260 400 300 400 {lab=VDD}
N 300 400 670 400 {lab=VDD}
N 300 470 670 470 {lab=VDD}
N 40 -250 40 -210 {lab=VDD}
N 300 330 300 370 {lab=VDD}
N 300 430 300 470 {lab=VDD}
N 600 -250 600 -210 {lab=VDD}
N 670 -250 670 -40 {lab=VDD}
N 670 -40 670 330 {lab=VDD}
N 670 330 670 400 {lab=VDD}
N 670 400 670 470 {lab=VDD}
N -400 -200 -300 -200 {lab=VREF}
N -300 -160 -120 -160 {lab=VREF}
N -120 -160 440 -160 {lab=VREF}
N -300 -200 -300 -160 {lab=VREF}
N 780 0 800 0 {lab=VSS}
N 0 300 560 300 {lab=VSS}
N 560 300 780 300 {lab=VSS}
N 0 210 0 300 {lab=VSS}
N 560 210 560 300 {lab=VSS}
N 780 0 780 300 {lab=VSS}
