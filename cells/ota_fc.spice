* ota_fc: fully differential folded-cascode OTA of Levsum (both integrators).
* PMOS input pair (flicker, low input CM at VCMI), NMOS folding sinks split into a fixed part (VBN)
* and a common-mode control part (CMC, driven by cmfb_sc), NMOS cascodes (VBNC), PMOS cascode
* loads (sources on VBP, cascodes on VBPC). Unclocked. OUTP rises when INP rises.
* Currents (set by bias_wsc, 5 uA reference): tail 280 uA, pair 140 uA per side, sinks 220 uA per
* side (160 fixed + 60 CMC), output branches 90 uA per side: 0.46 mA from VDDA. Slew per side +90 uA
* (load current) and -140 uA (Itail/2): closer to even than the first cut's +70/-150; a full balance
* (140 uA per branch) cost 2 to 4 dB of gain and missed 48 dB at slow_1p08V_105C (the output
* resistance falls with the branch current). The CMC sinks are short (L = 1 um) and few: their gm
* over gate capacitance, against cmfb_sc's 0.4 pF sense caps, puts the CM loop's unity-gain frequency
* at a third or more of the differential loop's in every network. The NMOS cascodes are L = 1 um
* (gm ro ~19 against ~15 at 0.6 um) at 3.75 uA a unit, below their replica's 5 uA, which lifts the
* folding node ~15 mV and keeps the sinks saturated at slow_1p08V_105C.
* Ports: VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
.subckt ota_fc VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XMT   TAIL VBP VDDA VDDA sg13_lv_pmos w=224u l=1u ng=56 m=1    ; tail 280 uA: 56 x 4u/1u bias unit, ro for CMRR
XMIP  FN INP TAIL TAIL sg13_lv_pmos w=240u l=0.3u ng=24 m=1     ; input p, 140 uA near weak inv., gm ~3 mS typ
XMIN  FP INN TAIL TAIL sg13_lv_pmos w=240u l=0.3u ng=24 m=1     ; input n, bulk at source: lower |Vth|, headroom
XMSFP FP VBN VSSA VSSA sg13_lv_nmos w=192u l=3u ng=32 m=1       ; fixed sink 160 uA: 32 x 6u/3u unit (CM trim), long for ro
XMSFN FN VBN VSSA VSSA sg13_lv_nmos w=192u l=3u ng=32 m=1       ; fixed sink 160 uA: 32 x 6u/3u unit (CM trim), long for ro
XMSCP FP CMC VSSA VSSA sg13_lv_nmos w=48u l=1u ng=12 m=1        ; CM control sink 60 uA: 12 x VBX unit 4u/1u, high gm/Cgg, ro
XMSCN FN CMC VSSA VSSA sg13_lv_nmos w=48u l=1u ng=12 m=1        ; CM control sink 60 uA: 12 x VBX unit 4u/1u, high gm/Cgg, ro
XMCNP OUTP VBNC FP VSSA sg13_lv_nmos w=96u l=1u ng=24 m=1       ; NMOS cascode 90 uA: 24 x 4u/1u, long: gm ro, fold node up
XMCNN OUTN VBNC FN VSSA sg13_lv_nmos w=96u l=1u ng=24 m=1       ; NMOS cascode 90 uA: 24 x 4u/1u, long: gm ro, fold node up
XMCPP OUTP VBPC LP VDDA sg13_lv_pmos w=36u l=0.3u ng=18 m=1     ; PMOS cascode 90 uA: 18 x 2u/0.3u bias unit
XMCPN OUTN VBPC LN VDDA sg13_lv_pmos w=36u l=0.3u ng=18 m=1     ; PMOS cascode 90 uA: 18 x 2u/0.3u bias unit
XMLP  LP VBP VDDA VDDA sg13_lv_pmos w=72u l=1u ng=18 m=1        ; PMOS load 90 uA: 18 x 4u/1u bias unit, ro
XMLN  LN VBP VDDA VDDA sg13_lv_pmos w=72u l=1u ng=18 m=1        ; PMOS load 90 uA: 18 x 4u/1u bias unit, ro
XCW1  TAIL VSSA cparasitic C=5f                                 ; estimated wire load
XCW2  FP VSSA cparasitic C=4f                                   ; estimated wire load
XCW3  FN VSSA cparasitic C=4f                                   ; estimated wire load
XCW4  OUTP VSSA cparasitic C=5f                                 ; estimated wire load
XCW5  OUTN VSSA cparasitic C=5f                                 ; estimated wire load
.ends ota_fc
