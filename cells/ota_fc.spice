* ota_fc: fully differential folded-cascode OTA of Levsum (both integrators).
* PMOS input pair (flicker, low input CM at VCMI), NMOS folding sinks split into a fixed part (VBN)
* and a common-mode control part (CMC, driven by cmfb_sc), NMOS cascodes (VBNC), PMOS cascode
* loads (sources on VBP, cascodes on VBPC). Unclocked. OUTP rises when INP rises.
* Currents (set by bias_wsc, 5 uA reference): tail 300 uA, pair 150 uA per side, sinks ~220 uA per
* side (~150 fixed + ~70 CMC), output branches 70 uA per side: 0.44 mA from VDDA. Slew per side:
* +70 uA (load current) and -150 uA (Itail/2) into the load; the low output-branch current buys
* gain at slow_1p08V_105C (folding-node conductance of the kit's NMOS at Vds ~0.25 V).
* Ports: VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
.subckt ota_fc VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XMT   TAIL VBP VDDA VDDA sg13_lv_pmos w=240u l=1u ng=60 m=1    ; tail 300 uA: 60 x 4u/1u bias unit, ro for CMRR
XMIP  FN INP TAIL TAIL sg13_lv_pmos w=240u l=0.3u ng=24 m=1     ; input p, 150 uA near weak inv., gm ~3.1 mS typ
XMIN  FP INN TAIL TAIL sg13_lv_pmos w=240u l=0.3u ng=24 m=1     ; input n, bulk at source: lower |Vth|, headroom
XMSFP FP VBN VSSA VSSA sg13_lv_nmos w=162u l=3u ng=27 m=1       ; fixed sink ~150 uA: 27 x 6u/3u unit (CM trim), ro
XMSFN FN VBN VSSA VSSA sg13_lv_nmos w=162u l=3u ng=27 m=1       ; fixed sink ~150 uA: 27 x 6u/3u unit (CM trim), ro
XMSCP FP CMC VSSA VSSA sg13_lv_nmos w=60u l=2u ng=15 m=1        ; CM control sink ~75 uA: 15 x VBX unit 4u/2u, ro
XMSCN FN CMC VSSA VSSA sg13_lv_nmos w=60u l=2u ng=15 m=1        ; CM control sink ~75 uA: 15 x VBX unit 4u/2u, ro
XMCNP OUTP VBNC FP VSSA sg13_lv_nmos w=80u l=0.6u ng=20 m=1     ; NMOS cascode 70 uA: 20 x 4u/0.6u, small fold C (PM)
XMCNN OUTN VBNC FN VSSA sg13_lv_nmos w=80u l=0.6u ng=20 m=1     ; NMOS cascode 70 uA: 20 x 4u/0.6u, small fold C (PM)
XMCPP OUTP VBPC LP VDDA sg13_lv_pmos w=28u l=0.3u ng=14 m=1     ; PMOS cascode 70 uA: 14 x 2u/0.3u bias unit
XMCPN OUTN VBPC LN VDDA sg13_lv_pmos w=28u l=0.3u ng=14 m=1     ; PMOS cascode 70 uA: 14 x 2u/0.3u bias unit
XMLP  LP VBP VDDA VDDA sg13_lv_pmos w=56u l=1u ng=14 m=1        ; PMOS load 70 uA: 14 x 4u/1u bias unit, ro
XMLN  LN VBP VDDA VDDA sg13_lv_pmos w=56u l=1u ng=14 m=1        ; PMOS load 70 uA: 14 x 4u/1u bias unit, ro
XCW1  TAIL VSSA cparasitic C=5f                                 ; estimated wire load
XCW2  FP VSSA cparasitic C=4f                                   ; estimated wire load
XCW3  FN VSSA cparasitic C=4f                                   ; estimated wire load
XCW4  OUTP VSSA cparasitic C=5f                                 ; estimated wire load
XCW5  OUTN VSSA cparasitic C=5f                                 ; estimated wire load
.ends ota_fc
