v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by trumirrorsizer benches, do not edit} -400 -200 0 0 0.4 0.4 {}
C {devices/vsource.sym} 0 0 0 0 {name=VVDD value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 280 0 0 0 {name=VVSSC value=0}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=VSSC}
C {lab_pin.sym} 280 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 560 0 0 0 {name=VDUMP value=0.5}
C {lab_pin.sym} 560 -30 0 0 {name=l5 lab=DUMP}
C {lab_pin.sym} 560 30 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 840 0 0 0 {name=VREF value=0.5}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=VBLREF}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=VWL value="pwl(0 0 20n 0 21n \{vdd\} 40n \{vdd\} 41n 0 120n 0 121n \{vdd\} 140n \{vdd\} 141n 0 620n 0 621n \{vdd\} 640n \{vdd\} 641n 0 820n 0 821n \{vdd\} 840n \{vdd\} 841n 0)"}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=WL}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 280 200 0 0 {name=VWBL value="pwl(0 0 105n 0 106n \{vdd\} 605n \{vdd\} 606n 0 805n 0 806n \{vdd\})"}
C {lab_pin.sym} 280 170 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} 280 230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 560 200 0 0 {name=VWBLB value="pwl(0 \{vdd\} 105n \{vdd\} 106n 0 605n 0 606n \{vdd\} 805n \{vdd\} 806n 0)"}
C {lab_pin.sym} 560 170 0 0 {name=l13 lab=WBLB}
C {lab_pin.sym} 560 230 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 840 200 0 0 {name=VIN value="pwl(0 0 160n 0 161n \{vdd\} 500n \{vdd\} 501n 0 660n 0 661n \{vdd\})"}
C {lab_pin.sym} 840 170 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 840 230 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 0 400 0 0 {name=VBL value="pwl(0 0.5 300n 0.5 301n 0.475 400n 0.475 401n 0.525 800n 0.525 801n 0.5)"}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=BL}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=0}
C {devices/isource.sym} 280 400 0 0 {name=IREF value=1e-6}
C {lab_pin.sym} 280 370 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 280 430 0 0 {name=l20 lab=REF}
C {devices/bsource.sym} 560 400 0 0 {name=BSERVO VAR=V FUNC="0.6 + 0.6 * tanh(100 * (V(REF) - V(VBLREF)))" m=1}
C {lab_pin.sym} 560 370 0 0 {name=l21 lab=VBNI}
C {lab_pin.sym} 560 430 0 0 {name=l22 lab=0}
C {devices/res.sym} 840 400 0 0 {name=RSERVO value=1Meg m=1}
C {lab_pin.sym} 840 370 0 0 {name=l23 lab=VBNI}
C {lab_pin.sym} 840 430 0 0 {name=l24 lab=VBN}
C {devices/capa.sym} 0 600 0 0 {name=CSERVO value=10p m=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=0}
C {cim_bitcell.sym} 280 600 0 0 {name=x1}
C {lab_pin.sym} 240 510 0 0 {name=l27 lab=BL}
C {lab_pin.sym} 280 510 0 0 {name=l28 lab=DUMP}
C {lab_pin.sym} 260 690 0 0 {name=l29 lab=VSSC}
C {lab_pin.sym} 160 560 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 160 580 0 0 {name=l31 lab=WBL}
C {lab_pin.sym} 160 600 0 0 {name=l32 lab=WBLB}
C {lab_pin.sym} 160 620 0 0 {name=l33 lab=WL}
C {lab_pin.sym} 160 640 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 320 510 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 300 690 0 1 {name=l36 lab=0}
C {devices/code_shown.sym} 1320 0 0 0 {name=models only_toplevel=true value=".lib cornerMOSlv.lib mos_tt"}
C {devices/code_shown.sym} 1920 0 0 0 {name=measures only_toplevel=true value="XMMREF1 REF VBN MREF_1 0 sg13_lv_nmos w=0.75u l=8u ng=1 m=1 mm_ok=0
XMMREF2 MREF_1 VBN 0 0 sg13_lv_nmos w=0.75u l=8u ng=1 m=1 mm_ok=0
.param vdd=1.2
.tran 0.1n 1000n
.meas tran bl_one      avg i(VBL) from=250n to=300n
.meas tran bl_low      avg i(VBL) from=350n to=400n
.meas tran bl_high     avg i(VBL) from=450n to=500n
.meas tran leak_input  avg i(VBL) from=560n to=600n
.meas tran leak_weight avg i(VBL) from=750n to=800n
.meas tran bl_zero     avg i(VBL) from=750n to=800n
.meas tran bl_again    avg i(VBL) from=950n to=1000n
.meas tran read_one        param='-bl_one'
.meas tran read_low        param='-bl_low'
.meas tran read_high       param='-bl_high'
.meas tran read_zero       param='-bl_zero'
.meas tran read_again      param='-bl_again'
.meas tran unit_ua         param='read_one * 1e6'
.meas tran unit_error_pct  param='abs(read_one - 1e-6) / 1e-6 * 100'
.meas tran unit_change_pct param='abs(read_high - read_low) / read_one * 100'
.meas tran off_na          param='max(abs(leak_input), abs(leak_weight)) * 1e9'
.meas tran write_errors    param='(read_one < 5e-7) + (read_zero > 5e-7) + (read_again < 5e-7)'"}
