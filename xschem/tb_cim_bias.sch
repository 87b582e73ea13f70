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
C {devices/vsource.sym} 0 400 0 0 {name=vpd value="pwl(0 \{vdd\} 200.0n \{vdd\} 201.0n 0 10900.0n 0 10901.0n \{vdd\} 15900.0n \{vdd\} 15901.0n 0 22600.0n 0 22601.0n \{vdd\} 27600.0n \{vdd\} 27601.0n 0)"}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 280 400 0 0 {name=vsample value="pwl(0 0 200.0n 0 201.0n \{vdd\} 500.0n \{vdd\} 501.0n 0 4200.0n 0 4201.0n \{vdd\} 6700.0n \{vdd\} 6701.0n 0 7200.0n 0 7201.0n \{vdd\} 8700.0n \{vdd\} 8701.0n 0 9200.0n 0 9201.0n \{vdd\} 10700.0n \{vdd\} 10701.0n 0 15900.0n 0 15901.0n \{vdd\} 16200.0n \{vdd\} 16201.0n 0 19900.0n 0 19901.0n \{vdd\} 22400.0n \{vdd\} 22401.0n 0 27600.0n 0 27601.0n \{vdd\} 27900.0n \{vdd\} 27901.0n 0 31600.0n 0 31601.0n \{vdd\} 34100.0n \{vdd\} 34101.0n 0)"}
C {lab_pin.sym} 280 370 0 0 {name=l19 lab=SAMPLE}
C {lab_pin.sym} 280 430 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 560 400 0 0 {name=venb value="pwl(0 \{vdd\} 200.0n \{vdd\} 201.0n 0 500.0n 0 501.0n \{vdd\} 4200.0n \{vdd\} 4201.0n 0 6700.0n 0 6701.0n \{vdd\} 7200.0n \{vdd\} 7201.0n 0 8700.0n 0 8701.0n \{vdd\} 9200.0n \{vdd\} 9201.0n 0 10700.0n 0 10701.0n \{vdd\} 15900.0n \{vdd\} 15901.0n 0 16200.0n 0 16201.0n \{vdd\} 19900.0n \{vdd\} 19901.0n 0 22400.0n 0 22401.0n \{vdd\} 27600.0n \{vdd\} 27601.0n 0 27900.0n 0 27901.0n \{vdd\} 31600.0n \{vdd\} 31601.0n 0 34100.0n 0 34101.0n \{vdd\})"}
C {lab_pin.sym} 560 370 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 560 430 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 840 400 0 0 {name=vinlow value="pwl(0 0 100.0n 0 101.0n \{vdd\} 520.0n \{vdd\} 521.0n 0 4200.0n 0 4201.0n \{vdd\} 10720.0n \{vdd\} 10721.0n 0 15800.0n 0 15801.0n \{vdd\} 16220.0n \{vdd\} 16221.0n 0 19900.0n 0 19901.0n \{vdd\} 22420.0n \{vdd\} 22421.0n 0)"}
C {lab_pin.sym} 840 370 0 0 {name=l23 lab=INL}
C {lab_pin.sym} 840 430 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 0 600 0 0 {name=vinhigh value="pwl(0 0 100.0n 0 101.0n \{vdd\} 520.0n \{vdd\} 521.0n 0 4200.0n 0 4201.0n \{vdd\} 7200.0n \{vdd\} 7201.0n 0 9200.0n 0 9201.0n \{vdd\} 10720.0n \{vdd\} 10721.0n 0)"}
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
C {devices/isource.sym} 280 1000 0 0 {name=iref value="pwl(0 0 200.0n 0 210.0n 1e-6 10900.0n 1e-6 10910.0n 0 15900.0n 0 15910.0n 1e-6 22600.0n 1e-6 22610.0n 0 27600.0n 0 27610.0n 1e-6)"}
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
tran 0.1n 34200.0n 0 5n
let ibl = i(vvssc) + i(vvddc)
let ij = i(vj)
let isink = i(vsinks)
let itail = -i(vtail)
let ibias = -i(vvddb)
let ires = i(virefm)
let supply = ibias + ires
meas tran ibl_rise avg ibl from=6460.0n to=6700.0n
meas tran ibl_fall avg ibl from=8460.0n to=8700.0n
meas tran ibl_pattern avg ibl from=10460.0n to=10700.0n
meas tran ibl_code8 avg ibl from=22160.0n to=22400.0n
meas tran ibl_code0 avg ibl from=33860.0n to=34100.0n
meas tran vref_f avg v(VREF) from=6460.0n to=6700.0n
meas tran vbl_f avg v(VBL) from=6460.0n to=6700.0n
meas tran vbn_f avg v(VBN) from=6460.0n to=6700.0n
meas tran vdd_f avg v(VDD) from=6460.0n to=6700.0n
meas tran pin_f avg v(IREF) from=6460.0n to=6700.0n
meas tran track_f avg supply from=6460.0n to=6700.0n
meas tran pin_code8 avg v(IREF) from=22160.0n to=22400.0n
meas tran pin_code0 avg v(IREF) from=33860.0n to=34100.0n
let dev16 = abs(ibl - ibl_rise) / 1.6e-5 * 100
let dev8 = abs(ibl - ibl_fall) / 1.6e-5 * 100
let devp = abs(ibl - ibl_pattern) / 1.6e-5 * 100
meas tran step_rise max dev16 from=4350.0n to=4500.0n
meas tran step_fall max dev8 from=7350.0n to=7500.0n
meas tran step_pattern max devp from=9350.0n to=9500.0n
let dump_gap = (v(DUMP) - v(VBL)) * 1000
let dump_error = abs(dump_gap)
meas tran dump_code0 max dump_error from=33860.0n to=34100.0n
meas tran gap_code0 avg dump_gap from=33860.0n to=34100.0n
meas tran dump_code16 max dump_error from=6460.0n to=6700.0n
meas tran gap_code16 avg dump_gap from=6460.0n to=6700.0n
meas tran dump_code8 max dump_error from=8460.0n to=8700.0n
meas tran gap_code8 avg dump_gap from=8460.0n to=8700.0n
meas tran dump_pattern max dump_error from=10460.0n to=10700.0n
meas tran gap_pattern avg dump_gap from=10460.0n to=10700.0n
meas tran ibl_w16 avg ibl from=5200.0n to=5440.0n
meas tran ibl_w16_end avg ibl from=6460.0n to=6700.0n
meas tran ij_w16 avg ij from=5200.0n to=5440.0n
meas tran ij_w16_end avg ij from=6460.0n to=6700.0n
meas tran isink_w16 avg isink from=5200.0n to=5440.0n
meas tran isink_w16_end avg isink from=6460.0n to=6700.0n
meas tran itail_w16 avg itail from=5200.0n to=5440.0n
meas tran itail_w16_end avg itail from=6460.0n to=6700.0n
meas tran vref_w16 avg v(VREF) from=5200.0n to=5440.0n
meas tran vref_w16_end avg v(VREF) from=6460.0n to=6700.0n
let drift_bitline_w16 = abs(ibl_w16_end - ibl_w16) / 1.6e-5 * 100
let drift_sink_w16 = abs(ij_w16_end / ij_w16 - 1) * 100
let drift_follower_w16 = abs(isink_w16_end / isink_w16 - 1) * 100
let drift_tail_w16 = abs(itail_w16_end / itail_w16 - 1) * 100
let drift_vref_w16 = abs(vref_w16_end / vref_w16 - 1) * 100
let err_bitline = abs(ibl - ibl_w16) / 1.6e-5 * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline_w16 max late_bitline from=200.0n to=500.0n
let wake_bitline_w16_ns = max((last_bitline_w16 - 200.0e-9) * 1e9, 0)
meas tran end_bitline_w16 find err_bitline at=500.0n
let err_sink = abs(ij / ij_w16 - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink_w16 max late_sink from=200.0n to=500.0n
let wake_sink_w16_ns = max((last_sink_w16 - 200.0e-9) * 1e9, 0)
meas tran end_sink_w16 find err_sink at=500.0n
let err_follower = abs(isink / isink_w16 - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower_w16 max late_follower from=200.0n to=500.0n
let wake_follower_w16_ns = max((last_follower_w16 - 200.0e-9) * 1e9, 0)
meas tran end_follower_w16 find err_follower at=500.0n
let err_tail = abs(itail / itail_w16 - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail_w16 max late_tail from=200.0n to=500.0n
let wake_tail_w16_ns = max((last_tail_w16 - 200.0e-9) * 1e9, 0)
meas tran end_tail_w16 find err_tail at=500.0n
let err_vref = abs(v(VREF) - vref_w16) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref_w16 max late_vref from=200.0n to=1000.0n
let wake_vref_w16_ns = max((last_vref_w16 - 200.0e-9) * 1e9, 0)
meas tran end_vref_w16 find err_vref at=1000.0n
let wake_w16_ns = max(max(max(max(wake_bitline_w16_ns, wake_sink_w16_ns), wake_follower_w16_ns), wake_tail_w16_ns), wake_vref_w16_ns)
meas tran track_w16 avg supply from=200.0n to=500.0n
meas tran ibl_w8 avg ibl from=20900.0n to=21140.0n
meas tran ibl_w8_end avg ibl from=22160.0n to=22400.0n
meas tran ij_w8 avg ij from=20900.0n to=21140.0n
meas tran ij_w8_end avg ij from=22160.0n to=22400.0n
meas tran isink_w8 avg isink from=20900.0n to=21140.0n
meas tran isink_w8_end avg isink from=22160.0n to=22400.0n
meas tran itail_w8 avg itail from=20900.0n to=21140.0n
meas tran itail_w8_end avg itail from=22160.0n to=22400.0n
meas tran vref_w8 avg v(VREF) from=20900.0n to=21140.0n
meas tran vref_w8_end avg v(VREF) from=22160.0n to=22400.0n
let drift_bitline_w8 = abs(ibl_w8_end - ibl_w8) / 1.6e-5 * 100
let drift_sink_w8 = abs(ij_w8_end / ij_w8 - 1) * 100
let drift_follower_w8 = abs(isink_w8_end / isink_w8 - 1) * 100
let drift_tail_w8 = abs(itail_w8_end / itail_w8 - 1) * 100
let drift_vref_w8 = abs(vref_w8_end / vref_w8 - 1) * 100
let err_bitline = abs(ibl - ibl_w8) / 1.6e-5 * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline_w8 max late_bitline from=15900.0n to=16200.0n
let wake_bitline_w8_ns = max((last_bitline_w8 - 15900.0e-9) * 1e9, 0)
meas tran end_bitline_w8 find err_bitline at=16200.0n
let err_sink = abs(ij / ij_w8 - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink_w8 max late_sink from=15900.0n to=16200.0n
let wake_sink_w8_ns = max((last_sink_w8 - 15900.0e-9) * 1e9, 0)
meas tran end_sink_w8 find err_sink at=16200.0n
let err_follower = abs(isink / isink_w8 - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower_w8 max late_follower from=15900.0n to=16200.0n
let wake_follower_w8_ns = max((last_follower_w8 - 15900.0e-9) * 1e9, 0)
meas tran end_follower_w8 find err_follower at=16200.0n
let err_tail = abs(itail / itail_w8 - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail_w8 max late_tail from=15900.0n to=16200.0n
let wake_tail_w8_ns = max((last_tail_w8 - 15900.0e-9) * 1e9, 0)
meas tran end_tail_w8 find err_tail at=16200.0n
let err_vref = abs(v(VREF) - vref_w8) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref_w8 max late_vref from=15900.0n to=16700.0n
let wake_vref_w8_ns = max((last_vref_w8 - 15900.0e-9) * 1e9, 0)
meas tran end_vref_w8 find err_vref at=16700.0n
let wake_w8_ns = max(max(max(max(wake_bitline_w8_ns, wake_sink_w8_ns), wake_follower_w8_ns), wake_tail_w8_ns), wake_vref_w8_ns)
meas tran track_w8 avg supply from=15900.0n to=16200.0n
meas tran ibl_w0 avg ibl from=32600.0n to=32840.0n
meas tran ibl_w0_end avg ibl from=33860.0n to=34100.0n
meas tran ij_w0 avg ij from=32600.0n to=32840.0n
meas tran ij_w0_end avg ij from=33860.0n to=34100.0n
meas tran isink_w0 avg isink from=32600.0n to=32840.0n
meas tran isink_w0_end avg isink from=33860.0n to=34100.0n
meas tran itail_w0 avg itail from=32600.0n to=32840.0n
meas tran itail_w0_end avg itail from=33860.0n to=34100.0n
meas tran vref_w0 avg v(VREF) from=32600.0n to=32840.0n
meas tran vref_w0_end avg v(VREF) from=33860.0n to=34100.0n
let drift_bitline_w0 = abs(ibl_w0_end - ibl_w0) / 1.6e-5 * 100
let drift_sink_w0 = abs(ij_w0_end / ij_w0 - 1) * 100
let drift_follower_w0 = abs(isink_w0_end / isink_w0 - 1) * 100
let drift_tail_w0 = abs(itail_w0_end / itail_w0 - 1) * 100
let drift_vref_w0 = abs(vref_w0_end / vref_w0 - 1) * 100
let err_bitline = abs(ibl - ibl_w0) / 1.6e-5 * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline_w0 max late_bitline from=27600.0n to=27900.0n
let wake_bitline_w0_ns = max((last_bitline_w0 - 27600.0e-9) * 1e9, 0)
meas tran end_bitline_w0 find err_bitline at=27900.0n
let err_sink = abs(ij / ij_w0 - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink_w0 max late_sink from=27600.0n to=27900.0n
let wake_sink_w0_ns = max((last_sink_w0 - 27600.0e-9) * 1e9, 0)
meas tran end_sink_w0 find err_sink at=27900.0n
let err_follower = abs(isink / isink_w0 - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower_w0 max late_follower from=27600.0n to=27900.0n
let wake_follower_w0_ns = max((last_follower_w0 - 27600.0e-9) * 1e9, 0)
meas tran end_follower_w0 find err_follower at=27900.0n
let err_tail = abs(itail / itail_w0 - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail_w0 max late_tail from=27600.0n to=27900.0n
let wake_tail_w0_ns = max((last_tail_w0 - 27600.0e-9) * 1e9, 0)
meas tran end_tail_w0 find err_tail at=27900.0n
let err_vref = abs(v(VREF) - vref_w0) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref_w0 max late_vref from=27600.0n to=28400.0n
let wake_vref_w0_ns = max((last_vref_w0 - 27600.0e-9) * 1e9, 0)
meas tran end_vref_w0 find err_vref at=28400.0n
let wake_w0_ns = max(max(max(max(wake_bitline_w0_ns, wake_sink_w0_ns), wake_follower_w0_ns), wake_tail_w0_ns), wake_vref_w0_ns)
meas tran track_w0 avg supply from=27600.0n to=27900.0n
let wake_bitline_ns = max(max(wake_bitline_w16_ns, wake_bitline_w8_ns), wake_bitline_w0_ns)
let wake_sink_ns = max(max(wake_sink_w16_ns, wake_sink_w8_ns), wake_sink_w0_ns)
let wake_follower_ns = max(max(wake_follower_w16_ns, wake_follower_w8_ns), wake_follower_w0_ns)
let wake_tail_ns = max(max(wake_tail_w16_ns, wake_tail_w8_ns), wake_tail_w0_ns)
let wake_vref_ns = max(max(wake_vref_w16_ns, wake_vref_w8_ns), wake_vref_w0_ns)
let wake_bias_ns = max(max(wake_sink_ns, wake_follower_ns), wake_tail_ns)
let end_bitline = max(max(end_bitline_w16, end_bitline_w8), end_bitline_w0)
let end_sink = max(max(end_sink_w16, end_sink_w8), end_sink_w0)
let end_follower = max(max(end_follower_w16, end_follower_w8), end_follower_w0)
let end_tail = max(max(end_tail_w16, end_tail_w8), end_tail_w0)
let end_vref = max(max(end_vref_w16, end_vref_w8), end_vref_w0)
let drift_bitline_pct = max(max(drift_bitline_w16, drift_bitline_w8), drift_bitline_w0)
let drift_sink_pct = max(max(drift_sink_w16, drift_sink_w8), drift_sink_w0)
let drift_follower_pct = max(max(drift_follower_w16, drift_follower_w8), drift_follower_w0)
let drift_tail_pct = max(max(drift_tail_w16, drift_tail_w8), drift_tail_w0)
let drift_vref_pct = max(max(drift_vref_w16, drift_vref_w8), drift_vref_w0)
meas tran hold_a avg supply from=6800.0n to=7150.0n
meas tran hold_b avg supply from=18900.0n to=19850.0n
meas tran pd_sleep avg supply from=0.5n to=9.5n
meas tran pd_b avg supply from=15450.0n to=15850.0n
meas tran pd_c avg supply from=27150.0n to=27550.0n
let full_scale_pct = abs(ibl_rise / 16 - 1e-6) / 1e-6 * 100
echo \\"full_scale_pct = $&full_scale_pct\\"
let step_rise_pct = step_rise
echo \\"step_rise_pct = $&step_rise_pct\\"
let step_fall_pct = step_fall
echo \\"step_fall_pct = $&step_fall_pct\\"
let step_pattern_pct = step_pattern
echo \\"step_pattern_pct = $&step_pattern_pct\\"
let pattern_ua = ibl_pattern * 1e6
echo \\"pattern_ua = $&pattern_ua\\"
let wake16_ua = ibl_w16 * 1e6
echo \\"wake16_ua = $&wake16_ua\\"
let wake8_ua = ibl_w8 * 1e6
echo \\"wake8_ua = $&wake8_ua\\"
let wake0_ua = ibl_w0 * 1e6
echo \\"wake0_ua = $&wake0_ua\\"
let dump_mv = max(max(max(dump_code0, dump_code16), dump_code8), dump_pattern)
echo \\"dump_mv = $&dump_mv\\"
let gap_code0_mv = gap_code0
echo \\"gap_code0_mv = $&gap_code0_mv\\"
let gap_code16_mv = gap_code16
echo \\"gap_code16_mv = $&gap_code16_mv\\"
let vbn_step_pct = max(max(step_rise, step_fall), step_pattern)
echo \\"vbn_step_pct = $&vbn_step_pct\\"
let wake_ns = max(max(wake_w16_ns, wake_w8_ns), wake_w0_ns)
echo \\"wake_ns = $&wake_ns\\"
let wake_w16_ns = wake_w16_ns
echo \\"wake_w16_ns = $&wake_w16_ns\\"
let wake_w8_ns = wake_w8_ns
echo \\"wake_w8_ns = $&wake_w8_ns\\"
let wake_w0_ns = wake_w0_ns
echo \\"wake_w0_ns = $&wake_w0_ns\\"
let wake_bitline_ns = wake_bitline_ns
echo \\"wake_bitline_ns = $&wake_bitline_ns\\"
let wake_bias_ns = wake_bias_ns
echo \\"wake_bias_ns = $&wake_bias_ns\\"
let wake_sink_ns = wake_sink_ns
echo \\"wake_sink_ns = $&wake_sink_ns\\"
let wake_follower_ns = wake_follower_ns
echo \\"wake_follower_ns = $&wake_follower_ns\\"
let wake_tail_ns = wake_tail_ns
echo \\"wake_tail_ns = $&wake_tail_ns\\"
let wake_vref_ns = wake_vref_ns
echo \\"wake_vref_ns = $&wake_vref_ns\\"
let end_bitline_pct = end_bitline
echo \\"end_bitline_pct = $&end_bitline_pct\\"
let end_sink_pct = end_sink
echo \\"end_sink_pct = $&end_sink_pct\\"
let end_follower_pct = end_follower
echo \\"end_follower_pct = $&end_follower_pct\\"
let end_tail_pct = end_tail
echo \\"end_tail_pct = $&end_tail_pct\\"
let end_vref_mv = end_vref
echo \\"end_vref_mv = $&end_vref_mv\\"
let drift_pct = max(max(max(max(drift_bitline_pct, drift_sink_pct), drift_follower_pct), drift_tail_pct), drift_vref_pct)
echo \\"drift_pct = $&drift_pct\\"
let drift_bitline_pct = drift_bitline_pct
echo \\"drift_bitline_pct = $&drift_bitline_pct\\"
let drift_sink_pct = drift_sink_pct
echo \\"drift_sink_pct = $&drift_sink_pct\\"
let drift_follower_pct = drift_follower_pct
echo \\"drift_follower_pct = $&drift_follower_pct\\"
let drift_tail_pct = drift_tail_pct
echo \\"drift_tail_pct = $&drift_tail_pct\\"
let drift_vref_pct = drift_vref_pct
echo \\"drift_vref_pct = $&drift_vref_pct\\"
let track_wake_ua = max(max(track_w16, track_w8), track_w0) * 1e6
echo \\"track_wake_ua = $&track_wake_ua\\"
let track_steady_ua = track_f * 1e6
echo \\"track_steady_ua = $&track_steady_ua\\"
let track_ua = max(track_wake_ua, track_steady_ua)
echo \\"track_ua = $&track_ua\\"
let hold_ua = max(hold_a, hold_b) * 1e6
echo \\"hold_ua = $&hold_ua\\"
let pd_sleep_na = pd_sleep * 1e9
echo \\"pd_sleep_na = $&pd_sleep_na\\"
let pd_entered_na = max(pd_b, pd_c) * 1e9
echo \\"pd_entered_na = $&pd_entered_na\\"
let pd_na = max(pd_sleep_na, pd_entered_na)
echo \\"pd_na = $&pd_na\\"
let vref_v = vref_f
echo \\"vref_v = $&vref_v\\"
let vbl_v = vbl_f
echo \\"vbl_v = $&vbl_v\\"
let vbn_v = vbn_f
echo \\"vbn_v = $&vbn_v\\"
let iref_pin_v = pin_f
echo \\"iref_pin_v = $&iref_pin_v\\"
let iref_headroom_v = min(min(vdd_f - pin_f, vdd_f - pin_code8), vdd_f - pin_code0)
echo \\"iref_headroom_v = $&iref_headroom_v\\"
.endc"}
