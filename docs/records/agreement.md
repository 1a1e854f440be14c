# The model against the extracted macro

Written by `benches/model/agreement.py --compare-only build/signoff/aarom.sim.agreement/spec/agreement/tt --record docs/records/agreement.md` from the agreement run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the extracted core through the margin sequence, no mismatch, and the model on the block runs of the same run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants. Under ripple, the macro runs the same sequence with 100 mV on each rail in antiphase at 23 MHz, a rising edge starting 0.1 ns past the CLK rise of read 17, and the model reads each read at its own phase; every line and trip point is taken from VSS, each bit's trip point at the rail of the instant from the block run. The code was that of commit e56e951.

## The model

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.4 | 631.9 | +6.5 |
| 0 | 0 | RWL + 116 ps | -444.6 | -439.2 | +5.3 |
| 0 | 0 | RWL + 147 ps | -204.6 | -196.0 | +8.5 |
| 0 | 0 | RWL + 173 ps | 35.4 | 36.1 | +0.7 |
| 0 | 0 | RWL + 202 ps | 275.4 | 273.4 | -2.0 |
| 0 | 1 | SAE | 530.1 | 543.4 | +13.3 |
| 0 | 1 | RWL + 116 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 147 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 173 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 202 ps | 601.9 | 604.2 | +2.2 |
| 1 | 0 | SAE | 623.9 | 629.8 | +6.0 |
| 1 | 0 | RWL + 126 ps | -444.6 | -441.0 | +3.6 |
| 1 | 0 | RWL + 158 ps | -204.6 | -201.5 | +3.0 |
| 1 | 0 | RWL + 185 ps | 35.4 | 27.6 | -7.8 |
| 1 | 0 | RWL + 214 ps | 275.4 | 262.8 | -12.6 |
| 1 | 1 | SAE | 506.0 | 543.2 | +37.1 |
| 1 | 1 | RWL + 126 ps | 595.7 | 604.5 | +8.8 |
| 1 | 1 | RWL + 158 ps | 589.9 | 604.5 | +14.6 |
| 1 | 1 | RWL + 185 ps | 585.4 | 604.5 | +19.1 |
| 1 | 1 | RWL + 214 ps | 581.5 | 604.5 | +23.0 |
| 2 | 0 | SAE | 623.9 | 629.8 | +6.0 |
| 2 | 0 | RWL + 125 ps | -444.6 | -442.1 | +2.4 |
| 2 | 0 | RWL + 158 ps | -204.6 | -203.1 | +1.4 |
| 2 | 0 | RWL + 184 ps | 35.4 | 26.0 | -9.4 |
| 2 | 0 | RWL + 213 ps | 275.4 | 261.1 | -14.3 |
| 2 | 1 | SAE | 530.0 | 543.2 | +13.2 |
| 2 | 1 | RWL + 125 ps | 602.2 | 604.4 | +2.2 |
| 2 | 1 | RWL + 158 ps | 602.1 | 604.4 | +2.2 |
| 2 | 1 | RWL + 184 ps | 602.1 | 604.4 | +2.3 |
| 2 | 1 | RWL + 213 ps | 602.0 | 604.4 | +2.4 |
| 3 | 0 | SAE | 624.4 | 630.5 | +6.1 |
| 3 | 0 | RWL + 130 ps | -444.6 | -437.6 | +7.0 |
| 3 | 0 | RWL + 161 ps | -204.6 | -196.6 | +8.0 |
| 3 | 0 | RWL + 187 ps | 35.4 | 33.7 | -1.7 |
| 3 | 0 | RWL + 215 ps | 275.4 | 269.3 | -6.2 |
| 3 | 1 | SAE | 485.8 | 510.9 | +25.1 |
| 3 | 1 | RWL + 130 ps | 596.4 | 603.9 | +7.5 |
| 3 | 1 | RWL + 161 ps | 592.2 | 602.6 | +10.4 |
| 3 | 1 | RWL + 187 ps | 586.4 | 598.8 | +12.4 |
| 3 | 1 | RWL + 215 ps | 576.8 | 591.3 | +14.4 |

Largest error at SAE 37.1 mV, across the swing 23.0 mV.

## The model under ripple

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 522.9 | 527.8 | +4.9 |
| 0 | 0 | RWL + 84 ps | -520.0 | -520.8 | -0.8 |
| 0 | 0 | RWL + 108 ps | -240.3 | -236.3 | +4.0 |
| 0 | 0 | RWL + 128 ps | 39.4 | 45.8 | +6.4 |
| 0 | 0 | RWL + 150 ps | 319.1 | 324.5 | +5.4 |
| 0 | 1 | SAE | 620.0 | 632.8 | +12.8 |
| 0 | 1 | RWL + 84 ps | 705.1 | 706.5 | +1.4 |
| 0 | 1 | RWL + 108 ps | 705.1 | 706.5 | +1.4 |
| 0 | 1 | RWL + 128 ps | 705.1 | 706.5 | +1.4 |
| 0 | 1 | RWL + 150 ps | 705.0 | 706.5 | +1.4 |
| 1 | 0 | SAE | 522.2 | 526.6 | +4.4 |
| 1 | 0 | RWL + 203 ps | -370.3 | -364.7 | +5.7 |
| 1 | 0 | RWL + 252 ps | -170.5 | -166.4 | +4.0 |
| 1 | 0 | RWL + 292 ps | 29.4 | 19.3 | -10.2 |
| 1 | 0 | RWL + 335 ps | 229.3 | 214.2 | -15.1 |
| 1 | 1 | SAE | 361.3 | 359.7 | -1.6 |
| 1 | 1 | RWL + 203 ps | 452.3 | 471.6 | +19.2 |
| 1 | 1 | RWL + 252 ps | 443.8 | 465.4 | +21.6 |
| 1 | 1 | RWL + 292 ps | 438.5 | 460.4 | +21.9 |
| 1 | 1 | RWL + 335 ps | 434.8 | 455.1 | +20.2 |
| 2 | 0 | SAE | 522.2 | 526.6 | +4.4 |
| 2 | 0 | RWL + 91 ps | -519.9 | -523.8 | -3.9 |
| 2 | 0 | RWL + 115 ps | -240.3 | -244.7 | -4.5 |
| 2 | 0 | RWL + 136 ps | 39.4 | 33.7 | -5.7 |
| 2 | 0 | RWL + 159 ps | 319.1 | 310.3 | -8.8 |
| 2 | 1 | SAE | 619.8 | 632.6 | +12.8 |
| 2 | 1 | RWL + 91 ps | 705.3 | 706.7 | +1.4 |
| 2 | 1 | RWL + 115 ps | 705.3 | 706.7 | +1.4 |
| 2 | 1 | RWL + 136 ps | 705.2 | 706.7 | +1.5 |
| 2 | 1 | RWL + 159 ps | 705.1 | 706.7 | +1.6 |
| 3 | 0 | SAE | 522.5 | 527.1 | +4.5 |
| 3 | 0 | RWL + 210 ps | -370.3 | -360.8 | +9.5 |
| 3 | 0 | RWL + 257 ps | -170.5 | -162.1 | +8.3 |
| 3 | 0 | RWL + 296 ps | 29.4 | 24.3 | -5.1 |
| 3 | 0 | RWL + 337 ps | 229.3 | 219.2 | -10.1 |
| 3 | 1 | SAE | 345.5 | 331.7 | -13.8 |
| 3 | 1 | RWL + 210 ps | 444.2 | 455.6 | +11.4 |
| 3 | 1 | RWL + 257 ps | 432.7 | 444.7 | +11.9 |
| 3 | 1 | RWL + 296 ps | 425.6 | 437.3 | +11.7 |
| 3 | 1 | RWL + 337 ps | 420.9 | 430.6 | +9.8 |

Largest error at SAE 13.8 mV, across the swing 21.9 mV.

## The model with its bitlines and data lines as wires alone (no junction or gate capacitance), still

| bit | state | instant | macro | model | error |
|---|---|---|---|---|---|
| 0 | 0 | SAE | 625.4 | 634.7 | +9.2 |
| 0 | 0 | RWL + 116 ps | -444.6 | 452.7 | +897.2 |
| 0 | 0 | RWL + 147 ps | -204.6 | 600.5 | +805.1 |
| 0 | 0 | RWL + 173 ps | 35.4 | 626.8 | +591.4 |
| 0 | 0 | RWL + 202 ps | 275.4 | 633.2 | +357.7 |
| 0 | 1 | SAE | 530.1 | 543.4 | +13.3 |
| 0 | 1 | RWL + 116 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 147 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 173 ps | 602.0 | 604.2 | +2.2 |
| 0 | 1 | RWL + 202 ps | 601.9 | 604.2 | +2.2 |
| 1 | 0 | SAE | 623.9 | 634.7 | +10.8 |
| 1 | 0 | RWL + 126 ps | -444.6 | 403.1 | +847.6 |
| 1 | 0 | RWL + 158 ps | -204.6 | 585.7 | +790.3 |
| 1 | 0 | RWL + 185 ps | 35.4 | 620.7 | +585.3 |
| 1 | 0 | RWL + 214 ps | 275.4 | 631.1 | +355.7 |
| 1 | 1 | SAE | 506.0 | 543.1 | +37.1 |
| 1 | 1 | RWL + 126 ps | 595.7 | 604.5 | +8.7 |
| 1 | 1 | RWL + 158 ps | 589.9 | 604.5 | +14.6 |
| 1 | 1 | RWL + 185 ps | 585.4 | 604.4 | +19.1 |
| 1 | 1 | RWL + 214 ps | 581.5 | 604.4 | +22.9 |
| 2 | 0 | SAE | 623.9 | 634.7 | +10.8 |
| 2 | 0 | RWL + 125 ps | -444.6 | 400.8 | +845.4 |
| 2 | 0 | RWL + 158 ps | -204.6 | 585.3 | +789.9 |
| 2 | 0 | RWL + 184 ps | 35.4 | 620.6 | +585.1 |
| 2 | 0 | RWL + 213 ps | 275.4 | 631.0 | +355.6 |
| 2 | 1 | SAE | 530.0 | 543.2 | +13.2 |
| 2 | 1 | RWL + 125 ps | 602.2 | 604.4 | +2.2 |
| 2 | 1 | RWL + 158 ps | 602.1 | 604.4 | +2.2 |
| 2 | 1 | RWL + 184 ps | 602.1 | 604.4 | +2.3 |
| 2 | 1 | RWL + 213 ps | 602.0 | 604.4 | +2.4 |
| 3 | 0 | SAE | 624.4 | 670.4 | +46.0 |
| 3 | 0 | RWL + 130 ps | -444.6 | 440.7 | +885.2 |
| 3 | 0 | RWL + 161 ps | -204.6 | 590.6 | +795.2 |
| 3 | 0 | RWL + 187 ps | 35.4 | 624.4 | +589.0 |
| 3 | 0 | RWL + 215 ps | 275.4 | 638.4 | +363.0 |
| 3 | 1 | SAE | 485.8 | 471.5 | -14.3 |
| 3 | 1 | RWL + 130 ps | 596.4 | 600.4 | +4.0 |
| 3 | 1 | RWL + 161 ps | 592.2 | 597.0 | +4.8 |
| 3 | 1 | RWL + 187 ps | 586.4 | 588.7 | +2.3 |
| 3 | 1 | RWL + 215 ps | 576.8 | 572.7 | -4.2 |

Largest error at SAE 46.0 mV, across the swing 897.2 mV.

model_agreement, the worse of the model still and under ripple: 37.1 mV (at most 30).
