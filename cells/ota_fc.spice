* ota_fc: fully differential folded-cascode OTA of Levsum (both integrators).
* PMOS input pair (flicker, low input CM at VCMI), NMOS folding sinks split into a fixed part (VBN)
* and a common-mode control part (CMC, driven by cmfb_sc), NMOS cascodes (VBNC), PMOS cascode
* loads (sources on VBP, cascodes on VBPC). Unclocked. OUTP rises when INP rises.
* Currents (set by bias_wsc, 5 uA reference): tail 260 uA, pair 130 uA per side, sinks 240 uA per
* side (180 fixed + 60 CMC; the CMFB adds the rest), output branches 130 uA per side = Itail/2:
* 0.52 mA from VDDA. Slew +-Itail/2 per side, even, so a step leaves the output CM where it was and
* the folding node does not charge up when the pair is fully steered.
* Gain at the balanced currents: the fixed sinks are long (L = 6 um) and the NMOS cascodes L = 1 um
* (gm ro ~19 against ~15 at 0.6 um) at 3.8 uA a unit, below their replica's 5 uA, which lifts the
* folding node ~15 mV so the sinks stay saturated at slow_1p08V_105C.
* CM loop: the CMC sinks are short (L = 1 um) and few; their gm over gate capacitance, against
* cmfb_sc's 0.4 pF sense caps, puts the CM loop's unity-gain frequency at a third or more of the
* differential loop's in every network.
* Ports: VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
.subckt ota_fc VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XMT   TAIL VBP VDDA VDDA sg13_lv_pmos w=208u l=1u ng=52 m=1    ; tail 260 uA: 52 x 4u/1u bias unit, ro for CMRR
XMIP  FN INP TAIL TAIL sg13_lv_pmos w=240u l=0.3u ng=24 m=1     ; input p, 130 uA near weak inv., gm ~2.9 mS typ
XMIN  FP INN TAIL TAIL sg13_lv_pmos w=240u l=0.3u ng=24 m=1     ; input n, bulk at source: lower |Vth|, headroom
XMSFP FP VBN VSSA VSSA sg13_lv_nmos w=432u l=6u ng=36 m=1       ; fixed sink 180 uA: 36 x 12u/6u unit (CM trim), L = 6 um for ro
XMSFN FN VBN VSSA VSSA sg13_lv_nmos w=432u l=6u ng=36 m=1       ; fixed sink 180 uA: 36 x 12u/6u unit (CM trim), L = 6 um for ro
XMSCP FP CMC VSSA VSSA sg13_lv_nmos w=48u l=1u ng=12 m=1        ; CM control sink 60 uA: 12 x VBX unit 4u/1u, high gm/Cgg, ro
XMSCN FN CMC VSSA VSSA sg13_lv_nmos w=48u l=1u ng=12 m=1        ; CM control sink 60 uA: 12 x VBX unit 4u/1u, high gm/Cgg, ro
XMCNP OUTP VBNC FP VSSA sg13_lv_nmos w=136u l=1u ng=34 m=1      ; NMOS cascode 130 uA: 34 x 4u/1u, long: gm ro, fold node up
XMCNN OUTN VBNC FN VSSA sg13_lv_nmos w=136u l=1u ng=34 m=1      ; NMOS cascode 130 uA: 34 x 4u/1u, long: gm ro, fold node up
XMCPP OUTP VBPC LP VDDA sg13_lv_pmos w=52u l=0.3u ng=26 m=1     ; PMOS cascode 130 uA: 26 x 2u/0.3u bias unit
XMCPN OUTN VBPC LN VDDA sg13_lv_pmos w=52u l=0.3u ng=26 m=1     ; PMOS cascode 130 uA: 26 x 2u/0.3u bias unit
XMLP  LP VBP VDDA VDDA sg13_lv_pmos w=104u l=1u ng=26 m=1       ; PMOS load 130 uA = Itail/2: 26 x 4u/1u bias unit
XMLN  LN VBP VDDA VDDA sg13_lv_pmos w=104u l=1u ng=26 m=1       ; PMOS load 130 uA = Itail/2: 26 x 4u/1u bias unit
XCW1  TAIL VSSA cparasitic C=5f                                 ; estimated wire load
XCW2  FP VSSA cparasitic C=4f                                   ; estimated wire load
XCW3  FN VSSA cparasitic C=4f                                   ; estimated wire load
XCW4  OUTP VSSA cparasitic C=5f                                 ; estimated wire load
XCW5  OUTN VSSA cparasitic C=5f                                 ; estimated wire load
.ends ota_fc
