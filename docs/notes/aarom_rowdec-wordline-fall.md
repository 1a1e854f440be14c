# aarom_rowdec: wordline fall too slow at ss_cold

The first sizing of the wordline driver (NAND3 pmos on WLEN 0.3u, wordline pull-down 0.6u, NAND3 nmos 0.8u) gave WLEN falling to WL falling of 0.32 ns at ss_cold in `benches/blocks/aarom_rowdec_bench.sp`, against 0.2 ns in the plan. The rise was 0.20 ns, on the limit.

The fall is two stages: the WLEN pmos of the NAND3 charges the inverter gates (2.1 um of gate), then the pull-down discharges 16 cell gates and 8 fF. Both devices were too narrow for 1.08 V and -40 C. WLEN itself, 30 fF on a kit buf_2, also had a 145 ps edge (10 to 90%), which added to both delays.

The WLEN pmos went to 0.7u and the pull-down to 1.2u. The NAND3 nmos went to 0.9u (WLEN) and 1.2u (predecoded inputs) to recover the rise, and the bench now drives WLEN with a kit buf_4. The rerun gives 0.18 ns for both edges at ss_cold, with 36 fF on WLEN. The control's WLEN driver has to be at least as strong as a buf_4.
