# Mismatch and the recorded review runs

Written by `benches/mismatch.py --zero fs_cold --one sf_hot --samples 100 --chosen-samples 20 --core extracted` on 2026-12-25. The margin runs are the margin bench with the kit's mismatch models and seeds 1 to N (signoff sim), on the extracted core; the ripple runs are outside signoff (benches/blocks/run.py) with the same decks.

## Margin over more samples

| state | corner | samples finished | mean | sigma | worst | worst sample | limit |
|---|---|---|---|---|---|---|---|
| margin_0 | fs_cold | 100 of 100 | 516.6 mV | 5.8 mV | 501.1 mV | 36 | at least 250 mV |
| margin_1 | sf_hot | 100 of 100 | 410.8 mV | 8.3 mV | 387.6 mV | 54 | at least 250 mV |

The 100 samples at fs_cold took 2183 s on 6 cores.

The 100 samples at sf_hot took 1672 s on 6 cores.

The 20 samples at ss_cold took 430 s on 6 cores.

## Chosen reads against the whole column (ss_cold)

Least margin_0 of rows 0 and 15 of the all-0 column alone, against all sixteen rows, from the same runs (samples 1 to 20 at ss_cold).

| sample | chosen rows | whole column | difference |
|---|---|---|---|
| 1 | 540.5 mV | 538.2 mV | 2.3 mV |
| 2 | 548.4 mV | 547.9 mV | 0.6 mV |
| 3 | 542.2 mV | 540.6 mV | 1.6 mV |
| 4 | 540.3 mV | 540.3 mV | 0.0 mV |
| 5 | 532.1 mV | 531.8 mV | 0.3 mV |
| 6 | 546.0 mV | 543.9 mV | 2.1 mV |
| 7 | 541.2 mV | 540.7 mV | 0.5 mV |
| 8 | 544.4 mV | 544.4 mV | 0.0 mV |
| 9 | 536.7 mV | 531.4 mV | 5.3 mV |
| 10 | 542.2 mV | 541.5 mV | 0.7 mV |
| 11 | 539.4 mV | 538.7 mV | 0.7 mV |
| 12 | 541.7 mV | 541.7 mV | 0.0 mV |
| 13 | 546.6 mV | 545.3 mV | 1.3 mV |
| 14 | 547.3 mV | 545.1 mV | 2.2 mV |
| 15 | 546.2 mV | 545.8 mV | 0.5 mV |
| 16 | 546.2 mV | 544.6 mV | 1.5 mV |
| 17 | 536.4 mV | 536.4 mV | 0.0 mV |
| 18 | 548.4 mV | 548.1 mV | 0.3 mV |
| 19 | 538.5 mV | 538.5 mV | 0.0 mV |
| 20 | 549.0 mV | 549.0 mV | 0.0 mV |

The whole column's least margin_0 lies 1.0 mV below the chosen rows' on average, and at most 5.3 mV; the weakest cell was among the chosen rows in 6 of 20 samples.

## Ripple half a period later

| corner | ripple delay | words right | run time |
|---|---|---|---|
| ss_cold | 25.44 ns | 64 of 64  | 848 s |
| ff_hot | 25.44 ns | 64 of 64  | 773 s |

## Failures

None: every run finished and met its limit.
