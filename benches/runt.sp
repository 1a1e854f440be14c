runt: a 100 MHz stream with one 150 ps CLK-low runt
.param ripple=0 t_max=1n
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/runt.inc
.include $ROOT/benches/record.inc
.end
