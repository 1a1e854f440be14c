readall: all 64 words at 100 MHz
.param ripple=0 t_max=1n
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/readall.inc
.include $ROOT/benches/record.inc
.end
