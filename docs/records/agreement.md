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
| 0 | 1 | SAE | 418.8 | 550.2 | +131.3 |
| 0 | 1 | RWL + 77 ps | 542.1 | 605.3 | +63.3 |
| 0 | 1 | RWL + 127 ps | 506.4 | 605.3 | +99.0 |
| 0 | 1 | RWL + 160 ps | 497.1 | 605.3 | +108.2 |
| 0 | 1 | RWL + 195 ps | 487.9 | 605.3 | +117.4 |
| 1 | 0 | SAE | 631.0 | 631.9 | +0.9 |
| 1 | 0 | RWL + 80 ps | -444.6 | -533.8 | -89.2 |
| 1 | 0 | RWL + 131 ps | -204.6 | -124.6 | +79.9 |
| 1 | 0 | RWL + 164 ps | 35.4 | 173.4 | +138.0 |
| 1 | 0 | RWL + 202 ps | 275.4 | 429.9 | +154.5 |
| 1 | 1 | SAE | 416.5 | 549.9 | +133.5 |
| 1 | 1 | RWL + 80 ps | 533.3 | 605.4 | +72.1 |
| 1 | 1 | RWL + 131 ps | 501.1 | 605.4 | +104.3 |
| 1 | 1 | RWL + 164 ps | 492.9 | 605.4 | +112.5 |
| 1 | 1 | RWL + 202 ps | 485.5 | 605.4 | +119.9 |
| 2 | 0 | SAE | 631.0 | 631.9 | +0.9 |
| 2 | 0 | RWL + 80 ps | -444.6 | -533.4 | -88.8 |
| 2 | 0 | RWL + 132 ps | -204.6 | -116.8 | +87.8 |
| 2 | 0 | RWL + 165 ps | 35.4 | 179.2 | +143.7 |
| 2 | 0 | RWL + 202 ps | 275.4 | 433.1 | +157.7 |
| 2 | 1 | SAE | 419.2 | 549.3 | +130.1 |
| 2 | 1 | RWL + 80 ps | 540.6 | 604.8 | +64.2 |
| 2 | 1 | RWL + 132 ps | 507.0 | 604.8 | +97.7 |
| 2 | 1 | RWL + 165 ps | 497.6 | 604.8 | +107.2 |
| 2 | 1 | RWL + 202 ps | 489.1 | 604.8 | +115.6 |
| 3 | 0 | SAE | 631.1 | 632.3 | +1.1 |
| 3 | 0 | RWL + 86 ps | -444.6 | -466.6 | -22.0 |
| 3 | 0 | RWL + 135 ps | -204.6 | -52.7 | +151.9 |
| 3 | 0 | RWL + 167 ps | 35.4 | 230.4 | +195.0 |
| 3 | 0 | RWL + 204 ps | 275.4 | 461.1 | +185.6 |
| 3 | 1 | SAE | 434.5 | 514.1 | +79.6 |
| 3 | 1 | RWL + 86 ps | 558.4 | 571.0 | +12.5 |
| 3 | 1 | RWL + 135 ps | 538.3 | 571.0 | +32.6 |
| 3 | 1 | RWL + 167 ps | 527.9 | 571.0 | +43.1 |
| 3 | 1 | RWL + 204 ps | 517.6 | 571.0 | +53.4 |

Largest error at SAE 133.5 mV, across the swing 204.5 mV: margin_error_mv 204.5 (at most 30).

## The model with its bitlines and data lines as wires alone (no junction or gate capacitance)

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 630.9 | 634.7 | +3.8 |
| 0 | 0 | RWL + 77 ps | -444.6 | 298.3 | +742.9 |
| 0 | 0 | RWL + 127 ps | -204.6 | 612.9 | +817.4 |
| 0 | 0 | RWL + 160 ps | 35.4 | 631.3 | +595.9 |
| 0 | 0 | RWL + 195 ps | 275.4 | 634.2 | +358.8 |
| 0 | 1 | SAE | 418.8 | 550.2 | +131.3 |
| 0 | 1 | RWL + 77 ps | 542.1 | 605.3 | +63.3 |
| 0 | 1 | RWL + 127 ps | 506.4 | 605.3 | +99.0 |
| 0 | 1 | RWL + 160 ps | 497.1 | 605.3 | +108.2 |
| 0 | 1 | RWL + 195 ps | 487.9 | 605.3 | +117.4 |
| 1 | 0 | SAE | 631.0 | 634.7 | +3.7 |
| 1 | 0 | RWL + 80 ps | -444.6 | 132.7 | +577.2 |
| 1 | 0 | RWL + 131 ps | -204.6 | 591.5 | +796.0 |
| 1 | 0 | RWL + 164 ps | 35.4 | 626.3 | +590.9 |
| 1 | 0 | RWL + 202 ps | 275.4 | 633.4 | +357.9 |
| 1 | 1 | SAE | 416.5 | 549.9 | +133.5 |
| 1 | 1 | RWL + 80 ps | 533.3 | 605.4 | +72.1 |
| 1 | 1 | RWL + 131 ps | 501.1 | 605.4 | +104.3 |
| 1 | 1 | RWL + 164 ps | 492.9 | 605.4 | +112.5 |
| 1 | 1 | RWL + 202 ps | 485.5 | 605.4 | +119.9 |
| 2 | 0 | SAE | 631.0 | 634.7 | +3.7 |
| 2 | 0 | RWL + 80 ps | -444.6 | 132.5 | +577.1 |
| 2 | 0 | RWL + 132 ps | -204.6 | 593.1 | +797.7 |
| 2 | 0 | RWL + 165 ps | 35.4 | 626.6 | +591.1 |
| 2 | 0 | RWL + 202 ps | 275.4 | 633.4 | +358.0 |
| 2 | 1 | SAE | 419.2 | 549.3 | +130.1 |
| 2 | 1 | RWL + 80 ps | 540.6 | 604.8 | +64.2 |
| 2 | 1 | RWL + 132 ps | 507.0 | 604.8 | +97.7 |
| 2 | 1 | RWL + 165 ps | 497.6 | 604.8 | +107.2 |
| 2 | 1 | RWL + 202 ps | 489.1 | 604.8 | +115.6 |
| 3 | 0 | SAE | 631.1 | 634.7 | +3.6 |
| 3 | 0 | RWL + 86 ps | -444.6 | 288.2 | +732.8 |
| 3 | 0 | RWL + 135 ps | -204.6 | 605.2 | +809.8 |
| 3 | 0 | RWL + 167 ps | 35.4 | 628.8 | +593.4 |
| 3 | 0 | RWL + 204 ps | 275.4 | 633.8 | +358.4 |
| 3 | 1 | SAE | 434.5 | 514.1 | +79.6 |
| 3 | 1 | RWL + 86 ps | 558.4 | 571.0 | +12.5 |
| 3 | 1 | RWL + 135 ps | 538.3 | 571.0 | +32.6 |
| 3 | 1 | RWL + 167 ps | 527.9 | 571.0 | +43.1 |
| 3 | 1 | RWL + 204 ps | 517.6 | 571.0 | +53.4 |

Largest error at SAE 133.5 mV, across the swing 817.4 mV: margin_error_mv 817.4 (at most 30).
