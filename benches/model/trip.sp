aarom sense inverters' trip points: copies of each bit's clocked inverter enabled (sae at the rail, saeb at vss), input swept
.include header.spice
.include devices.inc

vr r 0 {vdd}
vin in 0 0

* each bit's inverter, seven copies with the nmos input's threshold raised by dvt (its gate
* dvt below the input) and seven with the pmos input's (its gate dvt above)
.include trips.inc

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < rail_count
  let rail = rail_first + k*rail_step
  alter vr dc = $&rail
  dc vin 0 $&rail $&trip_step
  wrdata trip_{$&k}.txt all
  let k = k + 1
end
.endc
.end
