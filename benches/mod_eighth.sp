Levsum mod_eighth: the modulator on transistors, DC input of one eighth of the reference (target density 0.5625, 9 ones in 16)
* After a long reset, RST_N low for 5 us (the review of the first cut: the resets pumped CM charge into
* VCMI and VCMO), then the 288 cycles; the CM references are judged in the reset's last 4 us, at its
* release and over the counted cycles.
.param uin=0.125 trst=5u
.include benches/mod_common.inc
.end
