powerup: supply ramps of 10 ns and 10 us with CLK held high and low, and a start from WLEN high with the replica discharged
.param ripple=0 t_ramp=10n clk_hold=1 force=0
.param t_wait={t_ramp+20n}
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/macro.inc
.include $ROOT/build/stim/powerup.inc

* the macro's supply ramps from 0; the driving logic is already powered
vsupply VDD_SOURCE 0 pwl(0 0 {t_ramp} {vdd})
rsupply VDD_SOURCE VDD 1
vground VSS_SOURCE 0 0
rground VSS_SOURCE VSS 1
vbench VDDB_SOURCE 0 {vdd}
rbench VDDB_SOURCE VDDB 1
vbenchground VSSB_SOURCE 0 0
rbenchground VSSB_SOURCE VSSB 1

* forced start: WLEN held high and RDL low for 2 ns once the supply is up, then let go
vforce FORCE 0 pwl(0 0 {t_ramp+2n} 0 {t_ramp+2.1n} {force*vdd} {t_ramp+4n} {force*vdd} {t_ramp+4.1n} 0)
vforcehigh FORCE_HIGH 0 {vdd}
swlen xdut.wlen FORCE_HIGH FORCE 0 forcing
srdl xdut.rdl 0 FORCE 0 forcing
.model forcing sw vt={vdd/2} vh=0.05 ron=10 roff=1e12

.include $ROOT/benches/options.inc
* the step control held to trtol 1 (7 by default): in the 10 us ramp at ss_cold a 1 ns step
* carried the row predecoders through their switching at 0.80 V, Newton failed there, and
* ngspice restarts the kit's devices (OSDI) from the failed iterate, so no cut step recovered
.option trtol=1
.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)

* cases: 10 ns ramp, CLK high; 10 ns, CLK low; 10 us, CLK high; 10 us, CLK low; forced start
.control
set wr_singlescale
set wr_vecnames
tran 20p 96n 0 0.1n
wrdata powerup_1.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
destroy all
alterparam clk_hold=0
reset
tran 20p 96n 0 0.1n
wrdata powerup_2.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
destroy all
alterparam t_ramp=10u
alterparam clk_hold=1
reset
tran 100p 10.086u 0 1n
wrdata powerup_3.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
destroy all
alterparam clk_hold=0
reset
tran 100p 10.086u 0 1n
wrdata powerup_4.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
destroy all
alterparam t_ramp=10n
alterparam force=1
reset
tran 20p 96n 0 0.1n
wrdata powerup_5.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
.endc
.end
