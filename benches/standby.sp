standby: CLK held low on word 0, whose column holds the most contacted cells, 6 us to settle
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc

vclk_source CLK_SOURCE 0 0
va0_source A0_SOURCE 0 0
va1_source A1_SOURCE 0 0
va2_source A2_SOURCE 0 0
va3_source A3_SOURCE 0 0
va4_source A4_SOURCE 0 0
va5_source A5_SOURCE 0 0

* floating bitlines drain in about 0.5 us; the mean is taken over the last 1 us
.include $ROOT/benches/options.inc
.save i(vsupply)
.tran 10n 6u

.control
run
meas tran i_supply avg i(vsupply) from=5u to=6u
let i_standby_ua = -i_supply*1e6
echo "i_standby_ua = $&i_standby_ua"
.endc
.end
