Levsum int1_offset: input-referred offset of the first integrator after autozeroing, no trim
* int1 in its rig, from its operating state (benches/opstate.inc), zero differential input, y
* alternating every cycle (a kit flip-flop toggling on P1D's fall, as the output DFF would): the DAC's
* charge cancels over each pair of cycles, so x1's drift over 8 cycles is s1 x 8 times the
* input-referred offset (2 Cs/Cint1 = 0.25 per cycle).
* offset_mv = |x1(end of P1, cycle 12) - x1(end of P1, cycle 4)| / (0.25 x 8). Noiseless (devices are
* silent in transient); mismatch samples carry the offset. The run starts at the operating state, so
* four cycles after the reset's release are enough before the first reading. The drift is linear in
* the cycles (the leak per cycle is below 3e-4, int1_leak), so 8 cycles read the offset that the 16 of
* the first version read, at half the cycles (CI time record).
* So that a dead or railed integrator cannot pass with a zero drift, the bench also prints toggle_mv,
* |x1(end of P1, cycle 13) - x1(end of P1, cycle 12)|, one bit's step s1 Vref = 125 mV, and x1_cm_err_mv,
* x1's CM minus VCMO at the end of P1 of cycle 12.
* The .ac benches' operating point against the clocked circuit (review item plan-1): the deck also holds
* the integrators' frozen loop networks of ota_loop (benches/int_loop_net.inc, int1 in P2, no node
* shared with the rig), whose operating point is the one that ota_loop, int1_overshoot and (with the same
* DC paths) ota_ac and int1_psr measure in. It prints op_x1_cm_diff_mv, op_sum_cm_diff_mv and
* op_cmc_diff_mv: x1's CM, the summing nodes' CM and the CMC node at the end of P2 of cycle 12 (0.1 ns
* before P2 falls) minus the same nodes of int1's network at that operating point. Here y alternates as
* in operation, so the rig sits in its running state.
.param uin=0 trst=150n
.include benches/fixture.inc
.include benches/clock.inc
XDUT VDDA VDDD VINP VINN VREFP VREFN CLK Y YB RST_N int1_rig
.include benches/int1_rig.inc
.include benches/opstate.inc
.include benches/int_loop_net.inc
XTOG Y YB xdut.p1db YB RST_N VDDD 0 sg13g2_dfrbp_1
.control
* the loop networks' bench-only DC paths at 1 uH, a short at DC as at their 1e11 H (ota_loop), so the
* operating point is the same; the networks idle through the transient, where 1e11 H inductors would
* dwarf the rest of its matrix (doc/failures.md)
alterparam ldc=1u
reset
save v(xdut.x1p) v(xdut.x1n) v(xdut.p1) v(vddd_src) v(xdut.vcmo) v(xdut.vcmi) v(xdut.vbx)
+ v(xdut.p2) v(xdut.xi1.sa) v(xdut.xi1.sb) v(xdut.xi1.cmc)
+ v(l1outp) v(l1outn) v(l1sa) v(l1sb) v(l1cmx)
* first point (the operating point of a 10 ps transient, from the starting guesses): the bias's VCMO,
* VCMI and VBX, for the start state
tran 10p 10p
let a_vcmo = v(xdut.vcmo)
let a_vcmi = v(xdut.vcmi)
let a_vbx = v(xdut.vbx)
* int1's P2 network at its operating point
let opx1 = 0.5*(v(l1outp)[0]+v(l1outn)[0])
let opsa = 0.5*(v(l1sa)[0]+v(l1sb)[0])
let opcmc = v(l1cmx)[0]
set opx1v = "$&opx1"
set opsav = "$&opsa"
set opcmcv = "$&opcmc"
alterparam ic_vcmo = $&a_vcmo
alterparam ic_vcmi = $&a_vcmi
alterparam ic_vbx = $&a_vbx
reset
tran 1n 1.45u 0 5n
let outd = v(xdut.x1p) - v(xdut.x1n)
let x1cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmo)
let half = v(vddd_src)[0]/2
meas tran ta when v(xdut.p1)=$&half fall=4
meas tran tb when v(xdut.p1)=$&half fall=12
meas tran tc when v(xdut.p1)=$&half fall=13
let tae = ta - 0.1n
let tbe = tb - 0.1n
let tce = tc - 0.1n
meas tran va find outd at=$&tae
meas tran vb find outd at=$&tbe
meas tran vc find outd at=$&tce
meas tran cmb find x1cm at=$&tbe
meas tran tp2f when v(xdut.p2)=$&half fall=1 td=$&tb
let tp2fe = tp2f - 0.1n
let x1cma = 0.5*(v(xdut.x1p)+v(xdut.x1n))
let sacma = 0.5*(v(xdut.xi1.sa)+v(xdut.xi1.sb))
meas tran x1cmend find x1cma at=$&tp2fe
meas tran sacmend find sacma at=$&tp2fe
meas tran cmcend find v(xdut.xi1.cmc) at=$&tp2fe
let opdx1 = 1000*(x1cmend - $opx1v)
let opdsa = 1000*(sacmend - $opsav)
let opdcmc = 1000*(cmcend - $opcmcv)
let off = 1000*abs(vb - va)/(0.25*8)
let tog = 1000*abs(vc - vb)
let cme = 1000*cmb
echo "offset_mv = $&off"
echo "toggle_mv = $&tog"
echo "x1_cm_err_mv = $&cme"
echo "op_x1_cm_diff_mv = $&opdx1"
echo "op_sum_cm_diff_mv = $&opdsa"
echo "op_cmc_diff_mv = $&opdcmc"
.endc
.end
