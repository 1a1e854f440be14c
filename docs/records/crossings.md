# Crossings

Written by `benches/crossings.py --core extracted` on 2026-12-25, on the extracted core (build/extracted/aarom_core.spice). Each block's shortest bench and the macro's access bench ran once at each crossing, outside CI.

The core's wires are the extraction's plain capacitors, which do not follow the capacitance corner: only the wire loads between blocks (the kit's cparasitic) and the devices move with it.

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
| aarom_alatch | ss_cold_high | pass | codes 64/64, held 64/64, A to Q 0.193 ns | 86 s |
| aarom_coldec | ss_cold_high | pass | codes 26/26, address to Y 0.140 ns | 5 s |
| aarom_rowdec | ss_cold_high | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.108 ns | 33 s |
| aarom_ctrl | ss_cold_high | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 43 s |
| aarom_core with aarom_sense | ss_cold_high | pass | 12/12 reads, margin0 678 mV, margin1 552 mV, RWL to SAE 0.427 ns | 160 s |
| aarom (access) | ss_cold_high | pass | access 0.78 ns (at most 4.0) | 72 s |
| aarom_alatch | ff_hot_low | pass | codes 64/64, held 64/64, A to Q 0.191 ns | 70 s |
| aarom_coldec | ff_hot_low | pass | codes 26/26, address to Y 0.146 ns | 5 s |
| aarom_rowdec | ff_hot_low | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.115 ns | 29 s |
| aarom_ctrl | ff_hot_low | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 37 s |
| aarom_core with aarom_sense | ff_hot_low | pass | 12/12 reads, margin0 571 mV, margin1 424 mV, RWL to SAE 0.430 ns | 71 s |
| aarom (access) | ff_hot_low | pass | access 0.80 ns (at most 4.0) | 58 s |
| aarom_alatch | ss_hot_low | pass | codes 64/64, held 64/64, A to Q 0.318 ns | 81 s |
| aarom_coldec | ss_hot_low | pass | codes 26/26, address to Y 0.238 ns | 5 s |
| aarom_rowdec | ss_hot_low | pass | codes 16/16, unselected at most 1.2 mV, WLEN to WL 0.182 ns | 31 s |
| aarom_ctrl | ss_hot_low | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 42 s |
| aarom_core with aarom_sense | ss_hot_low | pass | 12/12 reads, margin0 562 mV, margin1 445 mV, RWL to SAE 0.729 ns | 79 s |
| aarom (access) | ss_hot_low | pass | access 1.32 ns (at most 4.0) | 64 s |
| aarom_alatch | ff_cold_high | pass | codes 64/64, held 64/64, A to Q 0.129 ns | 76 s |
| aarom_coldec | ff_cold_high | pass | codes 26/26, address to Y 0.098 ns | 5 s |
| aarom_rowdec | ff_cold_high | pass | codes 16/16, unselected at most 1.9 mV, WLEN to WL 0.077 ns | 27 s |
| aarom_ctrl | ff_cold_high | pass | start ok, 21 of 21 cycles right (one starts at the runt) | 46 s |
| aarom_core with aarom_sense | ff_cold_high | pass | 12/12 reads, margin0 688 mV, margin1 526 mV, RWL to SAE 0.279 ns | 90 s |
| aarom (access) | ff_cold_high | pass | access 0.52 ns (at most 4.0) | 85 s |
| aarom_alatch | tt_passives_wcs | pass | codes 64/64, held 64/64, A to Q 0.202 ns | 77 s |
| aarom_coldec | tt_passives_wcs | pass | codes 26/26, address to Y 0.150 ns | 5 s |
| aarom_rowdec | tt_passives_wcs | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.116 ns | 31 s |
| aarom_ctrl | tt_passives_wcs | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 43 s |
| aarom_core with aarom_sense | tt_passives_wcs | pass | 12/12 reads, margin0 625 mV, margin1 489 mV, RWL to SAE 0.436 ns | 81 s |
| aarom (access) | tt_passives_wcs | pass | access 0.81 ns (at most 4.0) | 69 s |
| aarom_alatch | tt_passives_bcs | pass | codes 64/64, held 64/64, A to Q 0.198 ns | 78 s |
| aarom_coldec | tt_passives_bcs | pass | codes 26/26, address to Y 0.142 ns | 5 s |
| aarom_rowdec | tt_passives_bcs | pass | codes 16/16, unselected at most 1.6 mV, WLEN to WL 0.112 ns | 29 s |
| aarom_ctrl | tt_passives_bcs | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 43 s |
| aarom_core with aarom_sense | tt_passives_bcs | pass | 12/12 reads, margin0 625 mV, margin1 486 mV, RWL to SAE 0.434 ns | 80 s |
| aarom (access) | tt_passives_bcs | pass | access 0.80 ns (at most 4.0) | 69 s |
