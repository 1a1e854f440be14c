# Mismatch and the recorded review runs

Written by `benches/mismatch.py --zero fs_cold --one sf_hot --samples 100 --chosen-samples 20 --core extracted` on 2026-12-24. The margin runs are the margin bench with the kit's mismatch models and seeds 1 to N (signoff sim), on the extracted core; the ripple runs are outside signoff (benches/blocks/run.py) with the same decks.

## Margin over more samples

| state | corner | samples finished | mean | sigma | worst | worst sample | limit |
|---|---|---|---|---|---|---|---|
| margin_0 | fs_cold | 100 of 100 | 518.0 mV | 5.4 mV | 505.3 mV | 46 | at least 250 mV |
| margin_1 | sf_hot | 100 of 100 | 324.6 mV | 6.7 mV | 309.9 mV | 44 | at least 250 mV |

The 100 samples at fs_cold took 1457 s on 8 cores.

The 100 samples at sf_hot took 1127 s on 8 cores.

The 20 samples at ss_cold took 314 s on 8 cores.

## Chosen reads against the whole column (ss_cold)

Least margin_0 of rows 0 and 15 of the all-0 column alone, against all sixteen rows, from the same runs (samples 1 to 20 at ss_cold).

| sample | chosen rows | whole column | difference |
|---|---|---|---|
| 1 | 540.7 mV | 540.7 mV | 0.0 mV |
| 2 | 542.0 mV | 542.0 mV | 0.0 mV |
| 3 | 561.6 mV | 561.6 mV | 0.0 mV |
| 4 | 541.0 mV | 541.0 mV | 0.0 mV |
| 5 | 543.4 mV | 543.4 mV | 0.0 mV |
| 6 | 546.8 mV | 546.8 mV | 0.0 mV |
| 7 | 534.3 mV | 534.3 mV | 0.0 mV |
| 8 | 553.1 mV | 553.1 mV | 0.0 mV |
| 9 | 540.5 mV | 540.5 mV | 0.0 mV |
| 10 | 545.2 mV | 545.2 mV | 0.0 mV |
| 11 | 542.3 mV | 542.3 mV | 0.0 mV |
| 12 | 541.4 mV | 541.4 mV | 0.0 mV |
| 13 | 544.6 mV | 544.6 mV | 0.0 mV |
| 14 | 547.3 mV | 547.2 mV | 0.1 mV |
| 15 | 534.4 mV | 534.4 mV | 0.0 mV |
| 16 | 537.0 mV | 537.0 mV | 0.0 mV |
| 17 | 548.6 mV | 548.6 mV | 0.0 mV |
| 18 | 541.9 mV | 541.5 mV | 0.4 mV |
| 19 | 540.2 mV | 540.2 mV | 0.0 mV |
| 20 | 546.4 mV | 546.4 mV | 0.0 mV |

The whole column's least margin_0 lies 0.0 mV below the chosen rows' on average, and at most 0.4 mV; the weakest cell was among the chosen rows in 18 of 20 samples.

## Ripple half a period later

| corner | ripple delay | words right | run time |
|---|---|---|---|
| ss_cold | 25.44 ns |  of 64 ngspice stopped | 574 s |
| ff_hot | 25.44 ns | 64 of 64  | 793 s |

## Failures

- ripple half a period later at ss_cold: ngspice stopped
