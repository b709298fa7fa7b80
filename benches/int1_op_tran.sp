Levsum int1_op_tran: the .ac benches' operating point against the clocked first integrator
* Review item plan-1: ota_ac, ota_loop, int1_overshoot and int1_psr measure at an operating point that
* bench-only DC paths (1e11 H, a short at DC) give the capacitor-only nodes; this bench checks that point
* against the circuit running clocked. Two decks, run one after the other by python/levsum/rigbench.py:
* the first (benches/int1_op_tran_net.sp) holds ota_loop's frozen loop networks (benches/int_loop_net.inc,
* int1 and int2) alone and gives int1's P2 network's operating point, the one those benches measure in;
* this second deck holds int1's rig (int1 with its bias, clock generator, both DACs, int2's sampling
* network), zero input, y alternating every cycle (a kit flip-flop toggling on P1D's fall, as the output
* DFF would), started from its operating state (benches/opstate.inc) with the reset released at 150 ns,
* and receives the network's levels as @NET_X1_CM_V@, @NET_SUM_CM_V@ and @NET_CMC_V@ (volts).
* Figures, at the end of P2 of cycle 8 after the release (0.1 ns before P2 falls), each minus the same
* nodes of int1's P2 network at its operating point, in mV:
*   op_x1_cm_diff_mv    x1's common mode
*   op_sum_cm_diff_mv   the summing nodes' common mode
*   op_cmc_diff_mv      the CMFB's CMC node
* and the state the rig is in then: vcmo_err_mv, vcmi_err_mv (VCMO - 0.47 VDDA, VCMI - 0.25 VDDA, from
* the supply at the time) and toggle_mv (|x1 at the end of P1 of cycle 8 - cycle 7|, one bit's step
* s1 Vref = 125 mV: the rig is alive and the bits alternate).
* With y alternating the summing nodes' CM at the end of P2 settles within 0.5 mV of its final level by
* cycle 8 (0.33 mV at cycle 8 and 0.11 mV at cycle 14 in a longer run of the same rig, typ_1p20V_27C).
.param uin=0 trst=150n
.include benches/fixture.inc
.include benches/clock.inc
XDUT VDDA VDDD VINP VINN VREFP VREFN CLK Y YB RST_N int1_rig
.include benches/int1_rig.inc
.include benches/opstate.inc
XTOG Y YB xdut.p1db YB RST_N VDDD 0 sg13g2_dfrbp_1
.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.p1) v(xdut.p2) v(vddd_src) v(VDDA) v(xdut.vcmo) v(xdut.vcmi)
+ v(xdut.vbx) v(xdut.xi1.sa) v(xdut.xi1.sb) v(xdut.xi1.cmc)
* first point (the operating point of a 10 ps transient): the bias's VCMO, VCMI and VBX for the rig's
* start state
tran 10p 10p
set opx1v = "@NET_X1_CM_V@"
set opsav = "@NET_SUM_CM_V@"
set opcmcv = "@NET_CMC_V@"
let a_vcmo = v(xdut.vcmo)[0]
let a_vcmi = v(xdut.vcmi)[0]
let a_vbx = v(xdut.vbx)[0]
alterparam ic_vcmo = $&a_vcmo
alterparam ic_vcmi = $&a_vcmi
alterparam ic_vbx = $&a_vbx
reset
* to 0.85 us: the last instant read, P2's fall of cycle 8 after the release, is at 0.81 us
tran 1n 0.85u 0 5n
let half = v(vddd_src)[0]/2
meas tran tp1a when v(xdut.p1)=$&half fall=7
meas tran tp1b when v(xdut.p1)=$&half fall=8
meas tran tp2f when v(xdut.p2)=$&half fall=1 td=$&tp1b
let tae = tp1a - 0.1n
let tbe = tp1b - 0.1n
let tpe = tp2f - 0.1n
let outd = v(xdut.x1p) - v(xdut.x1n)
let x1cm = 0.5*(v(xdut.x1p) + v(xdut.x1n))
let sacm = 0.5*(v(xdut.xi1.sa) + v(xdut.xi1.sb))
let eo = v(xdut.vcmo) - 0.47*v(VDDA)
let ei = v(xdut.vcmi) - 0.25*v(VDDA)
meas tran va find outd at=$&tae
meas tran vb find outd at=$&tbe
meas tran x1e find x1cm at=$&tpe
meas tran sae find sacm at=$&tpe
meas tran cmce find v(xdut.xi1.cmc) at=$&tpe
meas tran eoe find eo at=$&tpe
meas tran eie find ei at=$&tpe
let dx1 = 1000*(x1e - $opx1v)
let dsa = 1000*(sae - $opsav)
let dcmc = 1000*(cmce - $opcmcv)
let tog = 1000*abs(vb - va)
let eom = 1000*eoe
let eim = 1000*eie
echo "op_x1_cm_diff_mv = $&dx1"
echo "op_sum_cm_diff_mv = $&dsa"
echo "op_cmc_diff_mv = $&dcmc"
echo "vcmo_err_mv = $&eom"
echo "vcmi_err_mv = $&eim"
echo "toggle_mv = $&tog"
.endc
.end
