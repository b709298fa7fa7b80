Levsum mod_quarter: the modulator on transistors, DC input of a quarter of the reference (target 0.625)
.param uin=0.25 trst=150n
.include benches/mod_common.inc
.end
