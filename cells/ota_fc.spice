* ota_fc: fully differential folded-cascode OTA of Levsum (both integrators).
* PMOS input pair (flicker, low input CM at VCMI), NMOS folding sinks split into a fixed part (VBN)
* and a common-mode control part (CMC, driven by cmfb_sc), NMOS cascodes (VBNC), PMOS cascode
* loads (sources on VBP, cascodes on VBPC). Unclocked. OUTP rises when INP rises.
* Currents (set by bias_wsc, 5 uA reference): tail 300 uA, pair 150 uA per side, sinks 250 uA per
* side (175 fixed + 75 CMC), output branches 100 uA per side: 0.5 mA from VDDA.
* Ports: VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
.subckt ota_fc VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XMT   TAIL VBP VDDA VDDA sg13_lv_pmos w=240u l=1u ng=60 m=1    ; tail 300 uA: 60 x 4u/1u bias unit, ro for CMRR
XMIP  FN INP TAIL TAIL sg13_lv_pmos w=160u l=0.3u ng=16 m=1     ; input p, 150 uA weak-moderate inv, gm ~2.5 mS
XMIN  FP INN TAIL TAIL sg13_lv_pmos w=160u l=0.3u ng=16 m=1     ; input n, bulk at source: lower |Vth|, headroom
XMSFP FP VBN VSSA VSSA sg13_lv_nmos w=128u l=2u ng=32 m=1       ; fixed sink: 32 x 4u/2u unit (CM error trim), L=2u
XMSFN FN VBN VSSA VSSA sg13_lv_nmos w=128u l=2u ng=32 m=1       ; fixed sink: 32 x 4u/2u unit (CM error trim), L=2u
XMSCP FP CMC VSSA VSSA sg13_lv_nmos w=30u l=1u ng=15 m=1        ; CM control sink 75 uA: 15 x VBX unit 2u/1u
XMSCN FN CMC VSSA VSSA sg13_lv_nmos w=30u l=1u ng=15 m=1        ; CM control sink 75 uA: 15 x VBX unit 2u/1u
XMCNP OUTP VBNC FP VSSA sg13_lv_nmos w=80u l=0.6u ng=20 m=1     ; NMOS cascode 100 uA: 20 x 4u/0.6u, small fold-node C
XMCNN OUTN VBNC FN VSSA sg13_lv_nmos w=80u l=0.6u ng=20 m=1     ; NMOS cascode 100 uA: 20 x 4u/0.6u, small fold-node C
XMCPP OUTP VBPC LP VDDA sg13_lv_pmos w=40u l=0.3u ng=20 m=1     ; PMOS cascode 100 uA: 20 x 2u/0.3u bias unit
XMCPN OUTN VBPC LN VDDA sg13_lv_pmos w=40u l=0.3u ng=20 m=1     ; PMOS cascode 100 uA: 20 x 2u/0.3u bias unit
XMLP  LP VBP VDDA VDDA sg13_lv_pmos w=80u l=1u ng=20 m=1        ; PMOS load 100 uA: 20 x 4u/1u bias unit, ro
XMLN  LN VBP VDDA VDDA sg13_lv_pmos w=80u l=1u ng=20 m=1        ; PMOS load 100 uA: 20 x 4u/1u bias unit, ro
XCW1  TAIL VSSA cparasitic C=5f                                 ; estimated wire load
XCW2  FP VSSA cparasitic C=4f                                   ; estimated wire load
XCW3  FN VSSA cparasitic C=4f                                   ; estimated wire load
XCW4  OUTP VSSA cparasitic C=5f                                 ; estimated wire load
XCW5  OUTN VSSA cparasitic C=5f                                 ; estimated wire load
.ends ota_fc
