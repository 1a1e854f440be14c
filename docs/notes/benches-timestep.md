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

Each change let the one or two stalled runs it was tried on go through, and then other runs stopped. The benches went back to the first set, which lost only `margin` samples.

## Cause: a supply node with no capacitance of its own

With the drawn core extracted, the 50 margin runs of a whole run (`signoff sim signoff/aarom.toml margin`, seeds 1 to 10 at each corner) lost one, ss_cold sample 8, at 146.09 ns, 1.09 ns after read 14's CLK rise, again on node vdd. That deck was rerun with ngspice outside signoff, with every node saved. Over the replica's discharge the step had grown to 90 to 124 ps, so RDL fell from 1.05 V to 0.65 V and then to 0.17 V in two accepted steps, and at the last accepted point the detector output had just started to rise (0.43 V). The next point puts the detector, the SAE driver, the four sense inverters and their latches in transition at once. Their current all flows through the 1 ohm feed into VDD, and VDD had no capacitance of its own: only device terminals, whose other ends move too. Its value in each Newton iteration depended on every switching device's current, the iterations did not settle, and cutting the step did not help, since a shorter step adds nothing that holds a node with no capacitor on it. ngspice stopped at a step of 1.25e-21 s. The earlier stalls (ss_cold sample 1 at 136.15 ns, sample 7 at 181.6 ns on the schematic core) came at the same point of a read.

Runs of the stalled deck with ngspice outside signoff, all with the same seed (run times are rough, since other runs shared the machine):

| change to the deck | result | run time |
|---|---|---|
| none | stops at 146.09 ns | 152 s to the stop |
| reltol 3e-4 | runs through | 183 s |
| trtol 1 | runs through | 231 s |
| steps of at most 0.2 ns | runs through | 171 s |
| 1 mohm feeds in place of 1 ohm (no supply resistance) | runs through | 103 s |
| 1 pF between VDD and VSS | runs through | 97 s |
| 250 fF between VDD and VSS | runs through | 93 s |
| four 10 x 10 um kit mim capacitors (0.6 pF) | runs through | 130 s |
| eight 10/2 um thick-oxide nmos gates (0.5 pF) | runs through | 99 s |

The first three rows change only the numerical path, as the five settings of the table above did, each of which let another sample stop in the next whole run. The supply rows cure the node itself. The macro now has its own decoupling, `cells/aarom_decap.spice`, eight thick-oxide NMOS gate capacitors of 10/2 um between VDD and VSS (about 0.5 pF). 80 um2 of thin-oxide gate did the same numerically, but raised standby at ff_hot from 0.50 to 0.83 uA by gate tunnelling; the kit's MIM capacitor carries a 55 mohm series resistor, which made every run about a fifth slower. The thick-oxide gates leak about 4e-17 A each at ff_hot, and standby stays at 0.50 uA. No solver setting was changed. The decoupling does not filter the specification's ripple: with the 1 ohm feeds its time constant is about 1 ps, against the ripple's 1 ns edges.

The proof is every run that CI and `make mismatch` make on the extracted core: the 50 margin runs of CI, 100 samples at each state's worst corner and 20 at ss_cold, and the ripple bench half a period later; `docs/records/mismatch.md` lists any run that stopped.

## After the decoupling

In the last clean-clone run of `.ci/run`, the first with the decoupling on the extracted core, all 50 margin runs finished, and so did the 220 margin runs of `make mismatch`. Two other runs stopped: `ripple` at ss_cold at 786.8 ns (node vdd) and `powerup` at ss_cold at 7.37 us (node xbclk.net1, the bench's clock buffer); the ripple run half a period later at ss_cold stopped too. Both rows were met before the change and stand on `signoff/pending` until these stops are understood.

The two stalled decks of that run were rerun with ngspice outside signoff, with the same seed, the decoupling changed:

| decoupling | ripple at ss_cold | powerup at ss_cold |
|---|---|---|
| eight thick-oxide gates, as committed | stops at 786.8 ns, node vdd | stops at 7.369 us, node xbclk.net1 |
| none | runs through (844 s) | stops at the same 7.369 us |
| ideal 0.5 pF capacitor | runs through (750 s) | runs through |
| four 10 x 10 um kit mim capacitors | stops at 1091.0 ns, node vdd | runs through |

The powerup stop does not come from the decoupling, since the deck without it stops at the same instant; it is new with the extracted core. Both ripple stops fall in the middle of a 1 ns ripple edge (786.3 to 787.3 ns and 1090.7 to 1091.7 ns). The thick-oxide gates stay, because they are the decoupling that every margin run was proven on.

## The ripple and powerup stops: a step too long, and no way back

Both stalled decks were rerun with ngspice outside signoff, with every node saved over the last 10 to 100 ns before the stop (ripple from 780 ns, powerup's 10 us ramp with CLK held high from 7.3 us).

- Ripple at ss_cold: RWL had risen at 786.1 ns, inside the ripple's rising edge (VDD went from 0.98 to 1.08 V over the last 0.5 ns). The steps had grown to 109, 137 and 142 ps over the replica's discharge, so RDL fell from 0.95 to 0.68 and then to 0.17 V in two accepted steps, the four data lines from 0.73 to 0.05 V, and the detector's output had just begun to rise (0.04 to 0.61 V). The next step puts the detector, the SAE driver and the four sense inverters in transition at once, as in the margin stall, but on a VDD that is moving.
- Powerup at ss_cold: the 10 us ramp is taken in steps of 1 ns (its maximum). At 7.37 us, with VDD at 0.796 V, the row predecoder outputs were switching (one went from 0.09 to 0.24 V in one step) while the address latch outputs still moved towards their levels. The node named, the bench's clock buffer's inner node, sits near 0 V, where the convergence test is tightest (1 uV).

In both, one Newton solve failed on a long step; what needs explaining is why none of the 13 shorter retries, down to 1e-21 s, converged. ngspice's published source explains it (read, not traced in a debugger; the build here is ngspice 45): after a failed solve it cuts the step by 8 and starts the next solve from the failed solve's last iterate. Its built-in devices, the plain capacitor among them, take their first-iteration state from the last accepted point (its predictor mode), but the kit's MOSFETs are OSDI (PSP 103) devices, which ngspice evaluates at the previous iterate in every mode. So each retry starts where the failed one ended, and a shorter step does not bring it back. Those runs outside signoff agree: 40 Newton iterations a step instead of 10 stop at the same instant in both decks, and an ideal capacitor on VDD (a built-in device) let the ripple deck through.

Runs of the stalled decks with ngspice outside signoff (rough times, other runs shared the machine):

| change to the deck | ripple at ss_cold (to 800 ns) | powerup at ss_cold (10 us ramp, to 7.4 us) |
|---|---|---|
| none | stops at 786.8 ns (303 s) | stops at 7.369 us (127 s) |
| 40 Newton iterations a step (itl4) | stops at the same instant (312 s) | stops at the same instant (126 s) |
| trtol 1 (7 by default) | runs through (573 s) | runs through (127 s) |
| steps of at most 50 ps | runs through (456 s) | not finished |
| the trapezoidal rule | runs through (274 s) | runs through (122 s) |

The mend keeps the Newton solve from failing in the first place: the two decks hold the step control to trtol 1, so the step shrinks ahead of a fast edge instead of being cut after a failure. It stays inside those two decks, since they are the ones whose steps are long while the circuit switches (the ripple's 0.2 ns maximum over a whole read sequence, the powerup ramp's 1 ns), and the margin runs are cured by the decoupling. The trapezoidal rule also ran through, but it was one of the five settings that cleared one run and let another stop (first table); trtol 1 is the one that acts on the step length where the circuit switches. It costs the ripple deck about 1.5 times its run time and the powerup deck nothing measurable, since the powerup's steps are held by its maximum step.

The proof is `make phases` (`benches/phases.py`, recorded in `docs/records/phases.md`): the ripple bench at ss_cold and ff_hot with the ripple delayed by 0, 1/4, 1/2 and 3/4 of its period (0 is CI's deck, 1/2 is review case R5), and the powerup bench at all five corners, 13 runs of the committed decks on the extracted core, with CI's own runs beside them.

## With the bitline holds

Once the core held its unselected columns at VSS (`docs/notes/aarom_core-bitline-holds.md`), the read decks stopped again in the same way: `access` at ss_cold at 116.07 ns, `readall` at ss_cold (395.8 ns) and sf_hot (96.07 ns) in a whole run, `energy` at ss_cold, and `make timing`'s least-CLK-low run at ss_cold and least-CLK-high run at ff_hot, each on node vdd about 1 ns after a CLK rise, where the replica discharges and the sense fires. The readall deck at tt was timed outside signoff: with two threads, 6.4 CPU minutes as it was and 11.1 with trtol 1 (1.7 times); with one thread, 240 s as it was, 350 s with trtol 3 and 380 s with a timepoint forced every 50 ps from 0.4 to 1.6 ns after each CLK rise, those two while other runs shared the machine. trtol 3 and the forced timepoints each ran the stalled ss_cold and sf_hot decks through; trtol 1 on the stalled ss_cold deck was stopped before its end, so the whole run is its proof. trtol 1, the mend the ripple and powerup decks already held, now stands in `benches/options.inc`, so every deck that includes it holds it: it acts where the steps are long while the circuit switches, which is the cause, where the other settings only move the numerical path. It costs CI time, counted per bench in the README.

## With the quieter read

The quieter read (`docs/notes/aarom_ctrl-quieter-read.md`) changed the stretch of the read where the stops above fell, and added slow edges to the precharge phase: four long-L delay stages, PCH's NOR, the replica's and the data lines' precharge started by narrow NMOS stacks, and slower address latches. The step control was chosen once on that circuit (commit 856a618 with `benches/options.inc` changed, `signoff sim signoff/aarom.toml` on every bench of CI at its corners, 8 runs side by side; the run was stopped once readall, access and 42 of the 50 margin runs had ended):

| step control | runs that stopped | CPU a run |
|---|---|---|
| trtol 7 (the default) | 12 of 42 margin runs (tt samples 2, 5, 7, 9; ff_hot 1, 2, 3, 6, 9, 10; ss_cold 4, 8) and access at sf_hot, each on node vdd 0.54 to 1.90 ns after a CLK fall; readall at all five corners ran through | margin 76 to 96 s, readall 231 to 243 s, access 53 to 58 s |
| trtol 3, the 13 stopped runs again (their own decks and seeds, ngspice outside signoff, 8 side by side) | none | margin 98 to 120 s, access 67 s |

Every stop now falls in the precharge phase, not in the replica's discharge: the slow edges there let the step grow while many devices are in transition, and the stop is the one above, a failed solve that ngspice cannot retry from.

trtol 3 was then taken into every deck but ripple and powerup (a87c84e, 53e5034), and every run of two clean-clone CI runs finished (all 50 margin runs in each; the first was stopped before its faults check). `make mismatch` on the code of a87c84e, though, lost 4 of its 200 margin runs at fs_cold and sf_hot (fs_cold sample 66 at 91.39 ns; sf_hot samples 36, 69 and 98 at 120.61, 130.62 and 191.42 ns), again each on node vdd 0.6 to 1.4 ns after a CLK fall; it was stopped there, before its ss_cold and ripple runs. At about 2 % a run, a CI's 50 margin runs would meet one about half the time. The decks went back to trtol 1, on which no run of this session stopped (the design runs of the quieter read and the two margin runs rerun from the trtol 7 stops). The clean-clone CI of b6639db, the first whole run on trtol 1 with the quieter read's blocks, finished every run, all 50 margin runs with them (`docs/records/ci-time.md`); no `make mismatch` has been made on trtol 1 with them.

`make timing` on the code of a87c84e (outside CI) lost one run at trtol 3: the least-CLK-high bisection at ff_hot stopped in its first run, a CLK-high pulse of 0.16 ns at the source, at 6.75 ns on node vdd (`docs/records/timing.md` lists it; every other one of its runs finished). So trtol 3 is not free of the stop either; it is the setting on which every run of CI's benches finished in the runs above.
