aarom sense inverter trip point: copies enabled (sae at the rail, saeb at vss), input swept
.include header.spice
.include devices.inc

vr r 0 {vdd}
vin in 0 0

* nmos input threshold raised by dvt: its gate dvt below the input
vn0 gn0 in {-dvt0}
vn1 gn1 in {-dvt1}
vn2 gn2 in {-dvt2}
vn3 gn3 in {-dvt3}
vn4 gn4 in {-dvt4}
vn5 gn5 in {-dvt5}
vn6 gn6 in {-dvt6}
xn0 gn0 in on0 r 0 r 0 sinv
xn1 gn1 in on1 r 0 r 0 sinv
xn2 gn2 in on2 r 0 r 0 sinv
xn3 gn3 in on3 r 0 r 0 sinv
xn4 gn4 in on4 r 0 r 0 sinv
xn5 gn5 in on5 r 0 r 0 sinv
xn6 gn6 in on6 r 0 r 0 sinv

* pmos input |threshold| raised by dvt: its gate dvt above the input
vp0 gp0 in {dvt0}
vp1 gp1 in {dvt1}
vp2 gp2 in {dvt2}
vp3 gp3 in {dvt3}
vp4 gp4 in {dvt4}
vp5 gp5 in {dvt5}
vp6 gp6 in {dvt6}
xp0 in gp0 op0 r 0 r 0 sinv
xp1 in gp1 op1 r 0 r 0 sinv
xp2 in gp2 op2 r 0 r 0 sinv
xp3 in gp3 op3 r 0 r 0 sinv
xp4 in gp4 op4 r 0 r 0 sinv
xp5 in gp5 op5 r 0 r 0 sinv
xp6 in gp6 op6 r 0 r 0 sinv

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < rail_count
  let rail = rail_first + k*rail_step
  alter vr dc = $&rail
  dc vin 0 $&rail $&trip_step
  wrdata trip_{$&k}.txt v(r) v(in) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6)
  let k = k + 1
end
.endc
.end
