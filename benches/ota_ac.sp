Levsum ota_ac: open-loop differential gain of ota_fc with cmfb_sc closed and bias_wsc, int1 P2 load
* Loads per side as in the first integrator's integration phase (P2): C3 2 pF to VCMI; Cint1 4 pF in
* series with the summing-node caps of the far side (Cs 0.5 + Cr 1 + OTA input ~0.3 pF); cmfb_sc
* itself (bank A across the outputs: P2D high). Open loop at the measured frequency: the inputs are
* driven through 1 F from the differential source; a bench-only DC loop (1 Tohm) sets the input so the
* differential output sits at VODT, and a bench-only path gives CMC the DC level that the
* switched-capacitor CMFB reaches (VBX + out_cm - VCMO). The DC paths are inductors of 1e11 H
* (6 Tohm at the 10 Hz measuring point, a short at DC: gate leakage of the pair cannot shift the
* point as it would through a resistor); the same measurement with 1e12 H gives the x10 check.
.param vodt=0 ldc=1e11
VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VSSA VSSA 0 0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
* static phases of the CMFB clocks (CLK domain VDDD), each through 50 ohm
VP1D  p1d_s 0 0
RP1D  p1d_s P1D 50
VP1DB p1db_s 0 {vddd}
RP1DB p1db_s P1DB 50
VP2D  p2d_s 0 {vddd}
RP2D  p2d_s P2D 50
VP2DB p2db_s 0 0
RP2DB p2db_s P2DB 50
XB  VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
* the OTA's supply through a 0 V sense: ota_power_mw is the OTA's own power at the CM operating point
VSO VDDA VDDAO 0
XA  VDDAO VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XF  VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB cmfb_sc
* differential test source, 1 kohm per side, AC-coupled through 1 F (bench-only)
VID vid 0 dc 0 ac 1
EIP vip VCMI vid 0 0.5
EIN vin VCMI vid 0 -0.5
RSP vip vip2 1k
RSN vin vin2 1k
CKP vip2 INP 1
CKN vin2 INN 1
* bench-only DC loop (1e11 H): drives INP/INN about VCMI so that OUTP - OUTN = VODT
EFP fbp 0 vol='V(VCMI) - 0.5*(V(OUTP)-V(OUTN)-vodt)'
EFN fbn 0 vol='V(VCMI) + 0.5*(V(OUTP)-V(OUTN)-vodt)'
LFP fbp INP {ldc}
LFN fbn INN {ldc}
* bench-only DC path of CMC: the level the switched-capacitor CMFB settles to
ECM cmdc 0 vol='V(VBX) + 0.5*(V(OUTP)+V(OUTN)) - V(VCMO)'
LCM cmdc CMC {ldc}
* starting guesses for the operating point (it does not converge from zero at slow_1p08V_0C)
.nodeset v(VBP)={vdd-0.55} v(VBPC)={vdd-0.72} v(VBN)=0.32 v(VBNC)=0.52 v(VBX)=0.35
.nodeset v(VCMO)={0.47*vdd} v(VCMI)={0.25*vdd} v(OUTP)={0.47*vdd} v(OUTN)={0.47*vdd} v(CMC)=0.35
* int1 P2 load
C3P OUTP VCMI 2p
C3N OUTN VCMI 2p
CIP OUTP SDP 4p
CIN OUTN SDN 4p
CSP SDP 0 1.8p
CSN SDN 0 1.8p
LSDP SDP VCMI {ldc}
LSDN SDN VCMI {ldc}
.control
* ---- at the CM (VODT = 0) ----
op
let vod0 = (v(OUTP)-v(OUTN))*1000
let cme0 = (0.5*(v(OUTP)+v(OUTN))-v(VCMO))*1000
set vod0v = "$&vod0"
set cme0v = "$&cme0"
let pota = v(VDDA)*i(VSO)*1000
set potav = "$&pota"
ac dec 5 1 10
let g = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac g0 find g at=10
set g0v = "$&g0"
* ---- +0.2 V and -0.2 V per side ----
alterparam vodt=0.4
reset
op
ac dec 5 1 10
let g = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac ghi find g at=10
set ghiv = "$&ghi"
alterparam vodt=-0.4
reset
op
ac dec 5 1 10
let g = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac glo find g at=10
set glov = "$&glo"
* ---- DC paths x10 ----
alterparam vodt=0
alterparam ldc=1e12
reset
op
ac dec 5 1 10
let g = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac g10 find g at=10
let dd = abs(g10 - $g0v)
echo "dc_gain_db = $g0v"
echo "dc_gain_hi_db = $ghiv"
echo "dc_gain_lo_db = $glov"
echo "op_vout_diff_mv = $vod0v"
echo "op_cm_err_mv = $cme0v"
echo "ota_power_mw = $potav"
echo "dcpath_x10_delta_db = $&dd"
.endc
.end
