.subckt aarom_sense DL0 DL1 DL2 DL3 PDB SAE SAEB Q0 Q1 Q2 Q3 VDD VSS
* bit 0: data line precharge
xpd0 DL0 PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ dl back to vdd within the precharge phase
* bit 0: clocked sense inverter
xsp0 SP0 DL0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ 2.5x n: trip near vdd/2, 0.56 v at ss_cold
xsep0 SN0 SAEB SP0 VDD sg13_lv_pmos w=1.00u l=0.13u $ enable next to output
xsen0 SN0 SAE SM0 VSS sg13_lv_nmos w=0.40u l=0.13u
xsn0 SM0 DL0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ sigma vt 17 mv
* bit 0: latch feedback, on while sae low
xfp0 FB0 SN0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xfn0 FB0 SN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkp0 KP0 FB0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ min: holds sn only
xkep0 SN0 SAE KP0 VDD sg13_lv_pmos w=0.15u l=0.13u
xken0 SN0 SAEB KN0 VSS sg13_lv_nmos w=0.15u l=0.13u
xkn0 KN0 FB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 0: output buffer
xop0 Q0 SN0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives a flip-flop d and 2 ff of wire; n 0.5u: a stored 0's q fall
xon0 Q0 SN0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* bit 1: data line precharge
xpd1 DL1 PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 1: clocked sense inverter
xsp1 SP1 DL1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xsep1 SN1 SAEB SP1 VDD sg13_lv_pmos w=1.00u l=0.13u
xsen1 SN1 SAE SM1 VSS sg13_lv_nmos w=0.40u l=0.13u
xsn1 SM1 DL1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* bit 1: latch feedback, on while sae low
xfp1 FB1 SN1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xfn1 FB1 SN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkp1 KP1 FB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xkep1 SN1 SAE KP1 VDD sg13_lv_pmos w=0.15u l=0.13u
xken1 SN1 SAEB KN1 VSS sg13_lv_nmos w=0.15u l=0.13u
xkn1 KN1 FB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 1: output buffer
xop1 Q1 SN1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xon1 Q1 SN1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* bit 2: data line precharge
xpd2 DL2 PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 2: clocked sense inverter
xsp2 SP2 DL2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xsep2 SN2 SAEB SP2 VDD sg13_lv_pmos w=1.00u l=0.13u
xsen2 SN2 SAE SM2 VSS sg13_lv_nmos w=0.40u l=0.13u
xsn2 SM2 DL2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* bit 2: latch feedback, on while sae low
xfp2 FB2 SN2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xfn2 FB2 SN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkp2 KP2 FB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xkep2 SN2 SAE KP2 VDD sg13_lv_pmos w=0.15u l=0.13u
xken2 SN2 SAEB KN2 VSS sg13_lv_nmos w=0.15u l=0.13u
xkn2 KN2 FB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 2: output buffer
xop2 Q2 SN2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xon2 Q2 SN2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* bit 3: data line precharge
xpd3 DL3 PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 3: clocked sense inverter
xsp3 SP3 DL3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xsep3 SN3 SAEB SP3 VDD sg13_lv_pmos w=1.00u l=0.13u
xsen3 SN3 SAE SM3 VSS sg13_lv_nmos w=0.40u l=0.13u
xsn3 SM3 DL3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* bit 3: latch feedback, on while sae low
xfp3 FB3 SN3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xfn3 FB3 SN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkp3 KP3 FB3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xkep3 SN3 SAE KP3 VDD sg13_lv_pmos w=0.15u l=0.13u
xken3 SN3 SAEB KN3 VSS sg13_lv_nmos w=0.15u l=0.13u
xkn3 KN3 FB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 3: output buffer
xop3 Q3 SN3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xon3 Q3 SN3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends aarom_sense
