* int2: second integrator of Levsum, a plain fully differential SC integrator (delaying).
* Side A: summing node TA = the OTA's INN, Cint2 from OUTP. Side B mirrors it (TB = INP, OUTN).
* P1: Cs2 samples x1 (bottom plate on X1P for side A) with its top plate, shared with Cr2's top plates
*   (node UA), on VCMI; Cr2's bottom plates rest in the DAC's SH state (refsw with SH = P1D, DR = P2D).
* P2: UA joins TA, Cs2's bottom plate goes to VCMO (int1's output CM): Cs2 x1 enters, and Cr2's DAC adds
*   y Cr2 Vref (P plates on side A: y = 1 lowers x2). x2 += (Cs2/Cint2) x1 - (Cr2/Cint2) y Vref:
*   s2/s1 = 0.4 and 2 s2 = 0.2 of the plan's scaled MOD2.
* Cint2 stays in the loop in both phases; in P1 the OTA holds x2 for the comparator. A fixed 3 pF
* per output keeps the P1 hold loop (feedback ~0.8, light load) at 60 deg at the fast corner.
* RST (with RSTB) shorts the two summing nodes together and the two outputs together, in both phases:
* the two Cint2 then hold equal charge (no differential charge), their common-mode charge stays, and the
* OTA keeps its closed loop at its own input CM (no follower to VCMO, nothing pumped into VCMI or VCMO).
* A listed leaf cell of its own (simulated from its schematic); its ota_fc and cmfb_sc are those cells.
.subckt int2 VDDA VSSA X1P X1N CR2PA CR2PB CR2NA CR2NB OUTP OUTN VCMI VCMO VBP VBPC VBN VBNC VBX
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
XOTA VDDA VSSA TB TA OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc                ; the same OTA as int1
XCMFB VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB cmfb_sc           ; holds the output CM at VCMO
* ---- side A ----
XCS2A UA BS2A cap_cmim w=19.95u l=19.95u m=1              ; Cs2 0.6 pF: Cs2/Cint2 = s2/s1 = 0.4
XCR2AA UA CR2PA cap_cmim w=9.95u l=9.95u m=1              ; Cr2 half A, 0.15 pF: Cr2/Cint2 = 2 s2 = 0.2
XCR2AB UA CR2PB cap_cmim w=9.95u l=9.95u m=1              ; Cr2 half B, 0.15 pF (split: no CM charge)
XCI2A TA OUTP cap_cmim w=31.57u l=31.57u m=1              ; Cint2 1.5 pF: sets x2's swing +-0.2 V/side
XMBA1 BS2A P1D X1P VSSA sg13_lv_nmos w=6u l=0.5u ng=2 m=1 ; Cs2 to x1 in P1: TG for 0.3-0.8 V
XMBA2 BS2A P1DB X1P VDDA sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMBA3 BS2A P2D VCMO VSSA sg13_lv_nmos w=6u l=0.5u ng=2 m=1 ; Cs2 to VCMO in P2: TG at ~0.55 V
XMBA4 BS2A P2DB VCMO VDDA sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMUA1 UA P1 VCMI VSSA sg13_lv_nmos w=4u l=0.2u ng=1 m=1       ; top plates to VCMI in P1: NMOS at 0.35 V
XMUA2 UA P2 TA VSSA sg13_lv_nmos w=4u l=0.2u ng=1 m=1         ; top plates to TA in P2
XCLA OUTP VSSA cap_cmim w=44.67u l=44.67u m=1              ; fixed 3 pF load: PM of the P1 hold loop (review item plan-6)
XCWA1 TA VSSA cparasitic C=10f                             ; estimated wire load: summing node
XCWA2 OUTP VSSA cparasitic C=20f                           ; estimated wire load: output to comp
* ---- side B ----
XCS2B UB BS2B cap_cmim w=19.95u l=19.95u m=1              ; Cs2 0.6 pF
XCR2BA UB CR2NA cap_cmim w=9.95u l=9.95u m=1              ; Cr2 half A, 0.15 pF
XCR2BB UB CR2NB cap_cmim w=9.95u l=9.95u m=1              ; Cr2 half B, 0.15 pF
XCI2B TB OUTN cap_cmim w=31.57u l=31.57u m=1              ; Cint2 1.5 pF
XMBB1 BS2B P1D X1N VSSA sg13_lv_nmos w=6u l=0.5u ng=2 m=1 ; Cs2 to x1 in P1: TG
XMBB2 BS2B P1DB X1N VDDA sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMBB3 BS2B P2D VCMO VSSA sg13_lv_nmos w=6u l=0.5u ng=2 m=1 ; Cs2 to VCMO in P2: TG
XMBB4 BS2B P2DB VCMO VDDA sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMUB1 UB P1 VCMI VSSA sg13_lv_nmos w=4u l=0.2u ng=1 m=1       ; top plates to VCMI in P1
XMUB2 UB P2 TB VSSA sg13_lv_nmos w=4u l=0.2u ng=1 m=1         ; top plates to TB in P2
XCLB OUTN VSSA cap_cmim w=44.67u l=44.67u m=1              ; fixed 3 pF load: PM of the P1 hold loop (review item plan-6)
XCWB1 TB VSSA cparasitic C=10f                             ; estimated wire load: summing node
XCWB2 OUTN VSSA cparasitic C=20f                           ; estimated wire load: output to comp
* ---- reset: differential only ----
XMRT TA RST TB VSSA sg13_lv_nmos w=2u l=0.5u ng=1 m=1        ; summing nodes A to B at ~VCMI: NMOS alone conducts
XMRO1 OUTP RST OUTN VSSA sg13_lv_nmos w=4u l=0.5u ng=1 m=1   ; outputs A to B, x2 0.3-0.8 V: TG NMOS half
XMRO2 OUTP RSTB OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half: tau ~15 ns with 4.5 pF a side
.ends int2
