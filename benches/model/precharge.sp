aarom data-line precharge: off current into a data line, gate, source and bulk at the rail
.include header.spice
.include devices.inc

vr r 0 {vdd}
vd dl 0 0
* ammeter positive from the device into the data line
va dx dl 0
xp dx r r r dlpre

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < rail_count
  let rail = rail_first + k*rail_step
  alter vr dc = $&rail
  dc vd 0 $&v_max $&v_step
  wrdata precharge_{$&k}.txt v(r) v(dl) i(va)
  let k = k + 1
end
.endc
.end
