# The model against the extracted macro

Written by `benches/model/agreement.py --compare-only /tmp/agr7/spec/agreement/tt --record docs/records/agreement.md` from the agreement run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the extracted core through the margin sequence, no mismatch, and the model on the block runs of the same run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants.

## The model

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.4 | 631.8 | +6.5 |
| 0 | 0 | RWL + 116 ps | -444.6 | -436.7 | +7.9 |
| 0 | 0 | RWL + 147 ps | -204.6 | -192.5 | +12.1 |
| 0 | 0 | RWL + 173 ps | 35.4 | 39.8 | +4.4 |
| 0 | 0 | RWL + 202 ps | 275.4 | 277.0 | +1.6 |
| 0 | 1 | SAE | 530.6 | 543.4 | +12.8 |
| 0 | 1 | RWL + 116 ps | 601.6 | 604.2 | +2.5 |
| 0 | 1 | RWL + 147 ps | 601.6 | 604.2 | +2.5 |
| 0 | 1 | RWL + 173 ps | 601.6 | 604.2 | +2.5 |
| 0 | 1 | RWL + 202 ps | 601.6 | 604.2 | +2.6 |
| 1 | 0 | SAE | 623.7 | 629.7 | +6.0 |
| 1 | 0 | RWL + 125 ps | -444.6 | -441.4 | +3.2 |
| 1 | 0 | RWL + 158 ps | -204.6 | -202.0 | +2.6 |
| 1 | 0 | RWL + 185 ps | 35.4 | 27.5 | -7.9 |
| 1 | 0 | RWL + 214 ps | 275.4 | 263.3 | -12.1 |
| 1 | 1 | SAE | 530.3 | 543.1 | +12.9 |
| 1 | 1 | RWL + 125 ps | 601.8 | 604.5 | +2.7 |
| 1 | 1 | RWL + 158 ps | 601.8 | 604.5 | +2.7 |
| 1 | 1 | RWL + 185 ps | 601.8 | 604.5 | +2.7 |
| 1 | 1 | RWL + 214 ps | 601.8 | 604.5 | +2.7 |
| 2 | 0 | SAE | 623.9 | 629.7 | +5.8 |
| 2 | 0 | RWL + 125 ps | -444.6 | -441.5 | +3.1 |
| 2 | 0 | RWL + 158 ps | -204.6 | -201.8 | +2.7 |
| 2 | 0 | RWL + 185 ps | 35.4 | 28.2 | -7.3 |
| 2 | 0 | RWL + 214 ps | 275.4 | 264.0 | -11.4 |
| 2 | 1 | SAE | 530.2 | 543.2 | +13.0 |
| 2 | 1 | RWL + 125 ps | 601.8 | 604.3 | +2.5 |
| 2 | 1 | RWL + 158 ps | 601.8 | 604.3 | +2.6 |
| 2 | 1 | RWL + 185 ps | 601.7 | 604.3 | +2.6 |
| 2 | 1 | RWL + 214 ps | 601.6 | 604.3 | +2.7 |
| 3 | 0 | SAE | 624.2 | 630.4 | +6.2 |
| 3 | 0 | RWL + 130 ps | -444.6 | -438.0 | +6.6 |
| 3 | 0 | RWL + 161 ps | -204.6 | -197.3 | +7.3 |
| 3 | 0 | RWL + 187 ps | 35.4 | 33.5 | -2.0 |
| 3 | 0 | RWL + 215 ps | 275.4 | 269.6 | -5.9 |
| 3 | 1 | SAE | 501.9 | 514.2 | +12.3 |
| 3 | 1 | RWL + 130 ps | 601.4 | 605.3 | +3.8 |
| 3 | 1 | RWL + 161 ps | 600.4 | 604.3 | +3.9 |
| 3 | 1 | RWL + 187 ps | 597.0 | 600.8 | +3.8 |
| 3 | 1 | RWL + 215 ps | 589.6 | 593.5 | +3.9 |

Largest error at SAE 13.0 mV, across the swing 12.1 mV: margin_error_mv 13.0 (at most 30).

## The model with its bitlines and data lines as wires alone (no junction or gate capacitance)

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.4 | 634.7 | +9.3 |
| 0 | 0 | RWL + 116 ps | -444.6 | 456.5 | +901.1 |
| 0 | 0 | RWL + 147 ps | -204.6 | 601.3 | +805.8 |
| 0 | 0 | RWL + 173 ps | 35.4 | 627.0 | +591.6 |
| 0 | 0 | RWL + 202 ps | 275.4 | 633.2 | +357.8 |
| 0 | 1 | SAE | 530.6 | 543.4 | +12.8 |
| 0 | 1 | RWL + 116 ps | 601.6 | 604.2 | +2.5 |
| 0 | 1 | RWL + 147 ps | 601.6 | 604.2 | +2.5 |
| 0 | 1 | RWL + 173 ps | 601.6 | 604.2 | +2.5 |
| 0 | 1 | RWL + 202 ps | 601.6 | 604.2 | +2.6 |
| 1 | 0 | SAE | 623.7 | 634.7 | +11.0 |
| 1 | 0 | RWL + 125 ps | -444.6 | 402.5 | +847.1 |
| 1 | 0 | RWL + 158 ps | -204.6 | 585.6 | +790.2 |
| 1 | 0 | RWL + 185 ps | 35.4 | 620.7 | +585.3 |
| 1 | 0 | RWL + 214 ps | 275.4 | 631.1 | +355.7 |
| 1 | 1 | SAE | 530.3 | 543.1 | +12.8 |
| 1 | 1 | RWL + 125 ps | 601.8 | 604.5 | +2.7 |
| 1 | 1 | RWL + 158 ps | 601.8 | 604.5 | +2.7 |
| 1 | 1 | RWL + 185 ps | 601.8 | 604.5 | +2.7 |
| 1 | 1 | RWL + 214 ps | 601.8 | 604.5 | +2.7 |
| 2 | 0 | SAE | 623.9 | 634.7 | +10.8 |
| 2 | 0 | RWL + 125 ps | -444.6 | 402.4 | +847.0 |
| 2 | 0 | RWL + 158 ps | -204.6 | 585.7 | +790.2 |
| 2 | 0 | RWL + 185 ps | 35.4 | 620.7 | +585.3 |
| 2 | 0 | RWL + 214 ps | 275.4 | 631.1 | +355.7 |
| 2 | 1 | SAE | 530.2 | 543.2 | +13.0 |
| 2 | 1 | RWL + 125 ps | 601.8 | 604.3 | +2.5 |
| 2 | 1 | RWL + 158 ps | 601.8 | 604.3 | +2.6 |
| 2 | 1 | RWL + 185 ps | 601.7 | 604.3 | +2.6 |
| 2 | 1 | RWL + 214 ps | 601.6 | 604.3 | +2.7 |
| 3 | 0 | SAE | 624.2 | 670.4 | +46.2 |
| 3 | 0 | RWL + 130 ps | -444.6 | 439.9 | +884.4 |
| 3 | 0 | RWL + 161 ps | -204.6 | 590.5 | +795.0 |
| 3 | 0 | RWL + 187 ps | 35.4 | 624.4 | +589.0 |
| 3 | 0 | RWL + 215 ps | 275.4 | 638.5 | +363.0 |
| 3 | 1 | SAE | 501.9 | 483.4 | -18.5 |
| 3 | 1 | RWL + 130 ps | 601.4 | 605.2 | +3.8 |
| 3 | 1 | RWL + 161 ps | 600.4 | 603.3 | +2.9 |
| 3 | 1 | RWL + 187 ps | 597.0 | 596.0 | -1.1 |
| 3 | 1 | RWL + 215 ps | 589.6 | 580.7 | -8.9 |

Largest error at SAE 46.2 mV, across the swing 901.1 mV: margin_error_mv 901.1 (at most 30).
