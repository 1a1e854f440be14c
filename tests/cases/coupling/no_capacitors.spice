* every net on a device, no capacitor: not an extraction
.subckt aarom_core WL0 RWL Y0 Y1 Y2 Y3 DL0 DL1 DL2 DL3 RDL VDD VSS
X0 bl0 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 bl1 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X2 bl2 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X3 bl3 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X4 bl4 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X5 bl5 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X6 bl6 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X7 bl7 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X8 bl8 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X9 bl9 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X10 bl10 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X11 bl11 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X12 bl12 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X13 bl13 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X14 bl14 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X15 bl15 WL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X16 rbl RWL VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X17 rbl VDD RDL VSS sg13_lv_nmos w=0.3u l=0.13u
X18 bl0 Y0 DL0 VSS sg13_lv_nmos w=0.3u l=0.13u
X19 bl4 Y0 DL1 VSS sg13_lv_nmos w=0.3u l=0.13u
X20 bl8 Y0 DL2 VSS sg13_lv_nmos w=0.3u l=0.13u
X21 bl12 Y0 DL3 VSS sg13_lv_nmos w=0.3u l=0.13u
.ends aarom_core
