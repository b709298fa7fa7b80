Levsum ota_loop: differential and common-mode loop gain of ota_fc with cmfb_sc and bias_wsc, four networks
* The loops are broken at the OTA's ports by bench-only 1 MH inductors (a short at DC, open above
* 1 kHz): INP/INN from the summing nodes SNP/SNN (differential) and CMC from the CMFB's CMC node CMCF
* (common mode). The network side of each break carries a replica of the port's load (OTA input
* 0.33 pF per side, CMC sinks' gates 1.53 pF; from .op, typ_1p20V_27C, schematic). Test signals go in
* through 1 F; T = -(returned)/(injected). Networks, per side, with 500 ohm per switch in series:
*   int1p2: feedback Cint1 4 pF; summing Cs 0.5 + Cr 1 pF; load C3 2 pF to VCMI + CMFB (P2D high)
*   int1p1: feedback C3 2 pF; summing Cs + Cr + C4s + C4r = 3 pF; load Cs2 0.6 pF to VCMI + CMFB (P1D)
*   int2p2: feedback Cint2 1.5 pF; summing Cs2 0.6 + Cr2 0.3 pF; load comparator 20 fF + CMFB (P2D)
*   int2p1: feedback Cint2 1.5 pF; summing OTA input only; load comparator 20 fF + CMFB (P1D)
*   int2 carries a fixed 3 pF per side on its outputs (design review F6: its own load is too light
*   for the OTA's non-dominant pole), so both int2 networks load 3.02 pF.
* The summing nodes and CMCF have bench-only DC paths (1e11 H, open at the measured frequencies, x10
* checked) that hold the differential output at 0 and CMCF at the level the SC CMFB settles to.
.param cfb=4p csum=1.5p cload=2p p2on=1 ldc=1e11
VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VSSA VSSA 0 0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
* static CMFB clocks for the phase of the network, each through 50 ohm
VP1D  p1d_s 0 {vddd*(1-p2on)}
RP1D  p1d_s P1D 50
VP1DB p1db_s 0 {vddd*p2on}
RP1DB p1db_s P1DB 50
VP2D  p2d_s 0 {vddd*p2on}
RP2D  p2d_s P2D 50
VP2DB p2db_s 0 {vddd*(1-p2on)}
RP2DB p2db_s P2DB 50
XB  VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XA  VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XF  VDDA VSSA OUTP OUTN CMCF VBX VCMO P1D P1DB P2D P2DB cmfb_sc
* loop breaks and injections
LBP SNP INP 1e6
LBN SNN INN 1e6
LBC CMCF CMC 1e6
VDM vdm 0 dc 0 ac 1
EIP vdp 0 vdm 0 0.5
EIN vdn 0 vdm 0 -0.5
RIP vdp vdp2 1
RIN vdn vdn2 1
CIP vdp2 INP 1
CIN vdn2 INN 1
VCM vcm 0 dc 0 ac 0
RIC vcm vcm2 1
CIC vcm2 CMC 1
* replicas of the port loads on the network side
CRP SNP 0 0.33p
CRN SNN 0 0.33p
CRC CMCF 0 1.53p
* the feedback network (negative feedback: OUTN to SNP, OUTP to SNN)
CFP OUTN FBP {cfb}
RFP FBP SNP 500
CFN OUTP FBN {cfb}
RFN FBN SNN 500
CSP SNP SSP {csum}
RSP SSP 0 500
CSN SNN SSN {csum}
RSN SSN 0 500
CLP OUTP LDP {cload}
RLP LDP VCMI 500
CLN OUTN LDN {cload}
RLN LDN VCMI 500
* bench-only DC paths
EFP fbp 0 vol='V(VCMI) - 0.5*(V(OUTP)-V(OUTN))'
EFN fbn 0 vol='V(VCMI) + 0.5*(V(OUTP)-V(OUTN))'
LDP fbp SNP {ldc}
LDN fbn SNN {ldc}
ECM cmdc 0 vol='V(VBX) + 0.5*(V(OUTP)+V(OUTN)) - V(VCMO)'
LCM cmdc CMCF {ldc}
.control
set num_threads=1
option method=gear reltol=1e-4
set fail = 0
set pmdmw = 1000
set pmcmw = 1000
* ---- int1p2 ----
alterparam cfb=4p
alterparam csum=1.5p
alterparam cload=2p
alterparam p2on=1
reset
op
let vod = (v(OUTP)-v(OUTN))*1000
let cme = (0.5*(v(OUTP)+v(OUTN))-v(VCMO))*1000
set vod_int1p2 = "$&vod"
set cme_int1p2 = "$&cme"
alter @VDM[acmag] = 1
alter @VCM[acmag] = 0
ac dec 20 1k 10g
let t = -(v(SNP)-v(SNN))/(v(INP)-v(INN))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmdm_int1p2 = "$&pm"
  set fudm_int1p2 = "$&fum"
  if pm < $pmdmw
    set pmdmw = "$&pm"
  end
end
alter @VDM[acmag] = 0
alter @VCM[acmag] = 1
ac dec 20 1k 10g
let t = -v(CMCF)/v(CMC)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmcm_int1p2 = "$&pm"
  set fucm_int1p2 = "$&fum"
  if pm < $pmcmw
    set pmcmw = "$&pm"
  end
end
* ---- int1p1 ----
alterparam cfb=2p
alterparam csum=3p
alterparam cload=0.6p
alterparam p2on=0
reset
op
let vod = (v(OUTP)-v(OUTN))*1000
let cme = (0.5*(v(OUTP)+v(OUTN))-v(VCMO))*1000
set vod_int1p1 = "$&vod"
set cme_int1p1 = "$&cme"
alter @VDM[acmag] = 1
alter @VCM[acmag] = 0
ac dec 20 1k 10g
let t = -(v(SNP)-v(SNN))/(v(INP)-v(INN))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmdm_int1p1 = "$&pm"
  set fudm_int1p1 = "$&fum"
  if pm < $pmdmw
    set pmdmw = "$&pm"
  end
end
alter @VDM[acmag] = 0
alter @VCM[acmag] = 1
ac dec 20 1k 10g
let t = -v(CMCF)/v(CMC)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmcm_int1p1 = "$&pm"
  set fucm_int1p1 = "$&fum"
  if pm < $pmcmw
    set pmcmw = "$&pm"
  end
end
* ---- int2p2 ----
alterparam cfb=1.5p
alterparam csum=0.9p
alterparam cload=3.02p
alterparam p2on=1
reset
op
let vod = (v(OUTP)-v(OUTN))*1000
let cme = (0.5*(v(OUTP)+v(OUTN))-v(VCMO))*1000
set vod_int2p2 = "$&vod"
set cme_int2p2 = "$&cme"
alter @VDM[acmag] = 1
alter @VCM[acmag] = 0
ac dec 20 1k 10g
let t = -(v(SNP)-v(SNN))/(v(INP)-v(INN))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmdm_int2p2 = "$&pm"
  set fudm_int2p2 = "$&fum"
  if pm < $pmdmw
    set pmdmw = "$&pm"
  end
end
alter @VDM[acmag] = 0
alter @VCM[acmag] = 1
ac dec 20 1k 10g
let t = -v(CMCF)/v(CMC)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmcm_int2p2 = "$&pm"
  set fucm_int2p2 = "$&fum"
  if pm < $pmcmw
    set pmcmw = "$&pm"
  end
end
* ---- int2p1 ----
alterparam cfb=1.5p
alterparam csum=1f
alterparam cload=3.02p
alterparam p2on=0
reset
op
let vod = (v(OUTP)-v(OUTN))*1000
let cme = (0.5*(v(OUTP)+v(OUTN))-v(VCMO))*1000
set vod_int2p1 = "$&vod"
set cme_int2p1 = "$&cme"
alter @VDM[acmag] = 1
alter @VCM[acmag] = 0
ac dec 20 1k 10g
let t = -(v(SNP)-v(SNN))/(v(INP)-v(INN))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmdm_int2p1 = "$&pm"
  set fudm_int2p1 = "$&fum"
  if pm < $pmdmw
    set pmdmw = "$&pm"
  end
end
alter @VDM[acmag] = 0
alter @VCM[acmag] = 1
ac dec 20 1k 10g
let t = -v(CMCF)/v(CMC)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if length(fu) < 1
  set fail = 1
else
  let pm = 180 + phu
  let fum = fu/1e6
  set pmcm_int2p1 = "$&pm"
  set fucm_int2p1 = "$&fum"
  if pm < $pmcmw
    set pmcmw = "$&pm"
  end
end
if $fail = 1
  echo "ota_loop: a unity-gain crossing was not found; no figure printed"
  quit 1
end
* the worst network again with the DC paths x10
alterparam ldc=1e12
alterparam cfb=1.5p
alterparam csum=1f
alterparam cload=3.02p
alterparam p2on=0
reset
op
alter @VDM[acmag] = 1
alter @VCM[acmag] = 0
ac dec 20 1k 10g
let t = -(v(SNP)-v(SNN))/(v(INP)-v(INN))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac phu find tph when tdb=0 fall=1
let dpm = abs(180 + phu - $pmdm_int2p1)
echo "pm_dm_deg = $pmdmw"
echo "pm_cm_deg = $pmcmw"
echo "pm_dm_int1p2_deg = $pmdm_int1p2"
echo "pm_cm_int1p2_deg = $pmcm_int1p2"
echo "ugf_dm_int1p2_mhz = $fudm_int1p2"
echo "ugf_cm_int1p2_mhz = $fucm_int1p2"
echo "op_vout_diff_int1p2_mv = $vod_int1p2"
echo "op_cm_err_int1p2_mv = $cme_int1p2"
echo "pm_dm_int1p1_deg = $pmdm_int1p1"
echo "pm_cm_int1p1_deg = $pmcm_int1p1"
echo "ugf_dm_int1p1_mhz = $fudm_int1p1"
echo "ugf_cm_int1p1_mhz = $fucm_int1p1"
echo "op_vout_diff_int1p1_mv = $vod_int1p1"
echo "op_cm_err_int1p1_mv = $cme_int1p1"
echo "pm_dm_int2p2_deg = $pmdm_int2p2"
echo "pm_cm_int2p2_deg = $pmcm_int2p2"
echo "ugf_dm_int2p2_mhz = $fudm_int2p2"
echo "ugf_cm_int2p2_mhz = $fucm_int2p2"
echo "op_vout_diff_int2p2_mv = $vod_int2p2"
echo "op_cm_err_int2p2_mv = $cme_int2p2"
echo "pm_dm_int2p1_deg = $pmdm_int2p1"
echo "pm_cm_int2p1_deg = $pmcm_int2p1"
echo "ugf_dm_int2p1_mhz = $fudm_int2p1"
echo "ugf_cm_int2p1_mhz = $fucm_int2p1"
echo "op_vout_diff_int2p1_mv = $vod_int2p1"
echo "op_cm_err_int2p1_mv = $cme_int2p1"
echo "dcpath_x10_delta_deg = $&dpm"
.endc
.end
