standby: CLK held low on word 0, whose column holds the most contacted cells, 6 us to settle
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc

vclk_source CLK_SOURCE 0 0
va0_source A0_SOURCE 0 0
va1_source A1_SOURCE 0 0
va2_source A2_SOURCE 0 0
va3_source A3_SOURCE 0 0
va4_source A4_SOURCE 0 0
va5_source A5_SOURCE 0 0

* floating bitlines drain in about 0.5 us; the mean is taken over the last 1 us
.option method=gear
.save i(vsupply)
.tran 10n 6u
.meas tran current avg i(vsupply) from=5u to=6u
.meas tran i_standby_ua param='-current*1e6'

.control
run
.endc
.end
