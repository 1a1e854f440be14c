aarom precharge devices: a data line's off and on, a bitline's on, into the line, source and bulk at the rail
.include header.spice
.include devices.inc

vr r 0 {vdd}
vd dl 0 0
* ammeters positive from each device into its line, all lines on the one swept node
va dx dl 0
vaon dxon dl 0
vablon bxon dl 0
* the data line's precharge off (gate at the rail) and on (gate at vss), and the bitline's on
xp dx r r r dlpre
xpon dxon 0 r r dlpre
xblon bxon 0 r r blpre

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < rail_count
  let rail = rail_first + k*rail_step
  alter vr dc = $&rail
  dc vd 0 $&v_max $&v_step
  wrdata precharge_{$&k}.txt v(r) v(dl) i(va) i(vaon) i(vablon)
  let k = k + 1
end
.endc
.end
