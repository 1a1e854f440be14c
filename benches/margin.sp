margin: every row of each bit's all-0 column and the lone 1, then the trip points of the same sense inverters
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/margin.inc

* trip sweep: after the reads SAE is forced high and SAEB low, and every data line ramps 0 to vdd in 20 ns
vforce FORCE 0 pwl(0 0 {t_stop} 0 {t_stop+0.1n} {vdd})
vforcehigh FORCE_HIGH 0 {vdd}
vramp RAMP 0 pwl(0 0 {t_stop+2n} 0 {t_stop+22n} {vdd})
ssae xdut.sae FORCE_HIGH FORCE 0 forcing
ssaeb xdut.saeb 0 FORCE 0 forcing
sdl0 xdut.dl0 RAMP FORCE 0 forcing
sdl1 xdut.dl1 RAMP FORCE 0 forcing
sdl2 xdut.dl2 RAMP FORCE 0 forcing
sdl3 xdut.dl3 RAMP FORCE 0 forcing
.model forcing sw vt={vdd/2} vh=0.05 ron=1 roff=1e12

.include $ROOT/benches/options.inc
.save v(FORCE) v(xdut.sae) v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3)
+ v(xdut.xsense.sn0) v(xdut.xsense.sn1) v(xdut.xsense.sn2) v(xdut.xsense.sn3)
.tran 100p {t_stop+23n} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata margin.txt v(xdut.sae) v(FORCE) v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3)
+ v(xdut.xsense.sn0) v(xdut.xsense.sn1) v(xdut.xsense.sn2) v(xdut.xsense.sn3)
.endc
.end
