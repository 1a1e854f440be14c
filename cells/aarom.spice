.subckt aarom CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS
xctrl CLK RDL LAT PCH PDB PCBR WLEN RWLE SAE SAEB VDD VSS aarom_ctrl
xalatch LAT A0 A1 A2 A3 A4 A5 AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 VDD VSS aarom_alatch
xrowdec AT2 AT3 AT4 AT5 AB2 AB3 AB4 AB5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RWLE VDD VSS aarom_rowdec
xcoldec AT0 AT1 AB0 AB1 PCH Y0 Y1 Y2 Y3 PCB0 PCB1 PCB2 PCB3 VDD VSS aarom_coldec
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PCB0 PCB1 PCB2 PCB3 PCBR
+ Y0 Y1 Y2 Y3 DL0 DL1 DL2 DL3 RDL VDD VSS aarom_core
xsense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS aarom_sense
xdecap VDD VSS aarom_decap

* wire loads between blocks at 0.3 fF/um, the Metal2 rate that the drawn core's bitlines extract
* (0.31 to 0.38 fF/um); each length from the floor plan in the README: the core (18.5 x 25.2 um) with
* the row decoder's drivers on its left at the wordline rows, the predecoders left of them, the column
* decoder below the drivers at the Y pins, and a row below the core of the address latches, the sense
* bits under DL0..DL3 and the control under RDL. Wires inside the core come from its extraction.
* clock and control
xwclk CLK VSS cparasitic c=0.6f   $ 2 um, pin to the clock inverter
xwlat LAT VSS cparasitic c=8.1f   $ 27 um, control to the far address latch along the bottom row
xwpch PCH VSS cparasitic c=6.9f   $ 23 um, control to the column decoder
xwpdb PDB VSS cparasitic c=3f     $ 10 um, control along the four sense bits
xwpcbr PCBR VSS cparasitic c=8.4f $ 28 um, control up the core's right edge to the PCBR pin
xwwlen WLEN VSS cparasitic c=8.1f $ 27 um, control to the row decoder's gated predecoders
* RWL's driver sits in the row decoder beside the wordlines; RWLE, its buffered copy, runs 35 um
* from there to the control
xwrwle RWLE VSS cparasitic c=10.5f
xwsae SAE VSS cparasitic c=3f     $ 10 um, control along the four sense bits
xwsaeb SAEB VSS cparasitic c=3f   $ 10 um, the same
xwrdl RDL VSS cparasitic c=0.6f   $ 2 um, RDL pin to the detector below it

* latched address, 8 um from the latches to the decoders
xwat0 AT0 VSS cparasitic c=2.4f
xwat1 AT1 VSS cparasitic c=2.4f
xwat2 AT2 VSS cparasitic c=2.4f
xwat3 AT3 VSS cparasitic c=2.4f
xwat4 AT4 VSS cparasitic c=2.4f
xwat5 AT5 VSS cparasitic c=2.4f
xwab0 AB0 VSS cparasitic c=2.4f
xwab1 AB1 VSS cparasitic c=2.4f
xwab2 AB2 VSS cparasitic c=2.4f
xwab3 AB3 VSS cparasitic c=2.4f
xwab4 AB4 VSS cparasitic c=2.4f
xwab5 AB5 VSS cparasitic c=2.4f

* wordlines and the replica wordline, about 3 um from the drivers into the core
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
xwrwl RWL VSS cparasitic c=1f

* column selects, about 3 um from the column decoder into the core
xwy0 Y0 VSS cparasitic c=1f
xwy1 Y1 VSS cparasitic c=1f
xwy2 Y2 VSS cparasitic c=1f
xwy3 Y3 VSS cparasitic c=1f
* precharge selects, 20 um from the column decoder up the core's left edge to the PCB pins
xwpcb0 PCB0 VSS cparasitic c=6f
xwpcb1 PCB1 VSS cparasitic c=6f
xwpcb2 PCB2 VSS cparasitic c=6f
xwpcb3 PCB3 VSS cparasitic c=6f

* data lines, 5 um from the mux row to the sense inputs
xwdl0 DL0 VSS cparasitic c=1.5f
xwdl1 DL1 VSS cparasitic c=1.5f
xwdl2 DL2 VSS cparasitic c=1.5f
xwdl3 DL3 VSS cparasitic c=1.5f
.ends
