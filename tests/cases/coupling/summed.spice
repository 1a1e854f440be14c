* dl3 couples 0.08, 0.07 and 0.06 fF to rdl, each under 0.2 fF, 0.21 fF in all: fails
.subckt aarom_core WL0 RWL Y0 Y1 Y2 Y3 DL0 DL1 DL2 DL3 RDL VDD VSS
X0 bl0 WL0 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u
X1 rbl RWL VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.13u
X2 bl15 Y3 DL3 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X3 rbl VDD RDL VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
Cw0 bl0 VSS 1.95e-15
Cw1 bl1 VSS 1.9e-15
Cw2 bl2 VSS 1.9e-15
Cw3 bl3 VSS 1.9e-15
Cw4 bl4 VSS 1.9e-15
Cw5 bl5 VSS 1.9e-15
Cw6 bl6 VSS 1.9e-15
Cw7 bl7 VSS 1.9e-15
Cw8 bl8 VSS 1.9e-15
Cw9 bl9 VSS 1.9e-15
Cw10 bl10 VSS 1.9e-15
Cw11 bl11 VSS 1.9e-15
Cw12 bl12 VSS 1.9e-15
Cw13 bl13 VSS 1.9e-15
Cw14 bl14 VSS 1.9e-15
Cw15 bl15 VSS 1.9e-15
Cw16 rbl VSS 1.1e-14
Cw17 DL0 DL1 5.679e-17
Cw18 DL3 VSS 3.0e-16
Cw19 RDL VSS 5.9e-16
Cw20 RDL rbl 6.45e-16
Cw21 DL0 bl0 1.89e-16
Cw22 bl15 VSS 5.0e-15
Cw23 DL3 RDL 8e-17
Cw24 DL3 RDL 7e-17
Cw25 DL3 RDL 6e-17
.ends aarom_core
