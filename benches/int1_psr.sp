Levsum int1_psr: supply rejection of the first integrator in its integration phase (.ac, 100 kHz)
* int1 with its bias and both DACs, frozen in P2 (P2, P2D high; P1, P1D low; y = +1), input at 0 V
* differential on 0.60 V CM. VDDA and VDDD carry the same 1 V ripple (the analog supply is shared with
* the accelerator's switching logic, and the clock lines ride on VDDD). psrr_100k_db = ripple over the
* differential output. Mismatch makes the differential figure: the row takes the worst of 12 samples.
* review item plan-1: the summing nodes and CMC see only capacitors and gates in this frozen state, so
* the bench gives each a DC path (an inductor of 1e11 H: a short at DC, so gate leakage cannot shift the
* point, and 6e16 ohm at 100 kHz) that closes the loops it would close in operation:
* each summing node from its own output shifted by VCMI - VCMO (a bench-only controlled source: the DC
* equivalent of the reset to VCMI and of the integrator's feedback), CMC from the output CM shifted by
* VBX - VCMO (the DC equivalent of the switched-capacitor CMFB). The deck prints the operating point (op_vout_diff_mv, op_cm_err_mv) and the change of the
* figure when the inductors are ten times larger (dcpath_x10_delta_db).
.param uin=0 trst=0
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
VDDA_S vdda_src 0 {vdd} ac 1
RDDA vdda_src VDDA 0.5
VDDD_S vddd_src 0 {vddd} ac 1
RDDD vddd_src VDDD 0.5
VREFP_S vrefp_src 0 0.85
RREFP vrefp_src VREFP 50
CREFP VREFP 0 100p
VREFN_S vrefn_src 0 0.35
RREFN vrefn_src VREFN 50
CREFN VREFN 0 100p
VINP_S vinp_src 0 0.6
RINP vinp_src VINP 1k
VINN_S vinn_src 0 0.6
RINN vinn_src VINN 1k
* the frozen phases: high lines from VDDD, low lines from ground, each through 100 ohm
RP2 VDDD P2 100
RP2D VDDD P2D 100
RP1B VDDD P1B 100
RP1DB VDDD P1DB 100
RP1 P1 0 100
RP1D P1D 0 100
RP2B P2B 0 100
RP2DB P2DB 0 100
RRST RST 0 100
RRSTB VDDD RSTB 100
RY VDDD Y 100
RYB YB 0 100
XB VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XI1 VDDA 0 VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
XD1 VDDD 0 VREFP VREFN CRPA CRPB CRNA CRNB Y YB P1D P1DB P2D P2DB refsw
XD4 VDDD 0 VREFP VREFN C4RPA C4RPB C4RNA C4RNB Y YB P2D P2DB P1D P1DB refsw
* int2's Cs2 bottom-plate switches are open in P2: its off load on x1 is left out
* bench-only DC paths (review item plan-1)
ESA dca 0 VALUE={V(X1P) - V(VCMO) + V(VCMI)}
LDCA dca xi1.sa 1e11
ESB dcb 0 VALUE={V(X1N) - V(VCMO) + V(VCMI)}
LDCB dcb xi1.sb 1e11
ECM dcc 0 VALUE={0.5*V(X1P) + 0.5*V(X1N) - V(VCMO) + V(VBX)}
LDCC dcc xi1.cmc 1e11
.control
op
let vod = 1000*(v(x1p) - v(x1n))
let vcm = 1000*((v(x1p) + v(x1n))/2 - v(vcmo))
echo "op_vout_diff_mv = $&vod"
echo "op_cm_err_mv = $&vcm"
ac lin 1 100k 100k
let g1 = db(mag(v(x1p) - v(x1n)))
let psrr = -g1
set g1v = "$&g1"
echo "psrr_100k_db = $&psrr"
alter ldca 1e12
alter ldcb 1e12
alter ldcc 1e12
ac lin 1 100k 100k
let g10 = db(mag(v(x1p) - v(x1n)))
let dd = abs(g10 - $g1v)
echo "dcpath_x10_delta_db = $&dd"
.endc
.end
