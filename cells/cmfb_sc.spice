* cmfb_sc: switched-capacitor common-mode feedback of the Levsum OTA (Wang and Harjani, section 6.4).
* Sense caps CS from OUTP and OUTN to CMC set the fast CM path. Two banks of switched caps CC are
* precharged to VCMO - VBX and put across (output, CMC) in turn: bank A precharges on P1D and is
* across on P2D, bank B the opposite, so the CM is refreshed in both phases and the output CM
* settles where out_cm - CMC = VCMO - VBX, i.e. at VCMO when the CM-control sinks sit at their
* replica level VBX. Transmission gates (PMOS bulk on VDDA) pass VCMO ~0.5-0.6 V, VBX ~0.4 V,
* outputs 0.3-0.8 V and CMC at slow_1p08V_0C; caps of tens of fF need only tens of kohm.
* Load on each OTA output ~0.21 pF. Ports: VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB
.subckt cmfb_sc VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB
XCSP  OUTP CMC cap_cmim w=10u l=10u m=1                           ; sense 0.15 pF: CMC/out_cm ~0.6 with CMC sinks
XCSN  OUTN CMC cap_cmim w=10u l=10u m=1                           ; sense 0.15 pF, matched to XCSP
* ---- bank A: precharge on P1D, across output and CMC on P2D ----
XCCAP OAP CAP cap_cmim w=5.6u l=5.6u m=1                ; 49 fF: CM error /4 per phase, light load
XMNAP1 OAP P1D VCMO VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to VCMO, NMOS half
XMPAP1 OAP P1DB VCMO VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half
XMNAP2 CAP P1D VBX VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to VBX, NMOS half
XMPAP2 CAP P1DB VBX VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half
XMNAP3 OAP P2D OUTP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to OUTP, NMOS half
XMPAP3 OAP P2DB OUTP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to OUTP, PMOS half
XMNAP4 CAP P2D CMC VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to CMC, NMOS half
XMPAP4 CAP P2DB CMC VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half
XCCAN OAN CAN cap_cmim w=5.6u l=5.6u m=1                ; 49 fF: CM error /4 per phase, light load
XMNAN1 OAN P1D VCMO VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to VCMO, NMOS half
XMPAN1 OAN P1DB VCMO VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half
XMNAN2 CAN P1D VBX VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to VBX, NMOS half
XMPAN2 CAN P1DB VBX VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half
XMNAN3 OAN P2D OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to OUTN, NMOS half
XMPAN3 OAN P2DB OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to OUTN, PMOS half
XMNAN4 CAN P2D CMC VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to CMC, NMOS half
XMPAN4 CAN P2DB CMC VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half
* ---- bank B: precharge on P2D, across output and CMC on P1D ----
XCCBP OBP CBP cap_cmim w=5.6u l=5.6u m=1                ; 49 fF: CM error /4 per phase, light load
XMNBP1 OBP P2D VCMO VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to VCMO, NMOS half
XMPBP1 OBP P2DB VCMO VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half
XMNBP2 CBP P2D VBX VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to VBX, NMOS half
XMPBP2 CBP P2DB VBX VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half
XMNBP3 OBP P1D OUTP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to OUTP, NMOS half
XMPBP3 OBP P1DB OUTP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to OUTP, PMOS half
XMNBP4 CBP P1D CMC VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to CMC, NMOS half
XMPBP4 CBP P1DB CMC VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half
XCCBN OBN CBN cap_cmim w=5.6u l=5.6u m=1                ; 49 fF: CM error /4 per phase, light load
XMNBN1 OBN P2D VCMO VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to VCMO, NMOS half
XMPBN1 OBN P2DB VCMO VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to VCMO, PMOS half
XMNBN2 CBN P2D VBX VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to VBX, NMOS half
XMPBN2 CBN P2DB VBX VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to VBX, PMOS half
XMNBN3 OBN P1D OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; O plate to OUTN, NMOS half
XMPBN3 OBN P1DB OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; O plate to OUTN, PMOS half
XMNBN4 CBN P1D CMC VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; C plate to CMC, NMOS half
XMPBN4 CBN P1DB CMC VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; C plate to CMC, PMOS half
XCW1  CMC VSSA cparasitic C=5f                                    ; estimated wire load
.ends cmfb_sc
