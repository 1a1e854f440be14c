# Crossings

Written by `benches/crossings.py --core extracted` on 2026-12-24, on the extracted core (build/extracted/aarom_core.spice). Each block's shortest bench and the macro's access bench ran once at each crossing, outside CI.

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
| aarom_alatch | ss_cold_high | pass | codes 64/64, held 64/64, A to Q 0.193 ns | 100 s |
| aarom_coldec | ss_cold_high | pass | codes 26/26, address to Y 0.140 ns | 6 s |
| aarom_rowdec | ss_cold_high | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.108 ns | 38 s |
| aarom_ctrl | ss_cold_high | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 48 s |
| aarom_core with aarom_sense | ss_cold_high | pass | 12/12 reads, margin0 678 mV, margin1 500 mV, RWL to SAE 0.400 ns | 388 s |
| aarom (access) | ss_cold_high | pass | access 0.76 ns (at most 4.0) | 52 s |
| aarom_alatch | ff_hot_low | pass | codes 64/64, held 64/64, A to Q 0.191 ns | 95 s |
| aarom_coldec | ff_hot_low | pass | codes 26/26, address to Y 0.146 ns | 7 s |
| aarom_rowdec | ff_hot_low | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.115 ns | 35 s |
| aarom_ctrl | ff_hot_low | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 47 s |
| aarom_core with aarom_sense | ff_hot_low | pass | 12/12 reads, margin0 571 mV, margin1 325 mV, RWL to SAE 0.405 ns | 86 s |
| aarom (access) | ff_hot_low | pass | access 0.78 ns (at most 4.0) | 55 s |
| aarom_alatch | ss_hot_low | pass | codes 64/64, held 64/64, A to Q 0.318 ns | 96 s |
| aarom_coldec | ss_hot_low | pass | codes 26/26, address to Y 0.238 ns | 5 s |
| aarom_rowdec | ss_hot_low | pass | codes 16/16, unselected at most 1.2 mV, WLEN to WL 0.182 ns | 34 s |
| aarom_ctrl | ss_hot_low | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 50 s |
| aarom_core with aarom_sense | ss_hot_low | pass | 12/12 reads, margin0 561 mV, margin1 401 mV, RWL to SAE 0.680 ns | 83 s |
| aarom (access) | ss_hot_low | pass | access 1.30 ns (at most 4.0) | 49 s |
| aarom_alatch | ff_cold_high | pass | codes 64/64, held 64/64, A to Q 0.129 ns | 95 s |
| aarom_coldec | ff_cold_high | pass | codes 26/26, address to Y 0.098 ns | 7 s |
| aarom_rowdec | ff_cold_high | pass | codes 16/16, unselected at most 1.9 mV, WLEN to WL 0.077 ns | 30 s |
| aarom_ctrl | ff_cold_high | pass | start ok, 21 of 21 cycles right (one starts at the runt) | 45 s |
| aarom_core with aarom_sense | ff_cold_high | pass | 12/12 reads, margin0 688 mV, margin1 412 mV, RWL to SAE 0.263 ns | 77 s |
| aarom (access) | ff_cold_high | pass | access 0.52 ns (at most 4.0) | 47 s |
| aarom_alatch | tt_passives_wcs | pass | codes 64/64, held 64/64, A to Q 0.202 ns | 91 s |
| aarom_coldec | tt_passives_wcs | pass | codes 26/26, address to Y 0.150 ns | 9 s |
| aarom_rowdec | tt_passives_wcs | pass | codes 16/16, unselected at most 1.5 mV, WLEN to WL 0.116 ns | 33 s |
| aarom_ctrl | tt_passives_wcs | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 47 s |
| aarom_core with aarom_sense | tt_passives_wcs | pass | 12/12 reads, margin0 625 mV, margin1 418 mV, RWL to SAE 0.410 ns | 79 s |
| aarom (access) | tt_passives_wcs | pass | access 0.79 ns (at most 4.0) | 50 s |
| aarom_alatch | tt_passives_bcs | pass | codes 64/64, held 64/64, A to Q 0.198 ns | 102 s |
| aarom_coldec | tt_passives_bcs | pass | codes 26/26, address to Y 0.142 ns | 6 s |
| aarom_rowdec | tt_passives_bcs | pass | codes 16/16, unselected at most 1.6 mV, WLEN to WL 0.112 ns | 32 s |
| aarom_ctrl | tt_passives_bcs | pass | start ok, 20 of 21 cycles right (one starts at the runt) | 49 s |
| aarom_core with aarom_sense | tt_passives_bcs | pass | 12/12 reads, margin0 624 mV, margin1 411 mV, RWL to SAE 0.407 ns | 91 s |
| aarom (access) | tt_passives_bcs | pass | access 0.78 ns (at most 4.0) | 51 s |
