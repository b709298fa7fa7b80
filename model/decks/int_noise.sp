Levsum model parameters: noise of both integrators frozen in their integration phase (.noise)
* A block deck of python/levsum/modelrun.py (the `model` bench), after $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST. int1 with its bias and both of its DACs (refsw), as benches/int1_psr.sp, and int2
* with its DAC, all frozen in P2 (P2, P2D high; P1, P1D low; y = +1): the switches that are on in P2
* and the OTAs are the noise sources. The inputs sit at 0.60 V from ideal sources (the bench's 1 kohm
* source resistors would add the source's own noise); the references come through 50 ohm and 100 pF.
* ngspice's devices are silent in transient, so the per-cycle noise of the clocked integrators is an
* estimate from this frozen phase: the noise of the voltage across each integrating capacitor,
* integrated from @FLO@ to @FHI@ Hz, is the variance of the state that it keeps at the end of P2;
* modelrun.py refers it to the integrator's input by its per-cycle coefficient and doubles it for P1
* (the same capacitors sample again through switches of the same kind, and the autozero samples the
* OTA's noise once more).
* Summing nodes and CMC nodes see only capacitors and gates here: each gets the bench-only DC path of
* benches/int1_psr.sp (an inductor of 1e11 H from the DC equivalent of its loop; noiseless).
* Prints (for modelrun.py) n1_vsq and n2_vsq, the integrated noise across Cint1 and Cint2 (V^2,
* differential), and op_x1_mv, op_x2_mv, the differential outputs at the operating point.
.param uin=0
.global sub!
VSUB sub! 0 0
VDDA_S vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VDDD_S vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VREFP_S vrefp_src 0 0.85
RREFP vrefp_src VREFP 50
CREFP VREFP 0 100p
VREFN_S vrefn_src 0 0.35
RREFN vrefn_src VREFN 50
CREFN VREFN 0 100p
VINP_S VINP 0 0.6 ac 1
VINN_S VINN 0 0.6
* the frozen phases: high lines from VDDD, low lines from ground, each through 100 ohm
RP2 VDDD P2 100
RP2D VDDD P2D 100
RP1B VDDD P1B 100
RP1DB VDDD P1DB 100
RP1 P1 0 100
RP1D P1D 0 100
RP2B P2B 0 100
RP2DB P2DB 0 100
RRST RST 0 100
RRSTB VDDD RSTB 100
RY VDDD Y 100
RYB YB 0 100
XB VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XI1 VDDA 0 VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
* int2 is not drawn: its schematic's netlist, a level above the listed (drawn) ota_fc and cmfb_sc
.include build/xschem/int2.spice
XI2 VDDA 0 X1P X1N CR2PA CR2PB CR2NA CR2NB X2P X2N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int2
XD1 VDDD 0 VREFP VREFN CRPA CRPB CRNA CRNB Y YB P1D P1DB P2D P2DB refsw
XD4 VDDD 0 VREFP VREFN C4RPA C4RPB C4RNA C4RNB Y YB P2D P2DB P1D P1DB refsw
XD2 VDDD 0 VREFP VREFN CR2PA CR2PB CR2NA CR2NB Y YB P1D P1DB P2D P2DB refsw
CX2P X2P 0 20f
CX2N X2N 0 20f
* what each integrator keeps at the end of the phase is the charge on its integrating capacitors: the
* differential voltage across Cint1 (IA2 - IA1 on side A, less side B's) and across Cint2 (OUTP - TA,
* less side B's), read by noiseless controlled sources
EQ1 q1 0 VALUE={V(xi1.ia2) - V(xi1.ia1) - V(xi1.ib2) + V(xi1.ib1)}
EQ2 q2 0 VALUE={V(X2P) - V(xi2.ta) - V(X2N) + V(xi2.tb)}
* bench-only DC paths (as benches/int1_psr.sp), for both integrators
ESA dca 0 VALUE={V(X1P) - V(VCMO) + V(VCMI)}
LDCA dca xi1.sa 1e11
ESB dcb 0 VALUE={V(X1N) - V(VCMO) + V(VCMI)}
LDCB dcb xi1.sb 1e11
ECM dcc 0 VALUE={0.5*V(X1P) + 0.5*V(X1N) - V(VCMO) + V(VBX)}
LDCC dcc xi1.cmc 1e11
ETA dct 0 VALUE={V(X2P) - V(VCMO) + V(VCMI)}
LDTA dct xi2.ta 1e11
ETB dcu 0 VALUE={V(X2N) - V(VCMO) + V(VCMI)}
LDTB dcu xi2.tb 1e11
EC2 dcv 0 VALUE={0.5*V(X2P) + 0.5*V(X2N) - V(VCMO) + V(VBX)}
LDC2 dcv xi2.cmc 1e11
* starting guesses for the operating point (without them it did not converge with int1's Cs at one
* unit, the planted fault tests/faults/int1_cs_one_unit.patch)
.nodeset v(VBP)={vdd-0.55} v(VBPC)={vdd-0.72} v(VBN)=0.32 v(VBNC)=0.52 v(VBX)=0.35
.nodeset v(VCMO)={0.47*vdd} v(VCMI)={0.25*vdd} v(xi1.cmc)=0.35 v(xi2.cmc)=0.35
.nodeset v(X1P)={0.47*vdd} v(X1N)={0.47*vdd} v(X2P)={0.47*vdd} v(X2N)={0.47*vdd}
.nodeset v(xi1.sa)={0.25*vdd} v(xi1.sb)={0.25*vdd} v(xi2.ta)={0.25*vdd} v(xi2.tb)={0.25*vdd}
.control
op
let a = 1000*(v(x1p) - v(x1n))
echo "op_x1_mv = $&a"
let a = 1000*(v(x2p) - v(x2n))
echo "op_x2_mv = $&a"
noise v(q1) vinp_s dec 10 @FLO@ @FHI@
setplot noise2
let a = onoise_total^2
echo "n1_vsq = $&a"
noise v(q2) vinp_s dec 10 @FLO@ @FHI@
setplot noise4
let a = onoise_total^2
echo "n2_vsq = $&a"
.endc
.end
