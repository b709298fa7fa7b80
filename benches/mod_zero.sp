Levsum mod_zero: the modulator on transistors, DC input of zero (target 0.5)
.param uin=0 trst=150n
.include benches/mod_common.inc
.end
