* Levsum modulator bench body: the whole modulator on transistors for 288 clock cycles at a DC input
* uin (a fraction of the reference), from reset. Needs .param uin trst before it.
* Prints ones_density (256 bits after 32 settling cycles), cm_err_mv (worst output CM error of both
* integrators at the end of every phase of those cycles) and power_mw (VDDA and VDDD supplies, mean over
* those cycles), through python/levsum/post.py mod, and sum_cm_mv (int1's summing-node CM minus VCMI).
.include benches/fixture.inc
.include spice/levsum_mod.spice
.include spice/levsum_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XDUT VDDA 0 VDDD 0 VINP VINN VREFP VREFN CLK RST_N BIT levsum_mod
* BIT drives 20 fF and the decimator's first flip-flop input (a kit cell)
CBIT BIT 0 20f
XLOAD bitq bitqn VDDD BIT RST_N VDDD 0 sg13g2_dfrbp_1
* Starting guesses for the operating point (convergence aids only): the summing nodes, CMC nodes and
* latches have no DC path, so ngspice falls back to a transient operating point, which these guide.
.nodeset v(xdut.vbp)={vdd-0.55} v(xdut.vbpc)={vdd-0.72} v(xdut.vbn)=0.35 v(xdut.vbnc)=0.52 v(xdut.vbx)=0.37
.nodeset v(xdut.vcmo)={0.47*vdd} v(xdut.vcmi)={0.25*vdd}
.nodeset v(xdut.x1p)={0.47*vdd} v(xdut.x1n)={0.47*vdd} v(xdut.x2p)={0.47*vdd} v(xdut.x2n)={0.47*vdd}
.nodeset v(xdut.xi1.sa)={0.25*vdd} v(xdut.xi1.sb)={0.25*vdd} v(xdut.xi2.ta)={0.25*vdd} v(xdut.xi2.tb)={0.25*vdd}
.nodeset v(xdut.xi1.cmc)=0.37 v(xdut.xi2.cmc)=0.37
.option method=gear reltol=1e-4 rshunt=1e11 itl4=100
* reltol 1e-4: with 1e-3 (half the run time) the time step collapsed at clock edges ('timestep too
* small'). rshunt (100 Gohm from every node to ground in the simulator, 3 pA at a summing node, 0.6 uV on 0.5 pF in a cycle) lets the
* operating point converge at slow_1p08V_0C; itl4 allows 100 Newton iterations a time point
* (doc/failures.md).
.control
set num_threads=1
save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo) v(xdut.p1) v(xdut.p2) v(xdut.p2d) v(xdut.xi1.sa) v(xdut.xi1.sb) v(xdut.vcmi) v(vdda_src) v(vddd_src) vdda_s#branch vddd_s#branch
tran 1n 29.1u
let half = v(vddd_src)[0]/2
* the first P2D rise after reset: cycle 0's bit is sampled 20 ns after it, when BIT is still
meas tran tp2d when v(xdut.p2d)=$&half rise=1 td=200n
meas tran tp1f when v(xdut.p1)=$&half fall=1 td=200n
meas tran tp2f when v(xdut.p2)=$&half fall=1 td=200n
let tfirst = tp2d + 20n
let tp1e = tp1f - 0.1n
let tp2e = tp2f - 0.1n
let vd = v(vddd_src)[0]
echo "period 100e-9" > mod.par
echo "t_first $&tfirst" >> mod.par
echo "skip 32" >> mod.par
echo "count 256" >> mod.par
echo "vddd $&vd" >> mod.par
echo "t_p1_end_first $&tp1e" >> mod.par
echo "t_p2_end_first $&tp2e" >> mod.par
* second review, case 1: the DAC's common-mode charge would lift int1's summing nodes above VCMI;
* sum_cm_mv is their mean CM minus VCMI over the counted cycles
let scm = (v(xdut.xi1.sa) + v(xdut.xi1.sb))/2 - v(xdut.vcmi)
let tc0 = tfirst + 32*100n
let tc1 = tfirst + 287*100n
meas tran scmavg avg scm from=$&tc0 to=$&tc1
let scmmv = 1000*scmavg
echo "sum_cm_mv = $&scmmv"
let bit = v(bit)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vcmo = v(xdut.vcmo)
let ptot = -(v(vdda_src)*vdda_s#branch + v(vddd_src)*vddd_s#branch)
set wr_singlescale
set wr_vecnames
wrdata mod.dat bit x1p x1n x2p x2n vcmo ptot
.endc
