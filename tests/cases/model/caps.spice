* test case for tests/test_modelrun.py: the capacitors of int1 and int2 as the xschem netlists give
* them (other devices and cells between them), units of 12.86 um (0.2501 pF) and int2's own sizes
.subckt ota_fc VDDA VSSA INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XCW4 OUTP VSSA cparasitic C=5f
.ends ota_fc
.subckt int1 VDDA VSSA VINP VINN CRPA CRPB CRNA CRNB OUTP OUTN
XOTA VDDA VSSA SB SA OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XCSA1 SA BSA cap_cmim w=12.86u l=12.86u m=1
XCSA2 BSA SA cap_cmim w=12.86u l=12.86u m=1
XCRAA1 SA CRPA cap_cmim w=12.86u l=12.86u m=1
XCRAA2 SA CRPA cap_cmim w=12.86u l=12.86u m=1
XCRAB1 SA CRPB cap_cmim w=12.86u l=12.86u m=2
XCIA1 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1
XCIA2 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1
XCIA3 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1
XCIA4 IA1 IA2 cap_cmim w=12.86u l=12.86u m=1
XMIA1 IA1 P2 SA VSSA sg13_lv_nmos w=10u l=0.2u ng=2 m=1
XCSB1 SB BSB cap_cmim w=12.86u l=12.86u m=1
XCRBA1 SB CRNA cap_cmim w=12.86u l=12.86u m=1
XCRBA2 SB CRNA cap_cmim w=12.86u l=12.86u m=1
XCRBB1 SB CRNB cap_cmim w=12.86u l=12.86u m=1
XCRBB2 SB CRNB cap_cmim w=12.86u l=12.86u m=1
XCIB1 ib1 ib2 cap_cmim w=12.86u l=12.86u m=1
XCIB2 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1
XCIB3 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1
XCIB4 IB1 IB2 cap_cmim w=12.86u l=12.86u m=1
XCWA1 SA VSSA cparasitic C=15f
.ends int1
.subckt int2 VDDA VSSA X1P X1N CR2PA CR2PB CR2NA CR2NB OUTP OUTN
XCS2A UA BS2A cap_cmim w=19.95u l=19.95u m=1
XCR2AA UA CR2PA cap_cmim w=9.95u l=9.95u m=1
XCR2AB UA CR2PB cap_cmim w=9.95u l=9.95u m=1
XCI2A TA OUTP cap_cmim w=31.57u l=31.57u m=1
XCS2B UB BS2B cap_cmim w=19.95u l=19.95u m=1
XCR2BA UB CR2NA cap_cmim w=9.95u l=9.95u m=1
XCR2BB UB CR2NB cap_cmim w=9.95u l=9.95u m=1
XCI2B TB OUTN cap_cmim w=31.57u l=31.57u m=1
.ends int2
