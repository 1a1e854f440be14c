# The model against the extracted macro

Written by `benches/model/agreement.py --compare-only build/signoff/aarom.sim.agreement/spec/agreement/tt --record docs/records/agreement.md` from the agreement run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the extracted core through the margin sequence, no mismatch, and the model on the block runs of the same run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants.

## The model

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 630.9 | 633.1 | +2.2 |
| 0 | 0 | RWL + 77 ps | -444.6 | -499.7 | -55.1 |
| 0 | 0 | RWL + 127 ps | -204.6 | -53.9 | +150.7 |
| 0 | 0 | RWL + 160 ps | 35.4 | 239.9 | +204.5 |
| 0 | 0 | RWL + 195 ps | 275.4 | 459.2 | +183.8 |
| 0 | 1 | SAE | 418.8 | 472.6 | +53.7 |
| 0 | 1 | RWL + 77 ps | 542.1 | 546.5 | +4.4 |
| 0 | 1 | RWL + 127 ps | 506.4 | 530.7 | +24.4 |
| 0 | 1 | RWL + 160 ps | 497.1 | 528.5 | +31.3 |
| 0 | 1 | RWL + 195 ps | 487.9 | 527.9 | +40.0 |
| 1 | 0 | SAE | 631.0 | 631.9 | +0.9 |
| 1 | 0 | RWL + 80 ps | -444.6 | -533.8 | -89.2 |
| 1 | 0 | RWL + 131 ps | -204.6 | -124.6 | +79.9 |
| 1 | 0 | RWL + 164 ps | 35.4 | 173.4 | +138.0 |
| 1 | 0 | RWL + 202 ps | 275.4 | 429.9 | +154.5 |
| 1 | 1 | SAE | 416.5 | 472.7 | +56.2 |
| 1 | 1 | RWL + 80 ps | 533.3 | 548.1 | +14.8 |
| 1 | 1 | RWL + 131 ps | 501.1 | 531.6 | +30.6 |
| 1 | 1 | RWL + 164 ps | 492.9 | 529.1 | +36.2 |
| 1 | 1 | RWL + 202 ps | 485.5 | 528.3 | +42.8 |
| 2 | 0 | SAE | 631.0 | 631.9 | +0.9 |
| 2 | 0 | RWL + 80 ps | -444.6 | -533.4 | -88.8 |
| 2 | 0 | RWL + 132 ps | -204.6 | -116.8 | +87.8 |
| 2 | 0 | RWL + 165 ps | 35.4 | 179.2 | +143.7 |
| 2 | 0 | RWL + 202 ps | 275.4 | 433.1 | +157.7 |
| 2 | 1 | SAE | 419.2 | 472.0 | +52.8 |
| 2 | 1 | RWL + 80 ps | 540.6 | 547.5 | +6.9 |
| 2 | 1 | RWL + 132 ps | 507.0 | 530.9 | +23.8 |
| 2 | 1 | RWL + 165 ps | 497.6 | 528.4 | +30.8 |
| 2 | 1 | RWL + 202 ps | 489.1 | 527.7 | +38.6 |
| 3 | 0 | SAE | 631.1 | 632.3 | +1.1 |
| 3 | 0 | RWL + 86 ps | -444.6 | -466.6 | -22.0 |
| 3 | 0 | RWL + 135 ps | -204.6 | -52.7 | +151.9 |
| 3 | 0 | RWL + 167 ps | 35.4 | 230.4 | +195.0 |
| 3 | 0 | RWL + 204 ps | 275.4 | 461.1 | +185.6 |
| 3 | 1 | SAE | 434.5 | 474.1 | +39.6 |
| 3 | 1 | RWL + 86 ps | 558.4 | 539.7 | -18.7 |
| 3 | 1 | RWL + 135 ps | 538.3 | 532.5 | -5.8 |
| 3 | 1 | RWL + 167 ps | 527.9 | 531.4 | +3.5 |
| 3 | 1 | RWL + 204 ps | 517.6 | 531.1 | +13.5 |

Largest error at SAE 56.2 mV, across the swing 204.5 mV: margin_error_mv 204.5 (at most 30).

## The model with its bitlines and data lines as wires alone (no junction or gate capacitance)

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 630.9 | 634.7 | +3.8 |
| 0 | 0 | RWL + 77 ps | -444.6 | 298.3 | +742.9 |
| 0 | 0 | RWL + 127 ps | -204.6 | 612.9 | +817.4 |
| 0 | 0 | RWL + 160 ps | 35.4 | 631.3 | +595.9 |
| 0 | 0 | RWL + 195 ps | 275.4 | 634.2 | +358.8 |
| 0 | 1 | SAE | 418.8 | 371.1 | -47.7 |
| 0 | 1 | RWL + 77 ps | 542.1 | 446.5 | -95.5 |
| 0 | 1 | RWL + 127 ps | 506.4 | 442.4 | -63.9 |
| 0 | 1 | RWL + 160 ps | 497.1 | 441.1 | -56.1 |
| 0 | 1 | RWL + 195 ps | 487.9 | 439.7 | -48.1 |
| 1 | 0 | SAE | 631.0 | 634.7 | +3.7 |
| 1 | 0 | RWL + 80 ps | -444.6 | 132.7 | +577.2 |
| 1 | 0 | RWL + 131 ps | -204.6 | 591.5 | +796.0 |
| 1 | 0 | RWL + 164 ps | 35.4 | 626.3 | +590.9 |
| 1 | 0 | RWL + 202 ps | 275.4 | 633.4 | +357.9 |
| 1 | 1 | SAE | 416.5 | 372.7 | -43.8 |
| 1 | 1 | RWL + 80 ps | 533.3 | 449.3 | -83.9 |
| 1 | 1 | RWL + 131 ps | 501.1 | 444.5 | -56.6 |
| 1 | 1 | RWL + 164 ps | 492.9 | 443.1 | -49.8 |
| 1 | 1 | RWL + 202 ps | 485.5 | 441.6 | -43.9 |
| 2 | 0 | SAE | 631.0 | 634.7 | +3.7 |
| 2 | 0 | RWL + 80 ps | -444.6 | 132.5 | +577.1 |
| 2 | 0 | RWL + 132 ps | -204.6 | 593.1 | +797.7 |
| 2 | 0 | RWL + 165 ps | 35.4 | 626.6 | +591.1 |
| 2 | 0 | RWL + 202 ps | 275.4 | 633.4 | +358.0 |
| 2 | 1 | SAE | 419.2 | 371.9 | -47.3 |
| 2 | 1 | RWL + 80 ps | 540.6 | 448.7 | -91.9 |
| 2 | 1 | RWL + 132 ps | 507.0 | 443.8 | -63.3 |
| 2 | 1 | RWL + 165 ps | 497.6 | 442.4 | -55.2 |
| 2 | 1 | RWL + 202 ps | 489.1 | 440.9 | -48.2 |
| 3 | 0 | SAE | 631.1 | 634.7 | +3.6 |
| 3 | 0 | RWL + 86 ps | -444.6 | 288.2 | +732.8 |
| 3 | 0 | RWL + 135 ps | -204.6 | 605.2 | +809.8 |
| 3 | 0 | RWL + 167 ps | 35.4 | 628.8 | +593.4 |
| 3 | 0 | RWL + 204 ps | 275.4 | 633.8 | +358.4 |
| 3 | 1 | SAE | 434.5 | 413.4 | -21.1 |
| 3 | 1 | RWL + 86 ps | 558.4 | 487.6 | -70.8 |
| 3 | 1 | RWL + 135 ps | 538.3 | 484.9 | -53.4 |
| 3 | 1 | RWL + 167 ps | 527.9 | 483.8 | -44.1 |
| 3 | 1 | RWL + 204 ps | 517.6 | 482.4 | -35.2 |

Largest error at SAE 47.7 mV, across the swing 817.4 mV: margin_error_mv 817.4 (at most 30).
