.subckt aarom_rowdec AT2 AT3 AT4 AT5 AB2 AB3 AB4 AB5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLE VDD VSS

* WLEN gates the predecoder of a5:a4, so it drives four nand3 inputs and not sixteen drivers, and
* only the selected group's line swings in a read. The predecoder of a3:a2 is static: it settles
* while CLK is low, before WLEN rises. RWL is driven through a copy of the same stages and loads.

* predecoder of a3:a2
xpl0 AB3 AB2 pl0 VDD VSS aarom_rowdec_pre
xpl1 AB3 AT2 pl1 VDD VSS aarom_rowdec_pre
xpl2 AT3 AB2 pl2 VDD VSS aarom_rowdec_pre
xpl3 AT3 AT2 pl3 VDD VSS aarom_rowdec_pre

* predecoder of a5:a4 with WLEN
xph0 AB5 AB4 WLEN ph0 VDD VSS aarom_rowdec_gate
xph1 AB5 AT4 WLEN ph1 VDD VSS aarom_rowdec_gate
xph2 AT5 AB4 WLEN ph2 VDD VSS aarom_rowdec_gate
xph3 AT5 AT4 WLEN ph3 VDD VSS aarom_rowdec_gate

* wordline drivers, row 4 x a5:a4 + a3:a2
xd0 pl0 ph0 WL0 VDD VSS aarom_rowdec_drv
xd1 pl1 ph0 WL1 VDD VSS aarom_rowdec_drv
xd2 pl2 ph0 WL2 VDD VSS aarom_rowdec_drv
xd3 pl3 ph0 WL3 VDD VSS aarom_rowdec_drv
xd4 pl0 ph1 WL4 VDD VSS aarom_rowdec_drv
xd5 pl1 ph1 WL5 VDD VSS aarom_rowdec_drv
xd6 pl2 ph1 WL6 VDD VSS aarom_rowdec_drv
xd7 pl3 ph1 WL7 VDD VSS aarom_rowdec_drv
xd8 pl0 ph2 WL8 VDD VSS aarom_rowdec_drv
xd9 pl1 ph2 WL9 VDD VSS aarom_rowdec_drv
xd10 pl2 ph2 WL10 VDD VSS aarom_rowdec_drv
xd11 pl3 ph2 WL11 VDD VSS aarom_rowdec_drv
xd12 pl0 ph3 WL12 VDD VSS aarom_rowdec_drv
xd13 pl1 ph3 WL13 VDD VSS aarom_rowdec_drv
xd14 pl2 ph3 WL14 VDD VSS aarom_rowdec_drv
xd15 pl3 ph3 WL15 VDD VSS aarom_rowdec_drv

* replica wordline: the gated predecoder and a driver with their address inputs on, the replica line
* loaded as a group line (its driver and three more driver inputs, whose other input is off, so they
* load it as an unselected row's driver does and never fire), its wire as long as ph3's, the
* farthest group, so RWL rises and falls no earlier than any data wordline
xrph VDD VDD WLEN rph VDD VSS aarom_rowdec_gate
xrd VDD rph RWL VDD VSS aarom_rowdec_drv
xrl1 VSS rph rwd1 VDD VSS aarom_rowdec_drv
xrl2 VSS rph rwd2 VDD VSS aarom_rowdec_drv
xrl3 VSS rph rwd3 VDD VSS aarom_rowdec_drv
* RWLE, RWL buffered for the control, which waits for RWL's fall before a precharge: the 35 um to
* the control hangs on this buffer, so RWL carries a data wordline's load alone: its first inverter
* at the least size, a small load on RWL; its second drives the 10.5 fF run, off the read's path
xmpb1 rwlb RWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmnb1 rwlb RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmpb2 RWLE rwlb VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmnb2 RWLE rwlb VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* wires at 0.3 fF/um, from the floor plan in the README: the predecoders sit left of the drivers at
* the bottom, 7 um away. pl lines run 7 um and along the sixteen drivers (13 um); a group line runs
* 7 um, up to its four rows and along them, 22 um for ph3, the farthest; ph0 to ph2 are drawn to the
* same length, so that every data wordline rises with the others and with RWL: with 13 to 19 um the
* model, which reads one row's wordline, agreed with the macro only within 54 mV across a stored 0's
* fall (docs/notes/model-agreement.md); the replica line 22 um up to the RWL row at the top;
* WLEN along the five gated predecoders, 5 um
xcwl0 pl0 VSS cparasitic c=6f
xcwl1 pl1 VSS cparasitic c=6f
xcwl2 pl2 VSS cparasitic c=6f
xcwl3 pl3 VSS cparasitic c=6f
xcwh0 ph0 VSS cparasitic c=6.6f
xcwh1 ph1 VSS cparasitic c=6.6f
xcwh2 ph2 VSS cparasitic c=6.6f
xcwh3 ph3 VSS cparasitic c=6.6f
xcwr rph VSS cparasitic c=6.6f
xcwe WLEN VSS cparasitic c=1.5f
.ends aarom_rowdec

.subckt aarom_rowdec_pre A B P VDD VSS

* nand2, sized as the latch outputs assume
xmpa pb A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmpb pb B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmna pb A pn VSS sg13_lv_nmos w=0.5u l=0.13u
xmnb pn B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* line driver, four driver inputs and 6 fF; static in a read, so no faster
xmpi P pb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmni P pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends aarom_rowdec_pre

.subckt aarom_rowdec_gate A B WLEN P VDD VSS

* nand3, WLEN next to the output: the address nmos have discharged the stack when WLEN rises
xmpe pb WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xmpa pb A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpb pb B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmne pb WLEN pn1 VSS sg13_lv_nmos w=1.2u l=0.13u
xmna pn1 A pn2 VSS sg13_lv_nmos w=1.2u l=0.13u
xmnb pn2 B VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* group line driver, four driver inputs and 6.6 fF, on the read's path
xmpi P pb VDD VDD sg13_lv_pmos w=1.8u l=0.13u
xmni P pb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends aarom_rowdec_gate

.subckt aarom_rowdec_drv PL PH WL VDD VSS

* nand2, the group line next to the output, since it is the late input
* group-line pmos 0.5u: wl fall at the read's end
xmph wb PH VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmpl wb PL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmnh wb PH n1 VSS sg13_lv_nmos w=1.0u l=0.13u
xmnl n1 PL VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* wordline inverter, sixteen cell gates and the wire
* pmos 1.6u: wl rise 0.18 ns at ss_cold, and no wider since it leaks in standby
xmpw WL wb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xmnw WL wb VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends aarom_rowdec_drv
