access: a dozen reads that toggle every Q both ways on the slowest cells
.param ripple=0 t_max=1n
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/access.inc
.include $ROOT/benches/record.inc
.end
