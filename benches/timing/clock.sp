clock: CLK high and low times and frequency, words 0 and 29 alternating
.param ripple=0 t_max=1n
.param edge=0.08n clk_edge=0.08n t_first=5n t_high=5n t_low=5n t_after=2.5n reads=5
.param period={t_high+t_low}
.param t_stop={t_first+reads*period+1n}
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc

* clk_edge shorter than edge lets CLK high go below 80 ps at the source
vclk_source CLK_SOURCE 0 pulse(0 {vdd} {t_first} {clk_edge} {clk_edge} {t_high-clk_edge} {period} {reads})

* read k takes word 0 for k even and word 29 (011101) for k odd, the two differ in every bit;
* read k+1's address arrives t_after after read k's CLK rise
va0_source A0_SOURCE 0 pulse(0 {vdd} {t_first+t_after} {edge} {edge} {period-edge} {2*period})
va1_source A1_SOURCE 0 0
va2_source A2_SOURCE 0 pulse(0 {vdd} {t_first+t_after} {edge} {edge} {period-edge} {2*period})
va3_source A3_SOURCE 0 pulse(0 {vdd} {t_first+t_after} {edge} {edge} {period-edge} {2*period})
va4_source A4_SOURCE 0 pulse(0 {vdd} {t_first+t_after} {edge} {edge} {period-edge} {2*period})
va5_source A5_SOURCE 0 0

.include $ROOT/benches/record.inc
.end
