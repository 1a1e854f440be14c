address: setup and hold of the address to the CLK rise, words 0 and 29 alternating
.param ripple=0 t_max=1n
.param edge=0.08n t_first=5n period=10n reads=5 t_change=-5n
.param t_stop={t_first+reads*period+1n}
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc

* clk at 50% duty, low before the first rise so the first read is precharged
vclk_source CLK_SOURCE 0 pulse(0 {vdd} {t_first} {edge} {edge} {period/2-edge} {period} {reads})

* read k takes word 0 for k even and word 29 (011101) for k odd, the two differ in every bit;
* each read's address arrives t_change after that read's CLK rise (before it when negative),
* so read k's hold ends when read k+1's address arrives, t_change+period after read k's rise
va0_source A0_SOURCE 0 pulse(0 {vdd} {t_first+period+t_change} {edge} {edge} {period-edge} {2*period})
va1_source A1_SOURCE 0 0
va2_source A2_SOURCE 0 pulse(0 {vdd} {t_first+period+t_change} {edge} {edge} {period-edge} {2*period})
va3_source A3_SOURCE 0 pulse(0 {vdd} {t_first+period+t_change} {edge} {edge} {period-edge} {2*period})
va4_source A4_SOURCE 0 pulse(0 {vdd} {t_first+period+t_change} {edge} {edge} {period-edge} {2*period})
va5_source A5_SOURCE 0 0

* clk, a0 and q at the pins, for the setup and hold measured there
.include $ROOT/benches/options.inc
.save v(CLK) v(A0) v(Q0) v(Q1) v(Q2) v(Q3)
.tran 100p {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata reads.txt v(CLK) v(A0) v(Q0) v(Q1) v(Q2) v(Q3)
.endc
.end
