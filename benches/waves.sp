waves: two reads of the access sequence with the core's inner nets saved for the datasheet's plot
* read 3 is word 60 (row 15, column 0: bit 0 stored 0 on BL0), read 4 is word 29
* (row 7, column 1: bit 0 stored 1 on BL1), so BL0 and BL1 each show a read and a hold
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/access.inc

.include $ROOT/benches/options.inc
.save v(CLK) v(xdut.wl15) v(xdut.wl7) v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.dl0) v(xdut.sae) v(Q0)
.tran 100p 56n 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(CLK) v(xdut.wl15) v(xdut.wl7) v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.dl0) v(xdut.sae) v(Q0)
.endc
.end
