ripple: the 64 words, then the all-0 and all-1 words alternating, under antiphase rail ripple
.param ripple=0.1
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/ripple.inc
.include $ROOT/benches/record.inc
.end
