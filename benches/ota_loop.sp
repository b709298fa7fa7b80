Levsum ota_loop: differential and common-mode loop gain of ota_fc with cmfb_sc, four real networks
* The OTA of each integrator in its real network (benches/int_loop_net.inc: the integrators' own kit
* capacitors, switch transistors frozen in phase, DACs, wire loads, cmfb_sc and bias_wsc): int1 and int2,
* each in P2 (integration) and P1 (int1: autozero, C3 holding x1 while it drives int2's Cs2; int2: hold).
* Loop gain by Tian's two-injection method at the break, the loop closed at DC: run V puts 1 V (p) and
* -1 V (n) in the series probes, Tv = -(returned)/(forward) voltage; run I puts 1 A (p) and -1 A (n)
* into the forward nodes, Ti = (current into the network side)/(current into the OTA's pin);
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's combination, as Tian et al. 2001 evaluate it). The
* differential loop is broken at the OTA's INP/INN, the common-mode loop at its CMC port.
* Figures, each printed once per network (int1p2, int2p2, int1p1, int2p1) under one name:
*   pm_dm_deg, pm_cm_deg  180 deg plus the continuous phase of T at its first falling 0 dB crossing
*   ugf_dm_mhz, ugf_cm_mhz  that crossing; ugf_ratio_cm_dm  CM over DM unity-gain frequency
*   ph_lf_err_deg  phase of T at 10 kHz minus its ideal, 0 deg (negative feedback, T real and positive
*                  below the OTA's dominant pole, ~0.5 MHz): a sign slip in a loop or a probe reads 180.
*                  Read at 10 kHz, not 1 kHz: the off switches on the summing nodes and on CMC leak
*                  (subthreshold, Vgs = 0), a zero of some 100 Hz at fast_1p32V_0C that lifts the
*                  phase at 1 kHz by 12 to 30 deg there (3 to 6 deg at typical); at 10 kHz a few deg
*   op_vout_diff_mv, op_cm_err_mv, op_sum_cm_err_mv, op_cmc_v  the operating point each network is
*                  measured in: differential output, output CM - VCMO, summing-node CM - VCMI, CMC
*   dcpath_x10_delta_deg  change of each margin with the bench-only DC paths x10
*   vcmo_v, vcmi_v, vbx_v  the bias state (P2 operating point)
* Known-answer check of the combination: tests/cases/tian/tian_known.sp (a bilateral loop whose return
* ratio is known in closed form).
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
.include benches/int_loop_net.inc
.control
* ---- P2 (integration) ----
alterparam p2on=1
reset
op
let vod_int1p2 = (v(l1outp)-v(l1outn))*1000
set vod_int1p2 = "$&vod_int1p2"
let cme_int1p2 = (0.5*(v(l1outp)+v(l1outn))-v(lvcmo))*1000
set cme_int1p2 = "$&cme_int1p2"
let sme_int1p2 = (0.5*(v(l1sb)+v(l1sa))-v(lvcmi))*1000
set sme_int1p2 = "$&sme_int1p2"
let cmc_int1p2 = v(l1cmx)
set cmc_int1p2 = "$&cmc_int1p2"
let vcmo_v = v(lvcmo)
set vcmo_v = "$&vcmo_v"
let vcmi_v = v(lvcmi)
set vcmi_v = "$&vcmi_v"
let vbx_v = v(lvbx)
set vbx_v = "$&vbx_v"
let vod_int2p2 = (v(l2outp)-v(l2outn))*1000
set vod_int2p2 = "$&vod_int2p2"
let cme_int2p2 = (0.5*(v(l2outp)+v(l2outn))-v(lvcmo))*1000
set cme_int2p2 = "$&cme_int2p2"
let sme_int2p2 = (0.5*(v(l2tb)+v(l2ta))-v(lvcmi))*1000
set sme_int2p2 = "$&sme_int2p2"
let cmc_int2p2 = v(l2cmx)
set cmc_int2p2 = "$&cmc_int2p2"
alter @VI1P[acmag] = 1
alter @VI1N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l1sb)-v(l1sa))/(v(l1xp)-v(l1xn))
alter @VI1P[acmag] = 0
alter @VI1N[acmag] = 0
alter @II1P[acmag] = 1
alter @II1N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI1P)-i(VI1N))/(i(VS1P)-i(VS1N))
alter @II1P[acmag] = 0
alter @II1N[acmag] = 0
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* the loop gain's curve for the datasheet (tools/datasheet_plots.py)
wrdata loop_d_int1p2.dat tdb tph
meas ac fu_d_int1p2 when tdb=0 fall=1
set fu_d_int1p2 = "$&fu_d_int1p2"
meas ac ph_d_int1p2 find tph at=$fu_d_int1p2
set ph_d_int1p2 = "$&ph_d_int1p2"
meas ac lf_d_int1p2 find tph at=10k
set lf_d_int1p2 = "$&lf_d_int1p2"
let pm_d_int1p2 = 180 + $ph_d_int1p2
set pm_d_int1p2 = "$&pm_d_int1p2"
let ugf_d_int1p2 = $fu_d_int1p2/1e6
set ugf_d_int1p2 = "$&ugf_d_int1p2"
alter @VI1C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l1cmf)/v(l1cmx)
alter @VI1C[acmag] = 0
alter @II1C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI1C)/i(VS1C)
alter @II1C[acmag] = 0
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_c_int1p2 when tdb=0 fall=1
set fu_c_int1p2 = "$&fu_c_int1p2"
meas ac ph_c_int1p2 find tph at=$fu_c_int1p2
set ph_c_int1p2 = "$&ph_c_int1p2"
meas ac lf_c_int1p2 find tph at=10k
set lf_c_int1p2 = "$&lf_c_int1p2"
let pm_c_int1p2 = 180 + $ph_c_int1p2
set pm_c_int1p2 = "$&pm_c_int1p2"
let ugf_c_int1p2 = $fu_c_int1p2/1e6
set ugf_c_int1p2 = "$&ugf_c_int1p2"
alter @VI2P[acmag] = 1
alter @VI2N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l2tb)-v(l2ta))/(v(l2xp)-v(l2xn))
alter @VI2P[acmag] = 0
alter @VI2N[acmag] = 0
alter @II2P[acmag] = 1
alter @II2N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI2P)-i(VI2N))/(i(VS2P)-i(VS2N))
alter @II2P[acmag] = 0
alter @II2N[acmag] = 0
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_d_int2p2 when tdb=0 fall=1
set fu_d_int2p2 = "$&fu_d_int2p2"
meas ac ph_d_int2p2 find tph at=$fu_d_int2p2
set ph_d_int2p2 = "$&ph_d_int2p2"
meas ac lf_d_int2p2 find tph at=10k
set lf_d_int2p2 = "$&lf_d_int2p2"
let pm_d_int2p2 = 180 + $ph_d_int2p2
set pm_d_int2p2 = "$&pm_d_int2p2"
let ugf_d_int2p2 = $fu_d_int2p2/1e6
set ugf_d_int2p2 = "$&ugf_d_int2p2"
alter @VI2C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l2cmf)/v(l2cmx)
alter @VI2C[acmag] = 0
alter @II2C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI2C)/i(VS2C)
alter @II2C[acmag] = 0
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_c_int2p2 when tdb=0 fall=1
set fu_c_int2p2 = "$&fu_c_int2p2"
meas ac ph_c_int2p2 find tph at=$fu_c_int2p2
set ph_c_int2p2 = "$&ph_c_int2p2"
meas ac lf_c_int2p2 find tph at=10k
set lf_c_int2p2 = "$&lf_c_int2p2"
let pm_c_int2p2 = 180 + $ph_c_int2p2
set pm_c_int2p2 = "$&pm_c_int2p2"
let ugf_c_int2p2 = $fu_c_int2p2/1e6
set ugf_c_int2p2 = "$&ugf_c_int2p2"
* ---- P1 (autozero and hold / sampling) ----
alterparam p2on=0
reset
op
let vod_int1p1 = (v(l1outp)-v(l1outn))*1000
set vod_int1p1 = "$&vod_int1p1"
let cme_int1p1 = (0.5*(v(l1outp)+v(l1outn))-v(lvcmo))*1000
set cme_int1p1 = "$&cme_int1p1"
let sme_int1p1 = (0.5*(v(l1sb)+v(l1sa))-v(lvcmi))*1000
set sme_int1p1 = "$&sme_int1p1"
let cmc_int1p1 = v(l1cmx)
set cmc_int1p1 = "$&cmc_int1p1"
let vod_int2p1 = (v(l2outp)-v(l2outn))*1000
set vod_int2p1 = "$&vod_int2p1"
let cme_int2p1 = (0.5*(v(l2outp)+v(l2outn))-v(lvcmo))*1000
set cme_int2p1 = "$&cme_int2p1"
let sme_int2p1 = (0.5*(v(l2tb)+v(l2ta))-v(lvcmi))*1000
set sme_int2p1 = "$&sme_int2p1"
let cmc_int2p1 = v(l2cmx)
set cmc_int2p1 = "$&cmc_int2p1"
alter @VI1P[acmag] = 1
alter @VI1N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l1sb)-v(l1sa))/(v(l1xp)-v(l1xn))
alter @VI1P[acmag] = 0
alter @VI1N[acmag] = 0
alter @II1P[acmag] = 1
alter @II1N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI1P)-i(VI1N))/(i(VS1P)-i(VS1N))
alter @II1P[acmag] = 0
alter @II1N[acmag] = 0
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_d_int1p1 when tdb=0 fall=1
set fu_d_int1p1 = "$&fu_d_int1p1"
meas ac ph_d_int1p1 find tph at=$fu_d_int1p1
set ph_d_int1p1 = "$&ph_d_int1p1"
meas ac lf_d_int1p1 find tph at=10k
set lf_d_int1p1 = "$&lf_d_int1p1"
let pm_d_int1p1 = 180 + $ph_d_int1p1
set pm_d_int1p1 = "$&pm_d_int1p1"
let ugf_d_int1p1 = $fu_d_int1p1/1e6
set ugf_d_int1p1 = "$&ugf_d_int1p1"
alter @VI1C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l1cmf)/v(l1cmx)
alter @VI1C[acmag] = 0
alter @II1C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI1C)/i(VS1C)
alter @II1C[acmag] = 0
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_c_int1p1 when tdb=0 fall=1
set fu_c_int1p1 = "$&fu_c_int1p1"
meas ac ph_c_int1p1 find tph at=$fu_c_int1p1
set ph_c_int1p1 = "$&ph_c_int1p1"
meas ac lf_c_int1p1 find tph at=10k
set lf_c_int1p1 = "$&lf_c_int1p1"
let pm_c_int1p1 = 180 + $ph_c_int1p1
set pm_c_int1p1 = "$&pm_c_int1p1"
let ugf_c_int1p1 = $fu_c_int1p1/1e6
set ugf_c_int1p1 = "$&ugf_c_int1p1"
alter @VI2P[acmag] = 1
alter @VI2N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l2tb)-v(l2ta))/(v(l2xp)-v(l2xn))
alter @VI2P[acmag] = 0
alter @VI2N[acmag] = 0
alter @II2P[acmag] = 1
alter @II2N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI2P)-i(VI2N))/(i(VS2P)-i(VS2N))
alter @II2P[acmag] = 0
alter @II2N[acmag] = 0
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_d_int2p1 when tdb=0 fall=1
set fu_d_int2p1 = "$&fu_d_int2p1"
meas ac ph_d_int2p1 find tph at=$fu_d_int2p1
set ph_d_int2p1 = "$&ph_d_int2p1"
meas ac lf_d_int2p1 find tph at=10k
set lf_d_int2p1 = "$&lf_d_int2p1"
let pm_d_int2p1 = 180 + $ph_d_int2p1
set pm_d_int2p1 = "$&pm_d_int2p1"
let ugf_d_int2p1 = $fu_d_int2p1/1e6
set ugf_d_int2p1 = "$&ugf_d_int2p1"
alter @VI2C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l2cmf)/v(l2cmx)
alter @VI2C[acmag] = 0
alter @II2C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI2C)/i(VS2C)
alter @II2C[acmag] = 0
let t = (ac15.tv*ti - 1)/(ac15.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_c_int2p1 when tdb=0 fall=1
set fu_c_int2p1 = "$&fu_c_int2p1"
meas ac ph_c_int2p1 find tph at=$fu_c_int2p1
set ph_c_int2p1 = "$&ph_c_int2p1"
meas ac lf_c_int2p1 find tph at=10k
set lf_c_int2p1 = "$&lf_c_int2p1"
let pm_c_int2p1 = 180 + $ph_c_int2p1
set pm_c_int2p1 = "$&pm_c_int2p1"
let ugf_c_int2p1 = $fu_c_int2p1/1e6
set ugf_c_int2p1 = "$&ugf_c_int2p1"
* ---- every loop again with the bench-only DC paths x10 ----
alterparam ldc=1e+12
* ---- P2 (integration) ----
alterparam p2on=1
reset
op
alter @VI1P[acmag] = 1
alter @VI1N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l1sb)-v(l1sa))/(v(l1xp)-v(l1xn))
alter @VI1P[acmag] = 0
alter @VI1N[acmag] = 0
alter @II1P[acmag] = 1
alter @II1N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI1P)-i(VI1N))/(i(VS1P)-i(VS1N))
alter @II1P[acmag] = 0
alter @II1N[acmag] = 0
let t = (ac17.tv*ti - 1)/(ac17.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_dx_int1p2 when tdb=0 fall=1
set fu_dx_int1p2 = "$&fu_dx_int1p2"
meas ac ph_dx_int1p2 find tph at=$fu_dx_int1p2
set ph_dx_int1p2 = "$&ph_dx_int1p2"
meas ac lf_dx_int1p2 find tph at=10k
set lf_dx_int1p2 = "$&lf_dx_int1p2"
let pm_dx_int1p2 = 180 + $ph_dx_int1p2
set pm_dx_int1p2 = "$&pm_dx_int1p2"
let ugf_dx_int1p2 = $fu_dx_int1p2/1e6
set ugf_dx_int1p2 = "$&ugf_dx_int1p2"
alter @VI1C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l1cmf)/v(l1cmx)
alter @VI1C[acmag] = 0
alter @II1C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI1C)/i(VS1C)
alter @II1C[acmag] = 0
let t = (ac19.tv*ti - 1)/(ac19.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_cx_int1p2 when tdb=0 fall=1
set fu_cx_int1p2 = "$&fu_cx_int1p2"
meas ac ph_cx_int1p2 find tph at=$fu_cx_int1p2
set ph_cx_int1p2 = "$&ph_cx_int1p2"
meas ac lf_cx_int1p2 find tph at=10k
set lf_cx_int1p2 = "$&lf_cx_int1p2"
let pm_cx_int1p2 = 180 + $ph_cx_int1p2
set pm_cx_int1p2 = "$&pm_cx_int1p2"
let ugf_cx_int1p2 = $fu_cx_int1p2/1e6
set ugf_cx_int1p2 = "$&ugf_cx_int1p2"
alter @VI2P[acmag] = 1
alter @VI2N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l2tb)-v(l2ta))/(v(l2xp)-v(l2xn))
alter @VI2P[acmag] = 0
alter @VI2N[acmag] = 0
alter @II2P[acmag] = 1
alter @II2N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI2P)-i(VI2N))/(i(VS2P)-i(VS2N))
alter @II2P[acmag] = 0
alter @II2N[acmag] = 0
let t = (ac21.tv*ti - 1)/(ac21.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_dx_int2p2 when tdb=0 fall=1
set fu_dx_int2p2 = "$&fu_dx_int2p2"
meas ac ph_dx_int2p2 find tph at=$fu_dx_int2p2
set ph_dx_int2p2 = "$&ph_dx_int2p2"
meas ac lf_dx_int2p2 find tph at=10k
set lf_dx_int2p2 = "$&lf_dx_int2p2"
let pm_dx_int2p2 = 180 + $ph_dx_int2p2
set pm_dx_int2p2 = "$&pm_dx_int2p2"
let ugf_dx_int2p2 = $fu_dx_int2p2/1e6
set ugf_dx_int2p2 = "$&ugf_dx_int2p2"
alter @VI2C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l2cmf)/v(l2cmx)
alter @VI2C[acmag] = 0
alter @II2C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI2C)/i(VS2C)
alter @II2C[acmag] = 0
let t = (ac23.tv*ti - 1)/(ac23.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_cx_int2p2 when tdb=0 fall=1
set fu_cx_int2p2 = "$&fu_cx_int2p2"
meas ac ph_cx_int2p2 find tph at=$fu_cx_int2p2
set ph_cx_int2p2 = "$&ph_cx_int2p2"
meas ac lf_cx_int2p2 find tph at=10k
set lf_cx_int2p2 = "$&lf_cx_int2p2"
let pm_cx_int2p2 = 180 + $ph_cx_int2p2
set pm_cx_int2p2 = "$&pm_cx_int2p2"
let ugf_cx_int2p2 = $fu_cx_int2p2/1e6
set ugf_cx_int2p2 = "$&ugf_cx_int2p2"
* ---- P1 (autozero and hold / sampling) ----
alterparam p2on=0
reset
op
alter @VI1P[acmag] = 1
alter @VI1N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l1sb)-v(l1sa))/(v(l1xp)-v(l1xn))
alter @VI1P[acmag] = 0
alter @VI1N[acmag] = 0
alter @II1P[acmag] = 1
alter @II1N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI1P)-i(VI1N))/(i(VS1P)-i(VS1N))
alter @II1P[acmag] = 0
alter @II1N[acmag] = 0
let t = (ac25.tv*ti - 1)/(ac25.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_dx_int1p1 when tdb=0 fall=1
set fu_dx_int1p1 = "$&fu_dx_int1p1"
meas ac ph_dx_int1p1 find tph at=$fu_dx_int1p1
set ph_dx_int1p1 = "$&ph_dx_int1p1"
meas ac lf_dx_int1p1 find tph at=10k
set lf_dx_int1p1 = "$&lf_dx_int1p1"
let pm_dx_int1p1 = 180 + $ph_dx_int1p1
set pm_dx_int1p1 = "$&pm_dx_int1p1"
let ugf_dx_int1p1 = $fu_dx_int1p1/1e6
set ugf_dx_int1p1 = "$&ugf_dx_int1p1"
alter @VI1C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l1cmf)/v(l1cmx)
alter @VI1C[acmag] = 0
alter @II1C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI1C)/i(VS1C)
alter @II1C[acmag] = 0
let t = (ac27.tv*ti - 1)/(ac27.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_cx_int1p1 when tdb=0 fall=1
set fu_cx_int1p1 = "$&fu_cx_int1p1"
meas ac ph_cx_int1p1 find tph at=$fu_cx_int1p1
set ph_cx_int1p1 = "$&ph_cx_int1p1"
meas ac lf_cx_int1p1 find tph at=10k
set lf_cx_int1p1 = "$&lf_cx_int1p1"
let pm_cx_int1p1 = 180 + $ph_cx_int1p1
set pm_cx_int1p1 = "$&pm_cx_int1p1"
let ugf_cx_int1p1 = $fu_cx_int1p1/1e6
set ugf_cx_int1p1 = "$&ugf_cx_int1p1"
alter @VI2P[acmag] = 1
alter @VI2N[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(l2tb)-v(l2ta))/(v(l2xp)-v(l2xn))
alter @VI2P[acmag] = 0
alter @VI2N[acmag] = 0
alter @II2P[acmag] = 1
alter @II2N[acmag] = 1
ac dec 20 1k 10g
let ti = (i(VI2P)-i(VI2N))/(i(VS2P)-i(VS2N))
alter @II2P[acmag] = 0
alter @II2N[acmag] = 0
let t = (ac29.tv*ti - 1)/(ac29.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_dx_int2p1 when tdb=0 fall=1
set fu_dx_int2p1 = "$&fu_dx_int2p1"
meas ac ph_dx_int2p1 find tph at=$fu_dx_int2p1
set ph_dx_int2p1 = "$&ph_dx_int2p1"
meas ac lf_dx_int2p1 find tph at=10k
set lf_dx_int2p1 = "$&lf_dx_int2p1"
let pm_dx_int2p1 = 180 + $ph_dx_int2p1
set pm_dx_int2p1 = "$&pm_dx_int2p1"
let ugf_dx_int2p1 = $fu_dx_int2p1/1e6
set ugf_dx_int2p1 = "$&ugf_dx_int2p1"
alter @VI2C[acmag] = 1
ac dec 20 1k 10g
let tv = -v(l2cmf)/v(l2cmx)
alter @VI2C[acmag] = 0
alter @II2C[acmag] = 1
ac dec 20 1k 10g
let ti = i(VI2C)/i(VS2C)
alter @II2C[acmag] = 0
let t = (ac31.tv*ti - 1)/(ac31.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_cx_int2p1 when tdb=0 fall=1
set fu_cx_int2p1 = "$&fu_cx_int2p1"
meas ac ph_cx_int2p1 find tph at=$fu_cx_int2p1
set ph_cx_int2p1 = "$&ph_cx_int2p1"
meas ac lf_cx_int2p1 find tph at=10k
set lf_cx_int2p1 = "$&lf_cx_int2p1"
let pm_cx_int2p1 = 180 + $ph_cx_int2p1
set pm_cx_int2p1 = "$&pm_cx_int2p1"
let ugf_cx_int2p1 = $fu_cx_int2p1/1e6
set ugf_cx_int2p1 = "$&ugf_cx_int2p1"
* ---- figures: each network's value under one name (signoff judges every printed value) ----
echo "vcmo_v = $vcmo_v"
echo "vcmi_v = $vcmi_v"
echo "vbx_v = $vbx_v"
echo "---- network int1p2 ----"
echo "op_vout_diff_mv = $vod_int1p2"
echo "op_cm_err_mv = $cme_int1p2"
echo "op_sum_cm_err_mv = $sme_int1p2"
echo "op_cmc_v = $cmc_int1p2"
echo "pm_dm_deg = $pm_d_int1p2"
echo "pm_cm_deg = $pm_c_int1p2"
echo "ugf_dm_mhz = $ugf_d_int1p2"
echo "ugf_cm_mhz = $ugf_c_int1p2"
let r_int1p2 = $ugf_c_int1p2/$ugf_d_int1p2
echo "ugf_ratio_cm_dm = $&r_int1p2"
echo "ph_lf_err_deg = $lf_d_int1p2"
echo "ph_lf_err_deg = $lf_c_int1p2"
let dd = abs($pm_dx_int1p2 - $pm_d_int1p2)
echo "dcpath_x10_delta_deg = $&dd"
let dd = abs($pm_cx_int1p2 - $pm_c_int1p2)
echo "dcpath_x10_delta_deg = $&dd"
echo "---- network int2p2 ----"
echo "op_vout_diff_mv = $vod_int2p2"
echo "op_cm_err_mv = $cme_int2p2"
echo "op_sum_cm_err_mv = $sme_int2p2"
echo "op_cmc_v = $cmc_int2p2"
echo "pm_dm_deg = $pm_d_int2p2"
echo "pm_cm_deg = $pm_c_int2p2"
echo "ugf_dm_mhz = $ugf_d_int2p2"
echo "ugf_cm_mhz = $ugf_c_int2p2"
let r_int2p2 = $ugf_c_int2p2/$ugf_d_int2p2
echo "ugf_ratio_cm_dm = $&r_int2p2"
echo "ph_lf_err_deg = $lf_d_int2p2"
echo "ph_lf_err_deg = $lf_c_int2p2"
let dd = abs($pm_dx_int2p2 - $pm_d_int2p2)
echo "dcpath_x10_delta_deg = $&dd"
let dd = abs($pm_cx_int2p2 - $pm_c_int2p2)
echo "dcpath_x10_delta_deg = $&dd"
echo "---- network int1p1 ----"
echo "op_vout_diff_mv = $vod_int1p1"
echo "op_cm_err_mv = $cme_int1p1"
echo "op_sum_cm_err_mv = $sme_int1p1"
echo "op_cmc_v = $cmc_int1p1"
echo "pm_dm_deg = $pm_d_int1p1"
echo "pm_cm_deg = $pm_c_int1p1"
echo "ugf_dm_mhz = $ugf_d_int1p1"
echo "ugf_cm_mhz = $ugf_c_int1p1"
let r_int1p1 = $ugf_c_int1p1/$ugf_d_int1p1
echo "ugf_ratio_cm_dm = $&r_int1p1"
echo "ph_lf_err_deg = $lf_d_int1p1"
echo "ph_lf_err_deg = $lf_c_int1p1"
let dd = abs($pm_dx_int1p1 - $pm_d_int1p1)
echo "dcpath_x10_delta_deg = $&dd"
let dd = abs($pm_cx_int1p1 - $pm_c_int1p1)
echo "dcpath_x10_delta_deg = $&dd"
echo "---- network int2p1 ----"
echo "op_vout_diff_mv = $vod_int2p1"
echo "op_cm_err_mv = $cme_int2p1"
echo "op_sum_cm_err_mv = $sme_int2p1"
echo "op_cmc_v = $cmc_int2p1"
echo "pm_dm_deg = $pm_d_int2p1"
echo "pm_cm_deg = $pm_c_int2p1"
echo "ugf_dm_mhz = $ugf_d_int2p1"
echo "ugf_cm_mhz = $ugf_c_int2p1"
let r_int2p1 = $ugf_c_int2p1/$ugf_d_int2p1
echo "ugf_ratio_cm_dm = $&r_int2p1"
echo "ph_lf_err_deg = $lf_d_int2p1"
echo "ph_lf_err_deg = $lf_c_int2p1"
let dd = abs($pm_dx_int2p1 - $pm_d_int2p1)
echo "dcpath_x10_delta_deg = $&dd"
let dd = abs($pm_cx_int2p1 - $pm_c_int2p1)
echo "dcpath_x10_delta_deg = $&dd"
.endc
.end
