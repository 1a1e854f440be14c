* a small sense row: precharge, clocked inverter, one latch device
.subckt sense DL0 PDB SAE SAEB VDD VSS
xpd0 DL0 PDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ precharge
xsp0 SP0 DL0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
xsep0 SN0 SAEB SP0 VDD sg13_lv_pmos w=1.00u l=0.13u
xsen0 SN0 SAE SM0 VSS sg13_lv_nmos w=0.40u l=0.13u
xsn0 SM0 DL0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
xkn0 SN0 FB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sense
