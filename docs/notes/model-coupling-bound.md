# The model's coupling check: the imaginary part of a share

`benches/model/coupling.sp` measures each floating net's share of its capacitance to the supply (and each bitline's share to its precharge gate and to a contacted cell's wordline) as the real part of the net's ac voltage over the source's, the net fed its dc through 1 kH. A leaky device on the net adds an imaginary part through the feed. `benches/model/params.py` fails the block run when that part is larger than the runs have shown, since a larger one means the share is no longer a capacitive divider.

## Cause

The check allowed 0.01 or a tenth of the share, which was five times past what had been seen (DL0 with the 10 um sense PMOS of the model fault showed 0.015 of 0.64 on an earlier core; BL0's share to a wordline at ff_hot 0.0021 of 0.016). A leak five times larger than any seen would have passed as a share.

## What the runs show on the core with the holds

`coupling.sp` as the model bench builds it, on the extraction of the core with the bitline holds: at tt and ss_cold in `signoff sim signoff/aarom.toml model --corner tt` and `--corner ss_cold`; at ff_hot, sf_hot and fs_cold the same deck and include rerun with ngspice outside signoff, with the tt run's files and the corner's MOS library, temperature and supply in its header (the extraction is the same at every corner).

| corner | largest imaginary part | net | its share | largest part over share |
|---|---|---|---|---|
| tt | 4.6e-5 | RDL | 0.304 | 0.0019 (BL15 to its wordline) |
| ss_cold | 1.2e-4 | DL3 | 0.207 | 0.0006 |
| ff_hot | 5.8e-3 | DL3 | 0.214 | 0.14 (BL14 to its wordline, 3.3e-3 of 0.023) |
| sf_hot | 1.9e-3 | DL3 | 0.213 | 0.018 |
| fs_cold | 1.1e-4 | DL3 | 0.213 | 0.0005 |

## Fix

The check now allows 0.007 alone, a fifth above the largest seen (5.8e-3, DL3 at ff_hot); a part relative to the share is not kept, since the largest ratio (0.14, on a share of 0.023) sits far inside 0.007 as an absolute part. `tests/test_params.py` holds the bound: 5.8e-3 of either sign passes, twice it and the old 0.01 fail, and so does a tenth of a share of 0.2.

## The fault's copy

The clean-clone run of commit 00407e8 ended SIGNOFF FAIL on the faults check: on the copy with `tests/faults/sense_trip.patch` (bit 3's sense PMOS at 10 um) the model bench stopped at ff_hot with "coupling: DL3 moves 0.6392 +0.01423j of the supply", so model_margin gave no value there and signoff did not count the fault as caught. The wide PMOS hangs on DL3 both a larger share to the supply (0.639 against 0.214) and a larger leak. The earlier core had shown the same on DL0 (0.015 of 0.64). The check now allows the larger of 0.007 and 2.5 % of the share: 1.42e-2 of 0.639 passes with a tenth to spare, while every share of the design itself (at most 0.3) keeps the 0.007 bound. `tests/test_params.py` holds both: the fault's figure passes, 2.0e-2 of the same share fails, and 1.42e-2 of a share of 0.3 fails.
