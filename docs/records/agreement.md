# The model against the extracted macro

Written by `benches/model/agreement.py --compare-only build/signoff/aarom.sim.agreement/spec/agreement/tt --record docs/records/agreement.md` from the agreement run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the extracted core through the margin sequence, no mismatch, and the model on the block runs of the same run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants.

## The model

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.4 | 631.8 | +6.4 |
| 0 | 0 | RWL + 117 ps | -444.6 | -436.0 | +8.6 |
| 0 | 0 | RWL + 147 ps | -204.6 | -191.8 | +12.8 |
| 0 | 0 | RWL + 174 ps | 35.4 | 40.1 | +4.7 |
| 0 | 0 | RWL + 202 ps | 275.4 | 276.8 | +1.3 |
| 0 | 1 | SAE | 529.7 | 543.4 | +13.6 |
| 0 | 1 | RWL + 117 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 147 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 174 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 202 ps | 601.9 | 604.2 | +2.2 |
| 1 | 0 | SAE | 623.9 | 629.7 | +5.8 |
| 1 | 0 | RWL + 126 ps | -444.6 | -440.9 | +3.7 |
| 1 | 0 | RWL + 158 ps | -204.6 | -201.4 | +3.2 |
| 1 | 0 | RWL + 185 ps | 35.4 | 27.8 | -7.6 |
| 1 | 0 | RWL + 214 ps | 275.4 | 263.0 | -12.4 |
| 1 | 1 | SAE | 529.4 | 543.1 | +13.8 |
| 1 | 1 | RWL + 126 ps | 602.2 | 604.5 | +2.3 |
| 1 | 1 | RWL + 158 ps | 602.2 | 604.5 | +2.3 |
| 1 | 1 | RWL + 185 ps | 602.1 | 604.5 | +2.4 |
| 1 | 1 | RWL + 214 ps | 602.1 | 604.5 | +2.4 |
| 2 | 0 | SAE | 623.9 | 629.7 | +5.8 |
| 2 | 0 | RWL + 125 ps | -444.6 | -441.0 | +3.6 |
| 2 | 0 | RWL + 158 ps | -204.6 | -201.2 | +3.4 |
| 2 | 0 | RWL + 185 ps | 35.4 | 28.4 | -7.0 |
| 2 | 0 | RWL + 214 ps | 275.4 | 263.7 | -11.7 |
| 2 | 1 | SAE | 529.3 | 543.2 | +13.9 |
| 2 | 1 | RWL + 125 ps | 602.2 | 604.3 | +2.2 |
| 2 | 1 | RWL + 158 ps | 602.1 | 604.3 | +2.2 |
| 2 | 1 | RWL + 185 ps | 602.1 | 604.3 | +2.3 |
| 2 | 1 | RWL + 214 ps | 602.0 | 604.3 | +2.4 |
| 3 | 0 | SAE | 624.4 | 630.4 | +6.0 |
| 3 | 0 | RWL + 130 ps | -444.6 | -437.5 | +7.0 |
| 3 | 0 | RWL + 161 ps | -204.6 | -196.6 | +8.0 |
| 3 | 0 | RWL + 187 ps | 35.4 | 33.7 | -1.7 |
| 3 | 0 | RWL + 215 ps | 275.4 | 269.3 | -6.2 |
| 3 | 1 | SAE | 501.0 | 514.2 | +13.2 |
| 3 | 1 | RWL + 130 ps | 601.8 | 605.3 | +3.5 |
| 3 | 1 | RWL + 161 ps | 600.8 | 604.3 | +3.6 |
| 3 | 1 | RWL + 187 ps | 597.4 | 600.8 | +3.4 |
| 3 | 1 | RWL + 215 ps | 589.9 | 593.5 | +3.6 |

Largest error at SAE 13.9 mV, across the swing 12.8 mV: margin_error_mv 13.9 (at most 30).

## The model with its bitlines and data lines as wires alone (no junction or gate capacitance)

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.4 | 634.7 | +9.3 |
| 0 | 0 | RWL + 117 ps | -444.6 | 457.5 | +902.1 |
| 0 | 0 | RWL + 147 ps | -204.6 | 601.4 | +806.0 |
| 0 | 0 | RWL + 174 ps | 35.4 | 627.0 | +591.6 |
| 0 | 0 | RWL + 202 ps | 275.4 | 633.2 | +357.8 |
| 0 | 1 | SAE | 529.7 | 543.4 | +13.6 |
| 0 | 1 | RWL + 117 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 147 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 174 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 202 ps | 601.9 | 604.2 | +2.2 |
| 1 | 0 | SAE | 623.9 | 634.7 | +10.8 |
| 1 | 0 | RWL + 126 ps | -444.6 | 403.5 | +848.1 |
| 1 | 0 | RWL + 158 ps | -204.6 | 585.8 | +790.3 |
| 1 | 0 | RWL + 185 ps | 35.4 | 620.7 | +585.3 |
| 1 | 0 | RWL + 214 ps | 275.4 | 631.1 | +355.7 |
| 1 | 1 | SAE | 529.4 | 543.1 | +13.7 |
| 1 | 1 | RWL + 126 ps | 602.2 | 604.5 | +2.3 |
| 1 | 1 | RWL + 158 ps | 602.2 | 604.5 | +2.3 |
| 1 | 1 | RWL + 185 ps | 602.1 | 604.5 | +2.4 |
| 1 | 1 | RWL + 214 ps | 602.1 | 604.5 | +2.4 |
| 2 | 0 | SAE | 623.9 | 634.7 | +10.8 |
| 2 | 0 | RWL + 125 ps | -444.6 | 403.4 | +848.0 |
| 2 | 0 | RWL + 158 ps | -204.6 | 585.8 | +790.4 |
| 2 | 0 | RWL + 185 ps | 35.4 | 620.7 | +585.3 |
| 2 | 0 | RWL + 214 ps | 275.4 | 631.1 | +355.7 |
| 2 | 1 | SAE | 529.3 | 543.2 | +13.9 |
| 2 | 1 | RWL + 125 ps | 602.2 | 604.3 | +2.2 |
| 2 | 1 | RWL + 158 ps | 602.1 | 604.3 | +2.2 |
| 2 | 1 | RWL + 185 ps | 602.1 | 604.3 | +2.3 |
| 2 | 1 | RWL + 214 ps | 602.0 | 604.3 | +2.4 |
| 3 | 0 | SAE | 624.4 | 670.4 | +46.0 |
| 3 | 0 | RWL + 130 ps | -444.6 | 440.6 | +885.2 |
| 3 | 0 | RWL + 161 ps | -204.6 | 590.6 | +795.2 |
| 3 | 0 | RWL + 187 ps | 35.4 | 624.5 | +589.0 |
| 3 | 0 | RWL + 215 ps | 275.4 | 638.4 | +363.0 |
| 3 | 1 | SAE | 501.0 | 483.4 | -17.7 |
| 3 | 1 | RWL + 130 ps | 601.8 | 605.2 | +3.4 |
| 3 | 1 | RWL + 161 ps | 600.8 | 603.3 | +2.5 |
| 3 | 1 | RWL + 187 ps | 597.4 | 596.0 | -1.4 |
| 3 | 1 | RWL + 215 ps | 589.9 | 580.7 | -9.2 |

Largest error at SAE 46.0 mV, across the swing 902.1 mV: margin_error_mv 902.1 (at most 30).
