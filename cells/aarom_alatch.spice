.subckt aarom_alatch LAT A0 A1 A2 A3 A4 A5 AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 VDD VSS

* local complement clock
* drives six input nmos and six feedback pmos, about 8 fF
xmnc latb LAT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmpc latb LAT VDD VDD sg13_lv_pmos w=1.0u l=0.13u

xb0 LAT latb A0 AT0 AB0 VDD VSS aarom_alatch_bit
xb1 LAT latb A1 AT1 AB1 VDD VSS aarom_alatch_bit
xb2 LAT latb A2 AT2 AB2 VDD VSS aarom_alatch_bit
xb3 LAT latb A3 AT3 AB3 VDD VSS aarom_alatch_bit
xb4 LAT latb A4 AT4 AB4 VDD VSS aarom_alatch_bit
xb5 LAT latb A5 AT5 AB5 VDD VSS aarom_alatch_bit

* clock wire along the six bits, 14 um at 0.3 fF/um
xcw1 latb VSS cparasitic c=4.2f
.ends aarom_alatch

.subckt aarom_alatch_bit LAT LATB D T B VDD VSS

* input clocked inverter, open while lat is low
* clock devices next to the storage node, so a change of d while closed only moves the inner nodes
* 1.5x pmos for the series pair; narrow, as the outputs below: the latches open at the clk fall with
* the precharges, off the read's path, and each bit's edges add to that current step
xmp1 nip D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmp2 sb LAT nip VDD sg13_lv_pmos w=0.3u l=0.13u
xmn2 sb LATB nin VSS sg13_lv_nmos w=0.2u l=0.13u
xmn1 nin D VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* storage inverter
xmp3 s sb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmn3 s sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* feedback clocked inverter, on while lat is high
* minimum: never fights the input stage, only holds against leakage
xmp4 nfp s VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmp5 sb LATB nfp VDD sg13_lv_pmos w=0.15u l=0.13u
xmn5 sb LAT nfn VSS sg13_lv_nmos w=0.15u l=0.13u
xmn4 nfn s VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output drivers, about 5 fF each (decoder inputs and 2.4 fF of wire)
* narrow: every bit that changes switches when the latches open at the clk fall, with the data lines'
* and the replica's precharge; these edges are off the read's path, so they are slowed to spread
* that current (the macro's peak was 0.99 mA with 0.8/0.4 um here, about 0.14 mA a bit: the energy
* bench at tt, attempt 2 of docs/notes/aarom_ctrl-quieter-read.md)
xmp6 T sb VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xmn6 T sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xmp7 B s VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xmn7 B s VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends aarom_alatch_bit
