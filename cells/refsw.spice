* refsw: Levsum split one-bit DAC switches for one pair of reference capacitors (p and n, each split
* into halves A and B). Ports: VDDD logic supply, VSSA ground; VREFP (0.85 V) VREFN (0.35 V);
* BPA BPB BNA BNB the four bottom plates; Y YB the latched bit; SH SHB, DR DRB the phases.
* SH high: BPA, BNA -> VREFP; BPB, BNB -> VREFN (zero differential charge, no common-mode charge).
* DR high: Y=1: BPA, BPB -> VREFP and BNA, BNB -> VREFN; Y=0: BPA, BPB -> VREFN and BNA, BNB -> VREFP.
* Neither: all four float. PMOS to VREFP, NMOS to VREFN. Each plate's two gates come from one static
* CMOS gate each on VDDD, and every NMOS (to VREFN) enable carries SHB or SH so that a plate is never
* on both references: BPA: P on SH + DR.Y, N on DR.YB.SHB; BPB: P on DR.Y.SHB, N on SH + DR.YB
* (BNA, BNB the same with Y and YB swapped). The cell is symmetric in Y and YB, so the charge drawn
* from VREFP per cycle is the same for either bit (one half-plate moves VREFN -> VREFP per phase).
.subckt refsw VDDD VSSA VREFP VREFN BPA BPB BNA BNB Y YB SH SHB DR DRB
* ---- switches: one PMOS to VREFP and one NMOS to VREFN per plate (0.5 pF half-plate, tau <= 1 ns)
XMPA BPA gpa VREFP VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1     ; 0.81 kohm at 0.85 V slow-cold
XMNA BPA gna VREFN VSSA sg13_lv_nmos w=4u l=0.2u ng=2 m=1      ; 0.74 kohm at 0.35 V slow-cold, L=0.2
XMPB BPB gpb VREFP VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1     ; as XMPA
XMNB BPB gnb VREFN VSSA sg13_lv_nmos w=4u l=0.2u ng=2 m=1      ; as XMNA
XMPC BNA gpc VREFP VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1     ; as XMPA
XMNC BNA gnc VREFN VSSA sg13_lv_nmos w=4u l=0.2u ng=2 m=1      ; as XMNA
XMPD BNB gpd VREFP VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1     ; as XMPA
XMND BNB gnbb VREFN VSSA sg13_lv_nmos w=4u l=0.2u ng=2 m=1      ; as XMNA
* ---- BPA: gpa = AOI21(DR, Y; SH) = not(DR.Y + SH)
XMA1 gpa DR xa1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; series pair, 2x for the stack
XMA2 xa1 Y VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; series pair, 2x for the stack
XMA3 gpa SH VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; single pull-down
XMA4 ya1 DR VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; parallel pair in series with SH
XMA5 ya1 Y VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1        ; parallel pair in series with SH
XMA6 gpa SH ya1 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1        ; series with the pair
* ---- BPA: gna = NOR3(DRB, Y, SH) = DR.YB.SHB
XMA7 gna DRB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    ; parallel pull-down
XMA8 gna Y VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      ; parallel pull-down
XMA9 gna SH VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; parallel pull-down
XMA10 za1 DRB VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1     ; stack of three, 3x
XMA11 za2 Y za1 VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1        ; stack of three, 3x
XMA12 gna SH za2 VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; stack of three, 3x
* ---- BPB: gpb = NAND3(DR, Y, SHB) = not(DR.Y.SHB)
XMB1 gpb DR xb1 VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      ; stack of three, 3x
XMB2 xb1 Y xb2 VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1       ; stack of three, 3x
XMB3 xb2 SHB VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1    ; stack of three, 3x
XMB4 gpb DR VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; parallel pull-up
XMB5 gpb Y VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1        ; parallel pull-up
XMB6 gpb SHB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1      ; parallel pull-up
* ---- BPB: gnb = OAI21(DRB, Y; SHB) = not((DRB + Y).SHB) = SH + DR.YB
XMB7 gnb DRB xb3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; parallel pair in series with SHB
XMB8 gnb Y xb3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1         ; parallel pair in series with SHB
XMB9 xb3 SHB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; series with the pair
XMB10 yb1 DRB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1     ; series pair, 2x
XMB11 gnb Y yb1 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1        ; series pair, 2x
XMB12 gnb SHB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ; single pull-up
* ---- BNA: gpc = AOI21(DR, YB; SH) = not(DR.YB + SH)
XMC1 gpc DR xc1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; as XMA1, YB for Y
XMC2 xc1 YB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; as XMA2
XMC3 gpc SH VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; as XMA3
XMC4 yc1 DR VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; as XMA4
XMC5 yc1 YB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; as XMA5
XMC6 gpc SH yc1 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1        ; as XMA6
* ---- BNA: gnc = NOR3(DRB, YB, SH) = DR.Y.SHB
XMC7 gnc DRB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    ; as XMA7
XMC8 gnc YB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; as XMA8
XMC9 gnc SH VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; as XMA9
XMC10 zc1 DRB VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1     ; as XMA10
XMC11 zc2 YB zc1 VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; as XMA11
XMC12 gnc SH zc2 VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1       ; as XMA12
* ---- BNB: gpd = NAND3(DR, YB, SHB)
XMD1 gpd DR xd1 VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      ; as XMB1, YB for Y
XMD2 xd1 YB xd2 VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      ; as XMB2
XMD3 xd2 SHB VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1    ; as XMB3
XMD4 gpd DR VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; as XMB4
XMD5 gpd YB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; as XMB5
XMD6 gpd SHB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1      ; as XMB6
* ---- BNB: gnbb = OAI21(DRB, YB; SHB) = SH + DR.Y
XMD7 gnbb DRB xd3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1       ; as XMB7
XMD8 gnbb YB xd3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; as XMB8
XMD9 xd3 SHB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; as XMB9
XMD10 yd1 DRB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1     ; as XMB10
XMD11 gnbb YB yd1 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; as XMB11
XMD12 gnbb SHB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ; as XMB12
* ---- estimated wire loads (schematic; the layout's extraction replaces them) ----
XCW1 gpa VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW2 gna VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW3 gpb VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW4 gnb VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW5 gpc VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW6 gnc VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW7 gpd VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW8 gnbb VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW9 xa1 VSSA cparasitic C=2f                      ; estimated wire load, local net
XCW10 ya1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW11 za1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW12 za2 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW13 xb1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW14 xb2 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW15 xb3 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW16 yb1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW17 xc1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW18 yc1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW19 zc1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW20 zc2 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW21 xd1 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW22 xd2 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW23 xd3 VSSA cparasitic C=2f                     ; estimated wire load, local net
XCW24 yd1 VSSA cparasitic C=2f                     ; estimated wire load, local net
.ends refsw
