aarom_alatch hold bench
.include cells/aarom_alatch.spice

.subckt aarom_alatch_load2 n vdd vss
xn1 vss n vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 vdd n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 vss n vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 vdd n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcw n vss cparasitic c=5f
.ends

vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* latch 101010 and close at 2 ns; then the inputs take the complement and toggle every 0.5 us for 5 us
vlat lats 0 pwl(0 0 1.95n 0 2.05n {vdd})
va0 a0s 0 pulse(0 {vdd} 2.95n 0.1n 0.1n 0.5u 1u)
va1 a1s 0 pulse({vdd} 0 2.95n 0.1n 0.1n 0.5u 1u)
va2 a2s 0 pulse(0 {vdd} 2.95n 0.1n 0.1n 0.5u 1u)
va3 a3s 0 pulse({vdd} 0 2.95n 0.1n 0.1n 0.5u 1u)
va4 a4s 0 pulse(0 {vdd} 2.95n 0.1n 0.1n 0.5u 1u)
va5 a5s 0 pulse({vdd} 0 2.95n 0.1n 0.1n 0.5u 1u)
xblat lat lats vddb 0 sg13g2_buf_2
xba0 a0 a0s vddb 0 sg13g2_buf_2
xba1 a1 a1s vddb 0 sg13g2_buf_2
xba2 a2 a2s vddb 0 sg13g2_buf_2
xba3 a3 a3s vddb 0 sg13g2_buf_2
xba4 a4 a4s vddb 0 sg13g2_buf_2
xba5 a5 a5s vddb 0 sg13g2_buf_2

xdut lat a0 a1 a2 a3 a4 a5 at0 at1 at2 at3 at4 at5 ab0 ab1 ab2 ab3 ab4 ab5 vdd 0 aarom_alatch
xlt0 at0 vddb 0 aarom_alatch_load2
xlb0 ab0 vddb 0 aarom_alatch_load2
xlt1 at1 vddb 0 aarom_alatch_load2
xlb1 ab1 vddb 0 aarom_alatch_load2
xlt2 at2 vddb 0 aarom_alatch_load2
xlb2 ab2 vddb 0 aarom_alatch_load2
xlt3 at3 vddb 0 aarom_alatch_load2
xlb3 ab3 vddb 0 aarom_alatch_load2
xlt4 at4 vddb 0 aarom_alatch_load2
xlb4 ab4 vddb 0 aarom_alatch_load2
xlt5 at5 vddb 0 aarom_alatch_load2
xlb5 ab5 vddb 0 aarom_alatch_load2

.tran 1n 5u
.save v(vddb) v(at0) v(ab0) v(at1) v(ab1) v(at2) v(ab2) v(at3) v(ab3) v(at4) v(ab4) v(at5) v(ab5)

.control
run
let vd = v(vddb)[0]
let ok = 0
let worst = 0
let n = 0
let p = 1
while n < 6
  let bit = floor(42/p) - 2*floor(42/(2*p))
  meas tran tmin min v(at$&n) from=10n to=5u
  meas tran tmax max v(at$&n) from=10n to=5u
  meas tran bmin min v(ab$&n) from=10n to=5u
  meas tran bmax max v(ab$&n) from=10n to=5u
  if bit > 0.5
    let e = vd - tmin
    let f = bmax
  else
    let e = tmax
    let f = vd - bmin
  end
  if f > e
    let e = f
  end
  if e > worst
    let worst = e
  end
  if e < 0.1*vd
    let ok = ok + 1
  end
  let p = 2*p
  let n = n + 1
end
echo alatch_hold_5us_bits_ok = $&ok
echo alatch_hold_5us_worst_shift_v = $&worst
.endc
.end
