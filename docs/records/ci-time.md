# CI time: the attempts on the row ci_time

The budget: a clean-clone `.ci/run` within 12,000 core-seconds (user plus system CPU under `/usr/bin/time`), so that a 2-core machine finishes within its 120 minutes; the aim is 10,000. Every row and sample stays, and the decks keep trtol 1 until the read is redesigned (`docs/notes/benches-timestep.md`). Each line is a clean-clone run on 8 cores with an empty HOME; the per-bench splits are in the README of the commit named, and that of b6639db below the table.

| commit | what changed for CPU | core-seconds | minutes | margin | ripple | readall | powerup | model |
|---|---|---|---|---|---|---|---|---|
| 26e3f37 | KLU in every deck (one run of the readall deck at tt with each solver, outside signoff: 13 % faster than the default solver) | 11,970 | 34 | 5,264 | 1,594 | 2,002 | 725 | about 100 a corner |
| 6b55cef | none (a niced `make phases` shared the machine) | 12,254 | | | | | | |
| b266476 | none | 12,259 | 33.9 | 5,111 | 1,736 | 1,610 | 850 | 636 |
| 30d4d67 | the model's ripple sweep in one batch over the band (59 s to 9 s at ss_cold in a run alone, the same margins) | 14,842 | 42.0 | 6,016 | 2,235 | 2,058 | 1,140 | 632 |
| 00407e8 | the repairs: two more margin reads (words 3 and 59), word 3 first in access, the shield and the replica's dummies (67 devices), the model reading every bit, the agreement also under ripple; ended SIGNOFF FAIL on the faults check (the model bench stopped on the fault's copy at ff_hot), so one fault run is short | 15,104 | 42.4 | 6,457 | 2,007 | 1,962 | 994 | 739 |
| b6639db | the decks back at trtol 1 (ripple and powerup were already); the first whole run on trtol 1 with the quieter read's blocks; every run finished; SIGNOFF PASS on aarom_core and SIGNOFF OPEN on aarom (energy_quiet and model_agreement pending), both circuit faults caught; nothing else on the machine, but a slower machine (below); the bench columns are wall time | 39,984 | 111.0 | 17,548 | 5,444 | 4,989 | 2,395 | 1,932 |
| b2fcadd | none: documents only against b6639db; the same verdicts and figures (model_agreement 71.24 mV, energy 0.80947 pJ), both circuit faults caught, every run finished | 39,895 | 109.7 | | | | | |
| 103fb38 | the coupling check admits the fault copy's leaky DL3 (2.5 % of the share); the same benches as 00407e8; SIGNOFF PASS on both; `make agreement` shared the machine for its first 8 minutes | 14,912 | 41.3 | 6,567 | 1,891 | 1,937 | 973 | 459 and 279 of Python, with the fault's copy 418 |
| a87c84e | the quieter read's blocks; trtol 3 in every deck but ripple and powerup (trtol 1); the energy deck at steps of at most 10 ps; stopped after its aarom spec runs, with ripple near its end and the faults check not run, since its model_agreement (70.4 mV) had already failed; it shared the machine with `make mismatch`, `make timing` and `make compare` on the same code, 16 to 20 runs on 8 cores | 13,996 sampled, without the faults check | | 6,278 | 2,117 (near its end) | 1,722 | 1,048 | 568 and 320 of Python |
| 53e5034 | the row decoder's group lines matched; the same benches as a87c84e; SIGNOFF PASS on aarom_core and SIGNOFF OPEN on aarom (energy_quiet and model_agreement pending), both circuit faults caught; shared the machine with `make mismatch` at the lowest priority | 13,728 | 62.0 | 5,422 | 2,090 | 1,529 | 952 | 503 and 280 of Python, with the fault's copy 446 |

The run of 30d4d67 came in a later session, on a machine on which every deck took 20 to 35 % more CPU than in the run of b266476 (a tt margin run 117 to 142 s against 89 to 118 s, on the same deck and core). One tt margin run of the 30d4d67 deck, alone on the machine after CI had ended, took 126 s, within the CI run's own range, so the concurrency of CI's runs does not explain it.

Tried and not kept, each measured on one run of a deck of 30d4d67:

- The margin deck's DC trip sweep over 0.25 to 0.75 of the rail in place of 0 to the rail, at the same 2 mV step, alone on the machine: 13.8 s against 14.9 s for the operating point, 2 ns of transient and the sweep; the sweep's cost is its first solve, with every forcing switch changed, not its points.
- The model's SAE read ending at 8 ns in place of 12 ns after the 3 ns idle, with two other simulations on the machine: 12.1 s against 13.0 s a run, for ten runs a corner; the operating point (3.3 s) and the read itself carry the rest.

Tried on the quieter read's circuit, each on CI's benches (`docs/notes/benches-timestep.md`, "With the quieter read"):

- The default step control (trtol 7) in every deck: 12 of 42 margin runs and one of five access runs stopped; the margin runs that finished took 76 to 96 s, readall 231 to 243 s, access 53 to 58 s (8 runs side by side, nothing else on the machine). Not kept.
- trtol 3: the 13 stopped runs ran through, margin at 98 to 120 s a run against 76 to 96 s at trtol 7. Kept; it brings the margin runs to about 110 s against about 130 s at trtol 1, which leaves CI near 14,000 core-seconds on this machine with the energy deck at 10 ps steps (576 s against 205 s).

After the run of 53e5034 the decks went back to trtol 1, since trtol 3 lost 4 of 200 runs of `make mismatch`. At trtol 1 a margin run took 161 to 171 s against 107 to 114 s at trtol 3 on the same two decks and the same loaded machine, so CI on trtol 1 would take about 2,500 core-seconds more than the run of 53e5034.

The run of b6639db: its per-bench figures are each run's wall time, from its run folder's deck to its log's last write, summed over the bench's runs; every run is one ngspice process on one thread, so each is an upper bound of the run's CPU, and the closer one the fewer runs shared the machine (up to 8 on its 8 cores during the margin runs, 1 in the last ten minutes of the ripple run at ss_cold). model is the five model folders' wall time, block runs and Python together. The other benches: access 1,132 (215 to 241 s a run), energy 1,394, narrow 328, runt 359, standby 130; the agreement folder 552 s, the two fault copies 504 and 609 s of wall time. Against the CPU a run of 53e5034 every deck took 2.5 to 3.7 times as long a run in wall time (margin 3.0 to 3.4, readall 3.3, runt and narrow 3.2 to 3.7), the ripple and powerup decks too, which ran at trtol 1 in both runs and are otherwise unchanged (2,655 to 2,789 s against 1,014 to 1,076 s; 1,158 to 1,237 s against 460 to 493 s). One tt margin run without mismatch (`signoff sim signoff/aarom.toml margin --corner tt --samples 0`), alone on the idle machine after the run, took 313 s of CPU (312.9 user and 0.8 system) against 161 to 171 s for a margin run at trtol 1 on the machine of 53e5034, loaded. CPU against CPU that is 1.8 to 1.9 times as long on the same trtol, so most of the rise is the machine (an "Intel Xeon Processor @ 2.00GHz", 8 cores, one thread a core), with more lost to sharing it than on the machine of 53e5034; trtol 1's own share (about 50 % on a margin run on the machine of 53e5034) was not separated in this run.

Best figure: 11,970 core-seconds (26e3f37), before the repairs. On the machine of the last runs, the work before the repairs took 14,842 and the work after them 14,912.

## The repairs' work, counted before it was built

Written into the README at commit 81fd3f5, from the run of 30d4d67 (a whole-macro read 6 to 8 s of one core, the margin deck's DC sweep about 10 s a run):

| bench | runs | reads a run then | s a read | added | core-seconds added, counted | measured, 00407e8 against 30d4d67 |
|---|---|---|---|---|---|---|
| margin | 50 | 18 | 6.1 | words 3 and 59 | about 610 | 441 (6,457 against 6,016) |
| access, and its fault's copy | 10 | 13 | 6.3 | word 3 first | about 65 | 37 (895 against 858) |
| agreement | 1 | 18 | 17 | two reads, and the sequence again under ripple | about 190 | about 160 (471 against 313, ngspice and model runs in its folder) |
| model, and its fault's copy | 10 | | | every bit, every moving neighbour, the precharge's on-current | about 200 | about -90 (911 against 1,287 in the run folders; the Python sweep and the block runs changed together) |

The dummies of the drawn core add about 5 % to every macro deck (`docs/notes/aarom_core-replica-neighbours.md`); ripple, readall and powerup ran 5 to 13 % faster in the run of 00407e8 than in that of 30d4d67 on the same decks, which is the machine's own spread.
