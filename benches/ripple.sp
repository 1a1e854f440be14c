ripple: the 64 words, then the all-0 and all-1 words alternating, under antiphase rail ripple
* the supply edges need steps of 0.2 ns at most: with 1 ns steps gear stalled at ss_cold
.param ripple=0.1 t_max=0.2n
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/ripple.inc
.include $ROOT/benches/record.inc
.end
