# Ripple phases and powerup corners

Written by `benches/phases.py --core extracted` on 2026-12-25. The decks are the committed `benches/ripple.sp` and `benches/powerup.sp`, prepared outside signoff (benches/blocks/run.py) on the extracted core, with the ripple's delay shifted; the figures are those of `benches/reads.py`, as in CI.

## Ripple at four phases

| corner | shift | ripple delay | words right | run time |
|---|---|---|---|---|
| ss_cold | 0 (CI) | 3.70 ns | 64 of 64 | 2449 s |
| ss_cold | 1/4 | 14.57 ns | 64 of 64 | 2441 s |
| ss_cold | 1/2 (R5) | 25.44 ns | 64 of 64 | 2451 s |
| ss_cold | 3/4 | 36.31 ns | 64 of 64 | 2449 s |
| ff_hot | 0 (CI) | 3.70 ns | 64 of 64 | 2430 s |
| ff_hot | 1/4 | 14.57 ns | 64 of 64 | 2404 s |
| ff_hot | 1/2 (R5) | 25.44 ns | 64 of 64 | 2407 s |
| ff_hot | 3/4 | 36.31 ns | 64 of 64 | 2414 s |

## Powerup at every corner

| corner | reads right (at least 25) | run time |
|---|---|---|
| ss_cold (CI) | 25 | 368 s |
| ff_hot (CI) | 25 | 348 s |
| tt | 25 | 362 s |
| sf_hot | 25 | 355 s |
| fs_cold | 25 | 361 s |

The 13 runs took 2802 s on 8 cores.

## Failures

None: every run finished and met its limit.
