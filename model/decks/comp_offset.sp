Levsum model parameters: the comparator's input offset, three mismatch samples in one run
* A block deck of python/levsum/modelrun.py (the `model` bench), after $SIGNOFF_HEADER with this
* corner's MOS library taken in its mismatch variant (modelrun.py) and $SIGNOFF_NETLIST: three
* instances of comp, each its own mismatch draw (fixed seed), as benches/comp_offset.sp measures one:
* a slow differential ramp about VCMO from bias_wsc, through 2 kohm and int2's 3.02 pF output load
* per pin, one decision a cycle (CLK = P2D falls at 10 ns, CLKD = P1D rises 1.5 ns later), here from
* -30 mV to +30 mV in 3 mV steps (21 decisions; the offset is read to a step, the model needs no more).
* Written for modelrun.py: comp.dat (time vin o1 o2 o3), the decisions read 20 ns after each P2D fall
* (t = 30.2 ns + k 100 ns, k = 0 .. 20), a one above VDDD/2.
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
EIP inp_cm 0 VCMO 0 1
EIN inn_cm 0 VCMO 0 1
VIP inp_src inp_cm PWL(0 -15.75m 2.1u 15.75m)
VIN inn_src inn_cm PWL(0 15.75m 2.1u -15.75m)
RIP inp_src INP 2k
RIN inn_src INN 2k
CIP INP 0 3.02p
CIN INN 0 3.02p
XC1 VDDA 0 VDDC INP INN P2D P1D OUT1 OUTN1 VBN comp
XC2 VDDA 0 VDDC INP INN P2D P1D OUT2 OUTN2 VBN comp
XC3 VDDA 0 VDDC INP INN P2D P1D OUT3 OUTN3 VBN comp
XL1 OUT1 0 cparasitic C=10f
XL2 OUTN1 0 cparasitic C=10f
XL3 OUT2 0 cparasitic C=10f
XL4 OUTN2 0 cparasitic C=10f
XL5 OUT3 0 cparasitic C=10f
XL6 OUTN3 0 cparasitic C=10f
.control
save v(INP) v(INN) v(OUT1) v(OUT2) v(OUT3)
tran 1n 2.13u
let vin = v(INP) - v(INN)
let o1 = v(OUT1)
let o2 = v(OUT2)
let o3 = v(OUT3)
set wr_singlescale
set wr_vecnames
wrdata comp.dat vin o1 o2 o3
.endc
.end
