aarom core and sense: one read path through each bit
.include cells/aarom_core.spice
.include cells/aarom_sense.spice
.save v(vsup) v(wl0) v(wl7) v(wl15) v(rwl) v(pcb0) v(pdb) v(y0) v(y1) v(rdl) v(det) v(sae) v(saeb)
+ v(dl0) v(dl1) v(dl2) v(dl3) v(q0) v(q1) v(q2) v(q3) v(xcore.bl0) v(xcore.bl1) v(xcore.rbl)
+ v(xsense.sn0) v(dlt) v(xtrip.sn0)

* supply
vsup vsup 0 {vdd}
rsup vsup VDD 1
vgnd VSS 0 0

* stand-in column decode and precharge phase
vpcb0 pcb0_in 0 pwl(0.00n {vdd} 0.20n {vdd} 0.28n 0 1.60n 0 1.68n {vdd} 8.20n {vdd} 8.28n 0 9.60n 0 9.68n {vdd} 32.20n {vdd} 32.28n 0 33.60n 0 33.68n {vdd})
vpcb1 pcb1_in 0 pwl(0.00n {vdd} 4.20n {vdd} 4.28n 0 5.60n 0 5.68n {vdd} 20.20n {vdd} 20.28n 0 21.60n 0 21.68n {vdd} 36.20n {vdd} 36.28n 0 37.60n 0 37.68n {vdd})
vpcb2 pcb2_in 0 pwl(0.00n {vdd} 12.20n {vdd} 12.28n 0 13.60n 0 13.68n {vdd} 24.20n {vdd} 24.28n 0 25.60n 0 25.68n {vdd} 40.20n {vdd} 40.28n 0 41.60n 0 41.68n {vdd})
vpcb3 pcb3_in 0 pwl(0.00n {vdd} 16.20n {vdd} 16.28n 0 17.60n 0 17.68n {vdd} 28.20n {vdd} 28.28n 0 29.60n 0 29.68n {vdd} 44.20n {vdd} 44.28n 0 45.60n 0 45.68n {vdd})
vy0 y0_in 0 pwl(0.00n 0 0.20n 0 0.28n {vdd} 4.10n {vdd} 4.18n 0 8.20n 0 8.28n {vdd} 12.10n {vdd} 12.18n 0 32.20n 0 32.28n {vdd} 36.10n {vdd} 36.18n 0)
vy1 y1_in 0 pwl(0.00n 0 4.20n 0 4.28n {vdd} 8.10n {vdd} 8.18n 0 20.20n 0 20.28n {vdd} 24.10n {vdd} 24.18n 0 36.20n 0 36.28n {vdd} 40.10n {vdd} 40.18n 0)
vy2 y2_in 0 pwl(0.00n 0 12.20n 0 12.28n {vdd} 16.10n {vdd} 16.18n 0 24.20n 0 24.28n {vdd} 28.10n {vdd} 28.18n 0 40.20n 0 40.28n {vdd} 44.10n {vdd} 44.18n 0)
vy3 y3_in 0 pwl(0.00n 0 16.20n 0 16.28n {vdd} 20.10n {vdd} 20.18n 0 28.20n 0 28.28n {vdd} 32.10n {vdd} 32.18n 0 44.20n 0 44.28n {vdd} 48.10n {vdd} 48.18n 0)
vpdb pdb_in 0 pwl(0.00n {vdd} 0.20n {vdd} 0.28n 0 1.60n 0 1.68n {vdd} 4.20n {vdd} 4.28n 0 5.60n 0 5.68n {vdd} 8.20n {vdd} 8.28n 0 9.60n 0 9.68n {vdd} 12.20n {vdd} 12.28n 0 13.60n 0 13.68n {vdd} 16.20n {vdd} 16.28n 0 17.60n 0 17.68n {vdd} 20.20n {vdd} 20.28n 0 21.60n 0 21.68n {vdd} 24.20n {vdd} 24.28n 0 25.60n 0 25.68n {vdd} 28.20n {vdd} 28.28n 0 29.60n 0 29.68n {vdd} 32.20n {vdd} 32.28n 0 33.60n 0 33.68n {vdd} 36.20n {vdd} 36.28n 0 37.60n 0 37.68n {vdd} 40.20n {vdd} 40.28n 0 41.60n 0 41.68n {vdd} 44.20n {vdd} 44.28n 0 45.60n 0 45.68n {vdd})
xbpcb0 PCB0 pcb0_in VDD VSS sg13g2_buf_2
xbpcb1 PCB1 pcb1_in VDD VSS sg13g2_buf_2
xbpcb2 PCB2 pcb2_in VDD VSS sg13g2_buf_2
xbpcb3 PCB3 pcb3_in VDD VSS sg13g2_buf_2
xby0 Y0 y0_in VDD VSS sg13g2_buf_2
xby1 Y1 y1_in VDD VSS sg13g2_buf_2
xby2 Y2 y2_in VDD VSS sg13g2_buf_2
xby3 Y3 y3_in VDD VSS sg13g2_buf_2
xbpcbr PCBR pdb_in VDD VSS sg13g2_buf_2
xbpdb PDB pdb_in VDD VSS sg13g2_buf_2

* stand-in wordline drivers
vwl0 wl0_in 0 pwl(0.00n 0 1.80n 0 1.88n {vdd} 3.60n {vdd} 3.68n 0 13.80n 0 13.88n {vdd} 15.60n {vdd} 15.68n 0 17.80n 0 17.88n {vdd} 19.60n {vdd} 19.68n 0 21.80n 0 21.88n {vdd} 23.60n {vdd} 23.68n 0)
vwl7 wl7_in 0 pwl(0.00n 0 5.80n 0 5.88n {vdd} 7.60n {vdd} 7.68n 0 33.80n 0 33.88n {vdd} 35.60n {vdd} 35.68n 0 41.80n 0 41.88n {vdd} 43.60n {vdd} 43.68n 0)
vwl8 wl8_in 0 pwl(0.00n 0 45.80n 0 45.88n {vdd} 47.60n {vdd} 47.68n 0)
vwl15 wl15_in 0 pwl(0.00n 0 9.80n 0 9.88n {vdd} 11.60n {vdd} 11.68n 0 25.80n 0 25.88n {vdd} 27.60n {vdd} 27.68n 0 29.80n 0 29.88n {vdd} 31.60n {vdd} 31.68n 0 37.80n 0 37.88n {vdd} 39.60n {vdd} 39.68n 0)
vrwl rwl_in 0 pwl(0.00n 0 1.80n 0 1.88n {vdd} 3.60n {vdd} 3.68n 0 5.80n 0 5.88n {vdd} 7.60n {vdd} 7.68n 0 9.80n 0 9.88n {vdd} 11.60n {vdd} 11.68n 0 13.80n 0 13.88n {vdd} 15.60n {vdd} 15.68n 0 17.80n 0 17.88n {vdd} 19.60n {vdd} 19.68n 0 21.80n 0 21.88n {vdd} 23.60n {vdd} 23.68n 0 25.80n 0 25.88n {vdd} 27.60n {vdd} 27.68n 0 29.80n 0 29.88n {vdd} 31.60n {vdd} 31.68n 0 33.80n 0 33.88n {vdd} 35.60n {vdd} 35.68n 0 37.80n 0 37.88n {vdd} 39.60n {vdd} 39.68n 0 41.80n 0 41.88n {vdd} 43.60n {vdd} 43.68n 0 45.80n 0 45.88n {vdd} 47.60n {vdd} 47.68n 0)
xbwl0 WL0 wl0_in VDD VSS sg13g2_buf_2
xbwl7 WL7 wl7_in VDD VSS sg13g2_buf_2
xbwl8 WL8 wl8_in VDD VSS sg13g2_buf_2
xbwl15 WL15 wl15_in VDD VSS sg13g2_buf_2
xbrwl RWL rwl_in VDD VSS sg13g2_buf_2

* wire loads of the top cell
xcwwl0 WL0 VSS cparasitic c=1f
xcwwl7 WL7 VSS cparasitic c=1f
xcwwl8 WL8 VSS cparasitic c=1f
xcwwl15 WL15 VSS cparasitic c=1f
xcwrwl RWL VSS cparasitic c=1f
xcwy0 Y0 VSS cparasitic c=1f
xcwy1 Y1 VSS cparasitic c=1f
xcwy2 Y2 VSS cparasitic c=1f
xcwy3 Y3 VSS cparasitic c=1f
xcwdl0 DL0 VSS cparasitic c=1.5f
xcwdl1 DL1 VSS cparasitic c=1.5f
xcwdl2 DL2 VSS cparasitic c=1.5f
xcwdl3 DL3 VSS cparasitic c=1.5f
xcwrdl RDL VSS cparasitic c=1.5f

* core and sense
xcore WL0 VSS VSS VSS VSS VSS VSS WL7 WL8 VSS VSS VSS VSS VSS VSS WL15 RWL PCB0 PCB1 PCB2 PCB3 PCBR
+ Y0 Y1 Y2 Y3 DL0 DL1 DL2 DL3 RDL VDD VSS aarom_core
xsense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS aarom_sense

* q loads: flip-flop d and 10 um of wire
xff0 qff0 VSS Q0 VDD VDD VSS sg13g2_dfrbpq_1
xff1 qff1 VSS Q1 VDD VDD VSS sg13g2_dfrbpq_1
xff2 qff2 VSS Q2 VDD VDD VSS sg13g2_dfrbpq_1
xff3 qff3 VSS Q3 VDD VDD VSS sg13g2_dfrbpq_1
xcwq0 Q0 VSS cparasitic c=2f
xcwq1 Q1 VSS cparasitic c=2f
xcwq2 Q2 VSS cparasitic c=2f
xcwq3 Q3 VSS cparasitic c=2f

* stand-in replica data line precharge and detector, copies of the sense block's
xpdr RDL PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xdp1 dp1 RDL VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xdp2 det VSS dp1 VDD sg13_lv_pmos w=1.00u l=0.13u
xdn2 det VDD dn1 VSS sg13_lv_nmos w=0.40u l=0.13u
xdn1 dn1 RDL VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* stand-in sae pulse: rises with the detector, ends about 0.4 ns later
xdly1 dly1 det VDD VSS sg13g2_dlygate4sd1_1
xdly2 dly2 dly1 VDD VSS sg13g2_dlygate4sd1_1
xidly dlyb dly2 VDD VSS sg13g2_inv_1
xsand sae_n det dlyb VDD VSS sg13g2_nand2_2
xbsae SAE sae_n VDD VSS sg13g2_inv_4
xisae SAEB SAE VDD VSS sg13g2_inv_4
xcwsae SAE VSS cparasitic c=3f
xcwsaeb SAEB VSS cparasitic c=3f

* trip point copy: sense enabled, data line swept
vdlt dlt 0 0
xtrip dlt VSS VSS VSS VSS VDD VSS tq0 tq1 tq2 tq3 VDD VSS aarom_sense

.control
dc vdlt 0 1.4 1m
meas dc trip when v(xtrip.sn0)=v(dlt)
tran 10p 48.7n
let tripv = dc1.trip
let half = v(vsup)[0] / 2
compose expect values 0 15 0 0 10 0 15 5 0 0 15 10
compose column values 0 1 0 2 3 1 2 3 0 1 2 3
compose row values 0 7 15 0 0 0 15 15 7 15 7 8
let worst0 = 10
let worst1 = 10
let right = 0
let tslow = 0
let tfast = 1
let roommin = 1
let worstdet = 10
let i = 0
while i < 12
  let n = i + 1
  let trwl = -1
  let tsae = -1
  let tdet = -1
  let tsaef = -1
  meas tran trwl when v(rwl)=$&half rise=$&n
  meas tran tsae when v(sae)=$&half rise=$&n
  meas tran tdet when v(det)=$&half rise=$&n
  meas tran tsaef when v(sae)=$&half fall=$&n
  if tsaef < 0 or tsae < 0 or tdet < 0 or trwl < 0
    echo read $&n: no sae pulse
    let i = i + 1
    continue
  end
  let tread = tsaef + 0.3n
  let tdt = tdet - trwl
  let t = tsae - trwl
  if t > tslow
    let tslow = t
  end
  if t < tfast
    let tfast = t
  end
  let word = 0
  let e = expect[i]
  let b = 0
  let weight = 1
  while b < 4
    meas tran dls find v(dl$&b) at=$&tsae
    meas tran dlmax max v(dl$&b) from=$&tsae to=$&tsaef
    meas tran dlmin min v(dl$&b) from=$&tsae to=$&tsaef
    meas tran qv find v(q$&b) at=$&tread
    let ebit = floor(e / weight) - 2 * floor(e / (2 * weight))
    if ebit = 0
      let level = tripv - 0.25
      meas tran tlow when v(dl$&b)=$&level fall=1 from=$&trwl
      let room = tdet - tlow
      if room < roommin
        let roommin = room
      end
      meas tran dldet find v(dl$&b) at=$&tdet
      let m = tripv - dldet
      if m < worstdet
        let worstdet = m
      end
      let m = tripv - dlmax
      if m < worst0
        let worst0 = m
      end
    else
      let m = dlmin - tripv
      if m < worst1
        let worst1 = m
      end
    end
    let qbit = 0
    if qv > half
      let qbit = 1
    end
    let word = word + qbit * weight
    echo read $&n bit $&b: dl at sae $&dls q $&qbit
    let weight = 2 * weight
    let b = b + 1
  end
  if word = e
    let right = right + 1
  end
  let col = column[i]
  let rw = row[i]
  echo read $&n column $&col row $&rw: q $&word expected $&e rwl to sae $&t rwl to detector $&tdt
  let i = i + 1
end
let worst0 = 1000 * worst0
let worst1 = 1000 * worst1
let worstdet = 1000 * worstdet
let tslow = 1e9 * tslow
let tfast = 1e9 * tfast
let roommin = 1e9 * roommin
echo trip_v $&tripv
echo margin0_mv $&worst0
echo margin1_mv $&worst1
echo rwl_to_sae_ns slowest $&tslow fastest $&tfast
echo detector_after_dl0_250mv_below_trip_ns $&roommin
echo trip_less_dl0_at_detector_mv $&worstdet
echo reads_right $&right of 12
.endc
.end
