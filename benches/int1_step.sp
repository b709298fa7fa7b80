Levsum int1_step: full-scale step on the first integrator, driving int2's real sampling network
* Design review F2/F5. From reset (x1 = 0), one P2 integrates u = +1 with y = -1: x1 steps by
* s1 (u - y) Vref = 0.25 V differential, the largest one-cycle step the loop can ask for. Then P1 takes
* over with C3 while int2's Cs2 (reset on VCMO in P2) kicks x1. settle_ns is the worse of the P2 step
* (from P2's rise) and the P1 recovery (from P1's rise), each to 0.1% of the step, against the value
* at the end of its phase. Reset is held for ten cycles (Cint1 cleared in each P1) so that the common
* modes have settled from the operating point before the measured cycle.
.param uin=1 trst=1030n
.include benches/fixture.inc
.include benches/int1_rig.inc
* the bit comes from a kit flip-flop clocked by P1D's fall, as in the modulator: D is high (y = +1,
* so u - y = 0 and x1 stays at zero while reset clears Cint1) until 1030 ns, then low: the P2 after
* reset (1062 ns) integrates u - y = 2, a full-scale step from zero
VD_S d_src 0 PWL(0 {vddd} 1030n {vddd} 1030.2n 0)
RD d_src DBIT 1k
XBIT Y YB P1DB DBIT VDDD VDDD 0 sg13g2_dfrbp_1
.control
save v(x1p) v(x1n) v(p1) v(p2) v(vddd_src)
tran 0.1n 1200n
let outd = v(x1p) - v(x1n)
let half = v(vddd_src)[0]/2
meas tran tp2r when v(p2)=$&half rise=1 td=1030n
meas tran tp2f when v(p2)=$&half fall=1 td=1030n
meas tran tp1r when v(p1)=$&half rise=1 td=1100n
meas tran tp1f when v(p1)=$&half fall=1 td=1100n
let tend2 = tp2f - 0.1n
let tend1 = tp1f - 0.1n
meas tran v0 find outd at=$&tp2r
meas tran vf2 find outd at=$&tend2
meas tran vf1 find outd at=$&tend1
let span = vf2 - v0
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
echo "step_mv = $&spanmv"
.endc
.end
