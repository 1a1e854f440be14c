# The model against the extracted macro

Written by `benches/model/agreement.py --compare-only build/signoff/aarom.sim.agreement/spec/agreement/tt --record docs/records/agreement.md` from the agreement run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the extracted core through the margin sequence, no mismatch, and the model on the block runs of the same run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants. Under ripple, the macro runs the same sequence with 100 mV on each rail in antiphase at 23 MHz, a rising edge starting 0.1 ns past the CLK rise of read 17, and the model reads each read at its own phase; every line and trip point is taken from VSS, each bit's trip point at the rail of the instant from the block run. The code was that of commit 103fb38.

## The model

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.5 | 632.2 | +6.7 |
| 0 | 0 | RWL + 117 ps | -444.6 | -437.5 | +7.0 |
| 0 | 0 | RWL + 148 ps | -204.6 | -191.9 | +12.7 |
| 0 | 0 | RWL + 174 ps | 35.4 | 42.0 | +6.6 |
| 0 | 0 | RWL + 203 ps | 275.4 | 280.3 | +4.9 |
| 0 | 1 | SAE | 530.1 | 543.0 | +12.8 |
| 0 | 1 | RWL + 117 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 148 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 174 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 203 ps | 601.9 | 604.2 | +2.2 |
| 1 | 0 | SAE | 624.0 | 630.5 | +6.5 |
| 1 | 0 | RWL + 127 ps | -444.6 | -436.8 | +7.7 |
| 1 | 0 | RWL + 159 ps | -204.6 | -189.8 | +14.8 |
| 1 | 0 | RWL + 186 ps | 35.4 | 44.9 | +9.5 |
| 1 | 0 | RWL + 215 ps | 275.4 | 283.4 | +8.0 |
| 1 | 1 | SAE | 506.0 | 519.1 | +13.1 |
| 1 | 1 | RWL + 127 ps | 595.8 | 599.7 | +4.0 |
| 1 | 1 | RWL + 159 ps | 589.9 | 593.8 | +3.9 |
| 1 | 1 | RWL + 186 ps | 585.4 | 589.2 | +3.8 |
| 1 | 1 | RWL + 215 ps | 581.5 | 585.3 | +3.8 |
| 2 | 0 | SAE | 624.1 | 630.6 | +6.6 |
| 2 | 0 | RWL + 127 ps | -444.6 | -438.8 | +5.8 |
| 2 | 0 | RWL + 159 ps | -204.6 | -193.1 | +11.5 |
| 2 | 0 | RWL + 186 ps | 35.4 | 41.5 | +6.1 |
| 2 | 0 | RWL + 215 ps | 275.4 | 280.5 | +5.0 |
| 2 | 1 | SAE | 530.3 | 542.8 | +12.5 |
| 2 | 1 | RWL + 127 ps | 602.2 | 604.3 | +2.2 |
| 2 | 1 | RWL + 159 ps | 602.1 | 604.3 | +2.2 |
| 2 | 1 | RWL + 186 ps | 602.1 | 604.3 | +2.2 |
| 2 | 1 | RWL + 215 ps | 602.1 | 604.3 | +2.2 |
| 3 | 0 | SAE | 623.4 | 629.8 | +6.4 |
| 3 | 0 | RWL + 132 ps | -444.6 | -433.2 | +11.4 |
| 3 | 0 | RWL + 164 ps | -204.6 | -187.6 | +17.0 |
| 3 | 0 | RWL + 191 ps | 35.4 | 46.3 | +10.9 |
| 3 | 0 | RWL + 220 ps | 275.4 | 284.3 | +8.8 |
| 3 | 1 | SAE | 518.6 | 531.5 | +13.0 |
| 3 | 1 | RWL + 132 ps | 597.5 | 600.9 | +3.3 |
| 3 | 1 | RWL + 164 ps | 594.8 | 598.0 | +3.2 |
| 3 | 1 | RWL + 191 ps | 592.7 | 595.8 | +3.1 |
| 3 | 1 | RWL + 220 ps | 590.9 | 594.0 | +3.1 |

Largest error at SAE 13.1 mV, across the swing 17.0 mV.

## The model under ripple

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 522.9 | 528.0 | +5.1 |
| 0 | 0 | RWL + 84 ps | -520.0 | -519.9 | +0.0 |
| 0 | 0 | RWL + 108 ps | -240.3 | -233.4 | +6.8 |
| 0 | 0 | RWL + 128 ps | 39.4 | 50.8 | +11.4 |
| 0 | 0 | RWL + 151 ps | 319.1 | 330.6 | +11.5 |
| 0 | 1 | SAE | 620.0 | 634.2 | +14.2 |
| 0 | 1 | RWL + 84 ps | 705.1 | 706.4 | +1.3 |
| 0 | 1 | RWL + 108 ps | 705.1 | 706.4 | +1.4 |
| 0 | 1 | RWL + 128 ps | 705.1 | 706.4 | +1.4 |
| 0 | 1 | RWL + 151 ps | 705.0 | 706.4 | +1.4 |
| 1 | 0 | SAE | 522.2 | 527.1 | +4.8 |
| 1 | 0 | RWL + 205 ps | -370.3 | -361.7 | +8.7 |
| 1 | 0 | RWL + 255 ps | -170.5 | -157.6 | +12.9 |
| 1 | 0 | RWL + 295 ps | 29.4 | 33.1 | +3.7 |
| 1 | 0 | RWL + 338 ps | 229.3 | 231.4 | +2.1 |
| 1 | 1 | SAE | 361.0 | 339.0 | -22.0 |
| 1 | 1 | RWL + 205 ps | 451.8 | 453.8 | +2.0 |
| 1 | 1 | RWL + 255 ps | 443.3 | 445.2 | +1.9 |
| 1 | 1 | RWL + 295 ps | 438.0 | 439.6 | +1.6 |
| 1 | 1 | RWL + 338 ps | 434.2 | 434.0 | -0.2 |
| 2 | 0 | SAE | 522.2 | 527.1 | +4.9 |
| 2 | 0 | RWL + 91 ps | -519.9 | -521.5 | -1.5 |
| 2 | 0 | RWL + 117 ps | -240.3 | -235.1 | +5.2 |
| 2 | 0 | RWL + 138 ps | 39.4 | 49.8 | +10.4 |
| 2 | 0 | RWL + 160 ps | 319.1 | 330.3 | +11.2 |
| 2 | 1 | SAE | 620.2 | 634.0 | +13.8 |
| 2 | 1 | RWL + 91 ps | 705.3 | 706.6 | +1.3 |
| 2 | 1 | RWL + 117 ps | 705.3 | 706.6 | +1.4 |
| 2 | 1 | RWL + 138 ps | 705.2 | 706.6 | +1.4 |
| 2 | 1 | RWL + 160 ps | 705.2 | 706.6 | +1.4 |
| 3 | 0 | SAE | 522.0 | 526.6 | +4.7 |
| 3 | 0 | RWL + 214 ps | -370.3 | -357.7 | +12.7 |
| 3 | 0 | RWL + 261 ps | -170.5 | -155.2 | +15.3 |
| 3 | 0 | RWL + 302 ps | 29.4 | 35.0 | +5.6 |
| 3 | 0 | RWL + 345 ps | 229.3 | 232.7 | +3.4 |
| 3 | 1 | SAE | 371.4 | 349.4 | -21.9 |
| 3 | 1 | RWL + 214 ps | 458.0 | 460.0 | +2.0 |
| 3 | 1 | RWL + 261 ps | 451.5 | 453.1 | +1.5 |
| 3 | 1 | RWL + 302 ps | 446.6 | 447.8 | +1.1 |
| 3 | 1 | RWL + 345 ps | 443.6 | 442.2 | -1.3 |

Largest error at SAE 22.0 mV, across the swing 15.3 mV.

## The model with its bitlines and data lines as wires alone (no junction or gate capacitance), still

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.5 | 634.7 | +9.2 |
| 0 | 0 | RWL + 117 ps | -444.6 | 456.6 | +901.2 |
| 0 | 0 | RWL + 148 ps | -204.6 | 602.5 | +807.0 |
| 0 | 0 | RWL + 174 ps | 35.4 | 627.6 | +592.1 |
| 0 | 0 | RWL + 203 ps | 275.4 | 633.4 | +358.0 |
| 0 | 1 | SAE | 530.1 | 543.0 | +12.8 |
| 0 | 1 | RWL + 117 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 148 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 174 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 203 ps | 601.9 | 604.2 | +2.2 |
| 1 | 0 | SAE | 624.0 | 634.7 | +10.6 |
| 1 | 0 | RWL + 127 ps | -444.6 | 430.9 | +875.5 |
| 1 | 0 | RWL + 159 ps | -204.6 | 593.3 | +797.9 |
| 1 | 0 | RWL + 186 ps | 35.4 | 623.1 | +587.6 |
| 1 | 0 | RWL + 215 ps | 275.4 | 631.7 | +356.3 |
| 1 | 1 | SAE | 506.0 | 494.2 | -11.8 |
| 1 | 1 | RWL + 127 ps | 595.8 | 564.6 | -31.2 |
| 1 | 1 | RWL + 159 ps | 589.9 | 557.8 | -32.1 |
| 1 | 1 | RWL + 186 ps | 585.4 | 556.5 | -28.9 |
| 1 | 1 | RWL + 215 ps | 581.5 | 556.1 | -25.4 |
| 2 | 0 | SAE | 624.1 | 634.7 | +10.6 |
| 2 | 0 | RWL + 127 ps | -444.6 | 425.5 | +870.0 |
| 2 | 0 | RWL + 159 ps | -204.6 | 594.0 | +798.6 |
| 2 | 0 | RWL + 186 ps | 35.4 | 623.7 | +588.3 |
| 2 | 0 | RWL + 215 ps | 275.4 | 632.0 | +356.6 |
| 2 | 1 | SAE | 530.3 | 542.8 | +12.5 |
| 2 | 1 | RWL + 127 ps | 602.2 | 604.3 | +2.2 |
| 2 | 1 | RWL + 159 ps | 602.1 | 604.3 | +2.2 |
| 2 | 1 | RWL + 186 ps | 602.1 | 604.3 | +2.2 |
| 2 | 1 | RWL + 215 ps | 602.1 | 604.3 | +2.2 |
| 3 | 0 | SAE | 623.4 | 634.7 | +11.3 |
| 3 | 0 | RWL + 132 ps | -444.6 | 438.0 | +882.5 |
| 3 | 0 | RWL + 164 ps | -204.6 | 590.4 | +794.9 |
| 3 | 0 | RWL + 191 ps | 35.4 | 621.7 | +586.3 |
| 3 | 0 | RWL + 220 ps | 275.4 | 631.3 | +355.8 |
| 3 | 1 | SAE | 518.6 | 519.3 | +0.8 |
| 3 | 1 | RWL + 132 ps | 597.5 | 583.0 | -14.5 |
| 3 | 1 | RWL + 164 ps | 594.8 | 580.5 | -14.3 |
| 3 | 1 | RWL + 191 ps | 592.7 | 580.0 | -12.7 |
| 3 | 1 | RWL + 220 ps | 590.9 | 579.8 | -11.1 |

Largest error at SAE 12.8 mV, across the swing 901.2 mV.

model_agreement, the worse of the model still and under ripple: 22.0 mV (at most 30).
