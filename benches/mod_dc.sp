Levsum mod_dc: the modulator on transistors at the DC input that `signoff sim ... --at uin=U` sets (make dc-sweep)
* uin (a fraction of the reference) comes from the run's header (--at uin=...): without it the deck
* stops on an unknown parameter. A short reset as in mod_zero, then the 288 cycles.
.param trst=150n
.include benches/mod_common.inc
.end
