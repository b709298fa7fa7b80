Levsum model parameters: int1's leak per cycle, and the settling of both integrators after a step
* A block deck of python/levsum/modelrun.py (the `model` bench): the leaf cells come from
* $SIGNOFF_NETLIST and the corner from $SIGNOFF_HEADER, which modelrun.py puts in front of this body.
* int1 and int2 with bias_wsc and clkgen (the phases are the clock generator's own at this corner); the
* DAC plates of both integrators come from bench sources through 800 ohm (refsw's on-resistance), static
* but for one step, so no charge enters but what the run asks for. u = 0 throughout.
* Run a starts with Cint1 charged to x1 = +x0 (differential), run b to -x0 (.ic, released at t = 0,
* as benches/int1_leak.sp), int2 held in its reset. Both see the same stimuli, so the pair's half
* difference (x1a - x1b)/2 at the end of each P2 carries neither offset nor charge injection and decays
* as (1 - leak)^k: the leak bench's measure, over the first five P2s (the leak bench counts 16, with
* the bits alternating: here the DACs rest, which leaves the integrator's loop and load the same).
* Run a goes on: int2 leaves its reset in the P1 before the step cycle (it samples x1 = x0 there), and
* in the step cycle's P2, from tstep (3 ns after CLK falls, when P2 and P2D are high at every corner),
*   int1's Cr plates all move by Vref (both halves, p down, n up): x1 += 2 Cr Vref/Cint1 = +0.25 V,
*     the full-scale step of int1_step, to x0 + 0.25 = 0.40 V, the end of x1's swing;
*   int2's Cr2 plates move as the split DAC's DR with y = -1 (p half A down, n half B up):
*     x2 += Cs2 x0/Cint2 + Cr2 Vref/Cint2 = 0.06 + 0.10 V;
* then the P1 after it carries int1's recovery from int2's sampling kick (x1 = 0.4 V on Cs2).
* modelrun.py sets the times (@...@) and reads int_a.dat (time x1 x2 p1 p1d p2 p2d; x1 = X1P - X1N,
* x2 = X2P - X2N) and int_b.dat (time x1), ngspice wrdata files.
.param x0=0.15 uin=0 trst=0.5n
.param tstep=@TSTEP@ trel2=@TREL2@
.param vrp=0.85 vrn=0.35
.include benches/fixture.inc
.include benches/clock.inc
XB VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XC VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
XI1 VDDA 0 VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
* int2 is not drawn: its schematic's netlist, a level above the listed (drawn) ota_fc and cmfb_sc
.include build/xschem/int2.spice
XI2 VDDA 0 X1P X1N CR2PA CR2PB CR2NA CR2NB X2P X2N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST2 RSTB2 int2
* the comparator's input load on int2, and the phase lines' estimated wire loads (as the modulator)
CX2P X2P 0 20f
CX2N X2N 0 20f
XCWP1 P1 0 cparasitic C=30f
XCWP1B P1B 0 cparasitic C=30f
XCWP1D P1D 0 cparasitic C=30f
XCWP1DB P1DB 0 cparasitic C=30f
XCWP2 P2 0 cparasitic C=30f
XCWP2B P2B 0 cparasitic C=30f
XCWP2D P2D 0 cparasitic C=30f
XCWP2DB P2DB 0 cparasitic C=30f
* int1 never in reset; int2 in reset until trel2 (kit inverters from a bench edge, 0.2 ns, 50 ohm)
XR1 RST RST_N VDDD 0 sg13g2_inv_1
XR2 RSTB RST VDDD 0 sg13g2_inv_1
VR2 r2n_s 0 PWL(0 0 {trel2} 0 {trel2 + 0.2n} {vddd})
RR2 r2n_s R2N 50
XR3 RST2 R2N VDDD 0 sg13g2_inv_1
XR4 RSTB2 RST2 VDDD 0 sg13g2_inv_1
* int1's Cr plates: p at VREFP, n at VREFN until tstep, then p to VREFN and n to VREFP (both halves)
VCRP crp_s 0 PWL(0 {vrp} {tstep} {vrp} {tstep + 0.2n} {vrn})
VCRN crn_s 0 PWL(0 {vrn} {tstep} {vrn} {tstep + 0.2n} {vrp})
RCRPA crp_s CRPA 800
RCRPB crp_s CRPB 800
RCRNA crn_s CRNA 800
RCRNB crn_s CRNB 800
* the replica C4r rests in the split DAC's SH state (half A on VREFP, half B on VREFN), static
VC4A c4a_s 0 {vrp}
VC4B c4b_s 0 {vrn}
RC4PA c4a_s C4RPA 800
RC4PB c4b_s C4RPB 800
RC4NA c4a_s C4RNA 800
RC4NB c4b_s C4RNB 800
* int2's Cr2 plates: SH state (A on VREFP, B on VREFN) until tstep, then DR with y = -1: p half A to
* VREFN, n half B to VREFP
V2PA c2pa_s 0 PWL(0 {vrp} {tstep} {vrp} {tstep + 0.2n} {vrn})
V2NB c2nb_s 0 PWL(0 {vrn} {tstep} {vrn} {tstep + 0.2n} {vrp})
RC2PA c2pa_s CR2PA 800
RC2PB c4b_s CR2PB 800
RC2NA c4a_s CR2NA 800
RC2NB c2nb_s CR2NB 800
* .include of the kit's standard cells is added by modelrun.py
* Start state: as benches/int1_leak.sp (capacitor-only nodes at their operating levels, Cint1 charged
* to x0, held for the operating point and released at t = 0, no uic); t = 0 is in P2.
.ic v(xi1.cmc)=0.37 v(xi2.cmc)=0.37
.ic v(xi1.sa)={0.25*vdd} v(xi1.sb)={0.25*vdd} v(xi1.ia1)={0.25*vdd} v(xi1.ib1)={0.25*vdd}
.ic v(xi1.qa)={0.25*vdd} v(xi1.qb)={0.25*vdd}
.ic v(x1p)={0.47*vdd+x0/2} v(x1n)={0.47*vdd-x0/2} v(xi1.ia2)={0.47*vdd+x0/2} v(xi1.ib2)={0.47*vdd-x0/2}
.ic v(xi2.ta)={0.25*vdd} v(xi2.tb)={0.25*vdd} v(x2p)={0.47*vdd} v(x2n)={0.47*vdd}
.option itl4=100 rshunt=1e11
* rshunt (100 Gohm to ground) only helps the operating point converge, as in benches/int1_leak.sp
.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(p1) v(p1d) v(p2) v(p2d)
* reltol 1e-3 and trtol 14, as the modulator decks (benches/mod_common.inc), for both runs: the pair's
* leak reads the same as at 1e-4 (0.01% apart at typ), at a third of the time; the settling time
* constants are read where the error is 30% to 1% of the step, above the looser tolerance's noise
option reltol=1e-3 trtol=14
* run a: the leak record, then the steps (to the end of the P1 after the step cycle)
tran 0.5n @TSTOP_A@ 0 2n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let p1 = v(p1)
let p1d = v(p1d)
let p2 = v(p2)
let p2d = v(p2d)
set wr_singlescale
set wr_vecnames
wrdata int_a.dat x1 x2 p1 p1d p2 p2d
* run b: the mirror, the leak record only
alterparam x0=-0.15
reset
option reltol=1e-3 trtol=14
tran 0.5n @TSTOP_B@ 0 2n
let x1 = v(x1p) - v(x1n)
set wr_singlescale
set wr_vecnames
wrdata int_b.dat x1
.endc
.end
