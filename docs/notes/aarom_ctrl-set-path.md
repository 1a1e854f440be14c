# aarom_ctrl: CLK to WLEN too slow

The first set path read the PCH port back: CLK, CKB, NAND(CKB, IDLE), PCH, a NOR3 of CKB, PCH and DET, the latch node WB and a two-inverter driver, seven stages in all. `benches/blocks/aarom_ctrl_cycle.sp` at tt gave 316 ps from CLK to WLEN, against 0.25 ns at ss_cold in the plan, and the NOR3 with three series PMOS was the slowest stage.

The set now pulls WB low through two NMOS in series, one gated by PRO and one by ARM. PRO is NAND(CKB, IDLE), the same gate as the PDB, PCBR and LAT drivers on a light node, so the set is gated by precharge off without waiting for a loaded port edge. ARM is NOR(DET, SAE), which is high only when the replica is re-armed and SAE is low. WB drives WLEN through one 8 um PMOS. CLK to WLEN is now four stages: 240 ps at ss_cold, 155 ps at tt and 113 ps at ff_hot, with the row decoder's present WLEN input (0.9 um NMOS and 0.7 um PMOS, sixteen times) and 20 fF. PCH is taken from PRO and falls about 90 ps before WLEN rises at ss_cold. PDB and PCBR rise about 100 ps before it.
