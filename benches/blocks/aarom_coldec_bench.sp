aarom_coldec block bench
.include cells/aarom_coldec.spice

.subckt aarom_coldec_yload y vss
xm0 vss y vss vss sg13_lv_nmos w=0.6u l=0.13u
xm1 vss y vss vss sg13_lv_nmos w=0.6u l=0.13u
xm2 vss y vss vss sg13_lv_nmos w=0.6u l=0.13u
xm3 vss y vss vss sg13_lv_nmos w=0.6u l=0.13u
xcw y vss cparasitic c=12f
.ends

.subckt aarom_coldec_pload pcb vdd vss
xm0 vdd pcb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm1 vdd pcb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm2 vdd pcb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm3 vdd pcb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcw pcb vss cparasitic c=8f
.ends

* supplies: the block's own, the static copy's, and the bench's
vdut vdd 0 {vdd}
vleak vddl 0 {vdd}
vbench vddb 0 {vdd}

* cycle of 4 ns: pch high from 1 to 3 ns; the column changes at 0.3 ns (pch low) and at 2 ns (pch high)
* the codes walk every ordered pair of columns in both phases
vpch pchs 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 1.9n 4n)
vat0 at0s 0 pwl(0n 0 1.95n 0 2.05n {vdd} 4.25n {vdd} 4.35n 0 9.95n 0 10.05n {vdd} 13.95n {vdd} 14.05n 0 16.25n 0 16.35n {vdd} 20.25n {vdd} 20.35n 0 21.95n 0 22.05n {vdd} 24.25n {vdd} 24.35n 0 28.25n 0 28.35n {vdd} 29.95n {vdd} 30.05n 0 36.25n 0 36.35n {vdd} 40.25n {vdd} 40.35n 0 41.95n 0 42.05n {vdd} 45.95n {vdd} 46.05n 0 48.25n 0 48.35n {vdd} 49.95n {vdd} 50.05n 0)
vab0 ab0s 0 pwl(0n {vdd} 1.95n {vdd} 2.05n 0 4.25n 0 4.35n {vdd} 9.95n {vdd} 10.05n 0 13.95n 0 14.05n {vdd} 16.25n {vdd} 16.35n 0 20.25n 0 20.35n {vdd} 21.95n {vdd} 22.05n 0 24.25n 0 24.35n {vdd} 28.25n {vdd} 28.35n 0 29.95n 0 30.05n {vdd} 36.25n {vdd} 36.35n 0 40.25n 0 40.35n {vdd} 41.95n {vdd} 42.05n 0 45.95n 0 46.05n {vdd} 48.25n {vdd} 48.35n 0 49.95n 0 50.05n {vdd})
vat1 at1s 0 pwl(0n 0 5.95n 0 6.05n {vdd} 8.25n {vdd} 8.35n 0 9.95n 0 10.05n {vdd} 12.25n {vdd} 12.35n 0 13.95n 0 14.05n {vdd} 16.25n {vdd} 16.35n 0 17.95n 0 18.05n {vdd} 24.25n {vdd} 24.35n 0 32.25n 0 32.35n {vdd} 33.95n {vdd} 34.05n 0 36.25n 0 36.35n {vdd} 37.95n {vdd} 38.05n 0 40.25n 0 40.35n {vdd} 41.95n {vdd} 42.05n 0 44.25n 0 44.35n {vdd} 49.95n {vdd} 50.05n 0)
vab1 ab1s 0 pwl(0n {vdd} 5.95n {vdd} 6.05n 0 8.25n 0 8.35n {vdd} 9.95n {vdd} 10.05n 0 12.25n 0 12.35n {vdd} 13.95n {vdd} 14.05n 0 16.25n 0 16.35n {vdd} 17.95n {vdd} 18.05n 0 24.25n 0 24.35n {vdd} 32.25n {vdd} 32.35n 0 33.95n 0 34.05n {vdd} 36.25n {vdd} 36.35n 0 37.95n 0 38.05n {vdd} 40.25n {vdd} 40.35n 0 41.95n 0 42.05n {vdd} 44.25n {vdd} 44.35n 0 49.95n 0 50.05n {vdd})
xbat0 at0 at0s vddb 0 sg13g2_buf_2
xbab0 ab0 ab0s vddb 0 sg13g2_buf_2
xbat1 at1 at1s vddb 0 sg13g2_buf_2
xbab1 ab1 ab1s vddb 0 sg13g2_buf_2
xbpch pch pchs vddb 0 sg13g2_buf_2

* block under test
xdut at0 at1 ab0 ab1 pch y0 y1 y2 y3 pcb0 pcb1 pcb2 pcb3 vdd 0 aarom_coldec
xly0 y0 0 aarom_coldec_yload
xly1 y1 0 aarom_coldec_yload
xly2 y2 0 aarom_coldec_yload
xly3 y3 0 aarom_coldec_yload
xlp0 pcb0 vddb 0 aarom_coldec_pload
xlp1 pcb1 vddb 0 aarom_coldec_pload
xlp2 pcb2 vddb 0 aarom_coldec_pload
xlp3 pcb3 vddb 0 aarom_coldec_pload

* static copy for leakage: pch high (standby), column 2
xstat vddb 0 0 vddb vddb sy0 sy1 sy2 sy3 sp0 sp1 sp2 sp3 vddl 0 aarom_coldec

.tran 20p 54n
.save v(pch) v(at0) v(at1) v(vddb) i(vleak)
.save v(y0) v(y1) v(y2) v(y3) v(pcb0) v(pcb1) v(pcb2) v(pcb3)

.control
compose seq values 0 1 0 2 0 3 1 2 1 3 2 3 0 0 1 0 2 0 3 1 2 1 3 2 3 0
run
let vh = v(vddb)[0]/2

* per cycle: address to y with pch low, pch rise and fall to the selected pcb
let dy = 0
let dpf = 0
let dpr = 0
let k = 0
while k < 13
  let m = 2*k
  let c = seq[m]
  let t0 = k*4e-9
  let ta = t0 + 0.1e-9
  let tb = t0 + 0.5e-9
  let tc = t0 + 2.5e-9
  if k > 0
    let co = seq[m-1]
    if c <> co
      let b = 1
      let bit0 = (c - 2*floor(c/2)) - (co - 2*floor(co/2))
      if bit0 <> 0
        let b = 0
      end
      meas tran d1 trig v(at$&b) val=$&vh cross=1 td=$&ta targ v(y$&c) val=$&vh rise=1 td=$&ta
      meas tran d2 trig v(at$&b) val=$&vh cross=1 td=$&ta targ v(y$&co) val=$&vh fall=1 td=$&ta
      if d1 > dy
        let dy = d1
      end
      if d2 > dy
        let dy = d2
      end
    end
  end
  meas tran d3 trig v(pch) val=$&vh rise=1 td=$&tb targ v(pcb$&c) val=$&vh fall=1 td=$&tb
  let c2 = seq[m+1]
  meas tran d4 trig v(pch) val=$&vh fall=1 td=$&tc targ v(pcb$&c2) val=$&vh rise=1 td=$&tc
  if d3 > dpf
    let dpf = d3
  end
  if d4 > dpr
    let dpr = d4
  end
  let k = k + 1
end

* leakage, mean over the last 6 ns
meas tran il avg i(vleak) from=48n to=54n

let dy_ns = dy*1e9
let dpf_ns = dpf*1e9
let dpr_ns = dpr*1e9
let il_na = -il*1e9
set dy_ns = "$&dy_ns"
set dpf_ns = "$&dpf_ns"
set dpr_ns = "$&dpr_ns"
set il_na = "$&il_na"

* logic: y and pcb at 0.9, 2.9 and 3.9 ns of each cycle; while the column moves with pch high,
* the lowest pcb of a column that is neither the old nor the new one
linearize
let vd = v(vddb)[0]
let ok = 0
let fmin = vd
let k = 0
while k < 13
  let i1 = k*200 + 45
  let i2 = k*200 + 145
  let i3 = k*200 + 195
  let ca = seq[2*k]
  let cb = seq[2*k+1]
  let ga = 1
  let gb = 1
  let c = 0
  while c < 4
    let ya = v(y$&c)[i1]
    let pa = v(pcb$&c)[i1]
    let yb = v(y$&c)[i2]
    let pb = v(pcb$&c)[i2]
    let yc = v(y$&c)[i3]
    let pc = v(pcb$&c)[i3]
    if pa < 0.9*vd
      let ga = 0
    end
    if pc < 0.9*vd
      let gb = 0
    end
    if c = ca
      if ya < 0.9*vd
        let ga = 0
      end
    else
      if ya > 0.1*vd
        let ga = 0
      end
    end
    if c = cb
      if yb < 0.9*vd or yc < 0.9*vd or pb > 0.1*vd
        let gb = 0
      end
    else
      if yb > 0.1*vd or yc > 0.1*vd or pb < 0.9*vd
        let gb = 0
      end
      if c <> ca
        let f = vecmin(v(pcb$&c)[i2-50,i2])
        if f < fmin
          let fmin = f
        end
      end
    end
    let c = c + 1
  end
  let ok = ok + ga + gb
  let k = k + 1
end
let dip = vd - fmin

echo coldec_codes_ok = $&ok
echo coldec_other_pcb_dip_v = $&dip
echo coldec_address_to_y_ns = $dy_ns
echo coldec_pch_rise_to_pcb_fall_ns = $dpf_ns
echo coldec_pch_fall_to_pcb_rise_ns = $dpr_ns
echo coldec_leak_na = $il_na
.endc
.end
