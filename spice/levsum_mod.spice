* levsum_mod: the Levsum second-order switched-capacitor delta-sigma modulator, hand-written top.
* Scaled MOD2 in Boser-Wooley form, both integrators delaying, one-bit quantizer and DAC:
*   x1[n+1] = x1[n] + s1 (u[n] - y[n])                 s1 = 0.25   (int1: 2 Cs/Cint1 = Cr/Cint1)
*   x2[n+1] = x2[n] + (s2/s1) x1[n] - 2 s2 y[n]         s2 = 0.1    (int2: Cs2/Cint2 = 0.4, Cr2/Cint2 = 0.2)
*   y[n]    = sign(x2[n])
* with u = (VINP - VINN)/(VREFP - VREFN). BIT = 1 is y = +1.
* Cycle: P1 (int1 autozeroes and holds x1, int2 samples it, the comparator regenerates from P2D's fall and
* the output DFF takes y at P1D's fall), then P2 (both integrators integrate with that y).
* Three split DACs (refsw): Cr of int1 (SH = P1D, DR = P2D), its replica C4r (SH = P2D, DR = P1D) and
* Cr2 of int2 (SH = P1D, DR = P2D).
* Needs the leaf cells (bias_wsc, clkgen, int1, comp, refsw, ota_fc, cmfb_sc), int2 (the netlist of
* its schematic, build/xschem/int2.spice), spice/levsum_logic.spice and the kit's standard-cell netlist.
.subckt levsum_mod VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN CLK RST_N BIT
XBIAS VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI bias_wsc
XCLK VDDD VSSD CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen
XI1 VDDA VSSA VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB X1P X1N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int1
XI2 VDDA VSSA X1P X1N CR2PA CR2PB CR2NA CR2NB X2P X2N VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB int2
XDAC1 VDDD VSSA VREFP VREFN CRPA CRPB CRNA CRNB Y YB P1D P1DB P2D P2DB refsw
XDAC4 VDDD VSSA VREFP VREFN C4RPA C4RPB C4RNA C4RNB Y YB P2D P2DB P1D P1DB refsw
XDAC2 VDDD VSSA VREFP VREFN CR2PA CR2PB CR2NA CR2NB Y YB P1D P1DB P2D P2DB refsw
XCMP VDDA VSSA VDDD X2P X2N P2D P1D CMPP CMPN VBN comp
XLOG VDDD VSSD CMPP P1DB RST_N Y YB BIT levsum_logic
* estimated wire loads of the phase lines, which run across the modulator to every switch
XCWP1 P1 VSSD cparasitic C=30f                           
XCWP1B P1B VSSD cparasitic C=30f
XCWP1D P1D VSSD cparasitic C=30f
XCWP1DB P1DB VSSD cparasitic C=30f
XCWP2 P2 VSSD cparasitic C=30f
XCWP2B P2B VSSD cparasitic C=30f
XCWP2D P2D VSSD cparasitic C=30f
XCWP2DB P2DB VSSD cparasitic C=30f
* integrator reset: RST high while RST_N is low
XRST1 RST RST_N VDDD VSSD sg13g2_inv_1
XRST2 RSTB RST VDDD VSSD sg13g2_inv_1
.ends levsum_mod
