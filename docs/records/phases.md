# Ripple phases and powerup corners

Written by `benches/phases.py --core extracted` on 2026-12-24. The decks are the committed `benches/ripple.sp` and `benches/powerup.sp`, prepared outside signoff (benches/blocks/run.py) on the extracted core, with the ripple's delay shifted; the figures are those of `model/reads.py`, as in CI.

## Ripple at four phases

| corner | shift | ripple delay | words right | run time |
|---|---|---|---|---|
| ss_cold | 0 (CI) | 3.70 ns | 64 of 64 | 1178 s |
| ss_cold | 1/4 | 14.57 ns | 64 of 64 | 1151 s |
| ss_cold | 1/2 (R5) | 25.44 ns | 64 of 64 | 1148 s |
| ss_cold | 3/4 | 36.31 ns | 64 of 64 | 1145 s |
| ff_hot | 0 (CI) | 3.70 ns | 64 of 64 | 1307 s |
| ff_hot | 1/4 | 14.57 ns | 64 of 64 | 1334 s |
| ff_hot | 1/2 (R5) | 25.44 ns | 64 of 64 | 1336 s |
| ff_hot | 3/4 | 36.31 ns | 64 of 64 | 1339 s |

## Powerup at every corner

| corner | reads right (at least 25) | run time |
|---|---|---|
| ss_cold (CI) | 25 | 516 s |
| ff_hot (CI) | 25 | 539 s |
| tt | 25 | 503 s |
| sf_hot | 25 | 490 s |
| fs_cold | 25 | 496 s |

The 13 runs took 1804 s on 8 cores.

## Failures

None: every run finished and met its limit.
