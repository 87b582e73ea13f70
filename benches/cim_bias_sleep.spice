** bench of cim_bias_sleep, netlisted by xschem from xschem/tb_cim_bias_sleep.sch, written by trumirrorsizer benches
**.subckt tb_cim_bias_sleep
vvdd VDD 0 {vdd}
vvddb VDDB 0 {vdd}
vvssc VSSC 0 0
vwl WL 0 pwl(0 {vdd} 60n {vdd} 80n 0)
vwlz WLZ 0 pwl(0 {vdd} 60n {vdd} 80n 0 1009200.0n 0 1009220.0n {vdd} 1009250.0n {vdd} 1009270.0n 0 1011400.0n 0 1011420.0n {vdd} 1011450.0n
+ {vdd} 1011470.0n 0)
vwbl WBL 0 pwl(0 0 10.0n 0 11.0n {vdd} 1009180.0n {vdd} 1009181.0n 0 1009290.0n 0 1009291.0n {vdd})
vwblb WBLB 0 pwl(0 {vdd} 10.0n {vdd} 11.0n 0 1009180.0n 0 1009181.0n {vdd} 1009290.0n {vdd} 1009291.0n 0)
vvddc VDDC 0 {vdd}
vpd PD 0 pwl(0 0 500.0n 0 501.0n {vdd} 1000500.0n {vdd} 1000501.0n 0 1011200.0n 0 1011201.0n {vdd} 1016200.0n {vdd} 1016201.0n 0 1022900.0n
+ 0 1022901.0n {vdd} 1027900.0n {vdd} 1027901.0n 0)
vsample SAMPLE 0 pwl(0 {vdd} 500.0n {vdd} 501.0n 0 1000500.0n 0 1000501.0n {vdd} 1000800.0n {vdd} 1000801.0n 0 1004500.0n 0 1004501.0n
+ {vdd} 1007000.0n {vdd} 1007001.0n 0 1007500.0n 0 1007501.0n {vdd} 1009000.0n {vdd} 1009001.0n 0 1009500.0n 0 1009501.0n {vdd} 1011000.0n
+ {vdd} 1011001.0n 0 1016200.0n 0 1016201.0n {vdd} 1016500.0n {vdd} 1016501.0n 0 1020200.0n 0 1020201.0n {vdd} 1022700.0n {vdd} 1022701.0n
+ 0 1027900.0n 0 1027901.0n {vdd} 1028200.0n {vdd} 1028201.0n 0 1031900.0n 0 1031901.0n {vdd} 1034400.0n {vdd} 1034401.0n 0)
venb ENB 0 pwl(0 0 500.0n 0 501.0n {vdd} 1000500.0n {vdd} 1000501.0n 0 1000800.0n 0 1000801.0n {vdd} 1004500.0n {vdd} 1004501.0n 0
+ 1007000.0n 0 1007001.0n {vdd} 1007500.0n {vdd} 1007501.0n 0 1009000.0n 0 1009001.0n {vdd} 1009500.0n {vdd} 1009501.0n 0 1011000.0n
+ 0 1011001.0n {vdd} 1016200.0n {vdd} 1016201.0n 0 1016500.0n 0 1016501.0n {vdd} 1020200.0n {vdd} 1020201.0n 0 1022700.0n 0 1022701.0n
+ {vdd} 1027900.0n {vdd} 1027901.0n 0 1028200.0n 0 1028201.0n {vdd} 1031900.0n {vdd} 1031901.0n 0 1034400.0n 0 1034401.0n {vdd})
vinlow INL 0 pwl(0 {vdd} 500.0n {vdd} 501.0n 0 1000400.0n 0 1000401.0n {vdd} 1000820.0n {vdd} 1000821.0n 0 1004500.0n 0 1004501.0n
+ {vdd} 1011020.0n {vdd} 1011021.0n 0 1016100.0n 0 1016101.0n {vdd} 1016520.0n {vdd} 1016521.0n 0 1020200.0n 0 1020201.0n {vdd} 1022720.0n
+ {vdd} 1022721.0n 0)
vinhigh INH 0 pwl(0 {vdd} 500.0n {vdd} 501.0n 0 1000400.0n 0 1000401.0n {vdd} 1000820.0n {vdd} 1000821.0n 0 1004500.0n 0 1004501.0n
+ {vdd} 1007500.0n {vdd} 1007501.0n 0 1009500.0n 0 1009501.0n {vdd} 1011020.0n {vdd} 1011021.0n 0)
vj JD 0 0.6
vsinks KD 0 0.6
vtail TD 0 0.6
vfollow FS 0 0.5
vpair PS 0 1.0
virefm IREFS IREF 0
ebl BL 0 VBL 0 1
cirefs IREFS 0 0.3p m=1
iref 0 IREFS pwl(0 1e-6 500.0n 1e-6 510.0n 0 1000500.0n 0 1000510.0n 1e-6 1011200.0n 1e-6 1011210.0n 0 1016200.0n 0 1016210.0n
+ 1e-6 1022900.0n 1e-6 1022910.0n 0 1027900.0n 0 1027910.0n 1e-6)
Xxj JM NB 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=32
Xxjc JD NC JM 0 sg13_lv_nmos w=1u l=1u ng=1 m=32
Xxsink KD NB 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=16
Xxtail TD PB TS VDD sg13_lv_pmos w=1u l=2u ng=1 m=8
Xxten TS ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
Xxfol VDD VREF FS 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=2
Xxin FS VBL PS VDD sg13_lv_pmos w=2u l=2u ng=1 m=2
xbias IREF PD SAMPLE VBN VBL VREF NB NC PB PRM PRR DUMP VDDC VSSC VDDB 0 cim_bias
xstack BL DUMP VSSC VBN WBL WBLB VDD 0 WL WLZ WL WLZ WL WLZ WL WLZ WL WL WL WL WL WL WL WL INL INL INL INL INL INL INL INL INH INH
+ INH INH INH INH INH INH cim_bitcell_stack
**** begin user architecture code

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ


.param vdd=1.2
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
tran 0.1n 1034500.0n 0 20n
let ibl = i(vvssc) + i(vvddc)
let ij = i(vj)
let isink = i(vsinks)
let itail = -i(vtail)
let ibias = -i(vvddb)
let ires = i(virefm)
let supply = ibias + ires
meas tran ibl_rise avg ibl from=1006760.0n to=1007000.0n
meas tran ibl_fall avg ibl from=1008760.0n to=1009000.0n
meas tran ibl_pattern avg ibl from=1010760.0n to=1011000.0n
meas tran ibl_code8 avg ibl from=1022460.0n to=1022700.0n
meas tran ibl_code0 avg ibl from=1034160.0n to=1034400.0n
meas tran vref_f avg v(VREF) from=1006760.0n to=1007000.0n
meas tran vbl_f avg v(VBL) from=1006760.0n to=1007000.0n
meas tran vbn_f avg v(VBN) from=1006760.0n to=1007000.0n
meas tran vdd_f avg v(VDD) from=1006760.0n to=1007000.0n
meas tran pin_f avg v(IREF) from=1006760.0n to=1007000.0n
meas tran track_f avg supply from=1006760.0n to=1007000.0n
meas tran pin_code8 avg v(IREF) from=1022460.0n to=1022700.0n
meas tran pin_code0 avg v(IREF) from=1034160.0n to=1034400.0n
let dev16 = abs(ibl - ibl_rise) / 1.6e-5 * 100
let dev8 = abs(ibl - ibl_fall) / 1.6e-5 * 100
let devp = abs(ibl - ibl_pattern) / 1.6e-5 * 100
meas tran step_rise max dev16 from=1004650.0n to=1004800.0n
meas tran step_fall max dev8 from=1007650.0n to=1007800.0n
meas tran step_pattern max devp from=1009650.0n to=1009800.0n
let dump_gap = (v(DUMP) - v(VBL)) * 1000
let dump_error = abs(dump_gap)
meas tran dump_code0 max dump_error from=1034160.0n to=1034400.0n
meas tran gap_code0 avg dump_gap from=1034160.0n to=1034400.0n
meas tran dump_code16 max dump_error from=1006760.0n to=1007000.0n
meas tran gap_code16 avg dump_gap from=1006760.0n to=1007000.0n
meas tran dump_code8 max dump_error from=1008760.0n to=1009000.0n
meas tran gap_code8 avg dump_gap from=1008760.0n to=1009000.0n
meas tran dump_pattern max dump_error from=1010760.0n to=1011000.0n
meas tran gap_pattern avg dump_gap from=1010760.0n to=1011000.0n
meas tran ibl_w16 avg ibl from=1005500.0n to=1005740.0n
meas tran ibl_w16_end avg ibl from=1006760.0n to=1007000.0n
meas tran ij_w16 avg ij from=1005500.0n to=1005740.0n
meas tran ij_w16_end avg ij from=1006760.0n to=1007000.0n
meas tran isink_w16 avg isink from=1005500.0n to=1005740.0n
meas tran isink_w16_end avg isink from=1006760.0n to=1007000.0n
meas tran itail_w16 avg itail from=1005500.0n to=1005740.0n
meas tran itail_w16_end avg itail from=1006760.0n to=1007000.0n
meas tran vref_w16 avg v(VREF) from=1005500.0n to=1005740.0n
meas tran vref_w16_end avg v(VREF) from=1006760.0n to=1007000.0n
let drift_bitline_w16 = abs(ibl_w16_end - ibl_w16) / 1.6e-5 * 100
let drift_sink_w16 = abs(ij_w16_end / ij_w16 - 1) * 100
let drift_follower_w16 = abs(isink_w16_end / isink_w16 - 1) * 100
let drift_tail_w16 = abs(itail_w16_end / itail_w16 - 1) * 100
let drift_vref_w16 = abs(vref_w16_end / vref_w16 - 1) * 100
let err_bitline = abs(ibl - ibl_w16) / 1.6e-5 * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline_w16 max late_bitline from=1000500.0n to=1000800.0n
let wake_bitline_w16_ns = max((last_bitline_w16 - 1000500.0e-9) * 1e9, 0)
meas tran end_bitline_w16 find err_bitline at=1000800.0n
let err_sink = abs(ij / ij_w16 - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink_w16 max late_sink from=1000500.0n to=1000800.0n
let wake_sink_w16_ns = max((last_sink_w16 - 1000500.0e-9) * 1e9, 0)
meas tran end_sink_w16 find err_sink at=1000800.0n
let err_follower = abs(isink / isink_w16 - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower_w16 max late_follower from=1000500.0n to=1000800.0n
let wake_follower_w16_ns = max((last_follower_w16 - 1000500.0e-9) * 1e9, 0)
meas tran end_follower_w16 find err_follower at=1000800.0n
let err_tail = abs(itail / itail_w16 - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail_w16 max late_tail from=1000500.0n to=1000800.0n
let wake_tail_w16_ns = max((last_tail_w16 - 1000500.0e-9) * 1e9, 0)
meas tran end_tail_w16 find err_tail at=1000800.0n
let err_vref = abs(v(VREF) - vref_w16) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref_w16 max late_vref from=1000500.0n to=1001300.0n
let wake_vref_w16_ns = max((last_vref_w16 - 1000500.0e-9) * 1e9, 0)
meas tran end_vref_w16 find err_vref at=1001300.0n
let wake_w16_ns = max(max(max(max(wake_bitline_w16_ns, wake_sink_w16_ns), wake_follower_w16_ns), wake_tail_w16_ns), wake_vref_w16_ns)
meas tran track_w16 avg supply from=1000500.0n to=1000800.0n
meas tran ibl_w8 avg ibl from=1021200.0n to=1021440.0n
meas tran ibl_w8_end avg ibl from=1022460.0n to=1022700.0n
meas tran ij_w8 avg ij from=1021200.0n to=1021440.0n
meas tran ij_w8_end avg ij from=1022460.0n to=1022700.0n
meas tran isink_w8 avg isink from=1021200.0n to=1021440.0n
meas tran isink_w8_end avg isink from=1022460.0n to=1022700.0n
meas tran itail_w8 avg itail from=1021200.0n to=1021440.0n
meas tran itail_w8_end avg itail from=1022460.0n to=1022700.0n
meas tran vref_w8 avg v(VREF) from=1021200.0n to=1021440.0n
meas tran vref_w8_end avg v(VREF) from=1022460.0n to=1022700.0n
let drift_bitline_w8 = abs(ibl_w8_end - ibl_w8) / 1.6e-5 * 100
let drift_sink_w8 = abs(ij_w8_end / ij_w8 - 1) * 100
let drift_follower_w8 = abs(isink_w8_end / isink_w8 - 1) * 100
let drift_tail_w8 = abs(itail_w8_end / itail_w8 - 1) * 100
let drift_vref_w8 = abs(vref_w8_end / vref_w8 - 1) * 100
let err_bitline = abs(ibl - ibl_w8) / 1.6e-5 * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline_w8 max late_bitline from=1016200.0n to=1016500.0n
let wake_bitline_w8_ns = max((last_bitline_w8 - 1016200.0e-9) * 1e9, 0)
meas tran end_bitline_w8 find err_bitline at=1016500.0n
let err_sink = abs(ij / ij_w8 - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink_w8 max late_sink from=1016200.0n to=1016500.0n
let wake_sink_w8_ns = max((last_sink_w8 - 1016200.0e-9) * 1e9, 0)
meas tran end_sink_w8 find err_sink at=1016500.0n
let err_follower = abs(isink / isink_w8 - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower_w8 max late_follower from=1016200.0n to=1016500.0n
let wake_follower_w8_ns = max((last_follower_w8 - 1016200.0e-9) * 1e9, 0)
meas tran end_follower_w8 find err_follower at=1016500.0n
let err_tail = abs(itail / itail_w8 - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail_w8 max late_tail from=1016200.0n to=1016500.0n
let wake_tail_w8_ns = max((last_tail_w8 - 1016200.0e-9) * 1e9, 0)
meas tran end_tail_w8 find err_tail at=1016500.0n
let err_vref = abs(v(VREF) - vref_w8) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref_w8 max late_vref from=1016200.0n to=1017000.0n
let wake_vref_w8_ns = max((last_vref_w8 - 1016200.0e-9) * 1e9, 0)
meas tran end_vref_w8 find err_vref at=1017000.0n
let wake_w8_ns = max(max(max(max(wake_bitline_w8_ns, wake_sink_w8_ns), wake_follower_w8_ns), wake_tail_w8_ns), wake_vref_w8_ns)
meas tran track_w8 avg supply from=1016200.0n to=1016500.0n
meas tran ibl_w0 avg ibl from=1032900.0n to=1033140.0n
meas tran ibl_w0_end avg ibl from=1034160.0n to=1034400.0n
meas tran ij_w0 avg ij from=1032900.0n to=1033140.0n
meas tran ij_w0_end avg ij from=1034160.0n to=1034400.0n
meas tran isink_w0 avg isink from=1032900.0n to=1033140.0n
meas tran isink_w0_end avg isink from=1034160.0n to=1034400.0n
meas tran itail_w0 avg itail from=1032900.0n to=1033140.0n
meas tran itail_w0_end avg itail from=1034160.0n to=1034400.0n
meas tran vref_w0 avg v(VREF) from=1032900.0n to=1033140.0n
meas tran vref_w0_end avg v(VREF) from=1034160.0n to=1034400.0n
let drift_bitline_w0 = abs(ibl_w0_end - ibl_w0) / 1.6e-5 * 100
let drift_sink_w0 = abs(ij_w0_end / ij_w0 - 1) * 100
let drift_follower_w0 = abs(isink_w0_end / isink_w0 - 1) * 100
let drift_tail_w0 = abs(itail_w0_end / itail_w0 - 1) * 100
let drift_vref_w0 = abs(vref_w0_end / vref_w0 - 1) * 100
let err_bitline = abs(ibl - ibl_w0) / 1.6e-5 * 100
let late_bitline = time * (err_bitline gt 0.1)
meas tran last_bitline_w0 max late_bitline from=1027900.0n to=1028200.0n
let wake_bitline_w0_ns = max((last_bitline_w0 - 1027900.0e-9) * 1e9, 0)
meas tran end_bitline_w0 find err_bitline at=1028200.0n
let err_sink = abs(ij / ij_w0 - 1) * 100
let late_sink = time * (err_sink gt 0.5)
meas tran last_sink_w0 max late_sink from=1027900.0n to=1028200.0n
let wake_sink_w0_ns = max((last_sink_w0 - 1027900.0e-9) * 1e9, 0)
meas tran end_sink_w0 find err_sink at=1028200.0n
let err_follower = abs(isink / isink_w0 - 1) * 100
let late_follower = time * (err_follower gt 0.5)
meas tran last_follower_w0 max late_follower from=1027900.0n to=1028200.0n
let wake_follower_w0_ns = max((last_follower_w0 - 1027900.0e-9) * 1e9, 0)
meas tran end_follower_w0 find err_follower at=1028200.0n
let err_tail = abs(itail / itail_w0 - 1) * 100
let late_tail = time * (err_tail gt 0.5)
meas tran last_tail_w0 max late_tail from=1027900.0n to=1028200.0n
let wake_tail_w0_ns = max((last_tail_w0 - 1027900.0e-9) * 1e9, 0)
meas tran end_tail_w0 find err_tail at=1028200.0n
let err_vref = abs(v(VREF) - vref_w0) * 1000
let late_vref = time * (err_vref gt 0.3)
meas tran last_vref_w0 max late_vref from=1027900.0n to=1028700.0n
let wake_vref_w0_ns = max((last_vref_w0 - 1027900.0e-9) * 1e9, 0)
meas tran end_vref_w0 find err_vref at=1028700.0n
let wake_w0_ns = max(max(max(max(wake_bitline_w0_ns, wake_sink_w0_ns), wake_follower_w0_ns), wake_tail_w0_ns), wake_vref_w0_ns)
meas tran track_w0 avg supply from=1027900.0n to=1028200.0n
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
meas tran hold_a avg supply from=1007100.0n to=1007450.0n
meas tran hold_b avg supply from=1019200.0n to=1020150.0n
meas tran pd_sleep avg supply from=1000050.0n to=1000450.0n
meas tran pd_b avg supply from=1015750.0n to=1016150.0n
meas tran pd_c avg supply from=1027450.0n to=1027850.0n
let full_scale_pct = abs(ibl_rise / 16 - 1e-6) / 1e-6 * 100
echo "full_scale_pct = $&full_scale_pct"
let step_rise_pct = step_rise
echo "step_rise_pct = $&step_rise_pct"
let step_fall_pct = step_fall
echo "step_fall_pct = $&step_fall_pct"
let step_pattern_pct = step_pattern
echo "step_pattern_pct = $&step_pattern_pct"
let pattern_ua = ibl_pattern * 1e6
echo "pattern_ua = $&pattern_ua"
let wake16_ua = ibl_w16 * 1e6
echo "wake16_ua = $&wake16_ua"
let wake8_ua = ibl_w8 * 1e6
echo "wake8_ua = $&wake8_ua"
let wake0_ua = ibl_w0 * 1e6
echo "wake0_ua = $&wake0_ua"
let dump_mv = max(max(max(dump_code0, dump_code16), dump_code8), dump_pattern)
echo "dump_mv = $&dump_mv"
let gap_code0_mv = gap_code0
echo "gap_code0_mv = $&gap_code0_mv"
let gap_code16_mv = gap_code16
echo "gap_code16_mv = $&gap_code16_mv"
let vbn_step_pct = max(max(step_rise, step_fall), step_pattern)
echo "vbn_step_pct = $&vbn_step_pct"
let wake_ns = max(max(wake_w16_ns, wake_w8_ns), wake_w0_ns)
echo "wake_ns = $&wake_ns"
let wake_w16_ns = wake_w16_ns
echo "wake_w16_ns = $&wake_w16_ns"
let wake_w8_ns = wake_w8_ns
echo "wake_w8_ns = $&wake_w8_ns"
let wake_w0_ns = wake_w0_ns
echo "wake_w0_ns = $&wake_w0_ns"
let wake_bitline_ns = wake_bitline_ns
echo "wake_bitline_ns = $&wake_bitline_ns"
let wake_bias_ns = wake_bias_ns
echo "wake_bias_ns = $&wake_bias_ns"
let wake_sink_ns = wake_sink_ns
echo "wake_sink_ns = $&wake_sink_ns"
let wake_follower_ns = wake_follower_ns
echo "wake_follower_ns = $&wake_follower_ns"
let wake_tail_ns = wake_tail_ns
echo "wake_tail_ns = $&wake_tail_ns"
let wake_vref_ns = wake_vref_ns
echo "wake_vref_ns = $&wake_vref_ns"
let end_bitline_pct = end_bitline
echo "end_bitline_pct = $&end_bitline_pct"
let end_sink_pct = end_sink
echo "end_sink_pct = $&end_sink_pct"
let end_follower_pct = end_follower
echo "end_follower_pct = $&end_follower_pct"
let end_tail_pct = end_tail
echo "end_tail_pct = $&end_tail_pct"
let end_vref_mv = end_vref
echo "end_vref_mv = $&end_vref_mv"
let drift_pct = max(max(max(max(drift_bitline_pct, drift_sink_pct), drift_follower_pct), drift_tail_pct), drift_vref_pct)
echo "drift_pct = $&drift_pct"
let drift_bitline_pct = drift_bitline_pct
echo "drift_bitline_pct = $&drift_bitline_pct"
let drift_sink_pct = drift_sink_pct
echo "drift_sink_pct = $&drift_sink_pct"
let drift_follower_pct = drift_follower_pct
echo "drift_follower_pct = $&drift_follower_pct"
let drift_tail_pct = drift_tail_pct
echo "drift_tail_pct = $&drift_tail_pct"
let drift_vref_pct = drift_vref_pct
echo "drift_vref_pct = $&drift_vref_pct"
let track_wake_ua = max(max(track_w16, track_w8), track_w0) * 1e6
echo "track_wake_ua = $&track_wake_ua"
let track_steady_ua = track_f * 1e6
echo "track_steady_ua = $&track_steady_ua"
let track_ua = max(track_wake_ua, track_steady_ua)
echo "track_ua = $&track_ua"
let hold_ua = max(hold_a, hold_b) * 1e6
echo "hold_ua = $&hold_ua"
let pd_sleep_na = pd_sleep * 1e9
echo "pd_sleep_na = $&pd_sleep_na"
let pd_entered_na = max(pd_b, pd_c) * 1e9
echo "pd_entered_na = $&pd_entered_na"
let pd_na = max(pd_sleep_na, pd_entered_na)
echo "pd_na = $&pd_na"
let vref_v = vref_f
echo "vref_v = $&vref_v"
let vbl_v = vbl_f
echo "vbl_v = $&vbl_v"
let vbn_v = vbn_f
echo "vbn_v = $&vbn_v"
let iref_pin_v = pin_f
echo "iref_pin_v = $&iref_pin_v"
let iref_headroom_v = min(min(vdd_f - pin_f, vdd_f - pin_code8), vdd_f - pin_code0)
echo "iref_headroom_v = $&iref_headroom_v"
.endc

**** end user architecture code
**.ends

* expanding   symbol:  cim_bias.sym # of pins=16
** sym_path: cim_bias.sym
** sch_path: cim_bias.sch
.subckt cim_bias IREF PD SAMPLE VBN VBL VREF NB NC PB PRM PRR DUMP VDDC VSSC VDD VSS
*.ipin IREF
*.ipin PD
*.ipin SAMPLE
*.opin VBN
*.opin VBL
*.opin VREF
*.opin NB
*.opin NC
*.opin PB
*.opin PRM
*.opin PRR
*.iopin DUMP
*.iopin VDDC
*.iopin VSSC
*.iopin VDD
*.iopin VSS
XMLI1 net28 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLI2 net28 PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN1 net38 SAMPLE net19 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLN2 net19 net28 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLN3 net38 SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN4 net38 net28 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN5 net19 net28 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLI3 net37 net38 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLI4 net37 net38 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH1 net18 net38 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLH2 net15 net28 net18 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLH3 net15 net38 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH4 net15 net28 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH5 net14 net15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLH6 net14 net15 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW1 net44 net14 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMLWC VSS net44 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMLW2 net44 net45 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW3 net44 net45 net20 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW4 net20 net14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW5 net45 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW6 net45 net44 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW7 net45 net44 net21 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW8 net21 PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW9 net21 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE1 net49 net45 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE2 net49 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE3 net49 PD net17 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE4 net17 net45 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE5 net50 net49 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE6 net50 net49 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLD1 net47 net49 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMLD2 net47 net49 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMLD3 net46 net47 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMLD4 net46 net47 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMLD5 net48 net46 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLD6 net48 net46 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMDV0 VSS VSS net24 net24 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV1 net24 net24 net25 net25 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV2 net25 net25 PRM PRM sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV3 PRM PRM PRR PRR sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV4 PRR PRR net26 net26 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV5 net26 net26 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XMXP IREF net28 PRR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMC IREF net42 net29 VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMRP net29 PD VBL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRA1 net29 VBN net30 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRA2 net30 VBN net31 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRA3 net31 VBN net32 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRA4 net32 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB1 net29 VBN net33 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB2 net33 VBN net34 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB3 net34 VBN net35 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB4 net35 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XCX IREF VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XCH net51 VSS cap_cmim w=2.576e-05 l=2.576e-05 m=1
XMHS net51 net37 IREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMDS net12 net50 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMF net12 IREF VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XMSK VBN net23 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=2
XMKD net10 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMK net10 IREF VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMKS1 VBN VBN net16 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMKS2 net16 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMVC VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCP1 net27 VBN net4 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP2 net4 VBN net5 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP3 net5 VBN net6 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP4 net6 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMPB net27 net27 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
XMPBS PB PD net27 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPBP PB net28 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPBC net27 net28 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMMNF net22 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMNFS net23 net50 net22 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNFC net22 net28 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNSS net23 net23 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMMNB NB PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNB NB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMNBC NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMBB net2 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=8
XMBS1 net1 net48 net2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBSC net2 net28 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMBD net1 net1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=8
XMBS2 net1 net49 NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBS3 NB net50 net1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNC NC PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNC NC NC VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=1
XMNCC NC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMCB net7 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMCS1 net3 net48 net7 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMCSC net7 net28 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMCD net3 net3 VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=4
XMCS2 net3 net49 NC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCS3 NC net50 net3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMMVC net42 PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMVCP net42 net28 PRR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCVC net42 VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XMVCT net43 PD net42 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMVCC net43 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMVCD net43 net43 net39 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
XMVB1 net39 net39 net40 VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMVB2 net40 net39 net41 VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMVB3 net41 net28 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMVF VDD net42 VBL VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
XMVFS VBL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMRR VREF VSS VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 m=1
XMRSW VREF net28 net36 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRS net36 NC VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=1
XMDA1 net9 DUMP net13 VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XMDA2 net11 VBL net13 VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XMDE net8 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMDEC net8 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDL1 net9 net11 net8 VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMDL2 net11 net11 net8 VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMDT net13 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2
XMDTC net13 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDF VDDC net9 DUMP VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMDK DUMP NB VSSC VSS sg13_lv_nmos w=1u l=4u ng=1 m=4
XMDGC net9 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDC DUMP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends


* expanding   symbol:  cim_bitcell_stack.sym # of pins=40
** sym_path: cim_bitcell_stack.sym
** sch_path: cim_bitcell_stack.sch
.subckt cim_bitcell_stack BL DUMP VSSC VBN WBL WBLB VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
*.iopin BL
*.iopin DUMP
*.iopin VSSC
*.ipin VBN
*.ipin WBL
*.ipin WBLB
*.iopin VDD
*.iopin VSS
*.ipin WL0
*.ipin WL1
*.ipin WL2
*.ipin WL3
*.ipin WL4
*.ipin WL5
*.ipin WL6
*.ipin WL7
*.ipin WL8
*.ipin WL9
*.ipin WL10
*.ipin WL11
*.ipin WL12
*.ipin WL13
*.ipin WL14
*.ipin WL15
*.ipin IN0
*.ipin IN1
*.ipin IN2
*.ipin IN3
*.ipin IN4
*.ipin IN5
*.ipin IN6
*.ipin IN7
*.ipin IN8
*.ipin IN9
*.ipin IN10
*.ipin IN11
*.ipin IN12
*.ipin IN13
*.ipin IN14
*.ipin IN15
x0 BL DUMP VSSC VBN WBL WBLB WL0 IN0 VDD VSS cim_bitcell
x1 BL DUMP VSSC VBN WBL WBLB WL1 IN1 VDD VSS cim_bitcell
x2 BL DUMP VSSC VBN WBL WBLB WL2 IN2 VDD VSS cim_bitcell
x3 BL DUMP VSSC VBN WBL WBLB WL3 IN3 VDD VSS cim_bitcell
x4 BL DUMP VSSC VBN WBL WBLB WL4 IN4 VDD VSS cim_bitcell
x5 BL DUMP VSSC VBN WBL WBLB WL5 IN5 VDD VSS cim_bitcell
x6 BL DUMP VSSC VBN WBL WBLB WL6 IN6 VDD VSS cim_bitcell
x7 BL DUMP VSSC VBN WBL WBLB WL7 IN7 VDD VSS cim_bitcell
x8 BL DUMP VSSC VBN WBL WBLB WL8 IN8 VDD VSS cim_bitcell
x9 BL DUMP VSSC VBN WBL WBLB WL9 IN9 VDD VSS cim_bitcell
x10 BL DUMP VSSC VBN WBL WBLB WL10 IN10 VDD VSS cim_bitcell
x11 BL DUMP VSSC VBN WBL WBLB WL11 IN11 VDD VSS cim_bitcell
x12 BL DUMP VSSC VBN WBL WBLB WL12 IN12 VDD VSS cim_bitcell
x13 BL DUMP VSSC VBN WBL WBLB WL13 IN13 VDD VSS cim_bitcell
x14 BL DUMP VSSC VBN WBL WBLB WL14 IN14 VDD VSS cim_bitcell
x15 BL DUMP VSSC VBN WBL WBLB WL15 IN15 VDD VSS cim_bitcell
.ends


* expanding   symbol:  cim_bitcell.sym # of pins=10
** sym_path: cim_bitcell.sym
** sch_path: cim_bitcell.sch
.subckt cim_bitcell BL DUMP VSSC VBN WBL WBLB WL IN VDD VSS
*.iopin BL
*.iopin DUMP
*.iopin VSSC
*.ipin VBN
*.ipin WBL
*.ipin WBLB
*.ipin WL
*.ipin IN
*.iopin VDD
*.iopin VSS
XMPL net6 net7 VDD net9 sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPR net7 net6 VDD net9 sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNL net6 net7 VSS net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNR net7 net6 VSS net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAL WBL WL net6 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAR WBLB WL net7 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW BL net6 net3 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI net3 IN net4 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMWB DUMP net7 net3 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIB net5 net1 net4 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA DUMP VDD net5 net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPI net1 IN VDD net9 sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNI net1 IN VSS net8 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMU1 net4 VBN net2 net8 sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMU2 net2 VBN VSSC net8 sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XRNT VDD net9 ntap1 R=196 w=1e-06 l=1e-06
XRPT VSS net8 ptap1 R=262.8 w=7.8e-07 l=7.8e-07
XRPU VSS net8 ptap1 R=262.8 w=7.8e-07 l=7.8e-07
.ends

.end
