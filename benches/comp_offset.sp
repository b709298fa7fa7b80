Levsum comp_offset: input-referred offset of the comparator, over mismatch samples
* The comparator decides once a cycle on a slow differential ramp from -36 mV to +36 mV (1.5 mV a
* decision, 48 decisions) about VCMO, the modulator's output CM, from bias_wsc, which also gives VBN.
* Its inputs come through 2 kohm with 3.02 pF each (int2's output load), so the input lags the ramp by
* about 6 ns, 0.1 mV. CLK (= P2D) and CLKD (= P1D) come from bench sources through 50 ohm with 0.2 ns
* edges in the clock generator's timing (P2D falls at 10 ns, P1D rises 1.5 ns later and falls at
* 59 ns, P2D rises at 61.5 ns), so the run is short. Decisions are read 20 ns after each P2D fall.
* Prints (python/levsum/post.py trip) offset_mv, the input difference at which the decisions turn from
* 0 to 1 (signed: it is the comparator's offset), and offset_band_mv, the width of the turn; in_cm_v.
VDDA vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VDDC vddc_src 0 {vddd}
RDDC vddc_src VDDC 0.5
.global sub!
VSUB sub! 0 0
XBIAS VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
VP2D p2d_src 0 PULSE({vddd} 0 10n 0.2n 0.2n 51.3n 100n)
RP2D p2d_src P2D 50
VP1D p1d_src 0 PULSE(0 {vddd} 11.5n 0.2n 0.2n 47.3n 100n)
RP1D p1d_src P1D 50
* the ramp: VINP - VINN from -36 mV at 0 to +36 mV at 4.8 us, about VCMO (bench-only followers)
EIP inp_cm 0 VCMO 0 1
EIN inn_cm 0 VCMO 0 1
VIP inp_src inp_cm PWL(0 -18m 4.8u 18m)
VIN inn_src inn_cm PWL(0 18m 4.8u -18m)
RIP inp_src INP 2k
RIN inn_src INN 2k
CIP INP 0 3.02p
CIN INN 0 3.02p
XDUT VDDA 0 VDDC INP INN P2D P1D OUTP OUTN VBN comp
XLO1 OUTP 0 cparasitic C=10f
XLO2 OUTN 0 cparasitic C=10f
.control
save v(INP) v(INN) v(OUTP) v(VCMO) v(VDDC)
tran 1n 4.85u
let vin = v(INP) - v(INN)
let out = v(OUTP)
meas tran vcm avg v(VCMO) from=1u to=4u
echo "in_cm_v = $&vcm"
let vd = v(VDDC)[0]
echo "t_first 30.2e-9" > trip.par
echo "period 100e-9" >> trip.par
echo "count 48" >> trip.par
echo "vddd $&vd" >> trip.par
set wr_singlescale
set wr_vecnames
wrdata trip.dat vin out
.endc
.end
