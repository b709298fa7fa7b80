Levsum int1_offset: input-referred offset of the first integrator after autozeroing, no trim
* int1 alone in its rig, zero differential input, y alternating every cycle (a kit flip-flop toggling
* on P1D's fall, as the output DFF would): the DAC's charge cancels over each pair of cycles, so x1's
* drift over 32 cycles is s1 x 32 times the input-referred offset (2 Cs/Cint1 = 0.25 per cycle).
* offset_mv = |x1(end of P1, cycle 40) - x1(end of P1, cycle 8)| / (0.25 x 32). Noiseless (devices are
* silent in transient); mismatch samples carry the offset.
.param uin=0 trst=150n
.include benches/fixture.inc
.include benches/int1_rig.inc
XTOG Y YB P1DB YB RST_N VDDD 0 sg13g2_dfrbp_1
.control
save v(x1p) v(x1n) v(p1) v(vddd_src)
tran 1n 4.1u
let outd = v(x1p) - v(x1n)
let half = v(vddd_src)[0]/2
meas tran ta when v(p1)=$&half fall=8
meas tran tb when v(p1)=$&half fall=40
let tae = ta - 0.1n
let tbe = tb - 0.1n
meas tran va find outd at=$&tae
meas tran vb find outd at=$&tbe
let off = 1000*abs(vb - va)/(0.25*32)
echo "offset_mv = $&off"
.endc
.end
