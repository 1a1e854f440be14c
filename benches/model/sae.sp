aarom sense enable and wordline: control, row decoder, extracted core and sense row, one read of a stored word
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

xctrl CLK RDL LAT PCH PDB PCBR WLEN RWLE SAE SAEB VDD VSS aarom_ctrl
* the row and column decoders on the chosen word's address (its wordline is WLS), and the core
.include select.inc
xsense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS aarom_sense

* start from the idle state in which every read ends; 1 tohm shunts for the floating drains
* the sense latches hold a 0 from the read before, so each output flips at SAE: the larger kick
.ic v(wlen)=0 v(sae)=0
.ic v(xsense.sn0)={rail} v(xsense.sn1)={rail} v(xsense.sn2)={rail} v(xsense.sn3)={rail}
.ic v(xsense.fb0)=0 v(xsense.fb1)=0 v(xsense.fb2)=0 v(xsense.fb3)=0
.option method=gear rshunt=1e12
.save v(CLK) v(RWL) v(WLS) v(SAE) v(PDB) v(DL0) v(DL1) v(DL2) v(DL3) v(RDL) v(Y0) v(Y1) v(Y2) v(Y3)
.tran 10p {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata sae.txt v(CLK) v(RWL) v(WLS) v(SAE) v(PDB) v(DL0) v(DL1) v(DL2) v(DL3) v(RDL) v(Y0) v(Y1) v(Y2) v(Y3)
.endc
.end
