aarom data cell: drain current at each gate voltage and threshold shift, and its off current
.include header.spice
.include devices.inc

* drain on the grid; gate on the same grid, as the wordline rises; source and bulk at vss
vd d 0 0
vg g 0 {vdd}

* gate offset -dvt: the threshold raised by dvt
vo0 g0 g {-dvt0}
vo1 g1 g {-dvt1}
vo2 g2 g {-dvt2}
vo3 g3 g {-dvt3}
vo4 g4 g {-dvt4}
vo5 g5 g {-dvt5}
vo6 g6 g {-dvt6}

* each copy through its own ammeter, positive into the drain
va0 d d0 0
va1 d d1 0
va2 d d2 0
va3 d d3 0
va4 d d4 0
va5 d d5 0
va6 d d6 0
xc0 d0 g0 0 0 cell
xc1 d1 g1 0 0 cell
xc2 d2 g2 0 0 cell
xc3 d3 g3 0 0 cell
xc4 d4 g4 0 0 cell
xc5 d5 g5 0 0 cell
xc6 d6 g6 0 0 cell

* off current: gate at vss, no shift
vaoff d doff 0
xcoff doff 0 0 0 cell

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < v_count
  let gate = k*v_step
  alter vg dc = $&gate
  dc vd 0 $&v_max $&v_step
  wrdata cell_{$&k}.txt v(g) v(d) i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(va6) i(vaoff)
  let k = k + 1
end
.endc
.end
