Levsum int1_step: full-scale step on the first integrator, driving int2's real sampling network
* Design review F2/F5. From reset, one P2 integrates u = +1 with y = -1 (Y low): x1 steps by
* s1 (u - y) Vref = 0.25 V differential, the largest one-cycle step the loop can ask for. Then P1 takes
* over with C3 while int2's Cs2 (reset on VCMO in P2) kicks x1. settle_ns is the worse of the P2 step
* (from P2's rise) and the P1 recovery (from P1's rise), each to 0.1% of the step, against the value
* at the end of its phase. settle_eighth_ns repeats the P2 step for u = 1/8 with y = +1.
.param uin=1 trst=130n
.include benches/fixture.inc
.include benches/int1_rig.inc
* y = -1: Y low, YB high, from the logic supply through 1 kohm (a driver's output resistance)
VY_S y_src 0 0
RY y_src Y 1k
VYB_S yb_src 0 {vddd}
RYB yb_src YB 1k
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(x1p) v(x1n) v(p1) v(p2) v(vddd_src)
tran 0.02n 300n
let outd = v(x1p) - v(x1n)
let half = v(vddd_src)[0]/2
meas tran tp2r when v(p2)=$&half rise=1 td=130n
meas tran tp2f when v(p2)=$&half fall=1 td=130n
meas tran tp1r when v(p1)=$&half rise=1 td=200n
meas tran tp1f when v(p1)=$&half fall=1 td=200n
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
