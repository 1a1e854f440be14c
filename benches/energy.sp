energy: 32 reads of a seeded random address sequence at 100 MHz
.param ripple=0
.include $ROOT/cells/aarom.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/idle.inc
.include $ROOT/build/stim/energy.inc

.include $ROOT/benches/options.inc
.save v(VDD_SOURCE) i(vsupply)
* steps of at most 10 ps, so that the step control cannot move the peak current
.tran 10p {t_stop} 0 10p

.control
run
* the first two reads warm the macro up; the 32 after them are counted
meas tran q_supply integ i(vsupply) from=25n to=345n
meas tran v_supply avg v(VDD_SOURCE) from=25n to=345n
let e_read_pj = -q_supply*v_supply/32*1e12
echo "e_read_pj = $&e_read_pj"
* the macro's peak and rms supply current through its 1 ohm feed over the same reads
meas tran i_low min i(vsupply) from=25n to=345n
meas tran i_rms rms i(vsupply) from=25n to=345n
let i_peak_ma = -i_low*1e3
let i_rms_ua = i_rms*1e6
echo "i_peak_ma = $&i_peak_ma"
echo "i_rms_ua = $&i_rms_ua"
.endc
.end
