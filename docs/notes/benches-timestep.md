# Benches: slow steps and stalls at ss_cold

At ss_cold a `readall` run took 1193 s against 188 s at ff_hot for about the same number of time points (6242 and 6082), and `ripple` at ss_cold stopped at 545.7 ns with 'timestep too small' on the macro's VDD node. The `powerup` deck stopped at the same supply level in every ramp (0.70 of the ramp with CLK held high, 0.87 with CLK low), first on the bench's clock buffer, whose input sat at the full supply while its own supply ramped.

The uncontacted cells' drains are nodes with nothing but junctions on them. At -40 C their conductance is so small that Newton needed many more iterations a step. With `rshunt=1e12` (1 Tohm from every node to ground, in `benches/options.inc`) the same `readall` run at ss_cold took 222 s and gave the same Q crossing times to the picosecond. The shunts add about 1 nA to the supply current.

The stall at 545.7 ns went away with steps of at most 0.2 ns, which the ripple's 1 ns supply edges need anyway. The powerup deck now keeps the bench's driving cells on a supply that is already up, as the driving logic would be, and limits the step to 0.1 ns in its short ramps and 1 ns in its long ones.

In the full run, 2 of the 50 `margin` samples (tt sample 2 and fs_cold sample 6) stopped the same way at 198.3 ns. The trip points were then taken in the same transient, by forcing SAE high and sweeping every data line through 1 ohm switches over 20 ns, and both stalls came where the sweep carried the four sense inverters and their Q buffers through their trip points together. Higher switch resistance and a falling sweep moved the stall but did not remove it (2 of 10 samples at tt). The deck now takes the trip points from a DC sweep after the transient, on the same instances and the same mismatch draw, with the forcing switches on only in DC. Ten tt samples ran through, and the DC trip points sit about 25 mV below the ones the 20 ns ramp gave, which lagged.

The first CI run of the whole configuration still lost 2 of its 50 `margin` samples: ss_cold sample 1 stopped at 136.2 ns in the middle of a read, and in ss_cold sample 7 the transient's operating point failed, both with the trouble on the macro's VDD node. That node had nothing but device capacitance behind its 1 ohm, because the schematic lacked the supply net's own capacitance: the n-well to substrate junction under the PMOS and the VDD and VSS rails beside each other. The top cell now carries it as an estimated load of 60 fF between VDD and VSS. Both samples then ran through (with 60 fF and with 200 fF). With the 1 ohm source it forms a time constant of 0.06 ps, so it filters none of the ripple's 1 ns edges.

The second CI run still lost one sample, ss_cold sample 9, at 16.1 ns in its first read. A copy of that run went through with steps of at most 0.2 ns, and also with trapezoidal integration. With 0.2 ns steps and gear, the third CI run lost `readall` at ss_cold (496.1 ns) and `margin` ss_cold sample 1 (126.1 ns), again on VDD. Every stalled run that was tried again with trapezoidal integration went through (ripple at ss_cold to 560 ns, margin ss_cold samples 1 and 9), so the decks now use it, with steps of at most 0.2 ns in the read decks. In one readall run at ss_cold it moved Q crossings by 50 to 80 ps against gear, against a limit of 4.0 ns and a worst access time of 1.41 ns.
