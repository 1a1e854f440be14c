narrow: a 100 MHz stream with 1.5 ns CLK-high pulses, so the control ends each read after CLK falls
.param ripple=0 t_max=1n
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/narrow.inc
.include $ROOT/benches/record.inc
.end
