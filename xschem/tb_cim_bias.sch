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
C {devices/vsource.sym} 840 0 0 0 {name=vwl value="pwl(0 0 10n 0 30n \{vdd\} 60n \{vdd\} 80n 0)"}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=WL}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=vwlz value="pwl(0 0 10n 0 30n \{vdd\} 60n \{vdd\} 80n 0 11700.0n 0 11720.0n \{vdd\} 11750.0n \{vdd\} 11770.0n 0)"}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=WLZ}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 280 200 0 0 {name=vwbl value="pwl(0 \{vdd\} 11680.0n \{vdd\} 11681.0n 0 11790.0n 0 11791.0n \{vdd\})"}
C {lab_pin.sym} 280 170 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} 280 230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 560 200 0 0 {name=vwblb value="pwl(0 0 11680.0n 0 11681.0n \{vdd\} 11790.0n \{vdd\} 11791.0n 0)"}
C {lab_pin.sym} 560 170 0 0 {name=l13 lab=WBLB}
C {lab_pin.sym} 560 230 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 840 200 0 0 {name=vvddc value=\{vdd\}}
C {lab_pin.sym} 840 170 0 0 {name=l15 lab=VDDC}
C {lab_pin.sym} 840 230 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 0 400 0 0 {name=vpd value="pwl(0 0 2000.0n 0 2001.0n \{vdd\} 7000.0n \{vdd\} 7001.0n 0)"}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 280 400 0 0 {name=vsample value="pwl(0 0 500.0n 0 501.0n \{vdd\} 2000.0n \{vdd\} 2001.0n 0 7000.0n 0 7001.0n \{vdd\} 7300.0n \{vdd\} 7301.0n 0 8000.0n 0 8001.0n \{vdd\} 9500.0n \{vdd\} 9501.0n 0 10000.0n 0 10001.0n \{vdd\} 11500.0n \{vdd\} 11501.0n 0 12000.0n 0 12001.0n \{vdd\} 13500.0n \{vdd\} 13501.0n 0)"}
C {lab_pin.sym} 280 370 0 0 {name=l19 lab=SAMPLE}
C {lab_pin.sym} 280 430 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 560 400 0 0 {name=venb value="pwl(0 \{vdd\} 500.0n \{vdd\} 501.0n 0 2000.0n 0 2001.0n \{vdd\} 7000.0n \{vdd\} 7001.0n 0 7300.0n 0 7301.0n \{vdd\} 8000.0n \{vdd\} 8001.0n 0 9500.0n 0 9501.0n \{vdd\} 10000.0n \{vdd\} 10001.0n 0 11500.0n 0 11501.0n \{vdd\} 12000.0n \{vdd\} 12001.0n 0 13500.0n 0 13501.0n \{vdd\})"}
C {lab_pin.sym} 560 370 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 560 430 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 840 400 0 0 {name=vinlow value="pwl(0 0 500.0n 0 501.0n \{vdd\} 2020.0n \{vdd\} 2021.0n 0 6500.0n 0 6501.0n \{vdd\} 7320.0n \{vdd\} 7321.0n 0 8000.0n 0 8001.0n \{vdd\})"}
C {lab_pin.sym} 840 370 0 0 {name=l23 lab=INL}
C {lab_pin.sym} 840 430 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 0 600 0 0 {name=vinhigh value="pwl(0 0 500.0n 0 501.0n \{vdd\} 2020.0n \{vdd\} 2021.0n 0 6500.0n 0 6501.0n \{vdd\} 7320.0n \{vdd\} 7321.0n 0 8000.0n 0 8001.0n \{vdd\} 10000.0n \{vdd\} 10001.0n 0 12000.0n 0 12001.0n \{vdd\})"}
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
C {devices/capa.sym} 0 1000 0 0 {name=ciref value=50f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l43 lab=IREF}
C {lab_pin.sym} 0 1030 0 0 {name=l44 lab=0}
C {devices/isource.sym} 280 1000 0 0 {name=iref value="pwl(0 1e-6 2000.0n 1e-6 2001.0n 0 7000.0n 0 7001.0n 1e-6)"}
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
tran 0.1n 13600.0n 0 2n
let ibl = i(vvssc) + i(vvddc)
let ij = i(vj)
let isink = i(vsinks)
let itail = -i(vtail)
let ibias = -i(vvddb)
let ires = i(virefm)
meas tran ibl_f avg ibl from=9260.0n to=9500.0n
meas tran ij_f avg ij from=9260.0n to=9500.0n
meas tran isink_f avg isink from=9260.0n to=9500.0n
meas tran itail_f avg itail from=9260.0n to=9500.0n
meas tran vref_f avg v(VREF) from=9260.0n to=9500.0n
meas tran vbl_f avg v(VBL) from=9260.0n to=9500.0n
meas tran vbn_f avg v(VBN) from=9260.0n to=9500.0n
meas tran iref_pin avg v(IREF) from=9260.0n to=9500.0n
meas tran track_supply avg ibias from=9260.0n to=9500.0n
meas tran track_iref avg ires from=9260.0n to=9500.0n
meas tran hold_supply avg ibias from=9600.0n to=9950.0n
meas tran hold_iref avg ires from=9600.0n to=9950.0n
meas tran pd_supply avg ibias from=6500.0n to=6950.0n
meas tran pd_iref avg ires from=6500.0n to=6950.0n
meas tran ibl8_f avg ibl from=11260.0n to=11500.0n
meas tran iblp_f avg ibl from=13260.0n to=13500.0n
let dev16 = abs(ibl - ibl_f) / 1.6e-5 * 100
let dev8 = abs(ibl - ibl8_f) / 1.6e-5 * 100
let devp = abs(ibl - iblp_f) / 1.6e-5 * 100
let dump_gap = (v(DUMP) - v(VBL)) * 1000
let dump_error = abs(dump_gap)
meas tran dump_code0 max dump_error from=7700.0n to=7950.0n
meas tran gap_code0 avg dump_gap from=7700.0n to=7950.0n
meas tran dump_code16 max dump_error from=9260.0n to=9500.0n
meas tran gap_code16 avg dump_gap from=9260.0n to=9500.0n
meas tran dump_code8 max dump_error from=11260.0n to=11500.0n
meas tran dump_pattern max dump_error from=13260.0n to=13500.0n
meas tran step_pattern max devp from=12150.0n to=12300.0n
meas tran step_rise max dev16 from=8150.0n to=8300.0n
meas tran step_fall max dev8 from=10150.0n to=10300.0n
let err_bitline = abs(ibl / ibl_f - 1) * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline max late_bitline from=7000.0n to=7300.0n
let wake_bitline_ns = max((last_bitline - 7000.0e-9) * 1e9, 0)
let err_sink = abs(ij / ij_f - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink max late_sink from=7000.0n to=7300.0n
let wake_sink_ns = max((last_sink - 7000.0e-9) * 1e9, 0)
let err_follower = abs(isink / isink_f - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower max late_follower from=7000.0n to=7300.0n
let wake_follower_ns = max((last_follower - 7000.0e-9) * 1e9, 0)
let err_tail = abs(itail / itail_f - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail max late_tail from=7000.0n to=7300.0n
let wake_tail_ns = max((last_tail - 7000.0e-9) * 1e9, 0)
let err_vref = abs(v(VREF) - vref_f) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref max late_vref from=7000.0n to=7800.0n
let wake_vref_ns = max((last_vref - 7000.0e-9) * 1e9, 0)
let wake_bias_ns = max(vecmax(wake_sink_ns), vecmax(wake_follower_ns))
let wake_bias_ns = max(wake_bias_ns, wake_tail_ns)
let wake_ns = max(wake_bitline_ns, wake_bias_ns)
let wake_ns = max(wake_ns, wake_vref_ns)
let full_scale_pct = abs(ibl_f / 16 - 1e-6) / 1e-6 * 100
echo \\"full_scale_pct = $&full_scale_pct\\"
let step_rise_pct = step_rise
echo \\"step_rise_pct = $&step_rise_pct\\"
let step_fall_pct = step_fall
echo \\"step_fall_pct = $&step_fall_pct\\"
let step_pattern_pct = step_pattern
echo \\"step_pattern_pct = $&step_pattern_pct\\"
let pattern_ua = iblp_f * 1e6
echo \\"pattern_ua = $&pattern_ua\\"
let dump_mv = max(max(dump_code0, dump_code16), max(dump_code8, dump_pattern))
echo \\"dump_mv = $&dump_mv\\"
let gap_code0_mv = gap_code0
echo \\"gap_code0_mv = $&gap_code0_mv\\"
let gap_code16_mv = gap_code16
echo \\"gap_code16_mv = $&gap_code16_mv\\"
let vbn_step_pct = max(max(step_rise, step_fall), step_pattern)
echo \\"vbn_step_pct = $&vbn_step_pct\\"
let wake_ns = wake_ns
echo \\"wake_ns = $&wake_ns\\"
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
let track_ua = (track_supply + track_iref) * 1e6
echo \\"track_ua = $&track_ua\\"
let hold_ua = (hold_supply + hold_iref) * 1e6
echo \\"hold_ua = $&hold_ua\\"
let pd_na = (pd_supply + pd_iref) * 1e9
echo \\"pd_na = $&pd_na\\"
let vref_v = vref_f
echo \\"vref_v = $&vref_v\\"
let vbl_v = vbl_f
echo \\"vbl_v = $&vbl_v\\"
let vbn_v = vbn_f
echo \\"vbn_v = $&vbn_v\\"
let iref_pin_v = iref_pin
echo \\"iref_pin_v = $&iref_pin_v\\"
.endc"}
