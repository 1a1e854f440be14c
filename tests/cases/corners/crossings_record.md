# Crossings

Written by `benches/crossings.py --core extracted` on 2026-12-24, on the extracted core (build/extracted/aarom_core.spice).

| bench | crossing | result | figures | run time |
|---|---|---|---|---|
| aarom_coldec | ss_cold_high | pass | codes 26/26, address to Y 0.140 ns | 6 s |
| aarom (access) | ss_cold_high | pass | access 0.76 ns (at most 4.0) | 52 s |
| aarom (access) | ss_hot_low | pass | access 1.30 ns (at most 4.0) | 49 s |
