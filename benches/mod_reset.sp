Levsum mod_reset: the modulator on transistors held in reset for 5 us, then 20 cycles; the CM references against their targets
* The integrators' resets must clear differential charge only: a reset that moves common-mode charge
* pumps VCMI and, through the shared divider, VCMO, every cycle it is held. Targets as the bias states
* them: VCMO = 0.47 VDDA, VCMI = 0.25 VDDA (VDDA read on the chip's side of its 0.5 ohm source).
* Prints, in mV:
*   vcmo_rel_mv, vcmi_rel_mv      VCMO and VCMI minus their targets at reset release (RST_N's rise)
*   vcmo_worst_mv, vcmi_worst_mv  the largest |VCMO - target|, |VCMI - target| over the 20 cycles after it
*   vcmo_ripple_mv, vcmi_ripple_mv  peak to peak of VCMO and VCMI over the counted cycles, the last 12
*                                   of the 20 (8 cycles after release let the integrators' swing build up)
*   vcmo_in_reset_mv, vcmi_in_reset_mv  the largest |deviation| over the last 4 us of the reset
* and the state it measures in, at release: vcmo, vcmi (V), int1's and int2's output CM minus VCMO and
* int1's summing-node CM minus VCMI (mV).
.param uin=0.125 trst=5.1u
.include benches/fixture.inc
.include spice/levsum_mod.spice
.include cells/int2.spice
.include spice/levsum_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XDUT VDDA 0 VDDD 0 VINP VINN VREFP VREFN CLK RST_N BIT levsum_mod
* BIT drives 20 fF and the decimator's first flip-flop input (a kit cell)
CBIT BIT 0 20f
XLOAD bitq bitqn VDDD BIT RST_N VDDD 0 sg13g2_dfrbp_1
* Start at the operating state: the capacitor-only nodes (CMC, summing nodes, Cint1's plates, the
* replica nodes) and the outputs are held at their operating levels for the operating point and
* released at t = 0 (no uic). The guesses below only help the bias converge.
.ic v(xdut.xi1.cmc)=0.37 v(xdut.xi2.cmc)=0.37
.ic v(xdut.x1p)={0.47*vdd} v(xdut.x1n)={0.47*vdd} v(xdut.x2p)={0.47*vdd} v(xdut.x2n)={0.47*vdd}
.ic v(xdut.xi1.sa)={0.25*vdd} v(xdut.xi1.sb)={0.25*vdd} v(xdut.xi2.ta)={0.25*vdd} v(xdut.xi2.tb)={0.25*vdd}
.ic v(xdut.xi1.qa)={0.25*vdd} v(xdut.xi1.qb)={0.25*vdd}
.ic v(xdut.xi1.ia1)={0.25*vdd} v(xdut.xi1.ib1)={0.25*vdd} v(xdut.xi1.ia2)={0.47*vdd} v(xdut.xi1.ib2)={0.47*vdd}
.nodeset v(xdut.vbp)={vdd-0.55} v(xdut.vbpc)={vdd-0.72} v(xdut.vbn)=0.35 v(xdut.vbnc)=0.52 v(xdut.vbx)=0.37
.nodeset v(xdut.vcmo)={0.47*vdd} v(xdut.vcmi)={0.25*vdd}
.option method=gear reltol=1e-4 rshunt=1e11 itl4=100
* as the modulator runs (benches/mod_common.inc): reltol 1e-4, 100 Gohm rshunt for convergence only
.control
set num_threads=1
save v(xdut.vcmo) v(xdut.vcmi) v(vdda) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xi1.sa) v(xdut.xi1.sb) v(rst_n) v(vddd_src)
tran 1n 7.15u
let half = v(vddd_src)[0]/2
meas tran trel when v(rst_n)=$&half rise=1
let tend = trel + 2.0u
let trs0 = trel - 4u
let tcnt = trel + 0.8u
let dvo = v(xdut.vcmo) - 0.47*v(vdda)
let dvi = v(xdut.vcmi) - 0.25*v(vdda)
let cmo1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmo)
let cmo2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vcmo)
let cms1 = (v(xdut.xi1.sa) + v(xdut.xi1.sb))/2 - v(xdut.vcmi)
meas tran vo_rel find dvo at=$&trel
meas tran vi_rel find dvi at=$&trel
meas tran vcmo_r find v(xdut.vcmo) at=$&trel
meas tran vcmi_r find v(xdut.vcmi) at=$&trel
meas tran cm1_r find cmo1 at=$&trel
meas tran cm2_r find cmo2 at=$&trel
meas tran cs1_r find cms1 at=$&trel
meas tran vo_max max dvo from=$&trel to=$&tend
meas tran vo_min min dvo from=$&trel to=$&tend
meas tran vi_max max dvi from=$&trel to=$&tend
meas tran vi_min min dvi from=$&trel to=$&tend
meas tran vo_cmax max dvo from=$&tcnt to=$&tend
meas tran vo_cmin min dvo from=$&tcnt to=$&tend
meas tran vi_cmax max dvi from=$&tcnt to=$&tend
meas tran vi_cmin min dvi from=$&tcnt to=$&tend
meas tran vo_rmax max dvo from=$&trs0 to=$&trel
meas tran vo_rmin min dvo from=$&trs0 to=$&trel
meas tran vi_rmax max dvi from=$&trs0 to=$&trel
meas tran vi_rmin min dvi from=$&trs0 to=$&trel
let a = 1000*vo_rel
echo "vcmo_rel_mv = $&a"
let a = 1000*vi_rel
echo "vcmi_rel_mv = $&a"
let a = 1000*(abs(vo_max) + abs(vo_min) + abs(abs(vo_max) - abs(vo_min)))/2
echo "vcmo_worst_mv = $&a"
let a = 1000*(abs(vi_max) + abs(vi_min) + abs(abs(vi_max) - abs(vi_min)))/2
echo "vcmi_worst_mv = $&a"
let a = 1000*(vo_cmax - vo_cmin)
echo "vcmo_ripple_mv = $&a"
let a = 1000*(vi_cmax - vi_cmin)
echo "vcmi_ripple_mv = $&a"
let a = 1000*(abs(vo_rmax) + abs(vo_rmin) + abs(abs(vo_rmax) - abs(vo_rmin)))/2
echo "vcmo_in_reset_mv = $&a"
let a = 1000*(abs(vi_rmax) + abs(vi_rmin) + abs(abs(vi_rmax) - abs(vi_rmin)))/2
echo "vcmi_in_reset_mv = $&a"
echo "vcmo = $&vcmo_r"
echo "vcmi = $&vcmi_r"
let a = 1000*cm1_r
echo "x1_cm_err_mv = $&a"
let a = 1000*cm2_r
echo "x2_cm_err_mv = $&a"
let a = 1000*cs1_r
echo "sum1_cm_mv = $&a"
.endc
.end
