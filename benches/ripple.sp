ripple: the 64 words, then the all-0 and all-1 words alternating, under antiphase rail ripple
* the supply edges need steps of 0.2 ns at most: with 1 ns steps gear stalled at ss_cold
.param ripple=0.1 t_max=0.2n
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/ripple.inc
.include $ROOT/benches/record.inc
* the step control held to trtol 1 (7 by default), after benches/options.inc so that it holds there
* too: steps of 90 to 140 ps let the replica's discharge and the sense firing into one step
* inside a ripple edge, Newton failed there, and ngspice restarts the kit's devices (OSDI) from the
* failed iterate, so no cut step recovered
.option trtol=1
.end
