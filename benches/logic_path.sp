* logic_path: Levsum decision path, clkgen + comp + levsum_logic + three refsw (review item plan-4)
* CLK 10 MHz through 50 ohm, 0.2 ns edges. The comparator's inputs are int2's outputs as in
* comp_decide (2 kohm, 3.02 pF: int2's output load, CM at VCMO from bias_wsc, which also gives VBN), the difference alternating +-10 mV each period so that Y
* toggles every period. The register takes OUTP at P1D's fall; Y and YB drive the three refsw cells
* of the modulator: int1's Cr (SH = P1D, DR = P2D) and its replica C4r (SH = P2D, DR = P1D), 0.5 pF
* half-plates, and int2's Cr2 (SH = P1D, DR = P2D), 0.15 pF half-plates, all to a 0.35 V summing node.
* y_margin_ns: P2D's rise minus the time Y and YB are settled (90 % / 10 % of VDDD), worst of both
* edges of both; y_skew_ns: Y's against YB's 50 % crossing.
.include spice/levsum_logic.spice

VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VDDD vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VCLK clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_src CLK 50
VRST rst_src 0 PWL(0 0 30n 0 30.2n {vddd})
RRST rst_src RST_N 1k
XCG VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
* phase loads: the whole modulator's, as measured for clkgen_gaps (the cells here counted twice:
* a little heavier than the modulator)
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
EIP inp_cm 0 VCMO 0 1
EIN inn_cm 0 VCMO 0 1
VIP inp_src inp_cm PULSE(5m -5m 60n 1n 1n 99n 200n)
VIN inn_src inn_cm PULSE(-5m 5m 60n 1n 1n 99n 200n)
RIP inp_src INP 2k
RIN inn_src INN 2k
CIP INP 0 3.02p
CIN INN 0 3.02p
XCMP VDDA 0 VDDD INP INN P2D P1D OUTP OUTN VBN comp
XCWO OUTN 0 cparasitic C=5f

XLG VDDD 0 OUTP P1DB RST_N Y YB BIT levsum_logic
XLB BIT 0 cparasitic C=20f

VRP rp_src 0 0.85
RRP rp_src VREFP 50
CRP VREFP 0 100p
VRN rn_src 0 0.35
RRN rn_src VREFN 50
CRN VREFN 0 100p
VTOP top_src 0 0.35
RTOP top_src TOP 1
XR1 VDDD 0 VREFP VREFN A1 B1 C1 D1 Y YB P1D P1DB P2D P2DB refsw
XR2 VDDD 0 VREFP VREFN A2 B2 C2 D2 Y YB P2D P2DB P1D P1DB refsw
XR3 VDDD 0 VREFP VREFN A3 B3 C3 D3 Y YB P1D P1DB P2D P2DB refsw
XC1A TOP A1 cap_cmim w=18.15u l=18.15u m=1
XC1B TOP B1 cap_cmim w=18.15u l=18.15u m=1
XC1C TOP C1 cap_cmim w=18.15u l=18.15u m=1
XC1D TOP D1 cap_cmim w=18.15u l=18.15u m=1
XC2A TOP A2 cap_cmim w=18.15u l=18.15u m=1
XC2B TOP B2 cap_cmim w=18.15u l=18.15u m=1
XC2C TOP C2 cap_cmim w=18.15u l=18.15u m=1
XC2D TOP D2 cap_cmim w=18.15u l=18.15u m=1
XC3A TOP A3 cap_cmim w=9.8u l=9.8u m=1
XC3B TOP B3 cap_cmim w=9.8u l=9.8u m=1
XC3C TOP C3 cap_cmim w=9.8u l=9.8u m=1
XC3D TOP D3 cap_cmim w=9.8u l=9.8u m=1

.control
save v(P1D) v(P2D) v(OUTP) v(Y) v(YB) v(BIT) v(VDDD) v(A1) v(B1)
tran 5p 430n 0 50p
meas tran vd avg v(VDDD) from=200n to=400n
let vh = 0.5*vd
let v90 = 0.9*vd
let v10 = 0.1*vd
* two periods: P1D falls near 262 and 362 ns, P2D rises about 2 ns later
foreach k 1 2
  let t0 = 150n + $k*100n
  meas tran tf when v(P1D)=$&vh fall=1 from=$&t0
  meas tran tr when v(P2D)=$&vh rise=1 from=$&tf
  meas tran y0 find v(Y) at=$&tf
  if y0 < vh
    meas tran ty when v(Y)=$&v90 rise=1 from=$&tf
    meas tran tyb when v(YB)=$&v10 fall=1 from=$&tf
  else
    meas tran ty when v(Y)=$&v10 fall=1 from=$&tf
    meas tran tyb when v(YB)=$&v90 rise=1 from=$&tf
  end
  meas tran ym when v(Y)=$&vh cross=1 from=$&tf
  meas tran ybm when v(YB)=$&vh cross=1 from=$&tf
  let m1_$k = tr - ty
  let m2_$k = tr - tyb
  let sk_$k = abs(ym - ybm)
  unlet ty tyb ym ybm
end
compose margins values $&m1_1 $&m2_1 $&m1_2 $&m2_2
compose skews values $&sk_1 $&sk_2
let y_margin_ns = 1e9*vecmin(margins)
let y_skew_ns = 1e9*vecmax(skews)
echo "y_margin_ns = $&y_margin_ns"
echo "y_skew_ns = $&y_skew_ns"
set wr_singlescale
set wr_vecnames
wrdata logic_path.dat v(P1D) v(P2D) v(OUTP) v(Y) v(YB) v(BIT)
.endc
.end
