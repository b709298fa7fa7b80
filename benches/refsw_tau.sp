* refsw_tau: Levsum one-bit DAC switches, settling tau of each plate and VREFP charge per cycle
* Two refsw cells as int1's Cr pair (SH = P1D, DR = P2D from the clkgen), one held at Y=1 and one
* at Y=0, each with its own references: VREFP 0.85 V and VREFN 0.35 V through 50 ohm with 100 pF at
* the pin. Each plate carries its 0.5 pF half of Cr (cap_cmim) to the summing node, here a 0.35 V
* source (int1's virtual ground at VCMI). Y, YB through 1 kohm (the logic's drivers). The clkgen's
* other phases carry their modulator loads. tau = (t98 - t90)/ln 5 on the plate's settling tail, at
* each plate's edges; qref is the charge into the VREFP pin over one steady period.

VDDD vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VCLK clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_src CLK 50
XCG VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
* phase loads besides the two refsw cells (the rest of the modulator)
XL1 P1 0 cparasitic C=300f
XL2 P1B 0 cparasitic C=300f
XL3 P2 0 cparasitic C=300f
XL4 P2B 0 cparasitic C=300f
XL5 P1D 0 cparasitic C=350f
XL6 P1DB 0 cparasitic C=350f
XL7 P2D 0 cparasitic C=350f
XL8 P2DB 0 cparasitic C=350f

VTOP top_src 0 0.35
RTOP top_src TOP 1

* ---- instance 1: Y = 1
VRP1 rp1_src 0 0.85
RRP1 rp1_src rp1 50
CRP1 rp1 0 100p
VAP1 rp1 REFP1 0
VRN1 rn1_src 0 0.35
RRN1 rn1_src REFN1 50
CRN1 REFN1 0 100p
VY1 y1_src 0 {vddd}
RY1 y1_src Y1 1k
VYB1 yb1_src 0 0
RYB1 yb1_src YB1 1k
XR1 VDDD 0 REFP1 REFN1 BPA1 BPB1 BNA1 BNB1 Y1 YB1 P1D P1DB P2D P2DB refsw
XC1A TOP BPA1 cap_cmim w=18.15u l=18.15u m=1
XC1B TOP BPB1 cap_cmim w=18.15u l=18.15u m=1
XC1C TOP BNA1 cap_cmim w=18.15u l=18.15u m=1
XC1D TOP BNB1 cap_cmim w=18.15u l=18.15u m=1
* ---- instance 0: Y = 0
VRP0 rp0_src 0 0.85
RRP0 rp0_src rp0 50
CRP0 rp0 0 100p
VAP0 rp0 REFP0 0
VRN0 rn0_src 0 0.35
RRN0 rn0_src REFN0 50
CRN0 REFN0 0 100p
VY0 y0_src 0 0
RY0 y0_src Y0 1k
VYB0 yb0_src 0 {vddd}
RYB0 yb0_src YB0 1k
XR0 VDDD 0 REFP0 REFN0 BPA0 BPB0 BNA0 BNB0 Y0 YB0 P1D P1DB P2D P2DB refsw
XC0A TOP BPA0 cap_cmim w=18.15u l=18.15u m=1
XC0B TOP BPB0 cap_cmim w=18.15u l=18.15u m=1
XC0C TOP BNA0 cap_cmim w=18.15u l=18.15u m=1
XC0D TOP BNB0 cap_cmim w=18.15u l=18.15u m=1

.control
save v(P1D) v(P2D) v(VDDD) v(BPA1) v(BPB1) v(BNA1) v(BNB1) v(BPA0) v(BPB0) v(BNA0) v(BNB0) i(VAP1) i(VAP0)
tran 5p 420n 0 50p
meas tran vd avg v(VDDD) from=300n to=400n
let vh = 0.5*vd
meas tran tsh when v(P1D)=$&vh rise=1 from=300n
meas tran tdr when v(P2D)=$&vh rise=1 from=300n
let tshe = tsh + 45n
let tdre = tdr + 45n
* Y=1 moves BPB1 up and BNA1 down at DR, back at SH; Y=0 moves BNB0 and BPA0 the same way
foreach pl bpb1 bna1 bnb0 bpa0
  foreach ed tsh tdr
    let t0 = $ed
    let te = $ed + 45n
    meas tran v0 find v($pl) at=$&t0
    meas tran vf find v($pl) at=$&te
    let l90 = v0 + 0.9*(vf - v0)
    let l98 = v0 + 0.98*(vf - v0)
    meas tran t90 when v($pl)=$&l90 cross=1 from=$&t0
    meas tran t98 when v($pl)=$&l98 cross=1 from=$&t0
    let tau_{$pl}_{$ed} = (t98 - t90)/ln(5)
    let sw_{$pl}_{$ed} = abs(vf - v0)
    unlet t90 t98
  end
end
compose taus values $&tau_bpb1_tsh $&tau_bpb1_tdr $&tau_bna1_tsh $&tau_bna1_tdr $&tau_bnb0_tsh $&tau_bnb0_tdr $&tau_bpa0_tsh $&tau_bpa0_tdr
compose swings values $&sw_bpb1_tsh $&sw_bpb1_tdr $&sw_bna1_tsh $&sw_bna1_tdr $&sw_bnb0_tsh $&sw_bnb0_tdr $&sw_bpa0_tsh $&sw_bpa0_tdr
let tau_ns = 1e9*vecmax(taus)
let swing_min_mv = 1e3*vecmin(swings)
meas tran q1 integ i(VAP1) from=300n to=400n
meas tran q0 integ i(VAP0) from=300n to=400n
let qref_pc = 1e12*abs(q1)
let qref_mismatch_pct = 100*abs(q1 - q0)/abs(q1)
echo "tau_ns = $&tau_ns"
echo "swing_min_mv = $&swing_min_mv"
echo "qref_pc = $&qref_pc"
echo "qref_mismatch_pct = $&qref_mismatch_pct"
set wr_singlescale
set wr_vecnames
wrdata refsw.dat v(P1D) v(P2D) v(BPA1) v(BPB1) v(BNA1) v(BNB1) v(BPA0) v(BPB0) v(BNA0) v(BNB0)
.endc
.end
