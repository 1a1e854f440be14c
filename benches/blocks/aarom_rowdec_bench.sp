aarom_rowdec block bench
.include cells/aarom_rowdec.spice

.subckt aarom_rowdec_wlload wl vss
xc0 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc7 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc8 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc9 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc10 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc11 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc12 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc13 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc14 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xc15 vss wl vss vss sg13_lv_nmos w=0.3u l=0.13u
xcw wl vss cparasitic c=8f
.ends

* supplies: the block's own, the static copy's, and the bench's
vdut vdd 0 {vdd}
vleak vddl 0 {vdd}
vbench vddb 0 {vdd}

* cycle of 4 ns: the address counts up at 0.2 ns, wlen high from 1.5 to 3 ns
vat2 at2s 0 pulse(0 {vdd} 4.15n 0.1n 0.1n 3.9n 8n)
vab2 ab2s 0 pulse({vdd} 0 4.15n 0.1n 0.1n 3.9n 8n)
vat3 at3s 0 pulse(0 {vdd} 8.15n 0.1n 0.1n 7.9n 16n)
vab3 ab3s 0 pulse({vdd} 0 8.15n 0.1n 0.1n 7.9n 16n)
vat4 at4s 0 pulse(0 {vdd} 16.15n 0.1n 0.1n 15.9n 32n)
vab4 ab4s 0 pulse({vdd} 0 16.15n 0.1n 0.1n 15.9n 32n)
vat5 at5s 0 pulse(0 {vdd} 32.15n 0.1n 0.1n 31.9n 64n)
vab5 ab5s 0 pulse({vdd} 0 32.15n 0.1n 0.1n 31.9n 64n)
vwlen wlens 0 pulse(0 {vdd} 1.45n 0.1n 0.1n 1.4n 4n)
xbat2 at2 at2s vddb 0 sg13g2_buf_2
xbab2 ab2 ab2s vddb 0 sg13g2_buf_2
xbat3 at3 at3s vddb 0 sg13g2_buf_2
xbab3 ab3 ab3s vddb 0 sg13g2_buf_2
xbat4 at4 at4s vddb 0 sg13g2_buf_2
xbab4 ab4 ab4s vddb 0 sg13g2_buf_2
xbat5 at5 at5s vddb 0 sg13g2_buf_2
xbab5 ab5 ab5s vddb 0 sg13g2_buf_2
xbwlen wlenb wlens vddb 0 sg13g2_buf_4
vwlen_in wlenb wlen 0

* block under test
xdut at2 at3 at4 at5 ab2 ab3 ab4 ab5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rwle vdd 0 aarom_rowdec
xlr rwl 0 aarom_rowdec_wlload
xcre rwle 0 cparasitic c=10.5f
xl0 wl0 0 aarom_rowdec_wlload
xl1 wl1 0 aarom_rowdec_wlload
xl2 wl2 0 aarom_rowdec_wlload
xl3 wl3 0 aarom_rowdec_wlload
xl4 wl4 0 aarom_rowdec_wlload
xl5 wl5 0 aarom_rowdec_wlload
xl6 wl6 0 aarom_rowdec_wlload
xl7 wl7 0 aarom_rowdec_wlload
xl8 wl8 0 aarom_rowdec_wlload
xl9 wl9 0 aarom_rowdec_wlload
xl10 wl10 0 aarom_rowdec_wlload
xl11 wl11 0 aarom_rowdec_wlload
xl12 wl12 0 aarom_rowdec_wlload
xl13 wl13 0 aarom_rowdec_wlload
xl14 wl14 0 aarom_rowdec_wlload
xl15 wl15 0 aarom_rowdec_wlload

* static copy for leakage: wlen low, address 0101
xstat vddb 0 vddb 0 0 vddb 0 vddb 0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 swr swe vddl 0 aarom_rowdec

.tran 20p 66n
.save v(wlen) v(at2) v(vddb) i(vwlen_in) i(vleak)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(xdut.pl0) v(xdut.ph0) v(xdut.pl1) v(xdut.ph1) v(xdut.pl2) v(xdut.ph2) v(xdut.pl3) v(xdut.ph3)

.control
run
let vh = v(vddb)[0]/2

* wlen to the selected wordline, both edges, worst over rows
let dr = 0
let df = 0
let k = 0
while k < 16
  let c = k + 1
  meas tran d1 trig v(wlen) val=$&vh rise=$&c targ v(wl$&k) val=$&vh rise=1
  meas tran d2 trig v(wlen) val=$&vh fall=$&c targ v(wl$&k) val=$&vh fall=1
  if d1 > dr
    let dr = d1
  end
  if d2 > df
    let df = d2
  end
  let k = k + 1
end

* address to the predecoded lines, worst over the lines that move
let dp = 0
let k = 1
while k < 16
  let j = k - 4*floor(k/4)
  let jo = k - 1 - 4*floor((k-1)/4)
  let nr = floor(k/4) + 1
  if j < 0.5
    let nr = k/4
  end
  let nf = floor((k-1)/4) + 1
  meas tran d1 trig v(at2) val=$&vh cross=$&k targ v(xdut.pl$&j) val=$&vh rise=$&nr
  meas tran d2 trig v(at2) val=$&vh cross=$&k targ v(xdut.pl$&jo) val=$&vh fall=$&nf
  if d1 > dp
    let dp = d1
  end
  if d2 > dp
    let dp = d2
  end
  if j < 0.5
    let h = k/4
    let ho = h - 1
    meas tran d3 trig v(at2) val=$&vh cross=$&k targ v(xdut.ph$&h) val=$&vh rise=1
    meas tran d4 trig v(at2) val=$&vh cross=$&k targ v(xdut.ph$&ho) val=$&vh fall=1
    if d3 > dp
      let dp = d3
    end
    if d4 > dp
      let dp = d4
    end
  end
  let k = k + 1
end

* wlen input charge over its first rise
meas tran qw integ i(vwlen_in) from=1.2n to=2.4n

* leakage, mean over the last 6 ns
meas tran il avg i(vleak) from=60n to=66n

let dr_ns = dr*1e9
let df_ns = df*1e9
let dp_ns = dp*1e9
let cw_ff = qw/v(vddb)[0]*1e15
let il_na = -il*1e9
set dr_ns = "$&dr_ns"
set df_ns = "$&df_ns"
set dp_ns = "$&dp_ns"
set cw_ff = "$&cw_ff"
set il_na = "$&il_na"

* logic per cycle: only the addressed wordline up at 2.8 ns, all down at 3.9 ns,
* and no other wordline above 0.2 V anywhere in the cycle
linearize
let vd = v(vddb)[0]
let ok = 0
let gmax = 0
let k = 0
while k < 16
  let i0 = k*200 + 1
  let i1 = k*200 + 140
  let i2 = k*200 + 195
  let i3 = k*200 + 199
  let good = 1
  let r = 0
  while r < 16
    let vs = v(wl$&r)[i1]
    let ve = v(wl$&r)[i2]
    if ve > 0.1*vd
      let good = 0
    end
    if r = k
      if vs < 0.9*vd
        let good = 0
      end
      let g = vecmax(v(wl$&r)[i0,i0+70])
    else
      if vs > 0.1*vd
        let good = 0
      end
      let g = vecmax(v(wl$&r)[i0,i3])
    end
    if g > gmax
      let gmax = g
    end
    let r = r + 1
  end
  if gmax > 0.2
    let good = 0
  end
  let ok = ok + good
  let k = k + 1
end

echo rowdec_codes_ok = $&ok
echo rowdec_unselected_max_v = $&gmax
echo rowdec_wlen_to_wl_rise_ns = $dr_ns
echo rowdec_wlen_to_wl_fall_ns = $df_ns
echo rowdec_address_to_predecode_ns = $dp_ns
echo rowdec_wlen_input_ff = $cw_ff
echo rowdec_leak_na = $il_na
.endc
.end
