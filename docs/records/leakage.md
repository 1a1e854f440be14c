# Off current at ff_hot

Each device has the full supply across it with its gate off, as in standby (ff corner, 1.32 V, 85 C, L = 0.13 um). Written by `make leakage` from a DC run of `benches/blocks/leakage.sp` on the schematic devices.

| device | W (um) | off current (nA) | nA/um |
|---|---|---|---|
| array cell, sg13_lv_nmos | 0.40 | 0.686 | 1.71 |
| column mux, sg13_lv_nmos | 0.30 | 0.528 | 1.76 |
| bitline precharge, sg13_lv_pmos | 0.30 | 1.596 | 5.32 |
| wordline driver pull-up, sg13_lv_pmos | 1.60 | 6.239 | 3.90 |
