* int1: first integrator of Levsum, fully differential, with gain-squared autozeroing
* (Wang and Harjani, Design of Modulators for Oversampled Converters, section 6.3, Fig. 6.6/6.7).
*
* Side A: summing node SA = the OTA's INN, fed back from OUTP. Side B mirrors it (SB = INP, OUTN).
* P2 (integrate): Cs bottom plates crossed (VINN on side A), so 2 Cs Vin enters; Cr's bottom plates
*   (ports CRPA/CRPB, CRNA/CRNB, driven by refsw with SH = P1D, DR = P2D) add y Cr Vref; Cint1 is in the
*   loop; the inner plates QA of C3, C4s and C4r sit on VCMI while C3's outer plate samples x1.
* P1 (autozero and hold): Cint1 floats and keeps its charge; QA joins SA, so C3 holds x1 at the output
*   while it drives int2's Cs2. Cs bottom plates go straight (VINP on side A) while C4s moves the opposite
*   way, and Cr's DAC returns to SH while C4r (refsw with SH = P2D, DR = P1D, same y) goes to DR: the
*   summing node sees no net charge, so it rests at -x1/A and the next P2 starts from the error it needs:
*   the integrator's leak falls from 1/A to 1/A^2, and the OTA offset is stored on Cs and Cr alike in both
*   phases (autozeroed).
* Summing-node switches run on P1/P2, bottom-plate switches on P1D/P2D, so the summing node opens first.
* Capacitors are 0.25 pF cap_cmim units (the common-centroid array of the layout), repeated, never m=.
* RST (with RSTB) shorts side A's Cint1 plates to side B's (IA1 to IB1, IA2 to IB2): the two caps share
* their charge, so the differential charge goes and the common-mode charge stays where it was; no charge
* enters VCMI or VCMO, and the OTA never becomes a follower. The integrator otherwise runs while RST is held.
.subckt int1 VDDA VSSA VINP VINN CRPA CRPB CRNA CRNB C4RPA C4RPB C4RNA C4RNB OUTP OUTN VCMI VCMO VBP VBPC
+ VBN VBNC VBX P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
XOTA VDDA VSSA SB SA OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc                ; the shared folded-cascode OTA
XCMFB VDDA VSSA OUTP OUTN CMC VBX VCMO P1D P1DB P2D P2DB cmfb_sc           ; holds the output CM at VCMO
* ---- side A ----
* Cs: 2 units, 0.5 pF (2 Cs / Cint1 = s1 = 0.25), top plate always on SA
XCSA1 SA BSA cap_cmim w=12.86u l=12.86u m=1              ; Cs unit 1 of 2: 2 Cs/Cint1 = 0.25
XCSA2 SA BSA cap_cmim w=12.86u l=12.86u m=1              ; Cs unit 2 of 2
XMSA1 BSA P1D VINP VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSA2 BSA P1DB VINP VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XMSA3 BSA P2D VINN VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSA4 BSA P2DB VINN VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
* Cr: two halves of 0.5 pF (split DAC: no common-mode charge), top plates always on SA
XCRAA1 SA CRPA cap_cmim w=12.86u l=12.86u m=1            ; Cr half A unit 1: Cr = 2 Cs, 1 pF
XCRAA2 SA CRPA cap_cmim w=12.86u l=12.86u m=1            ; Cr half A unit 2
XCRAB1 SA CRPB cap_cmim w=12.86u l=12.86u m=1            ; Cr half B unit 1
XCRAB2 SA CRPB cap_cmim w=12.86u l=12.86u m=1            ; Cr half B unit 2
* Cint1: 16 units, 4 pF (s1 = 0.25 with 2 Cs and Cr); floats in P1
XCIA1 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 1 of 16: 4 pF
XCIA2 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 2
XCIA3 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 3
XCIA4 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 4
XCIA5 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 5
XCIA6 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 6
XCIA7 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 7
XCIA8 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 8
XCIA9 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 9
XCIA10 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 10
XCIA11 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 11
XCIA12 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 12
XCIA13 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 13
XCIA14 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 14
XCIA15 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 15
XCIA16 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 16
XMIA1 IA1 P2 SA VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1     ; Cint1 to SA in P2: ~0.35 V, NMOS, 170-350 ohm
XMIA2 IA2 P2D OUTP VSSA sg13_lv_nmos w=32u l=0.5u ng=8 m=1 ; Cint1 to output after SA opens: TG, ~480 ohm worst
XMIA3 IA2 P2DB OUTP VDDA sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; PMOS half: x1 0.3-0.8 V, tau 1.9 ns with 4 pF
* C3 (8 units, 2 pF: P1 feedback factor ~0.37), C4s (2 units) and C4r (two halves of 2 units) share the
* inner node QA: on VCMI in P2, on SA in P1. QA is on every one of their top plates (TopMetal1, the plate
* with less stray to the substrate), as SA is on Cs and Cr's and IA1 on Cint1's.
XC3A1 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 1 of 8: 2 pF holds x1 in P1
XC3A2 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 2
XC3A3 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 3
XC3A4 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 4
XC3A5 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 5
XC3A6 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 6
XC3A7 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 7
XC3A8 QA OUTP cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 8
XC4SA1 QA B4A cap_cmim w=12.86u l=12.86u m=1             ; C4s unit 1 of 2: replica of Cs
XC4SA2 QA B4A cap_cmim w=12.86u l=12.86u m=1             ; C4s unit 2
XC4RAA1 QA C4RPA cap_cmim w=12.86u l=12.86u m=1          ; C4r half A unit 1: replica of Cr
XC4RAA2 QA C4RPA cap_cmim w=12.86u l=12.86u m=1          ; C4r half A unit 2
XC4RAB1 QA C4RPB cap_cmim w=12.86u l=12.86u m=1          ; C4r half B unit 1
XC4RAB2 QA C4RPB cap_cmim w=12.86u l=12.86u m=1          ; C4r half B unit 2
XMQA1 QA P2 VCMI VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1    ; QA to VCMI in P2: 3.5 pF, 170-350 ohm
XMQA2 QA P1 SA VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1      ; QA to SA in P1: in the C3 loop, 170-350 ohm
XM4A1 B4A P2D VINP VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4A2 B4A P2DB VINP VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XM4A3 B4A P1D VINN VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4A4 B4A P1DB VINN VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCWA1 SA VSSA cparasitic C=15f                            ; estimated wire load: summing node
XCWA2 OUTP VSSA cparasitic C=20f                          ; estimated wire load: output
XCWA3 QA VSSA cparasitic C=10f                            ; estimated wire load: replica node
* ---- side B (mirror of side A: SB = INP, OUTN, the n plates of the DACs) ----
XCSB1 SB BSB cap_cmim w=12.86u l=12.86u m=1              ; Cs unit 1 of 2
XCSB2 SB BSB cap_cmim w=12.86u l=12.86u m=1              ; Cs unit 2
XMSB1 BSB P1D VINN VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSB2 BSB P1DB VINN VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XMSB3 BSB P2D VINP VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSB4 BSB P2DB VINP VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCRBA1 SB CRNA cap_cmim w=12.86u l=12.86u m=1            ; Cr half A unit 1
XCRBA2 SB CRNA cap_cmim w=12.86u l=12.86u m=1            ; Cr half A unit 2
XCRBB1 SB CRNB cap_cmim w=12.86u l=12.86u m=1            ; Cr half B unit 1
XCRBB2 SB CRNB cap_cmim w=12.86u l=12.86u m=1            ; Cr half B unit 2
XCIB1 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 1 of 16
XCIB2 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 2
XCIB3 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 3
XCIB4 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 4
XCIB5 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 5
XCIB6 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 6
XCIB7 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 7
XCIB8 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 8
XCIB9 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1             ; Cint1 unit 9
XCIB10 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 10
XCIB11 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 11
XCIB12 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 12
XCIB13 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 13
XCIB14 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 14
XCIB15 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 15
XCIB16 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1            ; Cint1 unit 16
XMIB1 IB1 P2 SB VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1     ; Cint1 to SB in P2
XMIB2 IB2 P2D OUTN VSSA sg13_lv_nmos w=32u l=0.5u ng=8 m=1 ; Cint1 to output after SB opens: TG, ~480 ohm worst
XMIB3 IB2 P2DB OUTN VDDA sg13_lv_pmos w=32u l=0.13u ng=8 m=1 ; PMOS half: x1 0.3-0.8 V, tau 1.9 ns with 4 pF
XC3B1 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 1 of 8
XC3B2 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 2
XC3B3 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 3
XC3B4 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 4
XC3B5 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 5
XC3B6 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 6
XC3B7 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 7
XC3B8 QB OUTN cap_cmim w=12.86u l=12.86u m=1             ; C3 unit 8
XC4SB1 QB B4B cap_cmim w=12.86u l=12.86u m=1             ; C4s unit 1 of 2
XC4SB2 QB B4B cap_cmim w=12.86u l=12.86u m=1             ; C4s unit 2
XC4RBA1 QB C4RNA cap_cmim w=12.86u l=12.86u m=1          ; C4r half A unit 1
XC4RBA2 QB C4RNA cap_cmim w=12.86u l=12.86u m=1          ; C4r half A unit 2
XC4RBB1 QB C4RNB cap_cmim w=12.86u l=12.86u m=1          ; C4r half B unit 1
XC4RBB2 QB C4RNB cap_cmim w=12.86u l=12.86u m=1          ; C4r half B unit 2
XMQB1 QB P2 VCMI VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1    ; QB to VCMI in P2
XMQB2 QB P1 SB VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1      ; QB to SB in P1
XM4B1 B4B P2D VINN VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4B2 B4B P2DB VINN VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XM4B3 B4B P1D VINP VSSA sg13_lv_nmos w=5u l=0.5u ng=1 m=1     ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4B4 B4B P1DB VINP VDDA sg13_lv_pmos w=5u l=0.13u ng=1 m=1    ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCWB1 SB VSSA cparasitic C=15f                            ; estimated wire load: summing node
XCWB2 OUTN VSSA cparasitic C=20f                          ; estimated wire load: output
XCWB3 QB VSSA cparasitic C=10f                            ; estimated wire load: replica node
* ---- charge compensation of the output-side switches (Cint1 floats in P1) ----
* When P2D falls, the channel of the output-side transmission gate (its NMOS holds ~4x the PMOS's
* charge) lands on IA2 with IA1 already floating: both plates fell ~0.35 V, IA1 went below ground,
* the summing-node switch (gate low) then conducted in subthreshold from SA into IA1 all through P1,
* and the charge it moved, which depends on x1, made the integrator grow by 2.5e-3 a cycle at typ.
* Half-size dummies (source and drain on IA2, gates on the complementary phase) take that charge back.
XMDA1 IA2 P2DB IA2 VSSA sg13_lv_nmos w=16u l=0.5u ng=4 m=1   ; dummy: half of XMIA2's channel, on P2DB
XMDA2 IA2 P2D IA2 VDDA sg13_lv_pmos w=16u l=0.13u ng=4 m=1   ; dummy: half of XMIA3's channel, on P2D
XMDB1 IB2 P2DB IB2 VSSA sg13_lv_nmos w=16u l=0.5u ng=4 m=1   ; dummy: half of XMIB2's channel, on P2DB
XMDB2 IB2 P2D IB2 VDDA sg13_lv_pmos w=16u l=0.13u ng=4 m=1   ; dummy: half of XMIB3's channel, on P2D
* ---- reset: differential only (side A's Cint1 plates to side B's while RST is high) ----
* In P2 it shorts SA to SB and OUTP to OUTN (the OTA then holds zero difference, no CM path); in P1 it
* makes the two floating Cint1 share their charge. No series P1 switch: its inner nodes shared charge
* with one side's floating plates every P1.
XMR1 IA1 RST IB1 VSSA sg13_lv_nmos w=4u l=0.5u ng=1 m=1      ; top plates A to B: ~VCMI (0.3 V), NMOS alone conducts
XMR3 IA2 RST IB2 VSSA sg13_lv_nmos w=4u l=0.5u ng=1 m=1      ; bottom plates A to B: x1 0.3-0.8 V, TG NMOS half
XMR5 IA2 RSTB IB2 VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1    ; PMOS half: tau ~5 ns with the two 4 pF in series
.ends int1
