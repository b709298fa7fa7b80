* bias_wsc: self-biased constant-gm bias of Levsum with wide-swing cascode outputs.
* A PMOS beta multiplier (K = 8, rppd in the source of the wide device) sets Iref ~5 uA with
* gm of its unit PMOS ~ 1/R, at the input pair's length and current density, so the OTA input
* gm tracks 1/R over corners. Mirrors give VBP/VBPC (PMOS current sources and cascodes) and
* VBN/VBNC (NMOS sinks and cascodes) by low-voltage cascode replicas of the OTA's own units (VBNC from a
* cascode unit on a triode device, so the folding node tracks the sinks' saturation over temperature); VBX is
* a replica of the OTA's CM-control sink (its nominal CMC level). VBN carries the gates of both OTAs'
* fixed sinks (90 to 160 pF): a boost (detector, follower) charges it at start-up and is off at the
* operating point, where the replica's diode alone holds VBN; no latch, one DC state. VCMO = 0.47 VDDA
* and VCMI = 0.25 VDDA come from one rppd divider (~10 uA), decoupled by 15 pF
* (VCMO) and 20 pF (VCMI). A start-up pulls the core on and turns off once biased.
* Unclocked. Ports: VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI
.subckt bias_wsc VDDA VSSA VBP VBPC VBN VBNC VBX VCMO VCMI
* ---- beta multiplier core ----
XMP1  NA NA VDDA VDDA sg13_lv_pmos w=6u l=0.3u ng=1 m=1          ; unit: pair length, pair current density
XMP2  NB NA NR NR sg13_lv_pmos w=48u l=0.3u ng=8 m=1             ; K = 8 units, bulk at source: dVgs = Iref R
XR1   VDDA NR sub! rppd w=1u l=87u m=1 b=0                       ; R ~22 kohm: Iref ~5 uA in moderate inversion
XMN1  NA NB VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1            ; mirror closing the loop, long L for ro
XMN2  NB NB VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1            ; NMOS reference diode, 5 uA
* ---- start-up: SU high pulls NA down until the core conducts; NB then holds SU low ----
XMS1  SU VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 m=1      ; weak pull-up, well under 1 uA
XMS2  SU NB VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 m=1            ; senses Iref: pulls SU low once biased
XMS3  NA SU VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 m=1          ; kicks the PMOS diode on, off when biased
* ---- VBP, VBPC: PMOS source and cascode gates ----
XMN3  VBP NB VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1           ; 5 uA into the VBP replica
XMPBC VBP VBPC YP VDDA sg13_lv_pmos w=2u l=0.3u ng=1 m=1         ; cascode replica: sets the source's Vds as in OTA
XMPB  YP VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1           ; source replica: unit of OTA tail (52) and loads (26)
XMN4  VBPC NB VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1          ; 5 uA into the VBPC diode
XMPCD VBPC VBPC VDDA VDDA sg13_lv_pmos w=1u l=1.5u ng=1 m=1      ; low W/L diode: sources ~0.2 V in saturation
* ---- VBN, VBNC, VBX: NMOS sink, cascode and CM-control gates ----
* VBN: the diode-connected replica sets it (one pole, stable with any load on VBN, from the cell's own
* 0.6 pF to both OTAs' 90-160 pF). A boost charges VBN while it is low: a detector (a quarter of the
* sink unit on VBN) against a load ~0.7 times its current at VBN's level drives the follower XMNF; the
* detector wins near the level and pulls ND to 0.05-0.06 V, 0.24-0.26 V under VBN, so at the operating
* point the follower is off and VBN is the replica's alone. No latch: VBN up only turns the boost off.
* A follower sourcing VBN from the replica's drain as VBN's driver (a loop through ND and VBN) met the
* start-up at 62-79 deg of margin with both OTAs on VBN but oscillated with the cell alone (crossover
* ~ loop gain x gm / C, 0.29-0.37 V on VBN): VBN's load differs between the benches.
XMP3  VBN VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1          ; 5 uA into the VBN replica
XMNNC VBN VBNC YN VSSA sg13_lv_nmos w=4u l=1u ng=1 m=1           ; cascode replica: unit of the OTA cascodes (4u/1u); drain at VBN, triode
XMNN  YN VBN VSSA VSSA sg13_lv_nmos w=12u l=6u ng=1 m=1          ; fixed-sink replica: unit of the OTA fixed sinks, L 6 for ro
XMND  ND VBN VSSA VSSA sg13_lv_nmos w=3u l=6u ng=1 m=1           ; boost detector: a quarter of the sink unit, ~1.4 uA at VBN's level
XMPD  ND VBP VDDA VDDA sg13_lv_pmos w=1.5u l=4u ng=1 m=1         ; detector load ~1 uA: at 2.5u the boost stayed on at slow_1p08V_0C
XMNF  NF ND VBN VSSA sg13_lv_nmos w=1u l=0.5u ng=1 m=1           ; boost follower: charges VBN while ND is high
XMPFL NF VBP VDDA VDDA sg13_lv_pmos w=12u l=1u ng=3 m=1          ; boost limit, 3 units (15 uA): with 6 int1_psr lost an op (sample 3)
XMP4  VBNC VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1         ; 5 uA into the VBNC diode
* The folding node (the fixed sinks' Vds) is VBNC less an OTA cascode's Vgs: held where the OTA was
* designed (within 4 mV), it gives the fixed sinks Vds - Vdsat = 53 mV at slow_1p08V_105C (Vds 0.250 V)
* and 33 mV at slow_1p08V_0C (0.170 V), 48 mV typ, 52 mV fast (operating point of bias_start's circuit).
XMNCD VBNC VBNC NC1 VSSA sg13_lv_nmos w=4u l=1u ng=1 m=1         ; VBNC = Vgs of a cascode unit (4u/1u as the OTA's) + Vds of XMNCB
XMNCB NC1 VBNC VSSA VSSA sg13_lv_nmos w=1.2u l=2.4u ng=1 m=1     ; triode, 0.14-0.22 V: L 2.4 puts VBNC, so the folding node, at its design level
XMP5  VBX VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=1          ; 5 uA into the VBX replica
XMNXC VBX VBNC YX VSSA sg13_lv_nmos w=4u l=1u ng=1 m=1           ; cascode replica: unit of the OTA cascodes; drain at VBX, triode at slow_1p08V_105C
XMNX  YX VBX VSSA VSSA sg13_lv_nmos w=4u l=1u ng=1 m=1           ; CM-control replica: unit of the OTA CMC sinks, L 1 for CM speed
* ---- decoupling of the gate lines (supply-referred: Vgs held under supply ripple) ----
XCBP  VDDA VBP cap_cmim w=20u l=20u m=1                          ; 0.6 pF: VBP follows VDDA ripple
XCBPC VDDA VBPC cap_cmim w=20u l=20u m=1                         ; 0.6 pF: VBPC follows VDDA ripple
XCBN  VBN VSSA cap_cmim w=20u l=20u m=1                          ; 0.6 pF: holds VBN against Cgd kicks
XCBNC VBNC VSSA cap_cmim w=20u l=20u m=1                         ; 0.6 pF: holds VBNC against Cgs kicks
XCBX  VBX VSSA cap_cmim w=25u l=25u m=1                          ; 0.9 pF: CMFB precharge draws from VBX
* ---- VCMO = 0.47 VDDA, VCMI = 0.25 VDDA: rppd divider, ~117 kohm, ~10 uA ----
* Charge per cycle (modulator at slow_1p08V_0C): VCMI takes int1's QA/QB (C3 + C4s + C4r, 3.5 pF a side)
* each P2, from the summing nodes' P1 level (1 to 2 mV off VCMI) and pulled through C3 by int1's output-CM
* kick at P2's start (~20 mV): ~60-80 fC a cycle; and int2's UA/UB (Cs2 + Cr2, 0.9 pF a side) each P1.
* VCMO takes Cs2's bottom plates (0.6 pF a side) each P2 and the CMFB precharge caps (49 fF, eight)
* every phase, at the output-CM error: ~10-20 fC. 10 pF gave 4.3 mV (VCMI) and 1 mV (VCMO) of steady
* ripple and a 44-58 kohm source shifted both by ~2 mV (average draw): the string draws twice the
* current (w 1 um: 22 and 29 kohm source, +6 uW) and the decoupling is 20 pF on VCMI, 15 pF on VCMO:
* 30/20 pF held the ripple to 4.0/0.6 mV but slowed the start-up to 5.7 us at the slow corners (5 us row).
XRD1  VDDA RD1 sub! rppd w=1u l=122.5u m=1 b=0                   ; top, 2 x 122.5 um = 0.531 of the string
XRD2  RD1 VCMO sub! rppd w=1u l=122.5u m=1 b=0                   ; top, second half
XRD3  VCMO VCMI sub! rppd w=1u l=101.5u m=1 b=0                  ; middle, 0.220 of the string
XRD4  VCMI VSSA sub! rppd w=1u l=115u m=1 b=0                    ; bottom, 0.249 of the string
XCO1  VCMO VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit: VCMO's kicks (10-20 fC) under 1 mV
XCO2  VCMO VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit 2
XCO3  VCMO VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit 3: total 15 pF on VCMO
XCI1  VCMI VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit: VCMI's P2 kick (60-80 fC) ~2 mV
XCI2  VCMI VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit 2
XCI3  VCMI VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit 3
XCI4  VCMI VSSA cap_cmim w=58u l=58u m=1                         ; 5 pF unit 4: total 20 pF on VCMI
XCW1  VCMO VSSA cparasitic C=10f                                 ; estimated wire load, long route
XCW2  VCMI VSSA cparasitic C=10f                                 ; estimated wire load, long route
XCW3  VBP VSSA cparasitic C=5f                                   ; estimated wire load
XCW4  VBN VSSA cparasitic C=5f                                   ; estimated wire load
.ends bias_wsc
