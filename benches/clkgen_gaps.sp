* clkgen_gaps: Levsum clock generator phases, gaps, edges and power
* CLK (10 MHz) through 50 ohm with 0.2 ns edges on VDDD. Loads as the phases see them in the
* modulator: P1 P2 P1B P2B 300 fF each (summing-node switches), P1D P2D P1DB P2DB 400 fF each
* (bottom-plate switches, three refsw, the CMFB and the comparator), as wire-load capacitors.
* Thresholds at VDDD/2; edges 10-90 %; the window is the third period (after start-up).

VDDD vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VCLK clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_src CLK 50

XCG VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen

XL1 P1 0 cparasitic C=300f
XL2 P1B 0 cparasitic C=300f
XL3 P2 0 cparasitic C=300f
XL4 P2B 0 cparasitic C=300f
XL5 P1D 0 cparasitic C=400f
XL6 P1DB 0 cparasitic C=400f
XL7 P2D 0 cparasitic C=400f
XL8 P2DB 0 cparasitic C=400f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(CLK) v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB) v(VDDD) i(VDDD)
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
set wr_singlescale
set wr_vecnames
wrdata clkgen.dat v(CLK) v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB)
.endc
.end
