* Levsum modulator bench body: the whole modulator on transistors for 288 clock cycles at a DC input
* uin (a fraction of the reference), after a reset that RST_N releases at trst. Needs .param uin trst
* before it.
* It starts from the operating state (benches/opstate.inc: integrators cleared, CMs at their targets)
* and prints, through python/levsum/post.py mod: ones_density (256 bits after 32 settling cycles),
* cm_err_mv (worst output CM error of both integrators at the end of every phase of those cycles),
* power_mw (all that the IP draws from VDDA, VDDD, VREFP and VREFN, mean over those cycles; the bench's
* load flip-flop has its own supply), and the CM references' state: vcmo_err_mv and vcmi_err_mv (worst
* |VCMO - 0.47 VDDA| and |VCMI - 0.25 VDDA| at those phase ends), vcmo_rel_err_mv and vcmi_rel_err_mv
* (the same at the reset's release, signed), vcmo_ripple_mv and vcmi_ripple_mv (peak-to-peak over the
* counted cycles), and after a reset of 4.5 us or more vcmo_hold_err_mv and vcmi_hold_err_mv (worst
* error over its last 4 us), and sum_cm_mv and sum2_cm_mv, each integrator's summing-node CM minus
* VCMI, mean over the counted cycles.
.include benches/fixture.inc
.include benches/clock.inc
.include spice/levsum_mod.spice
* int2 is not drawn: its schematic's netlist, included as a level above the listed leaf cells, so
* that its OTA and CMFB are the listed ota_fc and cmfb_sc (signoff drops the netlist's own copies)
.include build/xschem/int2.spice
.include spice/levsum_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XDUT VDDA 0 VDDD 0 VINP VINN VREFP VREFN CLK RST_N BIT levsum_mod
.include benches/opstate.inc
* BIT drives 20 fF and the decimator's first flip-flop input (a kit cell on the bench's own supply)
VDDL_S vddl_src 0 {vddd}
RDDL vddl_src VDDL 0.5
CBIT BIT 0 20f
XLOAD bitq bitqn VDDL BIT RST_N VDDL 0 sg13g2_dfrbp_1
* starting guesses for the bias lines' first operating point (convergence aids only)
.nodeset v(xdut.vbp)={vdd-0.55} v(xdut.vbpc)={vdd-0.72} v(xdut.vbn)=0.35 v(xdut.vbnc)=0.52
.option itl4=100
* itl4 allows 100 Newton iterations a time point (doc/failures.md)
* 288 cycles after the release, and 50 ns; the largest step 5 ns (the print step of 1 ns would cap it
* at 1 ns in the quiet part of every phase)
.tran 1n {trst + 28.95u} 0 5n
.control
* The control block has five parts, each opened by a line '* @part': python/levsum/modbench.py runs
* the deck whole, and where a run stops on 'timestep too small' it continues from a checkpoint with a
* deck of its own made of @save, @run and @record (doc/failures.md, entry 75).
* @save
save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo) v(xdut.vcmi) v(xdut.vbx)
+ v(xdut.p1) v(xdut.p2) v(xdut.p2d) v(xdut.xi1.sa) v(xdut.xi1.sb) v(xdut.xi2.ta) v(xdut.xi2.tb)
+ v(RST_N) v(VDDA) v(vdda_src) v(vddd_src) v(vrefp_src) v(vrefn_src)
+ vdda_s#branch vddd_s#branch vrefp_s#branch vrefn_s#branch
* @start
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
* @run
* reltol 1e-3 and a truncation-error factor trtol of 14 (default 7) for the 288-cycle run, both
* checked against a reltol 1e-4, trtol 7 reference run of the same deck (CI time record)
option reltol=1e-3 trtol=14
run
* @record
* second review, case 1: the DAC's common-mode charge would lift int1's summing nodes above VCMI;
* scm1 is their CM minus VCMI (scm2 the same for int2), averaged by post.py over the counted cycles
let scm1 = (v(xdut.xi1.sa) + v(xdut.xi1.sb))/2 - v(xdut.vcmi)
let scm2 = (v(xdut.xi2.ta) + v(xdut.xi2.tb))/2 - v(xdut.vcmi)
let bit = v(bit)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vcmo = v(xdut.vcmo)
let vcmi = v(xdut.vcmi)
let vdda = v(VDDA)
let ptot = -(v(vdda_src)*vdda_s#branch + v(vddd_src)*vddd_s#branch + v(vrefp_src)*vrefp_s#branch + v(vrefn_src)*vrefn_s#branch)
set wr_singlescale
set wr_vecnames
wrdata mod.dat bit x1p x1n x2p x2n vcmo vcmi vdda ptot scm1 scm2
* @timing
let half = v(vddd_src)[0]/2
meas tran trel when v(RST_N)=$&half rise=1
* the first P2D rise after reset: cycle 0's bit is sampled 20 ns after it, when BIT is still
let tr0 = trel + 50n
meas tran tp2d when v(xdut.p2d)=$&half rise=1 td=$&tr0
meas tran tp1f when v(xdut.p1)=$&half fall=1 td=$&tr0
meas tran tp2f when v(xdut.p2)=$&half fall=1 td=$&tr0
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
echo "t_release $&trel" >> mod.par
echo "vcmo_ratio 0.47" >> mod.par
echo "vcmi_ratio 0.25" >> mod.par
* a long reset (mod_eighth): the references are also judged over its last 4 us
if trel > 4.5u
  let th = trel - 4u
  echo "t_hold_start $&th" >> mod.par
end
.endc
