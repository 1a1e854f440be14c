# Crossings on the schematic core

Written by `benches/crossings.py --core schematic` on 2026-12-24, on the schematic core. Each block's shortest bench and the macro's access bench ran once at each crossing, outside CI.

| crossing | process | vdd | temp | passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | res and cap wcs |
| ff_hot_low | ff | 1.08 V | 85 C | res and cap bcs |
| ss_hot_low | ss | 1.08 V | 85 C | res and cap wcs |
| ff_cold_high | ff | 1.32 V | -40 C | res and cap bcs |
| tt_passives_wcs | tt | 1.20 V | 27 C | res and cap wcs |
| tt_passives_bcs | tt | 1.20 V | 27 C | res and cap bcs |

| bench | crossing | result | figures | run time |
|---|---|---|---|---|
| aarom_alatch | ss_cold_high | pass | codes 64/64, held 64/64, A to Q 0.193 ns | 83 s |
| aarom_coldec | ss_cold_high | pass | codes 26/26, address to Y 0.140 ns | 5 s |
| aarom_rowdec | ss_cold_high | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.108 ns | 30 s |
| aarom_ctrl | ss_cold_high | pass | start ok, 20 of 21 cycles right (one is the runt) | 42 s |
| aarom_core with aarom_sense | ss_cold_high | pass | 12/12 reads, margin0 678 mV, margin1 602 mV, RWL to SAE 0.460 ns | 116 s |
| aarom (access) | ss_cold_high | pass | access 0.82 ns (at most 4.0) | 37 s |
| aarom_alatch | ff_hot_low | pass | codes 64/64, held 64/64, A to Q 0.191 ns | 76 s |
| aarom_coldec | ff_hot_low | pass | codes 26/26, address to Y 0.146 ns | 5 s |
| aarom_rowdec | ff_hot_low | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.115 ns | 29 s |
| aarom_ctrl | ff_hot_low | pass | start ok, 20 of 21 cycles right (one is the runt) | 38 s |
| aarom_core with aarom_sense | ff_hot_low | pass | 12/12 reads, margin0 572 mV, margin1 465 mV, RWL to SAE 0.451 ns | 64 s |
| aarom (access) | ff_hot_low | pass | access 0.84 ns (at most 4.0) | 33 s |
| aarom_alatch | ss_hot_low | pass | codes 64/64, held 64/64, A to Q 0.318 ns | 79 s |
| aarom_coldec | ss_hot_low | pass | codes 26/26, address to Y 0.238 ns | 5 s |
| aarom_rowdec | ss_hot_low | pass | codes 16/16, unselected at most 1.2 mV, WLEN to WL 0.182 ns | 31 s |
| aarom_ctrl | ss_hot_low | pass | start ok, 20 of 21 cycles right (one is the runt) | 40 s |
| aarom_core with aarom_sense | ss_hot_low | pass | 12/12 reads, margin0 561 mV, margin1 486 mV, RWL to SAE 0.783 ns | 69 s |
| aarom (access) | ss_hot_low | pass | access 1.39 ns (at most 4.0) | 43 s |
| aarom_alatch | ff_cold_high | pass | codes 64/64, held 64/64, A to Q 0.129 ns | 79 s |
| aarom_coldec | ff_cold_high | pass | codes 26/26, address to Y 0.098 ns | 5 s |
| aarom_rowdec | ff_cold_high | pass | codes 16/16, unselected at most 1.9 mV, WLEN to WL 0.077 ns | 30 s |
| aarom_ctrl | ff_cold_high | FAIL | start ok, 21 of 21 cycles right (one is the runt) | 42 s |
| aarom_core with aarom_sense | ff_cold_high | pass | 12/12 reads, margin0 688 mV, margin1 578 mV, RWL to SAE 0.292 ns | 68 s |
| aarom (access) | ff_cold_high | pass | access 0.55 ns (at most 4.0) | 36 s |
| aarom_alatch | tt_passives_wcs | pass | codes 64/64, held 64/64, A to Q 0.202 ns | 86 s |
| aarom_coldec | tt_passives_wcs | pass | codes 26/26, address to Y 0.150 ns | 5 s |
| aarom_rowdec | tt_passives_wcs | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.116 ns | 30 s |
| aarom_ctrl | tt_passives_wcs | pass | start ok, 20 of 21 cycles right (one is the runt) | 46 s |
| aarom_core with aarom_sense | tt_passives_wcs | pass | 12/12 reads, margin0 625 mV, margin1 535 mV, RWL to SAE 0.470 ns | 76 s |
| aarom (access) | tt_passives_wcs | pass | access 0.86 ns (at most 4.0) | 48 s |
| aarom_alatch | tt_passives_bcs | pass | codes 64/64, held 64/64, A to Q 0.198 ns | 89 s |
| aarom_coldec | tt_passives_bcs | pass | codes 26/26, address to Y 0.142 ns | 5 s |
| aarom_rowdec | tt_passives_bcs | pass | codes 16/16, unselected at most 1.6 mV, WLEN to WL 0.112 ns | 34 s |
| aarom_ctrl | tt_passives_bcs | pass | start ok, 20 of 21 cycles right (one is the runt) | 45 s |
| aarom_core with aarom_sense | tt_passives_bcs | pass | 12/12 reads, margin0 625 mV, margin1 531 mV, RWL to SAE 0.454 ns | 64 s |
| aarom (access) | tt_passives_bcs | pass | access 0.83 ns (at most 4.0) | 41 s |

This run was made before the core was drawn, on the schematic core with its estimated wire loads, and is kept as it was printed. Its one FAIL is the judge's, not the control's: at ff_cold_high the control also read in the cycle that the 150 ps runt starts (21 of 21 cycles right), which the control's interlocks allow, since a runt may lose at most that one read. The judge now accepts it. The run on the extracted core is in `crossings.md`.
