.subckt aarom_rowdec AT2 AT3 AT4 AT5 AB2 AB3 AB4 AB5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoder of a3:a2
xpl0 AB3 AB2 pl0 VDD VSS aarom_rowdec_pre
xpl1 AB3 AT2 pl1 VDD VSS aarom_rowdec_pre
xpl2 AT3 AB2 pl2 VDD VSS aarom_rowdec_pre
xpl3 AT3 AT2 pl3 VDD VSS aarom_rowdec_pre

* predecoder of a5:a4
xph0 AB5 AB4 ph0 VDD VSS aarom_rowdec_pre
xph1 AB5 AT4 ph1 VDD VSS aarom_rowdec_pre
xph2 AT5 AB4 ph2 VDD VSS aarom_rowdec_pre
xph3 AT5 AT4 ph3 VDD VSS aarom_rowdec_pre

* wordline drivers, row 4 x a5:a4 + a3:a2
xd0 pl0 ph0 WLEN WL0 VDD VSS aarom_rowdec_drv
xd1 pl1 ph0 WLEN WL1 VDD VSS aarom_rowdec_drv
xd2 pl2 ph0 WLEN WL2 VDD VSS aarom_rowdec_drv
xd3 pl3 ph0 WLEN WL3 VDD VSS aarom_rowdec_drv
xd4 pl0 ph1 WLEN WL4 VDD VSS aarom_rowdec_drv
xd5 pl1 ph1 WLEN WL5 VDD VSS aarom_rowdec_drv
xd6 pl2 ph1 WLEN WL6 VDD VSS aarom_rowdec_drv
xd7 pl3 ph1 WLEN WL7 VDD VSS aarom_rowdec_drv
xd8 pl0 ph2 WLEN WL8 VDD VSS aarom_rowdec_drv
xd9 pl1 ph2 WLEN WL9 VDD VSS aarom_rowdec_drv
xd10 pl2 ph2 WLEN WL10 VDD VSS aarom_rowdec_drv
xd11 pl3 ph2 WLEN WL11 VDD VSS aarom_rowdec_drv
xd12 pl0 ph3 WLEN WL12 VDD VSS aarom_rowdec_drv
xd13 pl1 ph3 WLEN WL13 VDD VSS aarom_rowdec_drv
xd14 pl2 ph3 WLEN WL14 VDD VSS aarom_rowdec_drv
xd15 pl3 ph3 WLEN WL15 VDD VSS aarom_rowdec_drv

* predecoded lines, 7 um from the predecoders to the drivers and 13 um along the sixteen, and wlen
* along the sixteen, at 0.3 fF/um
xcwl0 pl0 VSS cparasitic c=6f
xcwl1 pl1 VSS cparasitic c=6f
xcwl2 pl2 VSS cparasitic c=6f
xcwl3 pl3 VSS cparasitic c=6f
xcwh0 ph0 VSS cparasitic c=6f
xcwh1 ph1 VSS cparasitic c=6f
xcwh2 ph2 VSS cparasitic c=6f
xcwh3 ph3 VSS cparasitic c=6f
xcwe WLEN VSS cparasitic c=3.9f
.ends aarom_rowdec

.subckt aarom_rowdec_pre A B P VDD VSS

* nand2, sized as the latch outputs assume
xmpa pb A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmpb pb B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmna pb A pn VSS sg13_lv_nmos w=0.5u l=0.13u
xmnb pn B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* line driver, four nand3 inputs and 5 fF
xmpi P pb VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmni P pb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends aarom_rowdec_pre

.subckt aarom_rowdec_drv PL PH WLEN WL VDD VSS

* nand3, wlen next to the output so its edge finds the stack discharged
* wlen pmos 0.7u: wl fall 0.18 ns at ss_cold
xmpe wb WLEN VDD VDD sg13_lv_pmos w=0.7u l=0.13u
xmph wb PH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpl wb PL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* wlen nmos kept at 0.9u for the wlen load, the predecoded ones wider
xmne wb WLEN n1 VSS sg13_lv_nmos w=0.9u l=0.13u
xmnh n1 PH n2 VSS sg13_lv_nmos w=1.2u l=0.13u
xmnl n2 PL VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* wordline inverter, sixteen cell gates and 8 fF
* pmos 1.6u: wl rise 0.18 ns at ss_cold, and no wider since it leaks in standby
xmpw WL wb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xmnw WL wb VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends aarom_rowdec_drv
