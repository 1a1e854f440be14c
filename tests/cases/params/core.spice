* a small extracted core: two bitlines, one data line, wire capacitors
.subckt core WL0 WL1 Y0 Y1 PCB0 DL0 VDD VSS
X0 bl0 WL0 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u
X1 VSS WL1 bl0 VSS sg13_lv_nmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=0.13u
X2 net_1 WL1 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u
X3 VDD PCB0 bl0 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X4 bl0 Y0 DL0 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u
+ w=0.3u l=0.13u
X5 bl1 Y1 DL0 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
Cw0 bl0 VSS 2.5e-15
Cw1 DL0 BL0 0.5f
* a comment between capacitors
Cw2 bl0 PCB0 100a
Cw3 bl1 VSS 3e-15
Cw4 DL0 VSS 1.2f
.ends core
