* supplies through 1 ohm; the bench's kit cells on their own source at the same voltage and ripple
* ripple: square, 23 MHz, 1 ns edges, each rail +-ripple, VDD and VSS in antiphase
.param ripple_delay=3.7n ripple_period=43.478n
.param ripple_high={ripple_period/2-1n}
vsupply VDD_SOURCE 0 pulse({vdd-ripple} {vdd+ripple} {ripple_delay} 1n 1n {ripple_high} {ripple_period})
rsupply VDD_SOURCE VDD 1
vground VSS_SOURCE 0 pulse({ripple} {-ripple} {ripple_delay} 1n 1n {ripple_high} {ripple_period})
rground VSS_SOURCE VSS 1
vbench VDDB_SOURCE 0 pulse({vdd-ripple} {vdd+ripple} {ripple_delay} 1n 1n {ripple_high} {ripple_period})
rbench VDDB_SOURCE VDDB 1
vbenchground VSSB_SOURCE 0 pulse({ripple} {-ripple} {ripple_delay} 1n 1n {ripple_high} {ripple_period})
rbenchground VSSB_SOURCE VSSB 1
