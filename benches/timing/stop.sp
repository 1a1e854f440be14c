stop: reads around a CLK held low and a CLK held high, words 0 and 29 alternating
.param ripple=0 t_max=1n
.param edge=0.08n t_first=5n period=10n hold_low=5n hold_high=5n
* seven reads; CLK stays low for hold_low after read 3 (Q holds word 29) and high for hold_high
* from read 4's rise (Q holds word 0); read 5's column, last precharged for read 3, floats through both
.param r1={t_first+period} r2={r1+period} r3={r2+period} r4={r3+period/2+hold_low}
.param r5={r4+hold_high+period/2} r6={r5+period}
.param t_stop={r6+period+1n}
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc

vclk_source CLK_SOURCE 0 pwl(0 0 {t_first} 0 {t_first+edge} {vdd} {t_first+period/2} {vdd}
+ {t_first+period/2+edge} 0 {r1} 0 {r1+edge} {vdd} {r1+period/2} {vdd} {r1+period/2+edge} 0
+ {r2} 0 {r2+edge} {vdd} {r2+period/2} {vdd} {r2+period/2+edge} 0
+ {r3} 0 {r3+edge} {vdd} {r3+period/2} {vdd} {r3+period/2+edge} 0
+ {r4} 0 {r4+edge} {vdd} {r4+hold_high} {vdd} {r4+hold_high+edge} 0
+ {r5} 0 {r5+edge} {vdd} {r5+period/2} {vdd} {r5+period/2+edge} 0
+ {r6} 0 {r6+edge} {vdd} {r6+period/2} {vdd} {r6+period/2+edge} 0)

* read k takes word 0 for k even and word 29 (011101) for k odd; read k+1's address arrives
* a quarter period after read k's rise, so it waits at the open latches through the low stop
* and at the closed ones through the high stop
.param ta0={t_first+period/4} ta1={r1+period/4} ta2={r2+period/4} ta3={r3+period/4}
.param ta4={r4+period/4} ta5={r5+period/4}
va0_source A0_SOURCE 0 pwl(0 0 {ta0} 0 {ta0+edge} {vdd} {ta1} {vdd} {ta1+edge} 0 {ta2} 0 {ta2+edge} {vdd}
+ {ta3} {vdd} {ta3+edge} 0 {ta4} 0 {ta4+edge} {vdd} {ta5} {vdd} {ta5+edge} 0)
va1_source A1_SOURCE 0 0
va2_source A2_SOURCE 0 pwl(0 0 {ta0} 0 {ta0+edge} {vdd} {ta1} {vdd} {ta1+edge} 0 {ta2} 0 {ta2+edge} {vdd}
+ {ta3} {vdd} {ta3+edge} 0 {ta4} 0 {ta4+edge} {vdd} {ta5} {vdd} {ta5+edge} 0)
va3_source A3_SOURCE 0 pwl(0 0 {ta0} 0 {ta0+edge} {vdd} {ta1} {vdd} {ta1+edge} 0 {ta2} 0 {ta2+edge} {vdd}
+ {ta3} {vdd} {ta3+edge} 0 {ta4} 0 {ta4+edge} {vdd} {ta5} {vdd} {ta5+edge} 0)
va4_source A4_SOURCE 0 pwl(0 0 {ta0} 0 {ta0+edge} {vdd} {ta1} {vdd} {ta1+edge} 0 {ta2} 0 {ta2+edge} {vdd}
+ {ta3} {vdd} {ta3+edge} 0 {ta4} 0 {ta4+edge} {vdd} {ta5} {vdd} {ta5+edge} 0)
va5_source A5_SOURCE 0 0

.include $ROOT/benches/record.inc
.end
