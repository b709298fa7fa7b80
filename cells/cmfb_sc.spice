* cmfb_sc: switched-capacitor common-mode feedback of the Levsum OTA (Wang and Harjani, section 6.4).
* Sense caps CS from OUTP and OUTN to CMC set the fast CM path. Two banks of switched caps CC are
* precharged to VCMO - VBX and put across (output, CMC) in turn: bank A precharges on P1D and is
* across on P2D, bank B the opposite, so the CM is refreshed in both phases and the output CM
* settles where out_cm - CMC = VCMO - VBX, i.e. at VCMO when the CM-control sinks sit at their
* replica level VBX. Transmission gates (PMOS bulk on VDDA) pass VCMO ~0.5-0.6 V, VBX ~0.35 V,
* outputs 0.3-0.8 V and CMC: NMOS at L = 0.5 um (the kit's NMOS threshold falls with length, so it
* conducts best at mid-rail at slow_1p08V_0C), PMOS at L = 0.13 um; Ron under 20 kohm over the range,
* tau with the 0.1 pF switched caps under 2 ns at slow_1p08V_0C.
* CM loop: (2 CS + 2 CC) against the CMC sinks' gates (~0.5 pF for two 80u/1u) gives CMC/out_cm
* ~0.5, for a CM unity-gain frequency a third or more of the differential loop's in every network.
* Load on each OTA output ~0.4 pF. Ports: VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB
.subckt cmfb_sc VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB
XCSP  OUTP CMC cap_cmim w=16.33u l=16.33u m=1                     ; sense 0.4 pF: CMC/out_cm ~0.5 with CMC sinks
XCSN  OUTN CMC cap_cmim w=16.33u l=16.33u m=1                     ; sense 0.4 pF, matched to XCSP
* ---- bank A: precharge on P1D, across output and CMC on P2D ----
XCCAP OAP CAP cap_cmim w=8.16u l=8.16u m=1                ; 0.1 pF: a third of CS, CM error /4 per phase
XMNAP1 OAP P1D VCMO VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to VCMO, NMOS half, L 0.5: mid-rail Ron
XMPAP1 OAP P1DB VCMO VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half, L 0.13: high levels
XMNAP2 CAP P1D VBX VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to VBX, NMOS half, L 0.5: mid-rail Ron
XMPAP2 CAP P1DB VBX VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half, L 0.13: high levels
XMNAP3 OAP P2D OUTP VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to OUTP, NMOS half, L 0.5: mid-rail Ron
XMPAP3 OAP P2DB OUTP VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to OUTP, PMOS half, L 0.13: high levels
XMNAP4 CAP P2D CMC VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to CMC, NMOS half, L 0.5: mid-rail Ron
XMPAP4 CAP P2DB CMC VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half, L 0.13: high levels
XCCAN OAN CAN cap_cmim w=8.16u l=8.16u m=1                ; 0.1 pF: a third of CS, CM error /4 per phase
XMNAN1 OAN P1D VCMO VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to VCMO, NMOS half, L 0.5: mid-rail Ron
XMPAN1 OAN P1DB VCMO VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half, L 0.13: high levels
XMNAN2 CAN P1D VBX VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to VBX, NMOS half, L 0.5: mid-rail Ron
XMPAN2 CAN P1DB VBX VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half, L 0.13: high levels
XMNAN3 OAN P2D OUTN VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to OUTN, NMOS half, L 0.5: mid-rail Ron
XMPAN3 OAN P2DB OUTN VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to OUTN, PMOS half, L 0.13: high levels
XMNAN4 CAN P2D CMC VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to CMC, NMOS half, L 0.5: mid-rail Ron
XMPAN4 CAN P2DB CMC VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half, L 0.13: high levels
* ---- bank B: precharge on P2D, across output and CMC on P1D ----
XCCBP OBP CBP cap_cmim w=8.16u l=8.16u m=1                ; 0.1 pF: a third of CS, CM error /4 per phase
XMNBP1 OBP P2D VCMO VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to VCMO, NMOS half, L 0.5: mid-rail Ron
XMPBP1 OBP P2DB VCMO VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half, L 0.13: high levels
XMNBP2 CBP P2D VBX VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to VBX, NMOS half, L 0.5: mid-rail Ron
XMPBP2 CBP P2DB VBX VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half, L 0.13: high levels
XMNBP3 OBP P1D OUTP VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to OUTP, NMOS half, L 0.5: mid-rail Ron
XMPBP3 OBP P1DB OUTP VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to OUTP, PMOS half, L 0.13: high levels
XMNBP4 CBP P1D CMC VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to CMC, NMOS half, L 0.5: mid-rail Ron
XMPBP4 CBP P1DB CMC VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half, L 0.13: high levels
XCCBN OBN CBN cap_cmim w=8.16u l=8.16u m=1                ; 0.1 pF: a third of CS, CM error /4 per phase
XMNBN1 OBN P2D VCMO VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to VCMO, NMOS half, L 0.5: mid-rail Ron
XMPBN1 OBN P2DB VCMO VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half, L 0.13: high levels
XMNBN2 CBN P2D VBX VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to VBX, NMOS half, L 0.5: mid-rail Ron
XMPBN2 CBN P2DB VBX VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half, L 0.13: high levels
XMNBN3 OBN P1D OUTN VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; O plate to OUTN, NMOS half, L 0.5: mid-rail Ron
XMPBN3 OBN P1DB OUTN VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; O plate to OUTN, PMOS half, L 0.13: high levels
XMNBN4 CBN P1D CMC VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 ; C plate to CMC, NMOS half, L 0.5: mid-rail Ron
XMPBN4 CBN P1DB CMC VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half, L 0.13: high levels
XCW1  CMC VSSA cparasitic C=5f                                    ; estimated wire load
.ends cmfb_sc
