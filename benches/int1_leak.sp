Levsum int1_leak: the first integrator's leak per cycle with its gain-squared autozero, and the OTA's own gain
* int1 in its rig (bias, clock generator, both DACs, int2's sampling network), zero input, y alternating
* every cycle (a kit flip-flop toggling on P1D's fall, as the output DFF would), so the charge per cycle
* cancels over each pair of cycles. Cint1 is started from .ic with x1 = +x0 (run a) and x1 = -x0 (run b),
* with no reset; both runs see the same bits, so the pair's half difference d = (x1a - x1b)/2 carries
* neither the offset nor the bits' steps and decays as d0 (1 - leak)^n. x1 is read at the end of each P2
* (Cint1 in the loop, after its settling). python/levsum/leak.py fits the decay and prints
*   leak_per_cycle  1 - the fitted ratio per cycle (the worse of the record's two halves)
*   eff_gain_db     20 log10(1/|leak|): the integrator's effective DC gain
* and this deck prints the OTA's own gain in the same runs, from the summing nodes' error against the
* output (ota_gain_db = 20 log10(d x1 / d e), e = SA - SB at the end of P2), and the state it measures in.
.param uin=0 trst=0.5n x0=0.15
.include benches/fixture.inc
.include benches/clock.inc
* int1's rig (as benches/int1_rig.inc), but int2 held in its reset (outputs and summing nodes shorted
* side to side, by kit inverters from a tied input): int2 still samples x1 on Cs2 in P1, int1's real
* load, and cannot ramp to a rail on x1's mean, which the alternating bits do not cancel.
XB VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XC VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
XI1 VDDA 0 VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
* int2 is not drawn: its schematic's netlist, included as a level above the listed leaf cells, so
* that its OTA and CMFB are the listed ota_fc and cmfb_sc (signoff drops the netlist's own copies)
.include build/xschem/int2.spice
XI2 VDDA 0 X1P X1N CR2PA CR2PB CR2NA CR2NB X2P X2N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST2 RSTB2 int2
XD1 VDDD 0 VREFP VREFN CRPA CRPB CRNA CRNB Y YB P1D P1DB P2D P2DB refsw
XD4 VDDD 0 VREFP VREFN C4RPA C4RPB C4RNA C4RNB Y YB P2D P2DB P1D P1DB refsw
XD2 VDDD 0 VREFP VREFN CR2PA CR2PB CR2NA CR2NB Y YB P1D P1DB P2D P2DB refsw
CX2P X2P 0 20f
CX2N X2N 0 20f
XRST1 RST RST_N VDDD 0 sg13g2_inv_1
XRST2 RSTB RST VDDD 0 sg13g2_inv_1
XRST3 RST2 0 VDDD 0 sg13g2_inv_1
XRST4 RSTB2 RST2 VDDD 0 sg13g2_inv_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XTOG Y YB P1DB YB RST_N VDDD 0 sg13g2_dfrbp_1
* Start state: the capacitor-only nodes at their operating levels, Cint1 charged to +-x0 (held for the
* operating point and released at t = 0, no uic). At t = 0 the clock is low: P2, Cint1 in the loop.
.ic v(xi1.cmc)=0.37 v(xi2.cmc)=0.37
.ic v(xi1.sa)={0.25*vdd} v(xi1.sb)={0.25*vdd} v(xi1.ia1)={0.25*vdd} v(xi1.ib1)={0.25*vdd}
.ic v(xi1.qa)={0.25*vdd} v(xi1.qb)={0.25*vdd}
.ic v(x1p)={0.47*vdd+x0/2} v(x1n)={0.47*vdd-x0/2} v(xi1.ia2)={0.47*vdd+x0/2} v(xi1.ib2)={0.47*vdd-x0/2}
.ic v(xi2.ta)={0.25*vdd} v(xi2.tb)={0.25*vdd} v(x2p)={0.47*vdd} v(x2n)={0.47*vdd}
.option itl4=100 rshunt=1e11
* rshunt (100 Gohm to ground in the simulator) only helps the operating point converge: 1.5 pA across
* Cint1 moves 1e-7 of its charge a cycle, under a thousandth of the leak limit
.control
save v(x1p) v(x1n) v(xi1.sa) v(xi1.sb) v(p2) v(vddd_src) v(vcmo) v(vcmi) v(vdda)
let nc = 16
let tstop = (nc + 2)*100n
tran 1n $&tstop 0 5n
let half = v(vddd_src)[0]/2
* end of P2 of cycle k: 0.1 ns before P2's k-th fall
meas tran tf1 when v(p2)=$&half fall=1
let outd = v(x1p) - v(x1n)
let sume = v(xi1.sa) - v(xi1.sb)
set wr_singlescale
set wr_vecnames
wrdata leak_a.dat outd sume
let tm = tf1 + 100n*(nc/2)
meas tran vcmo_a find v(vcmo) at=$&tm
meas tran vcmi_a find v(vcmi) at=$&tm
meas tran vdda_a find v(vdda) at=$&tm
let cmo = (v(x1p) + v(x1n))/2 - v(vcmo)
meas tran cmo_a find cmo at=$&tm
let t1e = tf1 - 0.1n
echo "period 100e-9" > leak.par
echo "t_first $&t1e" >> leak.par
echo "count $&nc" >> leak.par
echo "vcmo = $&vcmo_a"
echo "vcmi = $&vcmi_a"
let a = 1000*(vcmo_a - 0.47*vdda_a)
echo "vcmo_rel_mv = $&a"
let a = 1000*(vcmi_a - 0.25*vdda_a)
echo "vcmi_rel_mv = $&a"
let a = 1000*cmo_a
echo "x1_cm_err_mv = $&a"
* run b: the mirror, same bits
alterparam x0=-0.15
reset
tran 1n $&tstop 0 5n
let outd = v(x1p) - v(x1n)
let sume = v(xi1.sa) - v(xi1.sb)
set wr_singlescale
set wr_vecnames
wrdata leak_b.dat outd sume
.endc
.end
