* comp_decide: Levsum comparator decision time, kickback, power and decisions at +-1 mV
* CLK = P2D and CLKD = P1D from the clkgen (CLK 10 MHz through 50 ohm, 0.2 ns edges), its phases
* loaded as in the modulator. The inputs look like int2's outputs: sources at VCMO (the modulator's
* output CM, from bias_wsc) through 2 kohm with 3.02 pF at each comparator pin (int2's fixed 3 pF output load and its
* 20 fF wire, cells/int2.spice; 2 kohm is above the OTA's closed-loop output resistance); the difference
* alternates +1 mV / -1 mV every period, changed at CLK's fall (comparator in reset) so it settles 50 ns
* before the decision. VBN from bias_wsc, on its own copy of VDDA. Outputs load 10 fF (the
* output DFF's D pin and wire). The comparator's own VDDD is a separate supply for its power figure.
* decide_ns: P2D fall to OUTP (+1 mV) or OUTN (-1 mV) crossing VDDD/2, worse of both signs.
* kickback_mv: worst excursion of either input pin from its pre-decision value, 2 ns before to 20 ns
* after the decision (kickback_diff_mv: the same on the difference).

VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VDDD vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VDDC vddc_src 0 {vddd}
RDDC vddc_src VDDC 0.5
VCLK clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_src CLK 50
XCG VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
* phase loads: the whole modulator's, as measured for clkgen_gaps (the comparator counted twice)
XL1 P1 0 cparasitic C=85f
XL2 P1B 0 cparasitic C=40f
XL3 P2 0 cparasitic C=100f
XL4 P2B 0 cparasitic C=30f
XL5 P1D 0 cparasitic C=170f
XL6 P1DB 0 cparasitic C=145f
XL7 P2D 0 cparasitic C=270f
XL8 P2DB 0 cparasitic C=210f

* VBN and the input CM from the modulator's bias (bias_wsc on its own copy of VDDA): the comparator
* sits at int2's output CM, VCMO, with the bias's own VBN
VDDB vddb_src 0 {vdd}
RDDB vddb_src VDDB 0.5
.global sub!
VSUB sub! 0 0
XBIAS VDDB 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc

* inputs: +-0.5 mV per side about VCMO (bench-only followers of the bias's VCMO), flipping at
* 60 ns + k 100 ns (CLK falls)
EIP inp_cm 0 VCMO 0 1
EIN inn_cm 0 VCMO 0 1
VIP inp_src inp_cm PULSE(0.5m -0.5m 60n 1n 1n 99n 200n)
VIN inn_src inn_cm PULSE(-0.5m 0.5m 60n 1n 1n 99n 200n)
RIP inp_src INP 2k
RIN inn_src INN 2k
CIP INP 0 3.02p
CIN INN 0 3.02p

XDUT VDDA 0 VDDC INP INN P2D P1D OUTP OUTN VBN comp
XLO1 OUTP 0 cparasitic C=10f
XLO2 OUTN 0 cparasitic C=10f

.control
save v(VCMO) v(VDDA) v(P2D) v(P1D) v(INP) v(INN) v(OUTP) v(OUTN) v(VDDC) v(VBN) i(VDDA) i(VDDC) v(xdut.a) v(xdut.b)
tran 5p 520n 0 50p
meas tran vd avg v(VDDC) from=300n to=500n
meas tran vbn avg v(VBN) from=300n to=500n
let vh = 0.5*vd
* P2D falls near 110, 210, 310, 410 ns; the difference is -1 mV at 110 and 310 ns, +1 mV at 210
* and 410 ns
meas tran td1 when v(P2D)=$&vh fall=1 from=300n
meas tran td2 when v(P2D)=$&vh fall=1 from=400n
meas tran tn1 when v(OUTN)=$&vh rise=1 from=$&td1
meas tran tp2 when v(OUTP)=$&vh rise=1 from=$&td2
let dn = tn1 - td1
let dp = tp2 - td2
compose dd values $&dp $&dn
let decide_ns = 1e9*vecmax(dd)
* decisions: sample both outputs 20 ns after each P2D fall, 2 to 5 periods
let wrong = 0
foreach k 1 2 3 4
  let tk = 10n + $k*100n + 1.5n + 20n
  meas tran op find v(OUTP) at=$&tk
  meas tran on find v(OUTN) at=$&tk
  meas tran ip find v(INP) at=$&tk
  meas tran in find v(INN) at=$&tk
  if ip > in
    if op < vh
      let wrong = wrong + 1
    end
    if on > vh
      let wrong = wrong + 1
    end
  else
    if on < vh
      let wrong = wrong + 1
    end
    if op > vh
      let wrong = wrong + 1
    end
  end
end
let wrong_decisions = wrong
* kickback
let kb0 = td1 - 2n
let kb1 = td1 + 20n
meas tran p0 find v(INP) at=$&kb0
meas tran n0 find v(INN) at=$&kb0
meas tran pmax max v(INP) from=$&kb0 to=$&kb1
meas tran pmin min v(INP) from=$&kb0 to=$&kb1
meas tran nmax max v(INN) from=$&kb0 to=$&kb1
meas tran nmin min v(INN) from=$&kb0 to=$&kb1
let dif = v(INP) - v(INN)
meas tran dmax max dif from=$&kb0 to=$&kb1
meas tran dmin min dif from=$&kb0 to=$&kb1
let k1 = pmax - p0
let k2 = p0 - pmin
let k3 = nmax - n0
let k4 = n0 - nmin
compose kbs values $&k1 $&k2 $&k3 $&k4
let kickback_mv = 1e3*vecmax(kbs)
let d0 = p0 - n0
let k5 = dmax - d0
let k6 = d0 - dmin
compose kbd values $&k5 $&k6
let kickback_diff_mv = 1e3*vecmax(kbd)
* power of the comparator: VDDA and its own VDDD over two periods
meas tran ia avg i(VDDA) from=300n to=500n
meas tran ic avg i(VDDC) from=300n to=500n
meas tran va avg v(VDDA) from=300n to=500n
let power_uw = -1e6*(ia*va + ic*vd)
meas tran vcmo avg v(VCMO) from=300n to=500n
echo "vbn_v = $&vbn"
echo "in_cm_v = $&vcmo"
echo "decide_ns = $&decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata comp.dat v(P2D) v(P1D) v(INP) v(INN) v(OUTP) v(OUTN) v(xdut.a) v(xdut.b)
.endc
.end
