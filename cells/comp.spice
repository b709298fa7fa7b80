* comp: Levsum regenerative latch comparator (Wang and Harjani, section 6.5, Fig. 6.11)
* Ports: VDDA VSSA analog supply; VDDD logic supply (clock inverters, output gates); INP INN inputs
* (int2 outputs, CM 0.5-0.6 V); CLK = P2D (reset while high, regenerate from its fall); CLKD = P1D
* (enables the PMOS pull-up latch); OUTP OUTN (low in reset; OUTP high when INP > INN); VBN tail bias.
* Reset (CLK high): the latch nodes A, B are precharged to VDDA (P, Q follow to VDDA - Vth). The tail
* stays on (its current flows through the reset devices while CLK is high), so the pair's common
* source does not jump at the decision and kick the inputs through Cgs. From CLK's fall the tail (VBN
* mirror) discharges P, Q through the input pair and A, B through the NMOS cross-coupled latch; the
* side with the larger input falls first and regenerates. At CLKD's rise the PMOS cross-coupled pull-up latch restores the high
* side to VDDA and holds the decision through P1. The output gates are clocked inverters
* (NOR with CLK): low in reset, OUTP = not A, OUTN = not B.
.subckt comp VDDA VSSA VDDD INP INN CLK CLKD OUTP OUTN VBN
* ---- clock inverters on VDDD: ckb = not CLK, cdb = not CLKD
XMK1N ckb CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      ; drives 3 small gates
XMK1P ckb CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1        ; 2:1 for equal edges
XMK2N cdb CLKD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; drives the pull-up header
XMK2P cdb CLKD VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1       ; 2:1 for equal edges
* ---- tail: VBN mirror, always on
XMT1 ts VBN VSSA VSSA sg13_lv_nmos w=18u l=3u ng=3 m=1            ; 3 x the 6u/3u sink unit of VBN: ~17 uA, tracks the bias
* ---- input pair: W.L = 1 um2 each for Vth matching; INP up pulls P, then A, down first
XM1 P INP ts VSSA sg13_lv_nmos w=1.5u l=0.7u ng=1 m=1             ; narrow W, long L: less kickback
XM2 Q INN ts VSSA sg13_lv_nmos w=1.5u l=0.7u ng=1 m=1             ; matched to XM1
* ---- NMOS cross-coupled latch on the pair drains
XM3 A B P VSSA sg13_lv_nmos w=2u l=0.2u ng=1 m=1                  ; regeneration gm, L for matching
XM4 B A Q VSSA sg13_lv_nmos w=2u l=0.2u ng=1 m=1                  ; matched to XM3
* ---- PMOS pull-up latch, enabled by CLKD through the header
XMH H cdb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1            ; header, on while CLKD high
XM5 A B H VDDA sg13_lv_pmos w=1u l=0.2u ng=1 m=1                  ; restores the high side
XM6 B A H VDDA sg13_lv_pmos w=1u l=0.2u ng=1 m=1                  ; matched to XM5
* ---- reset: precharge A, B to VDDA and equalise them while CLK high; P, Q follow through
*      XM3, XM4 to about VDDA - Vth (a smaller swing at the inputs' drains than a full precharge)
XMR1 A ckb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1           ; precharge A in < 1 ns
XMR2 B ckb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1           ; precharge B
XMR5 A ckb B VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1              ; equaliser A-B
* ---- clocked output gates on VDDD: OUTP = NOR(A, CLK), OUTN = NOR(B, CLK)
XMO1 OUTP A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1        ; pull-down by A
XMO2 OUTP CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      ; holds OUTP low in reset
XMO3 op1 CLK VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1         ; series pull-up, 2x
XMO4 OUTP A op1 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1           ; series pull-up, 2x
XMO5 OUTN B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1        ; as XMO1
XMO6 OUTN CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      ; as XMO2
XMO7 on1 CLK VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1         ; as XMO3
XMO8 OUTN B on1 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1           ; as XMO4
XCW1 A VSSA cparasitic C=2f                                       ; estimated wire load
XCW2 B VSSA cparasitic C=2f                                       ; estimated wire load
.ends comp
