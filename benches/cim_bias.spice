** bench of cim_bias, netlisted by xschem from xschem/tb_cim_bias.sch, written by trumirrorsizer benches
**.subckt tb_cim_bias
vvdd VDD 0 {vdd}
vvddb VDDB 0 {vdd}
vvssc VSSC 0 0
vwl WL 0 pwl(0 0 10n 0 30n {vdd} 60n {vdd} 80n 0)
vwbl WBL 0 {vdd}
vwblb WBLB 0 0
vpd PD 0 pwl(0 0 2000.0n 0 2001.0n {vdd} 7000.0n {vdd} 7001.0n 0)
vsample SAMPLE 0 pwl(0 0 500.0n 0 501.0n {vdd} 2000.0n {vdd} 2001.0n 0 7000.0n 0 7001.0n {vdd} 7300.0n {vdd} 7301.0n 0 8000.0n 0 8001.0n
+ {vdd} 9500.0n {vdd} 9501.0n 0 10000.0n 0 10001.0n {vdd} 11500.0n {vdd} 11501.0n 0)
venb ENB 0 pwl(0 {vdd} 500.0n {vdd} 501.0n 0 2000.0n 0 2001.0n {vdd} 7000.0n {vdd} 7001.0n 0 7300.0n 0 7301.0n {vdd} 8000.0n {vdd}
+ 8001.0n 0 9500.0n 0 9501.0n {vdd} 10000.0n {vdd} 10001.0n 0 11500.0n 0 11501.0n {vdd})
vinlow INL 0 pwl(0 0 500.0n 0 501.0n {vdd} 2020.0n {vdd} 2021.0n 0 6500.0n 0 6501.0n {vdd} 7320.0n {vdd} 7321.0n 0 8000.0n 0 8001.0n
+ {vdd})
vinhigh INH 0 pwl(0 0 500.0n 0 501.0n {vdd} 2020.0n {vdd} 2021.0n 0 6500.0n 0 6501.0n {vdd} 7320.0n {vdd} 7321.0n 0 8000.0n 0 8001.0n
+ {vdd} 10000.0n {vdd} 10001.0n 0)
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
xbias IREF PD SAMPLE VBN VBL VREF NB NC PB PRM PRR VDDB 0 cim_bias
xstack BL VSSC VBN WBL WBLB VDD 0 WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL INL INL INL INL INL INL INL INL INH INH INH INH
+ INH INH INH INH cim_bitcell_stack
**** begin user architecture code

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ


.param vdd=1.2
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
tran 0.1n 11600.0n 0 2n
let ibl = i(vvssc)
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
let dev16 = abs(ibl - ibl_f) / 1.6e-5 * 100
let dev8 = abs(ibl - ibl8_f) / 1.6e-5 * 100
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
let vbn_step_pct = max(step_rise, step_fall)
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

* expanding   symbol:  cim_bias.sym # of pins=13
** sym_path: cim_bias.sym
** sch_path: cim_bias.sch
.subckt cim_bias IREF PD SAMPLE VBN VBL VREF NB NC PB PRM PRR VDD VSS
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
*.iopin VDD
*.iopin VSS
XMLI1 net26 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLI2 net26 PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN1 net34 SAMPLE net12 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLN2 net12 net26 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLN3 net34 SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN4 net34 net26 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLI3 net33 net34 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLI4 net33 net34 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH1 net9 net34 net11 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLH2 net11 net26 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMLH3 net9 net34 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH4 net9 net26 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLH5 net8 net9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLH6 net8 net9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW1 net40 net8 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMLWC VSS net40 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMLW2 net40 net41 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW3 net40 net41 net13 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW4 net13 net8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW5 net41 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW6 net41 net40 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLW7 net41 net40 net14 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLW8 net14 PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE1 net45 net41 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE2 net45 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE3 net45 PD net10 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE4 net10 net41 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLE5 net46 net45 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLE6 net46 net45 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLD1 net43 net45 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMLD2 net43 net45 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMLD3 net42 net43 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMLD4 net42 net43 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMLD5 net44 net42 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLD6 net44 net42 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMDV0 VSS VSS net22 net22 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV1 net22 net22 net23 net23 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV2 net23 net23 PRM PRM sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV3 PRM PRM PRR PRR sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV4 PRR PRR net24 net24 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMDV5 net24 net24 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XMIS IREF PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIP net47 PD IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMXP net47 net26 PRR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMC net47 net38 net27 VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMRP net27 PD VBL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMR1 net27 VBN net28 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMR2 net28 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XCX net47 VSS cap_cmim w=7.24e-06 l=7.24e-06 m=1
XCH net48 VSS cap_cmim w=2.576e-05 l=2.576e-05 m=1
XMHS net48 net9 net47 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMDS net7 net34 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMF net7 net47 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=11
XMSK VBN net21 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=11
XMKD net6 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMK net6 net47 VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMKS VBN net19 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMVC VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCP1 net25 VBN net4 VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMCP2 net4 VBN VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMPB net25 net25 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMPBS PB PD net25 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMMNS net20 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNSW net19 PD net20 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNS net19 net19 VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMNSC net19 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMNF net18 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMNFS net21 net34 net18 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNSS net21 net21 VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMMNB net15 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNBW NB PD net15 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNB NB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMNBC NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMBB net2 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=8
XMBS1 net1 net44 net2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMBD net1 net1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=8
XMBS2 net1 net45 NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBS3 NB net46 net1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNC net16 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMNCW NC PD net16 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC NC NC VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=1
XMNCC NC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMCB net5 PB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMCS1 net3 net44 net5 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMCD net3 net3 VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=4
XMCS2 net3 net45 NC VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCS3 NC net46 net3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMMVC net39 PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMVCS net38 PD net39 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCVC net38 VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XMVCD net38 net38 net35 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
XMVB1 net35 net35 net36 VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMVB2 net36 net35 net37 VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMVB3 net37 net26 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMVF VDD net38 VBL VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
XMVFS VBL NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMRR VREF VSS VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 m=1
XMRF1 NC PD net29 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMRF2 net29 PD net30 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMRF3 net30 PD net31 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMRF4 net31 PD net17 VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XCRF net17 VSS cap_cmim w=1.82e-05 l=1.82e-05 m=1
XMRSW VREF net26 net32 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRS net32 net17 VSS VSS sg13_lv_nmos w=0.25u l=8u ng=1 m=1
.ends


* expanding   symbol:  cim_bitcell_stack.sym # of pins=39
** sym_path: cim_bitcell_stack.sym
** sch_path: cim_bitcell_stack.sch
.subckt cim_bitcell_stack BL VSSC VBN WBL WBLB VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 IN0
+ IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
*.iopin BL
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
x0 BL VSSC VBN WBL WBLB WL0 IN0 VDD VSS cim_bitcell
x1 BL VSSC VBN WBL WBLB WL1 IN1 VDD VSS cim_bitcell
x2 BL VSSC VBN WBL WBLB WL2 IN2 VDD VSS cim_bitcell
x3 BL VSSC VBN WBL WBLB WL3 IN3 VDD VSS cim_bitcell
x4 BL VSSC VBN WBL WBLB WL4 IN4 VDD VSS cim_bitcell
x5 BL VSSC VBN WBL WBLB WL5 IN5 VDD VSS cim_bitcell
x6 BL VSSC VBN WBL WBLB WL6 IN6 VDD VSS cim_bitcell
x7 BL VSSC VBN WBL WBLB WL7 IN7 VDD VSS cim_bitcell
x8 BL VSSC VBN WBL WBLB WL8 IN8 VDD VSS cim_bitcell
x9 BL VSSC VBN WBL WBLB WL9 IN9 VDD VSS cim_bitcell
x10 BL VSSC VBN WBL WBLB WL10 IN10 VDD VSS cim_bitcell
x11 BL VSSC VBN WBL WBLB WL11 IN11 VDD VSS cim_bitcell
x12 BL VSSC VBN WBL WBLB WL12 IN12 VDD VSS cim_bitcell
x13 BL VSSC VBN WBL WBLB WL13 IN13 VDD VSS cim_bitcell
x14 BL VSSC VBN WBL WBLB WL14 IN14 VDD VSS cim_bitcell
x15 BL VSSC VBN WBL WBLB WL15 IN15 VDD VSS cim_bitcell
.ends


* expanding   symbol:  cim_bitcell.sym # of pins=9
** sym_path: cim_bitcell.sym
** sch_path: cim_bitcell.sch
.subckt cim_bitcell BL VSSC VBN WBL WBLB WL IN VDD VSS
*.iopin BL
*.iopin VSSC
*.ipin VBN
*.ipin WBL
*.ipin WBLB
*.ipin WL
*.ipin IN
*.iopin VDD
*.iopin VSS
XMPL net4 net5 VDD net7 sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPR net5 net4 VDD net7 sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNL net4 net5 VSS net6 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNR net5 net4 VSS net6 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAL WBL WL net4 net6 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAR WBLB WL net5 net6 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW BL net4 net2 net6 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI net2 IN net3 net6 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMU1 net3 VBN net1 net6 sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XMU2 net1 VBN VSSC net6 sg13_lv_nmos w=0.75u l=8u ng=1 m=1
XRNT VDD net7 ntap1 R=196 w=1e-06 l=1e-06
XRPT VSS net6 ptap1 R=262.8 w=7.8e-07 l=7.8e-07
.ends

.end
