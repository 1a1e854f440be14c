# aarom_core: the drawn core's replica has less slack than the estimate gave

The replica load (k = 3) was set on the schematic with estimated wires of 3 fF on each bitline and 18 fF on the replica bitline. The drawn core extracts 4.6 to 6.5 fF on a data bitline, most of it coupling to the neighbouring bitlines, and 12.1 fF on RBL, whose six columns share one Metal2 bar and so couple less than six bitlines would. The data paths grew heavier and the replica lighter.

`benches/blocks/aarom_core_read.sp` at ss_cold, run with `benches/blocks/run.py --core extracted`, gives the detector tripping 0.18 ns after the all-0 data line is 250 mV below the sense trip point, against 0.25 ns on the schematic with the estimated wires, and RWL to SAE 0.69 ns. Margin_0 at the macro's SAE is not moved (549 mV in that run), because a stored 0's data line is near 0 V when SAE rises. A cell that carries about 0.66 of the nominal current still has its data line 250 mV below the trip point when the detector trips, by the same hand reckoning as before.

The replica load is left at k = 3. Whether 0.18 ns covers a 4.5-sigma weak cell in the ripple trough is the read-path model's row (model_margin), which is not built yet; if it does not, the fix is more replica load, which costs access time that the 4.0 ns limit leaves room for (1.4 ns at ss_cold).
