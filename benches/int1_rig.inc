* Levsum int1 rig: int1 with its bias, clock generator and both of its DACs, loaded by int2 with its
* real switched sampling network and DAC (as in the modulator). Needs fixture.inc, and nets Y, YB
* (the bit) and RST, RSTB from the bench.
XB VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XC VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
XI1 VDDA 0 VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
XI2 VDDA 0 X1P X1N CR2PA CR2PB CR2NA CR2NB X2P X2N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int2
XD1 VDDD 0 VREFP VREFN CRPA CRPB CRNA CRNB Y YB P1D P1DB P2D P2DB refsw
XD4 VDDD 0 VREFP VREFN C4RPA C4RPB C4RNA C4RNB Y YB P2D P2DB P1D P1DB refsw
XD2 VDDD 0 VREFP VREFN CR2PA CR2PB CR2NA CR2NB Y YB P1D P1DB P2D P2DB refsw
* the comparator's input load on int2 (its kickback is judged in its own bench)
CX2P X2P 0 20f
CX2N X2N 0 20f
* reset from RST_N by kit inverters, as in the modulator top
XRST1 RST RST_N VDDD 0 sg13g2_inv_1
XRST2 RSTB RST VDDD 0 sg13g2_inv_1
* convergence aids (doc/failures.md): starting guesses for nodes with no DC path, 100 Gohm from each
* node to ground in the simulator, and up to 100 Newton iterations a time point
.nodeset v(VBP)={vdd-0.55} v(VBPC)={vdd-0.72} v(VBN)=0.35 v(VBNC)=0.52 v(VBX)=0.37
.nodeset v(VCMO)={0.47*vdd} v(VCMI)={0.25*vdd} v(X1P)={0.47*vdd} v(X1N)={0.47*vdd}
.nodeset v(xi1.sa)={0.25*vdd} v(xi1.sb)={0.25*vdd} v(xi1.cmc)=0.37 v(xi2.cmc)=0.37
.option rshunt=1e11 itl4=100
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
