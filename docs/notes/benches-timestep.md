# Benches: slow steps and stalls at ss_cold

At ss_cold a `readall` run took 1193 s against 188 s at ff_hot for about the same number of time points (6242 and 6082), and `ripple` at ss_cold stopped at 545.7 ns with 'timestep too small' on the macro's VDD node. The `powerup` deck stopped at the same supply level in every ramp (0.70 of the ramp with CLK held high, 0.87 with CLK low), first on the bench's clock buffer, whose input sat at the full supply while its own supply ramped.

The uncontacted cells' drains are nodes with nothing but junctions on them. At -40 C their conductance is so small that Newton needed many more iterations a step. With `rshunt=1e12` (1 Tohm from every node to ground, in `benches/options.inc`) the same `readall` run at ss_cold took 222 s and gave the same Q crossing times to the picosecond. The shunts add about 1 nA to the supply current.

The stall at 545.7 ns went away with steps of at most 0.2 ns, which the ripple's 1 ns supply edges need anyway. The powerup deck now keeps the bench's driving cells on a supply that is already up, as the driving logic would be, and limits the step to 0.1 ns in its short ramps and 1 ns in its long ones.

In the full run, 2 of the 50 `margin` samples (tt sample 2 and fs_cold sample 6) stopped the same way at 198.3 ns. The trip points were then taken in the same transient, by forcing SAE high and sweeping every data line through 1 ohm switches over 20 ns, and both stalls came where the sweep carried the four sense inverters and their Q buffers through their trip points together. Higher switch resistance and a falling sweep moved the stall but did not remove it (2 of 10 samples at tt). The deck now takes the trip points from a DC sweep after the transient, on the same instances and the same mismatch draw, with the forcing switches on only in DC. Ten tt samples ran through, and the DC trip points sit about 25 mV below the ones the 20 ns ramp gave, which lagged.

In every whole run since, one or two of the 50 `margin` samples stopped in the same way, always on the macro's VDD node, at a different instant in each run but at the same instant when a stalled run was tried again. Four changes were each tried in a whole CI run on a clean clone, and none removed the stalls:

| change | whole run | runs that stopped |
|---|---|---|
| none (gear, 1 ns steps in the read decks, 0.2 ns in ripple) | first CI run | margin ss_cold samples 1 and 7 |
| 60 fF between VDD and VSS in the top cell, as the supply net's own capacitance | second (stopped early) | margin ss_cold sample 9 |
| and steps of at most 0.2 ns in every read deck | third | margin ss_cold sample 1, readall ss_cold |
| and the trapezoidal rule | fourth | margin tt samples 4 and 5 |
| and gear with abstol 1 nA, vntol 10 uV | fifth | margin sf_hot sample 7 and ss_cold sample 1, powerup ss_cold |

Each change let the one or two stalled runs it was tried on go through, and then other runs stopped. The benches are back to the first set, which lost only `margin` samples, and `margin_0` and `margin_1` stand on `signoff/pending` until the cause is found. Every margin sample that ran through met both rows by a wide margin.
