aarom_ctrl cycle bench
.include cells/aarom_ctrl.spice
.include cells/aarom_rowdec.spice

* supplies, block alone on vddc
vdc vdc_s 0 {vdd}
rdc vdc_s VDDC 1
vdb vdb_s 0 {vdd}
rdb vdb_s VDDB 1
vss VSS 0 0

* clock: 100 MHz, then 1.5 ns high pulses, a 150 ps low runt, 100 MHz, held low
vck CKIN VSS pwl(0n 0 5n 0 5.08n {vdd} 10n {vdd} 10.08n 0 15n 0 15.08n {vdd} 20n {vdd} 20.08n 0
+ 25n 0 25.08n {vdd} 30n {vdd} 30.08n 0 35n 0 35.08n {vdd} 40n {vdd} 40.08n 0 45n 0 45.08n {vdd} 50n {vdd} 50.08n 0
+ 55n 0 55.08n {vdd} 60n {vdd} 60.08n 0 65n 0 65.08n {vdd} 70n {vdd} 70.08n 0 75n 0 75.08n {vdd} 80n {vdd} 80.08n 0
+ 85n 0 85.08n {vdd} 90n {vdd} 90.08n 0 95n 0 95.08n {vdd} 100n {vdd} 100.08n 0
+ 105n 0 105.08n {vdd} 106.5n {vdd} 106.58n 0 115n 0 115.08n {vdd} 116.5n {vdd} 116.58n 0
+ 125n 0 125.08n {vdd} 126.5n {vdd} 126.58n 0 135n 0 135.08n {vdd} 136.5n {vdd} 136.58n 0
+ 145n 0 145.08n {vdd} 146.5n {vdd} 146.58n 0
+ 155n 0 155.08n {vdd} 158n {vdd} 158.08n 0 158.15n 0 158.23n {vdd} 160n {vdd} 160.08n 0
+ 165n 0 165.08n {vdd} 170n {vdd} 170.08n 0 175n 0 175.08n {vdd} 180n {vdd} 180.08n 0
+ 185n 0 185.08n {vdd} 190n {vdd} 190.08n 0 195n 0 195.08n {vdd} 200n {vdd} 200.08n 0 240n 0)
xck CLK CKIN VDDB VSS sg13g2_buf_2

* block
x1 CLK RDL LAT PCH PDB PCBR WLEN RWLE SAE SAEB VDDC VSS aarom_ctrl

* the row decoder drives RWL and RWLE from WLEN; its addresses off, so no data wordline rises
x2 VSS VSS VSS VSS VSS VSS VSS VSS WLEN wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ RWL RWLE VDDB VSS aarom_rowdec
xcwe RWLE VSS cparasitic c=10.5f

* stand-in replica: two cells, four precharge, mux
xcr1 RBL RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcr2 RBL RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpr1 RBL PCBR VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xpr2 RBL PCBR VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xpr3 RBL PCBR VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xpr4 RBL PCBR VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xmx RBL VDDB RDL VSS sg13_lv_nmos w=0.5u l=0.13u
xcrb RBL VSS cparasitic c=80f
xcrd RDL VSS cparasitic c=6f

* rwl: 18 more cell gates and wire
xgr1 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr2 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr3 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr4 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr5 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr6 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr7 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr8 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr9 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr10 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr11 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr12 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr13 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr14 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr15 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr16 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr17 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgr18 VSS RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcrw RWL VSS cparasitic c=10f

* wlen: the row decoder's five gated predecoders above, and wire
xcww WLEN VSS cparasitic c=8.1f

* sae and saeb: sense inverters and latches, 8 gates each, and wire
xgs1 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs2 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs3 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs4 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs5 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs6 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs7 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xgs8 VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xcws SAE VSS cparasitic c=10f
xgb1 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb2 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb3 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb4 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb5 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb6 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb7 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgb8 VDDB SAEB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xcwb SAEB VSS cparasitic c=10f

* lat: six address latches, 12 gates, and wire
xgl1 VSS LAT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xgl2 VSS LAT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xgl3 VSS LAT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xgl4 VSS LAT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xgl5 VSS LAT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xgl6 VSS LAT VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xgl7 VDDB LAT VDDB VDDB sg13_lv_pmos w=0.4u l=0.13u
xgl8 VDDB LAT VDDB VDDB sg13_lv_pmos w=0.4u l=0.13u
xgl9 VDDB LAT VDDB VDDB sg13_lv_pmos w=0.4u l=0.13u
xgl10 VDDB LAT VDDB VDDB sg13_lv_pmos w=0.4u l=0.13u
xgl11 VDDB LAT VDDB VDDB sg13_lv_pmos w=0.4u l=0.13u
xgl12 VDDB LAT VDDB VDDB sg13_lv_pmos w=0.4u l=0.13u
xcwl LAT VSS cparasitic c=10f

* pch: four nand2 inputs and wire
xgp1 VSS PCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xgp2 VSS PCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xgp3 VSS PCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xgp4 VSS PCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xgp5 VDDB PCH VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xgp6 VDDB PCH VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xgp7 VDDB PCH VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xgp8 VDDB PCH VDDB VDDB sg13_lv_pmos w=0.5u l=0.13u
xcwp PCH VSS cparasitic c=5f

* pdb: four data-line precharge and wire
xgd1 VDDB PDB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgd2 VDDB PDB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgd3 VDDB PDB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xgd4 VDDB PDB VDDB VDDB sg13_lv_pmos w=0.6u l=0.13u
xcwd PDB VSS cparasitic c=8f

* pcbr: wire
xcwr PCBR VSS cparasitic c=5f

* forced start: wlen high with the replica discharged
.ic v(WLEN)={vdd} v(RDL)=0 v(RBL)=0 v(SAE)=0 v(x1.WB)=0 v(x1.RSTB)={vdd}

.option method=gear reltol=1e-4
.save v(CLK) v(WLEN) v(RWL) v(SAE) v(SAEB) v(PCH) v(PDB) v(PCBR) v(LAT) v(x1.DET) v(RDL) v(RBL) i(vdc)

.control
tran 10p 240n
let vh = vecmax(v(PDB))
let th = vh/2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0
let tend = time[n-1]

* levels, edges and interpolated crossing times, all on t1
let x = v(CLK)
let y = x gt th
let ckr = y[1,n-1] * (1 - y[0,n-2])
let dx = x[1,n-1] - x[0,n-2]
let ckt = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(WLEN)
let y = x gt th
let wh = y[1,n-1]
let wr = wh * (1 - y[0,n-2])
let dx = x[1,n-1] - x[0,n-2]
let wt = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(RWL)
let y = x gt th
let rh = y[1,n-1]
let rr = rh * (1 - y[0,n-2])
let dx = x[1,n-1] - x[0,n-2]
let rt = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(SAE)
let y = x gt th
let sh = y[1,n-1]
let sr = sh * (1 - y[0,n-2])
let sf = (1 - sh) * y[0,n-2]
let dx = x[1,n-1] - x[0,n-2]
let st = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(x1.DET)
let y = x gt th
let dr = y[1,n-1] * (1 - y[0,n-2])
let dx = x[1,n-1] - x[0,n-2]
let dtt = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(PCH)
let y = x gt th
let pchh = y[1,n-1]
let pchf = (1 - pchh) * y[0,n-2]
let dx = x[1,n-1] - x[0,n-2]
let pcht = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(PDB)
let y = x gt th
let pdbh = y[1,n-1]
let pdbr = pdbh * (1 - y[0,n-2])
let dx = x[1,n-1] - x[0,n-2]
let pdbt = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(PCBR)
let y = x gt th
let pcrh = y[1,n-1]
let pcrr = pcrh * (1 - y[0,n-2])
let dx = x[1,n-1] - x[0,n-2]
let pcrt = t0 + (th - x[0,n-2]) / (dx + (dx eq 0)) * dt
let x = v(LAT)
let y = x gt th
let lath = y[1,n-1]

* sequence faults: wordline side on during precharge, sae on during precharge or open latches
let pre = 1 - (1 - pchh) * pdbh * pcrh
let bad1 = ((wh + rh) gt 0) * pre
let bad2 = sh * ((pre + (1 - lath)) gt 0)

* forced start, before the first clock rise
let a = vecmin(ckr*ckt + (1 - ckr)*1)
let w = t1 lt a
let ns = floor(mean(sr*w)*length(sr) + 0.5)
let nb = floor(mean((bad1 + bad2)*w)*length(w) + 0.5)
let m = wh * (t1 lt a) * (t1 gt a - 50p)
let wl = vecmax(m)
let ok = (ns eq 1) * (nb eq 0) * (wl eq 0)
echo "start: sae pulses $&ns, sequence faults $&nb, wlen high at first clock $&wl, ok $&ok"

echo "cycle clk(ns) clk-wlen wlen-rwl rwl-sae det-sae sae-width clk-preoff (ps) sae ok"
let good = 0
let k = 0
while k lt 40
  let k = k + 1
  let m = ckr * (t1 gt a + 20p)
  let b = vecmin(m*ckt + (1 - m)*1)
  let b = (b lt 1)*b + (b ge 1)*tend
  let w = (t1 gt a) * (t1 le b)
  let m = wr*w
  let tw = vecmin(m*wt + (1 - m)*1)
  let m = rr*w*(t1 ge tw)
  let tr = vecmin(m*rt + (1 - m)*1)
  let m = sr*w
  let ts = vecmin(m*st + (1 - m)*1)
  let m = dr*w
  let td = vecmin(m*dtt + (1 - m)*1)
  let m = sf*(t1 gt ts)
  let tf = vecmin(m*st + (1 - m)*1)
  let m = pchf*w
  let t2 = vecmin(m*pcht + (1 - m)*1)
  let m = pdbr*w
  let t3 = vecmin(m*pdbt + (1 - m)*1)
  let m = pcrr*w
  let t4 = vecmin(m*pcrt + (1 - m)*1)
  let toff = (t2 gt t3)*t2 + (t2 le t3)*t3
  let toff = (toff gt t4)*toff + (toff le t4)*t4
  let ns = floor(mean(sr*w)*length(sr) + 0.5)
  let nb = floor(mean((bad1 + bad2)*w)*length(w) + 0.5)
  let ok = (ns eq 1) * (nb eq 0) * (tw lt b) * (tf lt b)
  let good = good + ok
  let c0 = floor(a*1e11 + 0.5)/100
  let c1 = floor((tw - a)*1e12 + 0.5)
  let c2 = floor((tr - tw)*1e12 + 0.5)
  let c3 = floor((ts - tr)*1e12 + 0.5)
  let c4 = floor((ts - td)*1e12 + 0.5)
  let c5 = floor((tf - ts)*1e12 + 0.5)
  let c6 = floor((toff - a)*1e12 + 0.5)
  if ns eq 0
    echo "$&k $&c0 no read $&ns $&ok"
  else
    echo "$&k $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&ns $&ok"
  end
  let a = b
  if b ge tend
    break
  end
end
echo "cycles right: $&good of $&k"

* leakage, clock held low, last 10 ns
meas tran ileak avg i(vdc) from=230n to=240n
let ileak_na = -ileak*1e9
echo "leakage, clock low: $&ileak_na nA"
.endc
.end
