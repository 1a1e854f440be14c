.subckt aarom CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS
xctrl CLK RDL LAT PCH PDB PCBR WLEN RWL SAE SAEB VDD VSS aarom_ctrl
xalatch LAT A0 A1 A2 A3 A4 A5 AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 VDD VSS aarom_alatch
xrowdec AT2 AT3 AT4 AT5 AB2 AB3 AB4 AB5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS aarom_rowdec
xcoldec AT0 AT1 AB0 AB1 PCH Y0 Y1 Y2 Y3 PCB0 PCB1 PCB2 PCB3 VDD VSS aarom_coldec
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PCB0 PCB1 PCB2 PCB3 PCBR
+ Y0 Y1 Y2 Y3 DL0 DL1 DL2 DL3 RDL VDD VSS aarom_core
xsense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS aarom_sense
xdecap VDD VSS aarom_decap

* wire loads between blocks, at about 0.15 fF/um of minimum metal; the floorplan
* puts the 16 um wide, 21 um tall drawn core between the row decoder and the control,
* with the column decoder and sense row below it. wires inside the core come from
* its extraction, so only the runs from each block to the core's edge are here
* clock and control
xwclk CLK VSS cparasitic c=1f
xwlat LAT VSS cparasitic c=3f
xwpch PCH VSS cparasitic c=2f
xwpdb PDB VSS cparasitic c=3f
xwpcbr PCBR VSS cparasitic c=1.5f
xwwlen WLEN VSS cparasitic c=4f
xwrwl RWL VSS cparasitic c=1f
xwsae SAE VSS cparasitic c=3f
xwsaeb SAEB VSS cparasitic c=3f
xwrdl RDL VSS cparasitic c=1.5f

* latched address, 10 um to the decoders
xwat0 AT0 VSS cparasitic c=1.5f
xwat1 AT1 VSS cparasitic c=1.5f
xwat2 AT2 VSS cparasitic c=1.5f
xwat3 AT3 VSS cparasitic c=1.5f
xwat4 AT4 VSS cparasitic c=1.5f
xwat5 AT5 VSS cparasitic c=1.5f
xwab0 AB0 VSS cparasitic c=1.5f
xwab1 AB1 VSS cparasitic c=1.5f
xwab2 AB2 VSS cparasitic c=1.5f
xwab3 AB3 VSS cparasitic c=1.5f
xwab4 AB4 VSS cparasitic c=1.5f
xwab5 AB5 VSS cparasitic c=1.5f

* wordlines, 5 um from the drivers to the core
xwwl0 WL0 VSS cparasitic c=1f
xwwl1 WL1 VSS cparasitic c=1f
xwwl2 WL2 VSS cparasitic c=1f
xwwl3 WL3 VSS cparasitic c=1f
xwwl4 WL4 VSS cparasitic c=1f
xwwl5 WL5 VSS cparasitic c=1f
xwwl6 WL6 VSS cparasitic c=1f
xwwl7 WL7 VSS cparasitic c=1f
xwwl8 WL8 VSS cparasitic c=1f
xwwl9 WL9 VSS cparasitic c=1f
xwwl10 WL10 VSS cparasitic c=1f
xwwl11 WL11 VSS cparasitic c=1f
xwwl12 WL12 VSS cparasitic c=1f
xwwl13 WL13 VSS cparasitic c=1f
xwwl14 WL14 VSS cparasitic c=1f
xwwl15 WL15 VSS cparasitic c=1f

* column selects and precharges, 5 um from the column decoder to the core
xwy0 Y0 VSS cparasitic c=1f
xwy1 Y1 VSS cparasitic c=1f
xwy2 Y2 VSS cparasitic c=1f
xwy3 Y3 VSS cparasitic c=1f
xwpcb0 PCB0 VSS cparasitic c=1f
xwpcb1 PCB1 VSS cparasitic c=1f
xwpcb2 PCB2 VSS cparasitic c=1f
xwpcb3 PCB3 VSS cparasitic c=1f

* data lines, mux row to sense row
xwdl0 DL0 VSS cparasitic c=1.5f
xwdl1 DL1 VSS cparasitic c=1.5f
xwdl2 DL2 VSS cparasitic c=1.5f
xwdl3 DL3 VSS cparasitic c=1.5f
.ends
