Levsum mod_eighth: the modulator on transistors, DC input of one eighth of the reference (target density 0.5625, 9 ones in 16)
.param uin=0.125 trst=150n
.include benches/mod_common.inc
.end
