energy: 32 reads of a seeded random address sequence at 100 MHz
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/energy.inc

* the first two reads warm the macro up; the 32 after them are counted
.meas tran charge integ i(vsupply) from=25n to=345n
.meas tran e_read_pj param='-charge*vdd/32*1e12'
.option method=gear
.save v(CLK) i(vsupply)
.tran 100p {t_stop} 0 1n

.control
run
.endc
.end
