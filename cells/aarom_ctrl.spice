.subckt aarom_ctrl CLK RDL LAT PCH PDB PCBR WLEN RWL SAE SAEB VDD VSS

* clock input
* one inverter is the clk pin load; n wide: ckb fall starts every read
xp_ckb CKB CLK VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xn_ckb CKB CLK VSS VSS sg13_lv_nmos w=2.0u l=0.13u

* idle = nor(wlen, sae, rwl)
* near min: only ends the read, off the access path
xp_id1 ID1 WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp_id2 ID2 RWL ID1 VDD sg13_lv_pmos w=0.5u l=0.13u
xp_id3 IDLE SAE ID2 VDD sg13_lv_pmos w=0.5u l=0.13u
xn_id1 IDLE WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_id2 IDLE RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_id3 IDLE SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* precharge ends: pdb, pcbr, lat = nand(ckb, idle)
* p on ckb sized for off within 0.15 ns at ss_cold; p off in standby, so no wider
xp_pd1 PDB CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xp_pd2 PDB IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_pd1 PDB CKB PD1 VSS sg13_lv_nmos w=0.8u l=0.13u
xn_pd2 PD1 IDLE VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp_pr1 PCBR CKB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xp_pr2 PCBR IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_pr1 PCBR CKB PR1 VSS sg13_lv_nmos w=0.6u l=0.13u
xn_pr2 PR1 IDLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp_la1 LAT CKB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xp_la2 LAT IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_la1 LAT CKB LA1 VSS sg13_lv_nmos w=0.6u l=0.13u
xn_la2 LA1 IDLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* pro = nand(ckb, idle), precharge off, drives the set and pch
* the same gate as pdb and pcbr on a light node, so the set waits for no port edge
xp_po1 PRO CKB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xp_po2 PRO IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_po1 PRO CKB PO1 VSS sg13_lv_nmos w=0.4u l=0.13u
xn_po2 PO1 IDLE VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* pch = not pro
* n wide: pch falls before wlen rises
xp_pch PCH PRO VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn_pch PCH PRO VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* arm = nor(det, sae): replica re-armed and no reset
xp_ar1 AR1 DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp_ar2 ARM SAE AR1 VDD sg13_lv_pmos w=0.3u l=0.13u
xn_ar1 ARM DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_ar2 ARM SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wlen latch, wb low sets
* set stack needs pro and arm, so reset wins; pull-up wide: sets the sae pulse end
xn_wb1 WB PRO WB1 VSS sg13_lv_nmos w=2.5u l=0.13u
xn_wb2 WB1 ARM VSS VSS sg13_lv_nmos w=2.5u l=0.13u
xp_wb WB RSTB VDD VDD sg13_lv_pmos w=4.0u l=0.13u
* weak keeper, long l
xp_kp WB WLEN VDD VDD sg13_lv_pmos w=0.15u l=0.4u
xn_kp WB WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.4u

* wlen driver
* p 8u: about 65 fF of decoder gates and wire within 0.1 ns at ss_cold
xp_wd WLEN WB VDD VDD sg13_lv_pmos w=8.0u l=0.13u
xn_wd WLEN WB VSS VSS sg13_lv_nmos w=3.0u l=0.13u

* replica wordline driver, copy of the row driver
* predecoded inputs tied on, wlen next to the output as in the row
xp_rnh RWN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp_rnl RWN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp_rne RWN WLEN VDD VDD sg13_lv_pmos w=0.7u l=0.13u
xn_rne RWN WLEN RW1 VSS sg13_lv_nmos w=0.9u l=0.13u
xn_rnh RW1 VDD RW2 VSS sg13_lv_nmos w=1.2u l=0.13u
xn_rnl RW2 VDD VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp_rwl RWL RWN VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xn_rwl RWL RWN VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* rdl precharge, copy of the data-line precharge
xp_rdl RDL PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* detector, copy of the sense inverter with its enables on
xp_de1 DE1 RDL VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xp_de2 DET VSS DE1 VDD sg13_lv_pmos w=1.0u l=0.13u
xn_de2 DET VDD DE2 VSS sg13_lv_nmos w=0.4u l=0.13u
xn_de1 DE2 RDL VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* sae = wlen and det
* det sees about 2 um of gate; wider nand inputs slow det more than they gain
xp_sn1 SAN WLEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xp_sn2 SAN DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_sn2 SAN DET SN1 VSS sg13_lv_nmos w=1.0u l=0.13u
xn_sn1 SN1 WLEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* about 25 fF on sae; n on in standby, so wide for a sharp pulse end
xp_sae SAE SAN VDD VDD sg13_lv_pmos w=3.5u l=0.13u
xn_sae SAE SAN VSS VSS sg13_lv_nmos w=2.5u l=0.13u
xp_sab SAEB SAE VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xn_sab SAEB SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* reset = not sae
* the pulse is this loop: sae, rstb, wb, wlen, san, sae
xp_rst RSTB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_rst RSTB SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* inner wires at 0.3 fF/um, lengths across the 9 x 6 um block of the floor plan
xwckb CKB VSS cparasitic c=2.4f   $ 8 um, to the four nand2 at the block's other side
xwidle IDLE VSS cparasitic c=1.8f $ 6 um, to the four nand2
xwpro PRO VSS cparasitic c=1.2f   $ 4 um, to the set stack and the pch inverter
xwwb WB VSS cparasitic c=0.9f     $ 3 um, to the wlen driver
xwrstb RSTB VSS cparasitic c=1.2f $ 4 um, to the set's pull-up
xwdet DET VSS cparasitic c=1.2f   $ 4 um, to arm and the sae nand
xwarm ARM VSS cparasitic c=0.9f   $ 3 um
xwsan SAN VSS cparasitic c=0.6f   $ 2 um
xwrwn RWN VSS cparasitic c=0.6f   $ 2 um
.ends
