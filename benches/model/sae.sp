aarom sense enable: control, extracted core and sense row, one read with no data wordline
.include header.spice
.include cells.spice
.include stdcells.spice
.include loads.inc

* static supplies at the rail
vdd VDD 0 {rail}
vss VSS 0 0

* clock through a kit buffer, one rise after the idle precharge
vck CKIN 0 pwl(0 0 {t_clk} 0 {t_clk + 80e-12} {rail})
xck CLK CKIN VDD VSS sg13g2_buf_2

* column 0 selected, its bitline precharge as the column decoder makes it
xpcb0 PCB0 PCH VDD VDD VSS sg13g2_nand2_1
xpcb1 PCB1 PCH VSS VDD VSS sg13g2_nand2_1
xpcb2 PCB2 PCH VSS VDD VSS sg13g2_nand2_1
xpcb3 PCB3 PCH VSS VDD VSS sg13g2_nand2_1

xctrl CLK RDL LAT PCH PDB PCBR WLEN RWL SAE SAEB VDD VSS aarom_ctrl
* no data wordline; y0 high, y1 to y3 low
xcore VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS RWL PCB0 PCB1 PCB2 PCB3 PCBR
+ VDD VSS VSS VSS DL0 DL1 DL2 DL3 RDL VDD VSS aarom_core
xsense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS aarom_sense

* start from the idle state in which every read ends; 1 tohm shunts for the floating drains
.ic v(wlen)=0 v(sae)=0
.option method=gear rshunt=1e12
.save v(CLK) v(RWL) v(SAE) v(PDB) v(DL0) v(DL1) v(DL2) v(DL3) v(RDL)
.tran 10p {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata sae.txt v(CLK) v(RWL) v(SAE) v(PDB) v(DL0) v(DL1) v(DL2) v(DL3) v(RDL)
.endc
.end
