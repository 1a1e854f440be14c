core: a wordline's rise to a stored 0's data line at half the supply, on the core alone
.include $ROOT/cells/aarom_sense.spice

* supply through 1 ohm
vsupply VDD_SOURCE 0 {vdd}
rsupply VDD_SOURCE VDD 1
vground VSS 0 0

* two reads of the all-0 column (column 0), row 0 then row 15, each after 2 ns of precharge
vpre PRE_SOURCE 0 pwl(0 0 2n 0 2.08n {vdd} 6n {vdd} 6.08n 0 12n 0 12.08n {vdd} 16n {vdd} 16.08n 0)
vwl0 WL0_SOURCE 0 pwl(0 0 2.2n 0 2.28n {vdd} 5.5n {vdd} 5.58n 0)
vwl15 WL15_SOURCE 0 pwl(0 0 12.2n 0 12.28n {vdd} 15.5n {vdd} 15.58n 0)
vrwl RWL_SOURCE 0 pwl(0 0 2.2n 0 2.28n {vdd} 5.5n {vdd} 5.58n 0 12.2n 0 12.28n {vdd} 15.5n {vdd} 15.58n 0)
vhigh HIGH 0 {vdd}

* drivers: kit buffers on the core's rails, one a port
xbwl0 WL0 WL0_SOURCE VDD VSS sg13g2_buf_2
xbwl1 WL1 VSS VDD VSS sg13g2_buf_2
xbwl2 WL2 VSS VDD VSS sg13g2_buf_2
xbwl3 WL3 VSS VDD VSS sg13g2_buf_2
xbwl4 WL4 VSS VDD VSS sg13g2_buf_2
xbwl5 WL5 VSS VDD VSS sg13g2_buf_2
xbwl6 WL6 VSS VDD VSS sg13g2_buf_2
xbwl7 WL7 VSS VDD VSS sg13g2_buf_2
xbwl8 WL8 VSS VDD VSS sg13g2_buf_2
xbwl9 WL9 VSS VDD VSS sg13g2_buf_2
xbwl10 WL10 VSS VDD VSS sg13g2_buf_2
xbwl11 WL11 VSS VDD VSS sg13g2_buf_2
xbwl12 WL12 VSS VDD VSS sg13g2_buf_2
xbwl13 WL13 VSS VDD VSS sg13g2_buf_2
xbwl14 WL14 VSS VDD VSS sg13g2_buf_2
xbwl15 WL15 WL15_SOURCE VDD VSS sg13g2_buf_2
xbrwl RWL RWL_SOURCE VDD VSS sg13g2_buf_2
xbpcb0 PCB0 PRE_SOURCE VDD VSS sg13g2_buf_2
xbpcb1 PCB1 HIGH VDD VSS sg13g2_buf_2
xbpcb2 PCB2 HIGH VDD VSS sg13g2_buf_2
xbpcb3 PCB3 HIGH VDD VSS sg13g2_buf_2
xbpcbr PCBR PRE_SOURCE VDD VSS sg13g2_buf_2
xby0 Y0 HIGH VDD VSS sg13g2_buf_2
xby1 Y1 VSS VDD VSS sg13g2_buf_2
xby2 Y2 VSS VDD VSS sg13g2_buf_2
xby3 Y3 VSS VDD VSS sg13g2_buf_2
xbpdb PDB PRE_SOURCE VDD VSS sg13g2_buf_2
xbsae SAE VSS VDD VSS sg13g2_buf_2
xbsaeb SAEB HIGH VDD VSS sg13g2_buf_2

* the core, its data lines into the sense row (sense off, latches holding)
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PCB0 PCB1 PCB2 PCB3 PCBR
+ Y0 Y1 Y2 Y3 DL0 DL1 DL2 DL3 RDL VDD VSS aarom_core
xsense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS aarom_sense
* rdl carries a data line's load: a second sense row, its other inputs only precharged
xrdlsense RDL RDL1 RDL2 RDL3 PDB SAE SAEB RQ0 RQ1 RQ2 RQ3 VDD VSS aarom_sense

.option method=gear rshunt=1e12
.save v(VDD_SOURCE) v(WL0) v(WL15) v(RWL) v(DL0) v(DL1) v(DL2) v(DL3) v(RDL) v(PCB0)
.tran 10p 20n 0 50p

.control
run
let half = 0.5*v(vdd_source)[0]
let worst = 0
let replica = 0
let n = 0
while n < 2
  let n = n + 1
  if n = 1
    let rows = 0
  else
    let rows = 15
  end
  meas tran dr trig v(rwl) val=$&half rise=$&n targ v(rdl) val=$&half fall=$&n
  if dr > replica
    let replica = dr
  end
  let b = 0
  while b < 4
    meas tran d trig v(wl$&rows) val=$&half rise=1 targ v(dl$&b) val=$&half fall=$&n
    if d > worst
      let worst = d
    end
    let b = b + 1
  end
end
let wl_to_dl_ns = worst*1e9
let rwl_to_rdl_ns = replica*1e9
echo wl_to_dl_ns = $&wl_to_dl_ns
echo rwl_to_rdl_ns = $&rwl_to_rdl_ns
.endc
.end
