margin: every row of each bit's all-0 column and the lone 1, and the DC trip points of the same sense inverters
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/margin.inc

* trip points: a DC sweep after the reads, with SAE forced high, SAEB low and every
* data line joined to the sweep source; the switches are on only in DC
vforce FORCE 0 dc {vdd} pwl(0 0 1 0)
vforcehigh FORCE_HIGH 0 {vdd}
vsweep SWEEP 0 0
ssae xdut.sae FORCE_HIGH FORCE 0 forcing
ssaeb xdut.saeb 0 FORCE 0 forcing
sdl0 xdut.dl0 SWEEP FORCE 0 forcing
sdl1 xdut.dl1 SWEEP FORCE 0 forcing
sdl2 xdut.dl2 SWEEP FORCE 0 forcing
sdl3 xdut.dl3 SWEEP FORCE 0 forcing
.model forcing sw vt={vdd/2} vh=0.05 ron=10 roff=1e12
.nodeset v(xdut.wlen)=0

.include $ROOT/benches/options.inc
.save v(xdut.sae) v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3)
+ v(xdut.xsense.sn0) v(xdut.xsense.sn1) v(xdut.xsense.sn2) v(xdut.xsense.sn3)
.tran 100p {t_stop} 0 1n
.dc vsweep 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
setplot tran1
wrdata margin.txt v(xdut.sae) v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3)
setplot dc1
wrdata trip.txt v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3)
+ v(xdut.xsense.sn0) v(xdut.xsense.sn1) v(xdut.xsense.sn2) v(xdut.xsense.sn3)
.endc
.end
