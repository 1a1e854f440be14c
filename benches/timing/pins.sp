pins: charge each input pin draws over its rising and falling edge, macro idle with CLK low
.param ripple=0 t_max=0.05n
.param edge=0.08n width=5n t_a0=5n t_a1=15n t_a2=25n t_a3=35n t_a4=45n t_a5=55n t_clk=65n
.param t_stop={t_clk+2*width}
* 1.5 kohm stands for the kit buffer that drives the pins in the read benches,
* whose output resistance is about 1.2 to 1.6 kohm at mid-swing at tt
.param r_source=1.5k
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/idle.inc

* each pin alone through r_source; the read benches also hang the Q flip-flops' clocks on CLK,
* so the pins are driven here without benches/macro.inc
vclk_source CLK_SOURCE 0 pulse(0 {vdd} {t_clk} {edge} {edge} {width-edge} {2*width} 1)
va0_source A0_SOURCE 0 pulse(0 {vdd} {t_a0} {edge} {edge} {width-edge} {2*width} 1)
va1_source A1_SOURCE 0 pulse(0 {vdd} {t_a1} {edge} {edge} {width-edge} {2*width} 1)
va2_source A2_SOURCE 0 pulse(0 {vdd} {t_a2} {edge} {edge} {width-edge} {2*width} 1)
va3_source A3_SOURCE 0 pulse(0 {vdd} {t_a3} {edge} {edge} {width-edge} {2*width} 1)
va4_source A4_SOURCE 0 pulse(0 {vdd} {t_a4} {edge} {edge} {width-edge} {2*width} 1)
va5_source A5_SOURCE 0 pulse(0 {vdd} {t_a5} {edge} {edge} {width-edge} {2*width} 1)
rclk CLK_SOURCE CLK {r_source}
ra0 A0_SOURCE A0 {r_source}
ra1 A1_SOURCE A1 {r_source}
ra2 A2_SOURCE A2 {r_source}
ra3 A3_SOURCE A3 {r_source}
ra4 A4_SOURCE A4 {r_source}
ra5 A5_SOURCE A5 {r_source}

xdut CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS aarom

.include $ROOT/benches/options.inc
.save v(CLK) v(A0) v(A1) v(A2) v(A3) v(A4) v(A5) i(vclk_source) i(va0_source) i(va1_source)
+ i(va2_source) i(va3_source) i(va4_source) i(va5_source)
.tran 10p {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata pins.txt v(CLK) v(A0) v(A1) v(A2) v(A3) v(A4) v(A5) i(vclk_source) i(va0_source)
+ i(va1_source) i(va2_source) i(va3_source) i(va4_source) i(va5_source)
.endc
.end
