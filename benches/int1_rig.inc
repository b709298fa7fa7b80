* Levsum int1 rig: int1 with its bias, clock generator and both of its DACs, loaded by int2 with its
* real switched sampling network and DAC, as in the modulator, under the modulator's instance names
* (XBIAS, XCLK, XI1, XI2), so that benches/opstate.inc sets both alike. The bit (Y, YB) comes from the
* bench, RST_N too; the comparator's input load stands in for the comparator.
.subckt int1_rig VDDA VDDD VINP VINN VREFP VREFN CLK Y YB RST_N
XBIAS VDDA 0 VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XCLK VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
XI1 VDDA 0 VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
XI2 VDDA 0 X1P X1N CR2PA CR2PB CR2NA CR2NB X2P X2N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int2
XDAC1 VDDD 0 VREFP VREFN CRPA CRPB CRNA CRNB Y YB P1D P1DB P2D P2DB refsw
XDAC4 VDDD 0 VREFP VREFN C4RPA C4RPB C4RNA C4RNB Y YB P2D P2DB P1D P1DB refsw
XDAC2 VDDD 0 VREFP VREFN CR2PA CR2PB CR2NA CR2NB Y YB P1D P1DB P2D P2DB refsw
* the comparator's input load on int2 (its kickback is judged in its own bench)
CX2P X2P 0 20f
CX2N X2N 0 20f
* the phase lines' estimated wire loads, as in the modulator top
XCWP1 P1 0 cparasitic C=30f
XCWP1B P1B 0 cparasitic C=30f
XCWP1D P1D 0 cparasitic C=30f
XCWP1DB P1DB 0 cparasitic C=30f
XCWP2 P2 0 cparasitic C=30f
XCWP2B P2B 0 cparasitic C=30f
XCWP2D P2D 0 cparasitic C=30f
XCWP2DB P2DB 0 cparasitic C=30f
* reset from RST_N by kit inverters, as in the modulator top
XRST1 RST RST_N VDDD 0 sg13g2_inv_1
XRST2 RSTB RST VDDD 0 sg13g2_inv_1
.ends int1_rig
* int2 is not drawn: its schematic's netlist, included as a level above the listed leaf cells, so
* that its OTA and CMFB are the listed ota_fc and cmfb_sc (signoff drops the netlist's own copies)
.include build/xschem/int2.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
