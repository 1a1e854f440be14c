# aarom_ctrl: WLEN stuck high after the forced start

The first netlist drove WLEN from the latch node WB through two inverters. WB is low when the latch is set, so WLEN came out inverted: the reset pulled WB high and WLEN stayed high, and with SAE = WLEN AND DET the block sat with WLEN and SAE both high for good. The forced start of `benches/blocks/aarom_ctrl_cycle.sp` at tt (WLEN high, RDL discharged by `.ic`) showed it, since no cycle produced a WLEN rise.

The fix is a single inverting driver from WB to WLEN, with the keeper fed back from WLEN. The same deck then cleared the forced state with one SAE pulse and read every following cycle at tt, ss_cold and ff_hot.
