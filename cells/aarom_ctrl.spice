.subckt aarom_ctrl CLK RDL LAT PCH PDB PCBR WLEN RWLE SAE SAEB VDD VSS

* RWLE is RWL buffered in the row decoder, where RWL's driver is, a copy of a data wordline's stages.
* Sizes follow the loads of the floor plan's wires (0.3 fF/um) and of the gates each net drives,
* at a fanout of about three; only the read's path (CLK, CKB, PRO, WB, WLEN; RDL, DET, SAN, SAE)
* is wider than that.

* clock input
* the clk pin load; n wide: ckb's fall starts every read. ckb drives four nand2, about 8 fF
xp_ckb CKB CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xn_ckb CKB CLK VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* idle = nor(wlen, sae, rwle)
* near min: only ends the read, off the access path
xp_id1 ID1 WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp_id2 ID2 RWLE ID1 VDD sg13_lv_pmos w=0.5u l=0.13u
xp_id3 IDLE SAE ID2 VDD sg13_lv_pmos w=0.5u l=0.13u
xn_id1 IDLE WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_id2 IDLE RWLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_id3 IDLE SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* precharge ends: pdb, lat = nand(ckb, idle); pcbr = nand(ckb, dy3)
* each p on ckb turns its precharge off at the clk rise, before wlen; p off in standby, so no wider
* pdb: five 0.3 um precharge gates and 3 fF; n stack narrow: it starts the data lines' precharge at
* the clk fall, off the read's path, and its slow edge spreads their charging current
xp_pd1 PDB CKB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xp_pd2 PDB IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_pd1 PDB CKB PD1 VSS sg13_lv_nmos w=0.25u l=0.13u
xn_pd2 PD1 IDLE VSS VSS sg13_lv_nmos w=0.25u l=0.13u
* pcbr: six 0.3 um precharge gates and 8.4 fF up the core's edge. dy3 is ckb and idle through three
* delay stages, so the replica's precharge starts after the data lines' and the address latches' edges
* at the clk fall and before the column's precharge after pch, and the three charging currents do not
* add; it still ends one stage after ckb falls. n stack narrow, as pdb's
xp_pr1 PCBR CKB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xp_pr2 PCBR DY3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_pr1 PCBR CKB PR1 VSS sg13_lv_nmos w=0.2u l=0.13u
xn_pr2 PR1 DY3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* lat: the six latches' clock gates and 12 fF of wire; p 0.6 um, as lat's rise only has to close
* the latches before the address may move (the hold time), and it falls in the clk rise's current step
xp_la1 LAT CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xp_la2 LAT IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_la1 LAT CKB LA1 VSS sg13_lv_nmos w=0.5u l=0.13u
xn_la2 LA1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pro = nand(ckb, idle), precharge off, drives the set and pch
* the same gate as pdb and lat on a light node, so the set waits for no port edge
xp_po1 PRO CKB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xp_po2 PRO IDLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_po1 PRO CKB PO1 VSS sg13_lv_nmos w=0.4u l=0.13u
xn_po2 PO1 IDLE VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* pch = nor(pro, prd): falls with pro's rise at the clk rise, rises only once prd, pro through four
* slow inverters, has fallen, so the column's precharge starts after the address latches have opened
* and the column select has settled, and never fights the holds of a column being left
* long-l inverters: 0.67 ns from pro to prd at ss_cold, longer than lat, a latch, a nand2 and the y
* driver take there (an access run at ss_cold with its nodes saved: y settled 0.21 ns before pch rose)
xp_dy1 DY1 PRO VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xn_dy1 DY1 PRO VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xp_dy2 DY2 DY1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xn_dy2 DY2 DY1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xp_dy3 DY3 DY2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xn_dy3 DY3 DY2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xp_dy4 PRD DY3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xn_dy4 PRD DY3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* pch drives the four pcb nand2 of the column decoder and 8.7 fF; n on pro wide, as pch must fall
* before wlen rises; the p stack only starts a precharge
xp_ch1 CH1 PRD VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xp_ch2 PCH PRO CH1 VDD sg13_lv_pmos w=1.0u l=0.13u
xn_ch1 PCH PRO VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xn_ch2 PCH PRD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* arm = nor(det, sae, wlen): the replica re-armed, no reset, and the set not yet done
* wlen ends the set, so the reset never pulls against it: the set ends itself
xp_ar1 AR1 DET VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xp_ar2 AR2 SAE AR1 VDD sg13_lv_pmos w=0.4u l=0.13u
xp_ar3 ARM WLEN AR2 VDD sg13_lv_pmos w=0.4u l=0.13u
xn_ar1 ARM DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_ar2 ARM SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn_ar3 ARM WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wlen latch, wb low sets
* set stack needs pro and arm; it only has to pull wb, 3.5 um of wlen driver gate and 0.9 fF
xn_wb1 WB PRO WB1 VSS sg13_lv_nmos w=1.6u l=0.13u
xn_wb2 WB1 ARM VSS VSS sg13_lv_nmos w=1.6u l=0.13u
* the reset: wide enough for a sharp end of the sae pulse
xp_wb WB RSTB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* keeper: the n holds wb low through the read once the set has ended; long l, so the reset wins at once
xp_kp WB WLEN VDD VDD sg13_lv_pmos w=0.15u l=0.4u
xn_kp WB WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.4u

* wlen driver
* five gated predecoder inputs of 1.6 um, the control's own inputs and 9.6 fF of wire, about 25 fF;
* p 2 um: wider makes a larger current step at the clk rise than it gains in access
xp_wd WLEN WB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xn_wd WLEN WB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* rdl precharge, copy of the data-line precharge
xp_rdl RDL PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* detector, copy of the sense inverter with its enables on
xp_de1 DE1 RDL VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xp_de2 DET VSS DE1 VDD sg13_lv_pmos w=1.0u l=0.13u
xn_de2 DET VDD DE2 VSS sg13_lv_nmos w=0.4u l=0.13u
xn_de1 DE2 RDL VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* sae = wlen and det
* det sees about 2 um of gate; wider nand inputs slow det more than they gain
xp_sn1 SAN WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xp_sn2 SAN DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_sn2 SAN DET SN1 VSS sg13_lv_nmos w=1.0u l=0.13u
xn_sn1 SN1 WLEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* sae: four enable n and keepers, the saeb inverter, rstb, arm, idle and 3 fF, about 12 fF
xp_sae SAE SAN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xn_sae SAE SAN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* saeb: four 1 um enable p and keepers and 3 fF, about 9 fF; n wide: a stored 0's q waits for saeb's fall
xp_sab SAEB SAE VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn_sab SAEB SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* reset = not sae
* the pulse is this loop: sae, rstb, wb, wlen, san, sae
xp_rst RSTB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn_rst RSTB SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* inner wires at 0.3 fF/um, lengths across the 9 x 6 um block of the floor plan
xwckb CKB VSS cparasitic c=2.4f   $ 8 um, to the four nand2 at the block's other side
xwidle IDLE VSS cparasitic c=1.8f $ 6 um, to the four nand2
xwpro PRO VSS cparasitic c=1.2f   $ 4 um, to the set stack, the delay and the pch nor
xwwb WB VSS cparasitic c=0.9f     $ 3 um, to the wlen driver
xwrstb RSTB VSS cparasitic c=1.2f $ 4 um, to the set's pull-up
xwdet DET VSS cparasitic c=1.2f   $ 4 um, to arm and the sae nand
xwarm ARM VSS cparasitic c=0.9f   $ 3 um
xwsan SAN VSS cparasitic c=0.6f   $ 2 um
.ends
