* Levsum modulator bench body: the whole modulator on transistors for 288 clock cycles at a DC input
* uin (a fraction of the reference), from reset. Needs .param uin trst before it.
* Prints ones_density (256 bits after 32 settling cycles), cm_err_mv (worst output CM error of both
* integrators at the end of every phase of those cycles) and power_mw (VDDA and VDDD supplies, mean over
* those cycles), through python/levsum/post.py mod.
.include benches/fixture.inc
.include spice/levsum_mod.spice
.include cells/int2.spice
.include spice/levsum_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XDUT VDDA 0 VDDD 0 VINP VINN VREFP VREFN CLK RST_N BIT levsum_mod
* BIT drives 20 fF and the decimator's first flip-flop input (a kit cell)
CBIT BIT 0 20f
XLOAD bitq bitqn VDDD BIT RST_N VDDD 0 sg13g2_dfrbp_1
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo) v(xdut.p1) v(xdut.p2) v(xdut.p2d) v(vdda_src) v(vddd_src) vdda_s#branch vddd_s#branch
tran 0.1n 29.1u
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
