* Levsum bench fixture: supplies, references, reset and input through their source impedances (the
* plan's Interfaces); the clock is benches/clock.inc or the bench's own. Needs .param uin (input as a
* fraction of the reference, VINP - VINN = uin * 0.5 V) and trst (time RST_N rises). The corner sets {vdd} (VDDA) and {vddd} (VDDD).
* rppd bodies (sub!) to the substrate at ground
.global sub!
VSUB sub! 0 0
VDDA_S vdda_src 0 {vdd}
RDDA vdda_src VDDA 0.5
VDDD_S vddd_src 0 {vddd}
RDDD vddd_src VDDD 0.5
VREFP_S vrefp_src 0 0.85
RREFP vrefp_src VREFP 50
CREFP VREFP 0 100p
VREFN_S vrefn_src 0 0.35
RREFN vrefn_src VREFN 50
CREFN VREFN 0 100p
* reset, active low, from 50 ohm with 0.2 ns edges
VRST_S rst_src 0 PULSE(0 {vddd} {trst} 0.2n 0.2n 1 2)
RRST rst_src RST_N 50
* differential input about 0.60 V, 1 kohm per side
VINP_S vinp_src 0 {0.6 + 0.25*uin}
RINP vinp_src VINP 1k
VINN_S vinn_src 0 {0.6 - 0.25*uin}
RINN vinn_src VINN 1k
