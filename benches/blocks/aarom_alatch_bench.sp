aarom_alatch block bench
.include cells/aarom_alatch.spice

.subckt aarom_alatch_load2 n vdd vss
xn1 vss n vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 vdd n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 vss n vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 vdd n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcw n vss cparasitic c=5f
.ends

* supplies: the block's own, and the bench's
vdut vdd 0 {vdd}
vopen vddo 0 {vdd}
vleak0 vddl0 0 {vdd}
vleak1 vddl1 0 {vdd}
vbench vddb 0 {vdd}

* cycle of 4 ns: lat low 0-2 ns (open), high 2-4 ns; a counts up at 3 ns, while held
vlat lats 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 1.9n 4n)
va0 a0s 0 pulse(0 {vdd} 2.95n 0.1n 0.1n 3.9n 8n)
va1 a1s 0 pulse(0 {vdd} 6.95n 0.1n 0.1n 7.9n 16n)
va2 a2s 0 pulse(0 {vdd} 14.95n 0.1n 0.1n 15.9n 32n)
va3 a3s 0 pulse(0 {vdd} 30.95n 0.1n 0.1n 31.9n 64n)
va4 a4s 0 pulse(0 {vdd} 62.95n 0.1n 0.1n 63.9n 128n)
va5 a5s 0 pulse(0 {vdd} 126.95n 0.1n 0.1n 127.9n 256n)
xblat lat lats vddb 0 sg13g2_buf_2
xba0 a0 a0s vddb 0 sg13g2_buf_2
xba1 a1 a1s vddb 0 sg13g2_buf_2
xba2 a2 a2s vddb 0 sg13g2_buf_2
xba3 a3 a3s vddb 0 sg13g2_buf_2
xba4 a4 a4s vddb 0 sg13g2_buf_2
xba5 a5 a5s vddb 0 sg13g2_buf_2

* block under test
xdut lat a0 a1 a2 a3 a4 a5 at0 at1 at2 at3 at4 at5 ab0 ab1 ab2 ab3 ab4 ab5 vdd 0 aarom_alatch
xlt0 at0 vddb 0 aarom_alatch_load2
xlt1 at1 vddb 0 aarom_alatch_load2
xlt2 at2 vddb 0 aarom_alatch_load2
xlt3 at3 vddb 0 aarom_alatch_load2
xlt4 at4 vddb 0 aarom_alatch_load2
xlt5 at5 vddb 0 aarom_alatch_load2
xlb0 ab0 vddb 0 aarom_alatch_load2
xlb1 ab1 vddb 0 aarom_alatch_load2
xlb2 ab2 vddb 0 aarom_alatch_load2
xlb3 ab3 vddb 0 aarom_alatch_load2
xlb4 ab4 vddb 0 aarom_alatch_load2
xlb5 ab5 vddb 0 aarom_alatch_load2

* copy held open, for the delay through the latch
xopen 0 a0 a1 a2 a3 a4 a5 ot0 ot1 ot2 ot3 ot4 ot5 ob0 ob1 ob2 ob3 ob4 ob5 vddo 0 aarom_alatch
xot0 ot0 vddb 0 aarom_alatch_load2
xot1 ot1 vddb 0 aarom_alatch_load2
xot2 ot2 vddb 0 aarom_alatch_load2
xot3 ot3 vddb 0 aarom_alatch_load2
xot4 ot4 vddb 0 aarom_alatch_load2
xot5 ot5 vddb 0 aarom_alatch_load2
xob0 ob0 vddb 0 aarom_alatch_load2
xob1 ob1 vddb 0 aarom_alatch_load2
xob2 ob2 vddb 0 aarom_alatch_load2
xob3 ob3 vddb 0 aarom_alatch_load2
xob4 ob4 vddb 0 aarom_alatch_load2
xob5 ob5 vddb 0 aarom_alatch_load2

* static copies for leakage: open (standby) and holding, address 101010
xl0 0 0 vddb 0 vddb 0 vddb l0t0 l0t1 l0t2 l0t3 l0t4 l0t5 l0b0 l0b1 l0b2 l0b3 l0b4 l0b5 vddl0 0 aarom_alatch
xl1 vddb 0 vddb 0 vddb 0 vddb l1t0 l1t1 l1t2 l1t3 l1t4 l1t5 l1b0 l1b1 l1b2 l1b3 l1b4 l1b5 vddl1 0 aarom_alatch

.tran 20p 258n
.save v(lat) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(vddb)
.save v(at0) v(at1) v(at2) v(at3) v(at4) v(at5) v(ab0) v(ab1) v(ab2) v(ab3) v(ab4) v(ab5)
.save v(ot0) v(ot1) v(ot2) v(ot3) v(ot4) v(ot5) v(ob0) v(ob1) v(ob2) v(ob3) v(ob4) v(ob5)
.save i(vleak0) i(vleak1)

.control
run
let vh = v(vddb)[0]/2

* address to outputs through the open latch, worst over bits and edges
let dq = 0
let n = 0
while n < 6
  meas tran d1 trig v(a$&n) val=$&vh rise=1 targ v(ot$&n) val=$&vh rise=1
  meas tran d2 trig v(a$&n) val=$&vh fall=1 targ v(ot$&n) val=$&vh fall=1
  meas tran d3 trig v(a$&n) val=$&vh rise=1 targ v(ob$&n) val=$&vh fall=1
  meas tran d4 trig v(a$&n) val=$&vh fall=1 targ v(ob$&n) val=$&vh rise=1
  if d1 > dq
    let dq = d1
  end
  if d2 > dq
    let dq = d2
  end
  if d3 > dq
    let dq = d3
  end
  if d4 > dq
    let dq = d4
  end
  let n = n + 1
end

* lat falling to the outputs, the code waiting since the last close
meas tran dl1 trig v(lat) val=$&vh fall=1 targ v(at0) val=$&vh rise=1
meas tran dl2 trig v(lat) val=$&vh fall=1 targ v(ab0) val=$&vh fall=1

* leakage, mean over the last 8 ns
meas tran il0 avg i(vleak0) from=250n to=258n
meas tran il1 avg i(vleak1) from=250n to=258n

let dq_ns = dq*1e9
let dl1_ns = dl1*1e9
let dl2_ns = dl2*1e9
let il0_na = -il0*1e9
let il1_na = -il1*1e9
set dq_ns = "$&dq_ns"
set dl1_ns = "$&dl1_ns"
set dl2_ns = "$&dl2_ns"
set il0_na = "$&il0_na"
set il1_na = "$&il1_na"

* logic: open at 1.8 ns into each cycle; held from 2.3 to 3.9 ns, the next code arriving at 3 ns
linearize
let vd = v(vddb)[0]
let okopen = 0
let okhold = 0
let k = 0
while k < 64
  let i1 = k*200 + 90
  let i2 = k*200 + 115
  let i3 = k*200 + 195
  let g1 = 1
  let g2 = 1
  let p = 1
  let n = 0
  while n < 6
    let bit = floor(k/p) - 2*floor(k/(2*p))
    let t1 = v(at$&n)[i1]
    let b1 = v(ab$&n)[i1]
    let t2 = vecmin(v(at$&n)[i2,i3])
    let b2 = vecmax(v(ab$&n)[i2,i3])
    if bit > 0.5
      if t1 < 0.9*vd or b1 > 0.1*vd
        let g1 = 0
      end
      if t2 < 0.9*vd or b2 > 0.1*vd
        let g2 = 0
      end
    else
      let t2 = vecmax(v(at$&n)[i2,i3])
      let b2 = vecmin(v(ab$&n)[i2,i3])
      if t1 > 0.1*vd or b1 < 0.9*vd
        let g1 = 0
      end
      if t2 > 0.1*vd or b2 < 0.9*vd
        let g2 = 0
      end
    end
    let p = 2*p
    let n = n + 1
  end
  let okopen = okopen + g1
  let okhold = okhold + g2
  let k = k + 1
end

echo alatch_codes_ok = $&okopen
echo alatch_hold_ok = $&okhold
echo alatch_a_to_q_ns = $dq_ns
echo alatch_lat_to_at_ns = $dl1_ns
echo alatch_lat_to_ab_ns = $dl2_ns
echo alatch_leak_open_na = $il0_na
echo alatch_leak_held_na = $il1_na
.endc
.end
