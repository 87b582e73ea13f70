** bench of cim_bias, netlisted by xschem from xschem/tb_cim_bias.sch, written by trumirrorsizer benches
**.subckt tb_cim_bias
vvdd VDD 0 {vdd}
vvddb VDDB 0 {vdd}
vvssc VSSC 0 0
vwl WL 0 pwl(0 0 10n 0 30n {vdd} 60n {vdd} 80n 0)
vwlz WLZ 0 pwl(0 0 10n 0 30n {vdd} 60n {vdd} 80n 0 11700.0n 0 11720.0n {vdd} 11750.0n {vdd} 11770.0n 0)
vwbl WBL 0 pwl(0 {vdd} 11680.0n {vdd} 11681.0n 0 11790.0n 0 11791.0n {vdd})
vwblb WBLB 0 pwl(0 0 11680.0n 0 11681.0n {vdd} 11790.0n {vdd} 11791.0n 0)
vvddc VDDC 0 {vdd}
vpd PD 0 pwl(0 0 2000.0n 0 2001.0n {vdd} 7000.0n {vdd} 7001.0n 0)
vsample SAMPLE 0 pwl(0 0 500.0n 0 501.0n {vdd} 2000.0n {vdd} 2001.0n 0 7000.0n 0 7001.0n {vdd} 7300.0n {vdd} 7301.0n 0 8000.0n 0 8001.0n
+ {vdd} 9500.0n {vdd} 9501.0n 0 10000.0n 0 10001.0n {vdd} 11500.0n {vdd} 11501.0n 0 12000.0n 0 12001.0n {vdd} 13500.0n {vdd} 13501.0n
+ 0)
venb ENB 0 pwl(0 {vdd} 500.0n {vdd} 501.0n 0 2000.0n 0 2001.0n {vdd} 7000.0n {vdd} 7001.0n 0 7300.0n 0 7301.0n {vdd} 8000.0n {vdd}
+ 8001.0n 0 9500.0n 0 9501.0n {vdd} 10000.0n {vdd} 10001.0n 0 11500.0n 0 11501.0n {vdd} 12000.0n {vdd} 12001.0n 0 13500.0n 0 13501.0n
+ {vdd})
vinlow INL 0 pwl(0 0 500.0n 0 501.0n {vdd} 2020.0n {vdd} 2021.0n 0 6500.0n 0 6501.0n {vdd} 7320.0n {vdd} 7321.0n 0 8000.0n 0 8001.0n
+ {vdd})
vinhigh INH 0 pwl(0 0 500.0n 0 501.0n {vdd} 2020.0n {vdd} 2021.0n 0 6500.0n 0 6501.0n {vdd} 7320.0n {vdd} 7321.0n 0 8000.0n 0 8001.0n
+ {vdd} 10000.0n {vdd} 10001.0n 0 12000.0n 0 12001.0n {vdd})
vj JD 0 0.6
vsinks KD 0 0.6
vtail TD 0 0.6
vfollow FS 0 0.5
vpair PS 0 1.0
virefm IREFS IREF 0
ebl BL 0 VBL 0 1
ciref IREF 0 50f m=1
iref 0 IREFS pwl(0 1e-6 2000.0n 1e-6 2001.0n 0 7000.0n 0 7001.0n 1e-6)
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
echo "full_scale_pct = $&full_scale_pct"
let step_rise_pct = step_rise
echo "step_rise_pct = $&step_rise_pct"
let step_fall_pct = step_fall
echo "step_fall_pct = $&step_fall_pct"
let step_pattern_pct = step_pattern
echo "step_pattern_pct = $&step_pattern_pct"
let pattern_ua = iblp_f * 1e6
echo "pattern_ua = $&pattern_ua"
let dump_mv = max(max(dump_code0, dump_code16), max(dump_code8, dump_pattern))
echo "dump_mv = $&dump_mv"
let gap_code0_mv = gap_code0
echo "gap_code0_mv = $&gap_code0_mv"
let gap_code16_mv = gap_code16
echo "gap_code16_mv = $&gap_code16_mv"
let vbn_step_pct = max(max(step_rise, step_fall), step_pattern)
echo "vbn_step_pct = $&vbn_step_pct"
let wake_ns = wake_ns
echo "wake_ns = $&wake_ns"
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
let track_ua = (track_supply + track_iref) * 1e6
echo "track_ua = $&track_ua"
let hold_ua = (hold_supply + hold_iref) * 1e6
echo "hold_ua = $&hold_ua"
let pd_na = (pd_supply + pd_iref) * 1e9
echo "pd_na = $&pd_na"
let vref_v = vref_f
echo "vref_v = $&vref_v"
let vbl_v = vbl_f
echo "vbl_v = $&vbl_v"
let vbn_v = vbn_f
echo "vbn_v = $&vbn_v"
let iref_pin_v = iref_pin
echo "iref_pin_v = $&iref_pin_v"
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
XMLI1 net31 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLI2 net31 PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN1 net44 SAMPLE net19 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLN2 net19 net31 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLN3 net44 SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN4 net44 net31 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLI3 net43 net44 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLI4 net43 net44 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH1 net15 net44 net18 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLH2 net18 net31 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLH3 net15 net44 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH4 net15 net31 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH5 net14 net15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLH6 net14 net15 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW1 net50 net14 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMLWC VSS net50 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMLW2 net50 net51 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW3 net50 net51 net20 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW4 net20 net14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW5 net51 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW6 net51 net50 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW7 net51 net50 net21 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW8 net21 PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE1 net55 net51 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE2 net55 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE3 net55 PD net17 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE4 net17 net51 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE5 net56 net55 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE6 net56 net55 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLD1 net53 net55 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMLD2 net53 net55 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMLD3 net52 net53 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMLD4 net52 net53 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMLD5 net54 net52 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLD6 net54 net52 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMDV0 VSS VSS net27 net27 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV1 net27 net27 net28 net28 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV2 net28 net28 PRM PRM sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV3 PRM PRM PRR PRR sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV4 PRR PRR net29 net29 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV5 net29 net29 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XMIS IREF PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIP net57 PD IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMXP net57 net31 PRR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMC net57 net48 net32 VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMRP net32 PD VBL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRA1 net32 VBN net33 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRA2 net33 VBN net34 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRA3 net34 VBN net35 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRA4 net35 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB1 net32 VBN net36 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB2 net36 VBN net37 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB3 net37 VBN net38 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMRB4 net38 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XCX net57 VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XCH net58 VSS cap_cmim w=2.576e-05 l=2.576e-05 m=1
XMHS net58 net15 net57 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMDS net12 net56 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMF net12 net57 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=11
XMSK VBN net26 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=11
XMKD net10 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMK net10 net57 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMKS1 VBN VBN net16 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMKS2 net16 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMVC VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCP1 net30 VBN net4 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP2 net4 VBN net5 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP3 net5 VBN net6 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP4 net6 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMPB net30 net30 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
XMPBS PB PD net30 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMMNF net25 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMNFS net26 net56 net25 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNSS net26 net26 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMMNB net22 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNBW NB PD net22 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNB NB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMNBC NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMBB net2 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=8
XMBS1 net1 net54 net2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBD net1 net1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=8
XMBS2 net1 net55 NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBS3 NB net56 net1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNC net23 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNCW NC PD net23 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC NC NC VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=1
XMNCC NC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMCB net7 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMCS1 net3 net54 net7 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMCD net3 net3 VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=4
XMCS2 net3 net55 NC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCS3 NC net56 net3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMMVC net49 PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMVCS net48 PD net49 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCVC net48 VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XMVCD net48 net48 net45 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
XMVB1 net45 net45 net46 VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMVB2 net46 net45 net47 VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMVB3 net47 net31 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMVF VDD net48 VBL VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
XMVFS VBL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMRR VREF VSS VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 m=1
XMRF1 NC PD net39 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMRF2 net39 PD net40 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMRF3 net40 PD net41 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMRF4 net41 PD net24 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XCRF net24 VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XMRSW VREF net31 net42 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRS net42 net24 VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=1
XMDA1 net9 DUMP net13 VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XMDA2 net11 VBL net13 VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XMDE net8 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMDL1 net9 net11 net8 VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMDL2 net11 net11 net8 VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMDT net13 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2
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
.ends

.end
