aarom column mux: current from bitline to data line over both on the grid, gate at vss and at each rail
.include header.spice
.include devices.inc

vg g 0 0
vb b 0 0
vd dl 0 0
* ammeter positive from the bitline into the device; bulk at vss as in the core
va b bx 0
xm bx g dl 0 mux

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k <= rail_count
  let gate = 0
  if k > 0
    let gate = rail_first + (k - 1)*rail_step
  end
  alter vg dc = $&gate
  dc vd 0 $&v_max $&v_step vb 0 $&v_max $&v_step
  wrdata mux_{$&k}.txt v(g) v(b) v(dl) i(va)
  let k = k + 1
end
.endc
.end
