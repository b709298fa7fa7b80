* clkgen_gaps: Levsum clock generator phases, gaps, edges, rails and power
* CLK (10 MHz) through 50 ohm with 0.2 ns edges on VDDD (printed as vddd_v). Each phase is loaded with
* what it drives in the modulator (spice/levsum_mod.spice): int1, int2 (cells/int2.spice), the two
* cmfb_sc inside them, three refsw, comp and the output register of spice/levsum_logic.spice, plus the
* 30 fF phase-line wire of levsum_mod. The cells' part was measured, not summed by hand: a deck of the
* modulator's cells without the clock generator (bias running, 1/8 input, from reset) drove each of the
* eight lines from a bench source with 0.2 ns edges in the clock's timing, and the charge into each
* line over its rising and its falling edge in the fourth cycle, divided by VDDD, is its load (larger
* of typ_1p20V_27C and slow_1p08V_0C, fF):
*   P1 55, P1B 9, P1D 137, P1DB 112, P2 67, P2B 0 (no cell uses it), P2D 237, P2DB 180.
* Hand sums of W L Cox over the same gates give about three times more on the NMOS-switch lines
* (P2D: 49 um2 of gate, ~0.7 pF): a switch gate takes channel charge only above its source plus Vth,
* so the large-signal charge, which sets the edges and the power, is the measured one. Bench loads
* = measured + 30 fF wire, rounded up to 5 fF.
* Thresholds at VDDD/2; edges 10-90 %; the window is the third period (after start-up).
* rail_excursion_mv: worst excursion of any internal node or output above the instantaneous VDDD or
* below ground over the window (the delay and feedback nodes must stay within the rails).

VDDD vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VCLK clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_src CLK 50

XCG VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen

XL1 P1 0 cparasitic C=85f
XL2 P1B 0 cparasitic C=40f
XL3 P2 0 cparasitic C=100f
XL4 P2B 0 cparasitic C=30f
XL5 P1D 0 cparasitic C=170f
XL6 P1DB 0 cparasitic C=145f
XL7 P2D 0 cparasitic C=270f
XL8 P2DB 0 cparasitic C=210f

.control
save v(CLK) v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB) v(VDDD) i(VDDD)
save v(xcg.ckb0) v(xcg.ck) v(xcg.ckbd) v(xcg.n10) v(xcg.n1s) v(xcg.n11) v(xcg.n12) v(xcg.n13) v(xcg.n14) v(xcg.n1r) v(xcg.n18) v(xcg.n19) v(xcg.n1c) v(xcg.n1d) v(xcg.n1g) v(xcg.n1f) v(xcg.n1h) v(xcg.fb1) v(xcg.n20) v(xcg.n2s) v(xcg.n21) v(xcg.n22) v(xcg.n23) v(xcg.n24) v(xcg.n2r) v(xcg.n28) v(xcg.n29) v(xcg.n2c) v(xcg.n2d) v(xcg.n2g) v(xcg.n2f) v(xcg.n2h) v(xcg.fb2)
tran 5p 330n
meas tran vd avg v(VDDD) from=200n to=300n
let vh = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd
* window: CLK rises at 210 ns, falls at 260 ns; P1 high with CLK high, P2 with CLK low
meas tran p1r when v(P1)=$&vh rise=1 from=200n
meas tran p1f when v(P1)=$&vh fall=1 from=200n
meas tran p1dr when v(P1D)=$&vh rise=1 from=200n
meas tran p1df when v(P1D)=$&vh fall=1 from=200n
meas tran p2r when v(P2)=$&vh rise=1 from=$&p1f
meas tran p2f when v(P2)=$&vh fall=1 from=$&p2r
meas tran p2dr when v(P2D)=$&vh rise=1 from=$&p1f
meas tran p2df when v(P2D)=$&vh fall=1 from=$&p2dr
meas tran p1r2 when v(P1)=$&vh rise=1 from=$&p2f
meas tran p1dr2 when v(P1D)=$&vh rise=1 from=$&p2df
meas tran p2f0 when v(P2)=$&vh fall=1 from=150n
meas tran p2df0 when v(P2D)=$&vh fall=1 from=150n
* complements: 50 % crossing of PB against that of P, both edges
meas tran p1bf when v(P1B)=$&vh fall=1 from=200n
meas tran p1br when v(P1B)=$&vh rise=1 from=200n
meas tran p2bf when v(P2B)=$&vh fall=1 from=$&p1f
meas tran p2br when v(P2B)=$&vh rise=1 from=$&p2r
meas tran p1dbf when v(P1DB)=$&vh fall=1 from=200n
meas tran p1dbr when v(P1DB)=$&vh rise=1 from=200n
meas tran p2dbf when v(P2DB)=$&vh fall=1 from=$&p1f
meas tran p2dbr when v(P2DB)=$&vh rise=1 from=$&p2r
* edges, 10-90 %
meas tran e1r trig v(P1) val=$&vlo rise=1 from=200n targ v(P1) val=$&vhi rise=1 from=200n
meas tran e1f trig v(P1) val=$&vhi fall=1 from=200n targ v(P1) val=$&vlo fall=1 from=200n
meas tran e2r trig v(P2) val=$&vlo rise=1 from=200n targ v(P2) val=$&vhi rise=1 from=200n
meas tran e2f trig v(P2) val=$&vhi fall=1 from=200n targ v(P2) val=$&vlo fall=1 from=200n
meas tran e1dr trig v(P1D) val=$&vlo rise=1 from=200n targ v(P1D) val=$&vhi rise=1 from=200n
meas tran e1df trig v(P1D) val=$&vhi fall=1 from=200n targ v(P1D) val=$&vlo fall=1 from=200n
meas tran e2dr trig v(P2D) val=$&vlo rise=1 from=200n targ v(P2D) val=$&vhi rise=1 from=200n
meas tran e2df trig v(P2D) val=$&vhi fall=1 from=200n targ v(P2D) val=$&vlo fall=1 from=200n
meas tran e1br trig v(P1B) val=$&vlo rise=1 from=200n targ v(P1B) val=$&vhi rise=1 from=200n
meas tran e1bf trig v(P1B) val=$&vhi fall=1 from=200n targ v(P1B) val=$&vlo fall=1 from=200n
meas tran e2br trig v(P2B) val=$&vlo rise=1 from=200n targ v(P2B) val=$&vhi rise=1 from=200n
meas tran e2bf trig v(P2B) val=$&vhi fall=1 from=200n targ v(P2B) val=$&vlo fall=1 from=200n
meas tran e1dbr trig v(P1DB) val=$&vlo rise=1 from=200n targ v(P1DB) val=$&vhi rise=1 from=200n
meas tran e1dbf trig v(P1DB) val=$&vhi fall=1 from=200n targ v(P1DB) val=$&vlo fall=1 from=200n
meas tran e2dbr trig v(P2DB) val=$&vlo rise=1 from=200n targ v(P2DB) val=$&vhi rise=1 from=200n
meas tran e2dbf trig v(P2DB) val=$&vhi fall=1 from=200n targ v(P2DB) val=$&vlo fall=1 from=200n
meas tran ivdd avg i(VDDD) from=200n to=300n
* every internal node and output stays within the rails: worst excursion above the instantaneous
* VDDD or below ground over the window, and the node where it occurs
let over = 0
set railnode = none
foreach nd xcg.ckb0 xcg.ck xcg.ckbd xcg.n10 xcg.n1s xcg.n11 xcg.n12 xcg.n13 xcg.n14 xcg.n1r xcg.n18 xcg.n19 xcg.n1c xcg.n1d xcg.n1g xcg.n1f xcg.n1h xcg.fb1 xcg.n20 xcg.n2s xcg.n21 xcg.n22 xcg.n23 xcg.n24 xcg.n2r xcg.n28 xcg.n29 xcg.n2c xcg.n2d xcg.n2g xcg.n2f xcg.n2h xcg.fb2 P1 P1B P1D P1DB P2 P2B P2D P2DB
  let exh = v($nd) - v(VDDD)
  let exl = -v($nd)
  meas tran vmx max exh from=150n to=330n
  meas tran vmn max exl from=150n to=330n
  if vmx > over
    let over = vmx
    set railnode = $nd
  end
  if vmn > over
    let over = vmn
    set railnode = $nd
  end
  unlet vmx vmn exh exl
end
let rail_excursion_mv = 1000*over
* figures
let gap_a = p2r - p1f
let gap_b = p1r2 - p2f
compose nonoverlap_ns_v values $&gap_a $&gap_b
let nonoverlap_ns = 1e9*vecmin(nonoverlap_ns_v)
let d1 = p1df - p1f
let d2 = p1dr - p1r
let d3 = p2df - p2f
let d4 = p2dr - p2r
compose p_to_pd_ns_v values $&d1 $&d2 $&d3 $&d4
let p_to_pd_ns = 1e9*vecmin(p_to_pd_ns_v)
let p1d_fall_to_p2d_rise_ns = 1e9*(p2dr - p1df)
let p2d_fall_to_p1d_rise_ns = 1e9*(p1dr2 - p2df)
let l1 = 50n - (p1f - p1r)
let l2 = 50n - (p2f - p2r)
let l3 = 50n - (p1df - p1dr)
let l4 = 50n - (p2df - p2dr)
compose lost_ns_v values $&l1 $&l2 $&l3 $&l4
let lost_ns = 1e9*vecmax(lost_ns_v)
compose edges values $&e1r $&e1f $&e2r $&e2f $&e1dr $&e1df $&e2dr $&e2df $&e1br $&e1bf $&e2br $&e2bf $&e1dbr $&e1dbf $&e2dbr $&e2dbf
let edge_ns = 1e9*vecmax(edges)
let s1 = abs(p1bf - p1r)
let s2 = abs(p1br - p1f)
let s3 = abs(p2bf - p2r)
let s4 = abs(p2br - p2f)
let s5 = abs(p1dbf - p1dr)
let s6 = abs(p1dbr - p1df)
let s7 = abs(p2dbf - p2dr)
let s8 = abs(p2dbr - p2df)
compose complement_skew_ns_v values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8
let complement_skew_ns = 1e9*vecmax(complement_skew_ns_v)
let power_uw = -1e6*ivdd*vd
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p_to_pd_ns = $&p_to_pd_ns"
echo "p1d_fall_to_p2d_rise_ns = $&p1d_fall_to_p2d_rise_ns"
echo "p2d_fall_to_p1d_rise_ns = $&p2d_fall_to_p1d_rise_ns"
echo "lost_ns = $&lost_ns"
echo "edge_ns = $&edge_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "power_uw = $&power_uw"
echo "rail_excursion_mv = $&rail_excursion_mv"
echo "rail_excursion_node: $railnode"
let vddd_v = vd
echo "vddd_v = $&vddd_v"
set wr_singlescale
set wr_vecnames
wrdata clkgen.dat v(CLK) v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB)
.endc
.end
