* Levsum int_loop_net.inc: the four loop networks of the OTA, for ota_loop and int1_overshoot.
* int1 and int2 as in the modulator (int1's outputs are int2's X1P/X1N), each built from the devices of
* its cell (cells/int1.spice, cells/int2.spice: kit cap_cmim of the real sizes, the real switch
* transistors, the estimated wire loads) except its ota_fc and cmfb_sc, which are instantiated here
* with their ports reachable: keep these lines in step with the cells. The switches are frozen in one
* phase: every phase line is tied through 100 ohm to its on or off level ({p2on} = 1: P2, P2D high, the
* integration phase; {p2on} = 0: P1, P1D high). The three refsw cells hold their plates as in that phase
* with y = +1 (Y at VDDD). Supplies, references and inputs come through the plan's source impedances.
* Probes (Tian's two-injection method, loop closed at DC: each is a 0 V voltage source in series and a
* 0 A current source into its forward node; AC magnitudes set from .control):
*   differential, int1: forward nodes l1xp/l1xn at the OTA's INP/INN, return nodes the summing nodes
*   l1sb/l1sa; int2: l2xp/l2xn, return l2tb/l2ta. The p and n probes are driven in antiphase, so each
*   measures the differential half circuit. Common mode: forward node l1cmx at the OTA's CMC port,
*   return node l1cmf the CMFB's CMC node (int2: l2cmx, l2cmf). VS.. are 0 V senses of the current into
*   the OTA's pin.
* Capacitor-only nodes (summing nodes, the floating Cint1 plates in P1, CMC) get bench-only DC paths
* of 1e11 H ({ldc}: 6e14 ohm at 1 kHz, a short at DC, so gate leakage cannot move the point) from the
* DC equivalent of the switched-capacitor loop that holds them in operation: each summing node from
* VCMI shifted by half the differential output (the integrator's charge balance drives the output
* difference to zero), the floating Cint1 plates from the nodes they join in P2, CMC from
* VBX + output CM - VCMO (the level the SC CMFB settles to). They are not in the loop at the measured
* frequencies; ota_loop repeats every figure with them x10.
.param p2on=1 ldc=1e11
.param v1d=0 i1d=0 v1c=0 i1c=0 v2d=0 i2d=0 v2c=0 i2c=0
VLDDA lvdda_s 0 {vdd}
RLDDA lvdda_s lvdda 0.5
VLDDD lvddd_s 0 {vddd}
RLDDD lvddd_s lvddd 0.5
VLREFP lvrefp_s 0 0.85
RLREFP lvrefp_s lvrefp 50
CLREFP lvrefp 0 100p
VLREFN lvrefn_s 0 0.35
RLREFN lvrefn_s lvrefn 50
CLREFN lvrefn 0 100p
VLINP lvinp_s 0 0.6
RLINP lvinp_s lvinp 1k
VLINN lvinn_s 0 0.6
RLINN lvinn_s lvinn 1k
* frozen phases, each through 100 ohm to its level; reset off; y = +1
VLP1 lp1_s 0 {vddd*(1-p2on)}
RLP1 lp1_s lp1 100
VLP1B lp1b_s 0 {vddd*p2on}
RLP1B lp1b_s lp1b 100
VLP1D lp1d_s 0 {vddd*(1-p2on)}
RLP1D lp1d_s lp1d 100
VLP1DB lp1db_s 0 {vddd*p2on}
RLP1DB lp1db_s lp1db 100
VLP2 lp2_s 0 {vddd*p2on}
RLP2 lp2_s lp2 100
VLP2B lp2b_s 0 {vddd*(1-p2on)}
RLP2B lp2b_s lp2b 100
VLP2D lp2d_s 0 {vddd*p2on}
RLP2D lp2d_s lp2d 100
VLP2DB lp2db_s 0 {vddd*(1-p2on)}
RLP2DB lp2db_s lp2db 100
VLRST lrst_s 0 0
RLRST lrst_s lrst 100
VLRSTB lrstb_s 0 {vddd}
RLRSTB lrstb_s lrstb 100
VLY ly_s 0 {vddd}
RLY ly_s ly 100
VLYB lyb_s 0 0
RLYB lyb_s lyb 100
* the bias, as in the modulator (one bias_wsc for both integrators)
XLB lvdda 0 lvbp lvbpc lvbn lvbnc lvbx lvcmo lvcmi bias_wsc
* the DACs: Cr of int1 (SH = P1D, DR = P2D), its replica C4r (SH = P2D, DR = P1D), Cr2 of int2
XLD1 lvddd 0 lvrefp lvrefn l1crpa l1crpb l1crna l1crnb ly lyb lp1d lp1db lp2d lp2db refsw
XLD4 lvddd 0 lvrefp lvrefn l1c4rpa l1c4rpb l1c4rna l1c4rnb ly lyb lp2d lp2db lp1d lp1db refsw
XLD2 lvddd 0 lvrefp lvrefn l2crpa l2crpb l2crna l2crnb ly lyb lp1d lp1db lp2d lp2db refsw
* ---- int1's OTA and CMFB with their probes ----
XLA1 lvdda 0 l1ip l1in l1outp l1outn l1cmo lvbp lvbpc lvbn lvbnc ota_fc
XLF1 lvdda 0 l1outp l1outn l1cmf lvbx lvcmo lp1d lp1db lp2d lp2db cmfb_sc
VS1P l1xp l1ip 0
VI1P l1xp l1sb dc 0 ac {v1d} 0
II1P 0 l1xp dc 0 ac {i1d} 0
VS1N l1xn l1in 0
VI1N l1xn l1sa dc 0 ac {v1d} 180
II1N 0 l1xn dc 0 ac {i1d} 180
VS1C l1cmx l1cmo 0
VI1C l1cmx l1cmf dc 0 ac {v1c} 0
II1C 0 l1cmx dc 0 ac {i1c} 0
* ---- int2's OTA and CMFB with their probes ----
XLA2 lvdda 0 l2ip l2in l2outp l2outn l2cmo lvbp lvbpc lvbn lvbnc ota_fc
XLF2 lvdda 0 l2outp l2outn l2cmf lvbx lvcmo lp1d lp1db lp2d lp2db cmfb_sc
VS2P l2xp l2ip 0
VI2P l2xp l2tb dc 0 ac {v2d} 0
II2P 0 l2xp dc 0 ac {i2d} 0
VS2N l2xn l2in 0
VI2N l2xn l2ta dc 0 ac {v2d} 180
II2N 0 l2xn dc 0 ac {i2d} 180
VS2C l2cmx l2cmo 0
VI2C l2cmx l2cmf dc 0 ac {v2c} 0
II2C 0 l2cmx dc 0 ac {i2c} 0
* starting guesses for the operating point (the P1 networks need them at slow_1p08V_0C)
.nodeset v(lvbp)={vdd-0.55} v(lvbpc)={vdd-0.72} v(lvbn)=0.32 v(lvbnc)=0.52 v(lvbx)=0.35
.nodeset v(lvcmo)={0.47*vdd} v(lvcmi)={0.25*vdd} v(l1outp)={0.47*vdd} v(l1outn)={0.47*vdd}
.nodeset v(l2outp)={0.47*vdd} v(l2outn)={0.47*vdd} v(l1sa)={0.25*vdd} v(l1sb)={0.25*vdd}
.nodeset v(l2ta)={0.25*vdd} v(l2tb)={0.25*vdd} v(l1cmf)=0.35 v(l2cmf)=0.35
* the comparator's input load on int2
CL2P l2outp 0 20f
CL2N l2outn 0 20f
* ---- bench-only DC paths (see above) ----
EL1SA l1sa_dc 0 vol='V(lvcmi) + 0.5*(V(l1outp)-V(l1outn))'
LL1SA l1sa_dc l1sa {ldc}
EL1SB l1sb_dc 0 vol='V(lvcmi) - 0.5*(V(l1outp)-V(l1outn))'
LL1SB l1sb_dc l1sb {ldc}
EL1IA l1ia_dc 0 vol='V(l1sa)'
LL1IA l1ia_dc l1_ia1 {ldc}
EL1IB l1ib_dc 0 vol='V(l1sb)'
LL1IB l1ib_dc l1_ib1 {ldc}
EL1OA l1oa_dc 0 vol='V(l1outp)'
LL1OA l1oa_dc l1_ia2 {ldc}
EL1OB l1ob_dc 0 vol='V(l1outn)'
LL1OB l1ob_dc l1_ib2 {ldc}
EL1CM l1cm_dc 0 vol='V(lvbx) + 0.5*(V(l1outp)+V(l1outn)) - V(lvcmo)'
LL1CM l1cm_dc l1cmf {ldc}
EL2TA l2ta_dc 0 vol='V(lvcmi) + 0.5*(V(l2outp)-V(l2outn))'
LL2TA l2ta_dc l2ta {ldc}
EL2TB l2tb_dc 0 vol='V(lvcmi) - 0.5*(V(l2outp)-V(l2outn))'
LL2TB l2tb_dc l2tb {ldc}
EL2CM l2cm_dc 0 vol='V(lvbx) + 0.5*(V(l2outp)+V(l2outn)) - V(lvcmo)'
LL2CM l2cm_dc l2cmf {ldc}
* ---- int1's network: every device of cells/int1.spice but XOTA and XCMFB; its nodes prefixed l1_ ----
XCSA1L1 l1sa l1_bsa cap_cmim w=12.86u l=12.86u m=1  ; Cs unit 1 of 2: 2 Cs/Cint1 = 0.25
XCSA2L1 l1sa l1_bsa cap_cmim w=12.86u l=12.86u m=1  ; Cs unit 2 of 2
XMSA1L1 l1_bsa lp1d lvinp 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSA2L1 l1_bsa lp1db lvinp lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XMSA3L1 l1_bsa lp2d lvinn 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSA4L1 l1_bsa lp2db lvinn lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCRAA1L1 l1sa l1crpa cap_cmim w=12.86u l=12.86u m=1  ; Cr half A unit 1: Cr = 2 Cs, 1 pF
XCRAA2L1 l1sa l1crpa cap_cmim w=12.86u l=12.86u m=1  ; Cr half A unit 2
XCRAB1L1 l1sa l1crpb cap_cmim w=12.86u l=12.86u m=1  ; Cr half B unit 1
XCRAB2L1 l1sa l1crpb cap_cmim w=12.86u l=12.86u m=1  ; Cr half B unit 2
XCIA1L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 1 of 16: 4 pF
XCIA2L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 2
XCIA3L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 3
XCIA4L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 4
XCIA5L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 5
XCIA6L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 6
XCIA7L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 7
XCIA8L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 8
XCIA9L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 9
XCIA10L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 10
XCIA11L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 11
XCIA12L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 12
XCIA13L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 13
XCIA14L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 14
XCIA15L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 15
XCIA16L1 l1_ia1 l1_ia2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 16
XMIA1L1 l1_ia1 lp2 l1sa 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1  ; Cint1 to SA in P2: ~0.35 V, NMOS, 170-350 ohm
XMIA2L1 l1_ia2 lp2d l1outp 0 sg13_lv_nmos w=32u l=0.5u ng=8 m=1  ; Cint1 to output after SA opens: TG, ~480 ohm worst
XMIA3L1 l1_ia2 lp2db l1outp lvdda sg13_lv_pmos w=32u l=0.13u ng=8 m=1  ; PMOS half: x1 0.3-0.8 V, tau 1.9 ns with 4 pF
XMIA4L1 l1_ia1 lrst l1_iar1 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1  ; reset, in series with P1: Cint1 is cleared only
XMIA6L1 l1_iar1 lp1 l1_ia2 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1  ; while it floats, so P2 never sees a follower
XMIA5L1 l1_ia1 lrstb l1_iar2 lvdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half of the reset TG
XMIA7L1 l1_iar2 lp1b l1_ia2 lvdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half, in series with P1B
XC3A1L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 1 of 8: 2 pF holds x1 in P1
XC3A2L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 2
XC3A3L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 3
XC3A4L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 4
XC3A5L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 5
XC3A6L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 6
XC3A7L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 7
XC3A8L1 l1outp l1_qa cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 8
XC4SA1L1 l1_qa l1_b4a cap_cmim w=12.86u l=12.86u m=1  ; C4s unit 1 of 2: replica of Cs
XC4SA2L1 l1_qa l1_b4a cap_cmim w=12.86u l=12.86u m=1  ; C4s unit 2
XC4RAA1L1 l1_qa l1c4rpa cap_cmim w=12.86u l=12.86u m=1  ; C4r half A unit 1: replica of Cr
XC4RAA2L1 l1_qa l1c4rpa cap_cmim w=12.86u l=12.86u m=1  ; C4r half A unit 2
XC4RAB1L1 l1_qa l1c4rpb cap_cmim w=12.86u l=12.86u m=1  ; C4r half B unit 1
XC4RAB2L1 l1_qa l1c4rpb cap_cmim w=12.86u l=12.86u m=1  ; C4r half B unit 2
XMQA1L1 l1_qa lp2 lvcmi 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1  ; QA to VCMI in P2: 3.5 pF, 170-350 ohm
XMQA2L1 l1_qa lp1 l1sa 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1  ; QA to SA in P1: in the C3 loop, 170-350 ohm
XM4A1L1 l1_b4a lp2d lvinp 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4A2L1 l1_b4a lp2db lvinp lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XM4A3L1 l1_b4a lp1d lvinn 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4A4L1 l1_b4a lp1db lvinn lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCWA1L1 l1sa 0 cparasitic C=15f  ; estimated wire load: summing node
XCWA2L1 l1outp 0 cparasitic C=20f  ; estimated wire load: output
XCWA3L1 l1_qa 0 cparasitic C=10f  ; estimated wire load: replica node
XCSB1L1 l1sb l1_bsb cap_cmim w=12.86u l=12.86u m=1  ; Cs unit 1 of 2
XCSB2L1 l1sb l1_bsb cap_cmim w=12.86u l=12.86u m=1  ; Cs unit 2
XMSB1L1 l1_bsb lp1d lvinn 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSB2L1 l1_bsb lp1db lvinn lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XMSB3L1 l1_bsb lp2d lvinp 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XMSB4L1 l1_bsb lp2db lvinp lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCRBA1L1 l1sb l1crna cap_cmim w=12.86u l=12.86u m=1  ; Cr half A unit 1
XCRBA2L1 l1sb l1crna cap_cmim w=12.86u l=12.86u m=1  ; Cr half A unit 2
XCRBB1L1 l1sb l1crnb cap_cmim w=12.86u l=12.86u m=1  ; Cr half B unit 1
XCRBB2L1 l1sb l1crnb cap_cmim w=12.86u l=12.86u m=1  ; Cr half B unit 2
XCIB1L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 1 of 16
XCIB2L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 2
XCIB3L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 3
XCIB4L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 4
XCIB5L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 5
XCIB6L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 6
XCIB7L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 7
XCIB8L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 8
XCIB9L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 9
XCIB10L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 10
XCIB11L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 11
XCIB12L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 12
XCIB13L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 13
XCIB14L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 14
XCIB15L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 15
XCIB16L1 l1_ib1 l1_ib2 cap_cmim w=12.86u l=12.86u m=1  ; Cint1 unit 16
XMIB1L1 l1_ib1 lp2 l1sb 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1  ; Cint1 to SB in P2
XMIB2L1 l1_ib2 lp2d l1outn 0 sg13_lv_nmos w=32u l=0.5u ng=8 m=1  ; Cint1 to output after SB opens: TG, ~480 ohm worst
XMIB3L1 l1_ib2 lp2db l1outn lvdda sg13_lv_pmos w=32u l=0.13u ng=8 m=1  ; PMOS half: x1 0.3-0.8 V, tau 1.9 ns with 4 pF
XMIB4L1 l1_ib1 lrst l1_ibr1 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1  ; reset, in series with P1: Cint1 is cleared only
XMIB6L1 l1_ibr1 lp1 l1_ib2 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1  ; while it floats, so P2 never sees a follower
XMIB5L1 l1_ib1 lrstb l1_ibr2 lvdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half of the reset TG
XMIB7L1 l1_ibr2 lp1b l1_ib2 lvdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half, in series with P1B
XC3B1L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 1 of 8
XC3B2L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 2
XC3B3L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 3
XC3B4L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 4
XC3B5L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 5
XC3B6L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 6
XC3B7L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 7
XC3B8L1 l1outn l1_qb cap_cmim w=12.86u l=12.86u m=1  ; C3 unit 8
XC4SB1L1 l1_qb l1_b4b cap_cmim w=12.86u l=12.86u m=1  ; C4s unit 1 of 2
XC4SB2L1 l1_qb l1_b4b cap_cmim w=12.86u l=12.86u m=1  ; C4s unit 2
XC4RBA1L1 l1_qb l1c4rna cap_cmim w=12.86u l=12.86u m=1  ; C4r half A unit 1
XC4RBA2L1 l1_qb l1c4rna cap_cmim w=12.86u l=12.86u m=1  ; C4r half A unit 2
XC4RBB1L1 l1_qb l1c4rnb cap_cmim w=12.86u l=12.86u m=1  ; C4r half B unit 1
XC4RBB2L1 l1_qb l1c4rnb cap_cmim w=12.86u l=12.86u m=1  ; C4r half B unit 2
XMQB1L1 l1_qb lp2 lvcmi 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1  ; QB to VCMI in P2
XMQB2L1 l1_qb lp1 l1sb 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1  ; QB to SB in P1
XM4B1L1 l1_b4b lp2d lvinn 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4B2L1 l1_b4b lp2db lvinn lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XM4B3L1 l1_b4b lp1d lvinp 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1  ; TG NMOS: L 0.5 conducts best at 0.6 V (Vth falls with L)
XM4B4L1 l1_b4b lp1db lvinp lvdda sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; TG PMOS: tau 1.5 ns with Cs at slow_1p08V_0C
XCWB1L1 l1sb 0 cparasitic C=15f  ; estimated wire load: summing node
XCWB2L1 l1outn 0 cparasitic C=20f  ; estimated wire load: output
XCWB3L1 l1_qb 0 cparasitic C=10f  ; estimated wire load: replica node
* ---- int2's network: every device of cells/int2.spice but XOTA and XCMFB; its nodes prefixed l2_ ----
XCS2AL2 l2_ua l2_bs2a cap_cmim w=19.95u l=19.95u m=1  ; Cs2 0.6 pF: Cs2/Cint2 = s2/s1 = 0.4
XCR2AAL2 l2_ua l2crpa cap_cmim w=9.95u l=9.95u m=1  ; Cr2 half A, 0.15 pF: Cr2/Cint2 = 2 s2 = 0.2
XCR2ABL2 l2_ua l2crpb cap_cmim w=9.95u l=9.95u m=1  ; Cr2 half B, 0.15 pF (split: no CM charge)
XCI2AL2 l2ta l2outp cap_cmim w=31.57u l=31.57u m=1  ; Cint2 1.5 pF: sets x2's swing +-0.2 V/side
XMBA1L2 l2_bs2a lp1d l1outp 0 sg13_lv_nmos w=6u l=0.5u ng=2 m=1  ; Cs2 to x1 in P1: TG for 0.3-0.8 V
XMBA2L2 l2_bs2a lp1db l1outp lvdda sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMBA3L2 l2_bs2a lp2d lvcmo 0 sg13_lv_nmos w=6u l=0.5u ng=2 m=1  ; Cs2 to VCMO in P2: TG at ~0.55 V
XMBA4L2 l2_bs2a lp2db lvcmo lvdda sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMUA1L2 l2_ua lp1 lvcmi 0 sg13_lv_nmos w=4u l=0.2u ng=1 m=1  ; top plates to VCMI in P1: NMOS at 0.35 V
XMUA2L2 l2_ua lp2 l2ta 0 sg13_lv_nmos w=4u l=0.2u ng=1 m=1  ; top plates to TA in P2
XMRA1L2 l2ta lrst l2outp 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1  ; reset: shorts Cint2
XMRA2L2 l2ta lrstb l2outp lvdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half of the reset TG
XCLAL2 l2outp 0 cap_cmim w=44.67u l=44.67u m=1  ; fixed 3 pF load: PM of the P1 hold loop (review item plan-6)
XCWA1L2 l2ta 0 cparasitic C=10f  ; estimated wire load: summing node
XCWA2L2 l2outp 0 cparasitic C=20f  ; estimated wire load: output to comp
XCS2BL2 l2_ub l2_bs2b cap_cmim w=19.95u l=19.95u m=1  ; Cs2 0.6 pF
XCR2BAL2 l2_ub l2crna cap_cmim w=9.95u l=9.95u m=1  ; Cr2 half A, 0.15 pF
XCR2BBL2 l2_ub l2crnb cap_cmim w=9.95u l=9.95u m=1  ; Cr2 half B, 0.15 pF
XCI2BL2 l2tb l2outn cap_cmim w=31.57u l=31.57u m=1  ; Cint2 1.5 pF
XMBB1L2 l2_bs2b lp1d l1outn 0 sg13_lv_nmos w=6u l=0.5u ng=2 m=1  ; Cs2 to x1 in P1: TG
XMBB2L2 l2_bs2b lp1db l1outn lvdda sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMBB3L2 l2_bs2b lp2d lvcmo 0 sg13_lv_nmos w=6u l=0.5u ng=2 m=1  ; Cs2 to VCMO in P2: TG
XMBB4L2 l2_bs2b lp2db lvcmo lvdda sg13_lv_pmos w=6u l=0.13u ng=2 m=1  ; PMOS half: tau 1.6 ns with Cs2 at slow-cold
XMUB1L2 l2_ub lp1 lvcmi 0 sg13_lv_nmos w=4u l=0.2u ng=1 m=1  ; top plates to VCMI in P1
XMUB2L2 l2_ub lp2 l2tb 0 sg13_lv_nmos w=4u l=0.2u ng=1 m=1  ; top plates to TB in P2
XMRB1L2 l2tb lrst l2outn 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1  ; reset: shorts Cint2
XMRB2L2 l2tb lrstb l2outn lvdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; PMOS half of the reset TG
XCLBL2 l2outn 0 cap_cmim w=44.67u l=44.67u m=1  ; fixed 3 pF load: PM of the P1 hold loop (review item plan-6)
XCWB1L2 l2tb 0 cparasitic C=10f  ; estimated wire load: summing node
XCWB2L2 l2outn 0 cparasitic C=20f  ; estimated wire load: output to comp
