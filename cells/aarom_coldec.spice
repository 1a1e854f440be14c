.subckt aarom_coldec AT0 AT1 AB0 AB1 PCH Y0 Y1 Y2 Y3 PCB0 PCB1 PCB2 PCB3 VDD VSS

* column select, y high on the addressed column
xy0 AB1 AB0 PCH Y0 PCB0 VDD VSS aarom_coldec_col
xy1 AB1 AT0 PCH Y1 PCB1 VDD VSS aarom_coldec_col
xy2 AT1 AB0 PCH Y2 PCB2 VDD VSS aarom_coldec_col
xy3 AT1 AT0 PCH Y3 PCB3 VDD VSS aarom_coldec_col

* pch along the four columns, 6 um at 0.3 fF/um
xcwp PCH VSS cparasitic c=1.8f
.ends aarom_coldec

.subckt aarom_coldec_col A B PCH Y PCB VDD VSS

* nand2, sized as the latch outputs assume
xmpa yb A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmpb yb B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmna yb A yn VSS sg13_lv_nmos w=0.5u l=0.13u
xmnb yn B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* y driver, four mux gates, 12 fF and the pcb gate
* nmos as wide as the pmos, so the old column drops before the new one rises
xmpy Y yb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmny Y yb VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* pcb = nand(pch, y), four 0.3 um precharge gates and 6 fF up the core's edge
* pch rises only once y has settled (aarom_ctrl), so for an address that moves while clk is high y
* does not end a precharge, and its p is small; an address that moves while clk is low still has y
* end the old column's precharge, through this p, more slowly
* pch next to the output: y is static when pch moves; p on pch ends the precharge at the clk rise
xmpp PCB PCH VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xmpy2 PCB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* n stack narrow: a slow start of the precharge spreads the bitlines' charging current
xmnp PCB PCH pn VSS sg13_lv_nmos w=0.5u l=0.13u
xmny2 pn Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends aarom_coldec_col
