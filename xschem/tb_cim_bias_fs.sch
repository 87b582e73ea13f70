v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer benches, do not edit} -400 -200 0 0 0.4 0.4 {}
C {devices/vsource.sym} 0 0 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 280 0 0 0 {name=vvddb value=\{vdd\}}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=VDDB}
C {lab_pin.sym} 280 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 560 0 0 0 {name=vvssc value=0}
C {lab_pin.sym} 560 -30 0 0 {name=l5 lab=VSSC}
C {lab_pin.sym} 560 30 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 840 0 0 0 {name=vwl value="pwl(0 \{vdd\} 60n \{vdd\} 80n 0)"}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=WL}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=vwlz value="pwl(0 \{vdd\} 60n \{vdd\} 80n 0 8900.0n 0 8920.0n \{vdd\} 8950.0n \{vdd\} 8970.0n 0 11100.0n 0 11120.0n \{vdd\} 11150.0n \{vdd\} 11170.0n 0)"}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=WLZ}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 280 200 0 0 {name=vwbl value="pwl(0 0 10.0n 0 11.0n \{vdd\} 8880.0n \{vdd\} 8881.0n 0 8990.0n 0 8991.0n \{vdd\})"}
C {lab_pin.sym} 280 170 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} 280 230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 560 200 0 0 {name=vwblb value="pwl(0 \{vdd\} 10.0n \{vdd\} 11.0n 0 8880.0n 0 8881.0n \{vdd\} 8990.0n \{vdd\} 8991.0n 0)"}
C {lab_pin.sym} 560 170 0 0 {name=l13 lab=WBLB}
C {lab_pin.sym} 560 230 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 840 200 0 0 {name=vvddc value=\{vdd\}}
C {lab_pin.sym} 840 170 0 0 {name=l15 lab=VDDC}
C {lab_pin.sym} 840 230 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 0 400 0 0 {name=vpd value="pwl(0 \{vdd\} 200.0n \{vdd\} 201.0n 0)"}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 280 400 0 0 {name=vsample value=\{vdd\}}
C {lab_pin.sym} 280 370 0 0 {name=l19 lab=SAMPLE}
C {lab_pin.sym} 280 430 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 560 400 0 0 {name=venb value=0}
C {lab_pin.sym} 560 370 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 560 430 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 840 400 0 0 {name=vinlow value="pwl(0 0 100.0n 0 101.0n \{vdd\})"}
C {lab_pin.sym} 840 370 0 0 {name=l23 lab=INL}
C {lab_pin.sym} 840 430 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 0 600 0 0 {name=vinhigh value="pwl(0 0 100.0n 0 101.0n \{vdd\})"}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=INH}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 280 600 0 0 {name=vj value=0.6}
C {lab_pin.sym} 280 570 0 0 {name=l27 lab=JD}
C {lab_pin.sym} 280 630 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 560 600 0 0 {name=vsinks value=0.6}
C {lab_pin.sym} 560 570 0 0 {name=l29 lab=KD}
C {lab_pin.sym} 560 630 0 0 {name=l30 lab=0}
C {devices/vsource.sym} 840 600 0 0 {name=vtail value=0.6}
C {lab_pin.sym} 840 570 0 0 {name=l31 lab=TD}
C {lab_pin.sym} 840 630 0 0 {name=l32 lab=0}
C {devices/vsource.sym} 0 800 0 0 {name=vfollow value=0.5}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=FS}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=0}
C {devices/vsource.sym} 280 800 0 0 {name=vpair value=1.0}
C {lab_pin.sym} 280 770 0 0 {name=l35 lab=PS}
C {lab_pin.sym} 280 830 0 0 {name=l36 lab=0}
C {devices/vsource.sym} 560 800 0 0 {name=virefm value=0}
C {lab_pin.sym} 560 770 0 0 {name=l37 lab=IREFS}
C {lab_pin.sym} 560 830 0 0 {name=l38 lab=IREF}
C {devices/vcvs.sym} 840 800 0 0 {name=ebl value=1}
C {lab_pin.sym} 840 770 0 0 {name=l39 lab=BL}
C {lab_pin.sym} 840 830 0 0 {name=l40 lab=0}
C {lab_pin.sym} 800 780 0 0 {name=l41 lab=VBL}
C {lab_pin.sym} 800 820 0 0 {name=l42 lab=0}
C {devices/capa.sym} 0 1000 0 0 {name=cirefs value=0.3p m=1}
C {lab_pin.sym} 0 970 0 0 {name=l43 lab=IREFS}
C {lab_pin.sym} 0 1030 0 0 {name=l44 lab=0}
C {devices/isource.sym} 280 1000 0 0 {name=iref value="pwl(0 0 200.0n 0 210.0n 1e-6)"}
C {lab_pin.sym} 280 970 0 0 {name=l45 lab=0}
C {lab_pin.sym} 280 1030 0 0 {name=l46 lab=IREFS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=xj w=1u l=4u ng=1 m=32 model=sg13_lv_nmos}
C {lab_pin.sym} 580 970 0 1 {name=l47 lab=JM}
C {lab_pin.sym} 540 1000 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 580 1030 0 1 {name=l49 lab=0}
C {lab_pin.sym} 580 1000 0 1 {name=l50 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=xjc w=1u l=1u ng=1 m=32 model=sg13_lv_nmos}
C {lab_pin.sym} 860 970 0 1 {name=l51 lab=JD}
C {lab_pin.sym} 820 1000 0 0 {name=l52 lab=NC}
C {lab_pin.sym} 860 1030 0 1 {name=l53 lab=JM}
C {lab_pin.sym} 860 1000 0 1 {name=l54 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=xsink w=1u l=4u ng=1 m=16 model=sg13_lv_nmos}
C {lab_pin.sym} 20 1170 0 1 {name=l55 lab=KD}
C {lab_pin.sym} -20 1200 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l57 lab=0}
C {lab_pin.sym} 20 1200 0 1 {name=l58 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1200 0 0 {name=xtail w=1u l=2u ng=1 m=8 model=sg13_lv_pmos}
C {lab_pin.sym} 300 1230 0 1 {name=l59 lab=TD}
C {lab_pin.sym} 260 1200 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 300 1170 0 1 {name=l61 lab=TS}
C {lab_pin.sym} 300 1200 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=xten w=1u l=0.13u ng=1 m=2 model=sg13_lv_pmos}
C {lab_pin.sym} 580 1230 0 1 {name=l63 lab=TS}
C {lab_pin.sym} 540 1200 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 580 1170 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 580 1200 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=xfol w=0.15u l=4u ng=1 m=2 model=sg13_lv_nmos}
C {lab_pin.sym} 860 1170 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l68 lab=VREF}
C {lab_pin.sym} 860 1230 0 1 {name=l69 lab=FS}
C {lab_pin.sym} 860 1200 0 1 {name=l70 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=xin w=2u l=2u ng=1 m=2 model=sg13_lv_pmos}
C {lab_pin.sym} 20 1430 0 1 {name=l71 lab=FS}
C {lab_pin.sym} -20 1400 0 0 {name=l72 lab=VBL}
C {lab_pin.sym} 20 1370 0 1 {name=l73 lab=PS}
C {lab_pin.sym} 20 1400 0 1 {name=l74 lab=VDD}
C {cim_bias.sym} 280 1400 0 0 {name=xbias}
C {lab_pin.sym} 160 1380 0 0 {name=l75 lab=IREF}
C {lab_pin.sym} 160 1400 0 0 {name=l76 lab=PD}
C {lab_pin.sym} 160 1420 0 0 {name=l77 lab=SAMPLE}
C {lab_pin.sym} 400 1330 0 1 {name=l78 lab=VBN}
C {lab_pin.sym} 400 1350 0 1 {name=l79 lab=VBL}
C {lab_pin.sym} 400 1370 0 1 {name=l80 lab=VREF}
C {lab_pin.sym} 400 1390 0 1 {name=l81 lab=NB}
C {lab_pin.sym} 400 1410 0 1 {name=l82 lab=NC}
C {lab_pin.sym} 400 1430 0 1 {name=l83 lab=PB}
C {lab_pin.sym} 400 1450 0 1 {name=l84 lab=PRM}
C {lab_pin.sym} 400 1470 0 1 {name=l85 lab=PRR}
C {lab_pin.sym} 240 1280 0 0 {name=l86 lab=DUMP}
C {lab_pin.sym} 280 1280 0 0 {name=l87 lab=VDDC}
C {lab_pin.sym} 260 1520 0 0 {name=l88 lab=VSSC}
C {lab_pin.sym} 320 1280 0 1 {name=l89 lab=VDDB}
C {lab_pin.sym} 300 1520 0 1 {name=l90 lab=0}
C {cim_bitcell_stack.sym} 560 1400 0 0 {name=xstack}
C {lab_pin.sym} 520 1010 0 0 {name=l91 lab=BL}
C {lab_pin.sym} 560 1010 0 0 {name=l92 lab=DUMP}
C {lab_pin.sym} 540 1790 0 0 {name=l93 lab=VSSC}
C {lab_pin.sym} 440 1060 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 440 1080 0 0 {name=l95 lab=WBL}
C {lab_pin.sym} 440 1100 0 0 {name=l96 lab=WBLB}
C {lab_pin.sym} 600 1010 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 580 1790 0 1 {name=l98 lab=0}
C {lab_pin.sym} 440 1120 0 0 {name=l99 lab=WL}
C {lab_pin.sym} 440 1140 0 0 {name=l100 lab=WLZ}
C {lab_pin.sym} 440 1160 0 0 {name=l101 lab=WL}
C {lab_pin.sym} 440 1180 0 0 {name=l102 lab=WLZ}
C {lab_pin.sym} 440 1200 0 0 {name=l103 lab=WL}
C {lab_pin.sym} 440 1220 0 0 {name=l104 lab=WLZ}
C {lab_pin.sym} 440 1240 0 0 {name=l105 lab=WL}
C {lab_pin.sym} 440 1260 0 0 {name=l106 lab=WLZ}
C {lab_pin.sym} 440 1280 0 0 {name=l107 lab=WL}
C {lab_pin.sym} 440 1300 0 0 {name=l108 lab=WL}
C {lab_pin.sym} 440 1320 0 0 {name=l109 lab=WL}
C {lab_pin.sym} 440 1340 0 0 {name=l110 lab=WL}
C {lab_pin.sym} 440 1360 0 0 {name=l111 lab=WL}
C {lab_pin.sym} 440 1380 0 0 {name=l112 lab=WL}
C {lab_pin.sym} 440 1400 0 0 {name=l113 lab=WL}
C {lab_pin.sym} 440 1420 0 0 {name=l114 lab=WL}
C {lab_pin.sym} 440 1440 0 0 {name=l115 lab=INL}
C {lab_pin.sym} 440 1460 0 0 {name=l116 lab=INL}
C {lab_pin.sym} 440 1480 0 0 {name=l117 lab=INL}
C {lab_pin.sym} 440 1500 0 0 {name=l118 lab=INL}
C {lab_pin.sym} 440 1520 0 0 {name=l119 lab=INL}
C {lab_pin.sym} 440 1540 0 0 {name=l120 lab=INL}
C {lab_pin.sym} 440 1560 0 0 {name=l121 lab=INL}
C {lab_pin.sym} 440 1580 0 0 {name=l122 lab=INL}
C {lab_pin.sym} 440 1600 0 0 {name=l123 lab=INH}
C {lab_pin.sym} 440 1620 0 0 {name=l124 lab=INH}
C {lab_pin.sym} 440 1640 0 0 {name=l125 lab=INH}
C {lab_pin.sym} 440 1660 0 0 {name=l126 lab=INH}
C {lab_pin.sym} 440 1680 0 0 {name=l127 lab=INH}
C {lab_pin.sym} 440 1700 0 0 {name=l128 lab=INH}
C {lab_pin.sym} 440 1720 0 0 {name=l129 lab=INH}
C {lab_pin.sym} 440 1740 0 0 {name=l130 lab=INH}
C {devices/code_shown.sym} 1320 0 0 0 {name=models only_toplevel=true value=".lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ"}
C {devices/code_shown.sym} 1920 0 0 0 {name=measures only_toplevel=true value=".param vdd=1.2
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
tran 0.1n 3000.0n 0 5n
let ibl = i(vvssc) + i(vvddc)
meas tran ibl_f avg ibl from=2700.0n to=3000.0n
let full_scale_pct = abs(ibl_f / 16 - 1e-6) / 1e-6 * 100
echo \\"full_scale_pct = $&full_scale_pct\\"
.endc"}
