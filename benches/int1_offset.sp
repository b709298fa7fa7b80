Levsum int1_offset: input-referred offset of the first integrator after autozeroing, no trim
* int1 in its rig, from its operating state (benches/opstate.inc), zero differential input, y
* alternating every cycle (a kit flip-flop toggling on P1D's fall, as the output DFF would): the DAC's
* charge cancels over each pair of cycles, so x1's drift over 8 cycles is s1 x 8 times the
* input-referred offset (2 Cs/Cint1 = 0.25 per cycle).
* offset_mv = |x1(end of P1, cycle 11) - x1(end of P1, cycle 3)| / (0.25 x 8). Noiseless (devices are
* silent in transient); mismatch samples carry the offset. The run starts at the operating state and
* the reset is released at 50 ns, 10 ns before P1's first fall, so the first reading, P1's third fall,
* comes 210 ns after the release. The drift is linear in the cycles (the leak per cycle is below 3e-4,
* int1_leak), so 8 cycles read the offset that the 16 of the first version read, at half the cycles.
* The same reading as with the release at 150 ns and P1's falls 4 to 12 (the earlier version of this
* bench), one cycle sooner: mismatch samples 1, 2 and 3 at typ_1p20V_27C read 0.15892, 0.26682,
* 0.32654 mV against 0.15929, 0.26690, 0.32641 mV.
* So that a dead or railed integrator cannot pass with a zero drift, the bench also prints toggle_mv,
* |x1(end of P1, cycle 12) - x1(end of P1, cycle 11)|, one bit's step s1 Vref = 125 mV, and x1_cm_err_mv,
* x1's CM minus VCMO at the end of P1 of cycle 11. The transient ends at 1.2 us, 40 ns after the last
* reading.
.param uin=0 trst=50n
.include benches/fixture.inc
.include benches/clock.inc
XDUT VDDA VDDD VINP VINN VREFP VREFN CLK Y YB RST_N int1_rig
.include benches/int1_rig.inc
.include benches/opstate.inc
XTOG Y YB xdut.p1db YB RST_N VDDD 0 sg13g2_dfrbp_1
.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.p1) v(vddd_src) v(xdut.vcmo) v(xdut.vcmi) v(xdut.vbx)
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
tran 1n 1.2u 0 5n
let outd = v(xdut.x1p) - v(xdut.x1n)
let x1cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmo)
let half = v(vddd_src)[0]/2
meas tran ta when v(xdut.p1)=$&half fall=3
meas tran tb when v(xdut.p1)=$&half fall=11
meas tran tc when v(xdut.p1)=$&half fall=12
let tae = ta - 0.1n
let tbe = tb - 0.1n
let tce = tc - 0.1n
meas tran va find outd at=$&tae
meas tran vb find outd at=$&tbe
meas tran vc find outd at=$&tce
meas tran cmb find x1cm at=$&tbe
let off = 1000*abs(vb - va)/(0.25*8)
let tog = 1000*abs(vc - vb)
let cme = 1000*cmb
echo "offset_mv = $&off"
echo "toggle_mv = $&tog"
echo "x1_cm_err_mv = $&cme"
.endc
.end
