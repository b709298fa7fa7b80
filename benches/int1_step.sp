Levsum int1_step: full-scale step on the first integrator, driving int2's real sampling network
* review items plan-2 and plan-5, and the review of the first cut (settling read against the true final value).
* The rig starts from its operating state (benches/opstate.inc: x1 = 0, CMs at their targets), runs three
* clock cycles in reset, then one P2 integrates u = +1 with y = -1: x1 steps by s1 (u - y) Vref = 0.25 V
* differential, the largest one-cycle step the loop can ask for. That P2 and the P1 after it are
* stretched to 300 ns by the bench clock, so each phase's true final value is read where the integrator
* has long settled, not at the end of a 47 ns phase. The P1 takes over with C3 while int2's Cs2
* (reset on VCMO in P2) kicks x1.
* Figures: settle_ns, the worse of the P2 step (from P2's rise) and the P1 recovery (from P1's rise),
* each to 0.1% of the step against its phase's final value (python/levsum/post.py step: a record that
* has not settled by the end of its phase fails); err40_p2_pct and err40_p1_pct, the error 40 ns after
* each phase's rise in % of the step; step_mv, the step itself (target 250 mV); the state before the
* step: vcmo_err_mv (VCMO - 0.47 VDDA), vcmi_err_mv (VCMI - 0.25 VDDA), x1_cm_err_mv (x1's CM - VCMO),
* sum_cm_mv (int1's summing-node CM - VCMI), x1_diff_mv (x1 at the end of reset, target 0).
.param uin=1 trst=330n
.include benches/fixture.inc
* the bench clock: 10 MHz cycles (0.2 ns edges, CLK high 10.2 to 60 ns of each 100 ns) until 360 ns,
* then P2 (CLK low) from 360.2 ns and P1 (CLK high) from 660.2 ns, 300 ns each
VCLK_S clk_src 0 PWL(0 0 10n 0 10.2n {vddd} 60n {vddd} 60.2n 0 110n 0 110.2n {vddd} 160n {vddd}
+ 160.2n 0 210n 0 210.2n {vddd} 260n {vddd} 260.2n 0 310n 0 310.2n {vddd} 360n {vddd} 360.2n 0
+ 660n 0 660.2n {vddd} 960n {vddd} 960.2n 0)
RCLK clk_src CLK 50
XDUT VDDA VDDD VINP VINN VREFP VREFN CLK Y YB RST_N int1_rig
.include benches/int1_rig.inc
.include benches/opstate.inc
* the bit comes from a kit flip-flop clocked by P1D's fall, as in the modulator: D is high (y = +1,
* so u - y = 0 and x1 stays at zero while reset clears Cint1) until 330 ns, then low: the P2 after
* reset integrates u - y = 2, a full-scale step from zero
VD_S d_src 0 PWL(0 {vddd} 330n {vddd} 330.2n 0)
RD d_src DBIT 1k
XBIT Y YB xdut.p1db DBIT VDDD VDDD 0 sg13g2_dfrbp_1
.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.p1) v(xdut.p2) v(vddd_src) v(vdda_src) v(xdut.vcmo) v(xdut.vcmi)
+ v(xdut.xi1.sa) v(xdut.xi1.sb) v(xdut.vbx)
* first point (the operating point of a 10 ps transient, from the starting guesses): the bias's VCMO,
* VCMI and VBX, for the start state
tran 10p 10p
let a_vcmo = v(xdut.vcmo)
let a_vcmi = v(xdut.vcmi)
let a_vbx = v(xdut.vbx)
alterparam ic_vcmo = $&a_vcmo
alterparam ic_vcmi = $&a_vcmi
alterparam ic_vbx = $&a_vbx
reset
tran 0.1n 1000n
let outd = v(xdut.x1p) - v(xdut.x1n)
let half = v(vddd_src)[0]/2
meas tran tp2r when v(xdut.p2)=$&half rise=1 td=340n
meas tran tp2f when v(xdut.p2)=$&half fall=1 td=340n
meas tran tp1r when v(xdut.p1)=$&half rise=1 td=640n
meas tran tp1f when v(xdut.p1)=$&half fall=1 td=640n
let tend2 = tp2f - 0.1n
let tend1 = tp1f - 0.1n
let tpre = tp2r - 1n
meas tran v0 find outd at=$&tpre
meas tran vf2 find outd at=$&tend2
meas tran vf1 find outd at=$&tend1
let t40a = tp2r + 40n
let t40b = tp1r + 40n
meas tran v40a find outd at=$&t40a
meas tran v40b find outd at=$&t40b
let span = vf2 - v0
* the state before the step
let vda = v(vdda_src)[0]
let x1cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmo)
let scm = (v(xdut.xi1.sa) + v(xdut.xi1.sb))/2 - v(xdut.vcmi)
let evcmo = v(xdut.vcmo) - 0.47*vda
let evcmi = v(xdut.vcmi) - 0.25*vda
meas tran m_x1cm find x1cm at=$&tpre
meas tran m_scm find scm at=$&tpre
meas tran m_vcmo find evcmo at=$&tpre
meas tran m_vcmi find evcmi at=$&tpre
meas tran m_x1d find outd at=$&tpre
echo "t_step $&tp2r" > step.par
echo "t_end $&tend2" >> step.par
echo "final $&vf2" >> step.par
echo "span $&span" >> step.par
echo "tol_rel 1e-3" >> step.par
echo "t_step2 $&tp1r" >> step.par
echo "t_end2 $&tend1" >> step.par
echo "final2 $&vf1" >> step.par
echo "span2 $&span" >> step.par
set wr_singlescale
set wr_vecnames
wrdata step.dat outd
let spanmv = span*1000
let e40a = 100*(v40a - vf2)/span
let e40b = 100*(v40b - vf1)/span
let o1 = 1000*m_vcmo
let o2 = 1000*m_vcmi
let o3 = 1000*m_x1cm
let o4 = 1000*m_scm
let o5 = 1000*m_x1d
echo "step_mv = $&spanmv"
echo "err40_p2_pct = $&e40a"
echo "err40_p1_pct = $&e40b"
echo "vcmo_err_mv = $&o1"
echo "vcmi_err_mv = $&o2"
echo "x1_cm_err_mv = $&o3"
echo "sum_cm_mv = $&o4"
echo "x1_diff_mv = $&o5"
.endc
.end
