# Benches: the first read lost from the operating point

The first `access` run at tt read word 63 as F instead of 5, and the first `readall` run lost one word in the same way. The DC operating point had put the control at a mid-rail balance: WLEN at 0.56 V and SAE at 0.52 V, so IDLE was low, precharge was off and RDL sat discharged. The loop WLEN, SAE, RSTB, WB, WLEN has an odd number of inversions, so it has such a balance point, and a noiseless transient stays on it until the first CLK rise moves the set path.

The balance is not stable. A copy of the access deck at tt with a 1 fC kick into WLEN at 1 ns left it within 0.3 ns: one SAE pulse, WLEN low, precharge on, RDL back at VDD. A real macro is pushed off it by noise in the same way, and the `powerup` bench covers the starts that do not come from the idle state.

Every read bench now includes `benches/idle.inc`, which starts the transient with `.ic` on WLEN and SAE at 0 V, the state in which every read ends. The rerun of `access` at tt read all thirteen words, and `readall` at tt read all 64.
