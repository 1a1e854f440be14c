# aarom: 64 x 4 mask-programmed ROM macro, IHP SG13G2

First cut. What is not measured yet is said so in place, and the datasheet stands on `signoff/pending` until it is complete.

## What it is

aarom stores 64 words of 4 bits, fixed by the contacts of its array (`rom/contents.hex`, built into the array netlist by `rom/program.py` and into the drawn core by `layout/core.py`). A read starts at each rising edge of CLK; the address is latched while CLK is high, only the four bitlines of the addressed column are precharged (selected-bitline precharge), a replica bitline times the sense enable, and Q holds the word until the next read's sense. It runs on the kit's 1.2 V `sg13_lv` devices from 1.08 to 1.32 V and -40 to 85 C, under 100 mV of antiphase ripple on each rail.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | a read starts at each rising edge; the read ends by itself |
| A5..A0 | in | word address: A1:A0 the column, A5:A2 the row (word = 4 x row + column) |
| Q3..Q0 | out | the word, valid within the access time after CLK's rise, held to the next read's sense |
| VDD, VSS | supply | 1.08 to 1.32 V |

Pin capacitance: not measured yet. The benches drive CLK and A from kit `sg13g2_buf_2` cells and load each Q with 2 fF of wire and a kit flip-flop's D input.

## Timing

```
CLK   ___/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾
A     ==X== held while CLK high ==X=======   (latch open while CLK, WLEN, SAE and RWL are low)
WL    _____/‾‾‾‾\______________/‾‾‾‾\____
SAE   ________/‾\_________________/‾\____
Q     ========X=== word ==========X======
          |<- access ->|
```

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | from |
|---|---|---|---|---|---|---|
| access time, CLK rise to Q valid | 0.786 ns | 1.305 ns | 0.553 ns | 1.011 ns | 1.010 ns | extracted array, CI |

Address setup and hold, least CLK high and low times, Q hold after CLK rise and the clock frequency range: not measured yet (the plan's figures are in the architecture's budget; the runt and narrow benches show a 150 ps CLK-low runt and a short CLK-high pulse read right at ss_cold and ff_hot).

## Operating range and rows

Every row of the specification, its worst figure over its corners and where it comes from. CI means the last clean-clone run of `.ci/run` (`signoff run signoff/aarom.toml`); extracted array means the macro with its drawn core extracted and the other blocks as schematics with estimated wire loads.

| row | limit | worst | corner | from | run |
|---|---|---|---|---|---|
| access_time | at most 4.0 ns, every corner | 1.305 ns | ss_cold | extracted array | CI `access` |
| access_time_stretch (stretch) | at most 2.5 ns at tt | 0.786 ns | tt | extracted array | CI `access` |
| read_tt, read_all | 64 words at 100 MHz | 64 at every corner | all five | extracted array | CI `readall` |
| margin_0 | at least 250 mV, 10 fixed-seed samples a corner | 510.9 mV | fs_cold | extracted array | CI `margin` |
| margin_1 | at least 250 mV, as above | 314.2 mV | sf_hot | extracted array | CI `margin` |
| margin_0, 100 samples | | 505.3 mV (mean 518.0, sigma 5.4) | fs_cold | extracted array | `make mismatch` |
| margin_1, 100 samples | | 309.9 mV (mean 324.6, sigma 6.7) | sf_hot | extracted array | `make mismatch` |
| ripple_read | 64 words under 100 mV, 23 MHz antiphase ripple | 64 | ss_cold and ff_hot | extracted array | CI `ripple`; four phases in `make phases` |
| energy | at most 1.2 pJ a read at tt | 0.759 pJ | tt | extracted array | CI `energy` |
| standby | at most 1 uA, CLK low, ff_hot | 0.496 uA | ff_hot | extracted array | CI `standby` |
| model_margin | at least 60 mV at 4.5 sigma, 10 MHz to 1 GHz | 106.5 mV | sf_hot | model | CI `model` |
| model_agreement | at most 30 mV at tt | 204.5 mV, missed | tt | model against extracted array | CI `agreement` |
| powerup, runt, narrow (project rows) | every read right after start-up, a runt, short CLK high | all right | ss_cold and ff_hot | extracted array | CI |

Supply 1.08 to 1.32 V, -40 to 85 C: the five corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V, -40 C); `make crossings` adds ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, ss at 85 C and 1.08 V, ff at -40 C and 1.32 V, and tt with the passives at both ends (`docs/records/crossings.md`, 36 of 36 runs right).

## Curves

![A read at tt](docs/plots/read_tt.png)

Bit 0's data line, SAE and trip point in two reads of the margin bench at tt on the extracted core: a stored 0 and the lone 1's first read after its column sat discharged (`docs/plots/plot_read.py` on the margin run of tt sample 1 in the last clean-clone CI run).

![Model margin against ripple frequency](docs/plots/model_ripple.png)

The model's 4.5-sigma margin of each state against the ripple's frequency, the worst over its phase, at each corner (`docs/plots/plot_model.py` on the model runs of the last clean-clone CI run). The model does not yet agree with the macro (below), so these curves are not yet a bound on the macro.

![The drawn core](docs/plots/aarom_core_layout.png)

The drawn core, 334.0 um2 (`layout/plot.py`).

Not plotted yet: access time over the crossings (the runs are in `docs/records/crossings.md`), the 100-sample margin distributions (`docs/records/mismatch.md` has their mean, sigma and worst), energy and standby per corner.

## The model

`model/readpath.py` takes its parameters from block runs at each corner (`benches/model/params.py`): the cell's and mux's currents with threshold shifts, the off currents, each bitline's and data line's capacitance with the drains' junctions and the extracted wires, the sense inverter's trip point with its input devices shifted, and SAE's timing from a run of the core and control together. Its sigmas are the kit's Vt mismatch coefficients over each device's area. It takes in the coupling of a stored 1's bitline and data line to the bitlines of the column read before, which fall beside them. At tt it agrees with the macro within a few mV on a stored 0 at SAE, but reads a stored 1 up to 56.2 mV high and follows a stored 0's data line on another course across its swing: the largest error is 204.5 mV against the 30 mV of model_agreement (`docs/records/agreement.md`, `docs/notes/model-agreement.md`).

## Against a standard-cell table

The same 64 words synthesized from the kit's standard cells and run on the same benches at tt (`make compare`, `docs/records/compare.md`):

| design | words right | energy a read | peak supply current | rms supply current | area |
|---|---|---|---|---|---|
| standard-cell table, this pattern | 64 of 64 | 0.259 pJ | 0.863 mA | 0.097 mA | 415.5 um2 of cells, unplaced |
| aarom | 64 of 64 | 0.759 pJ | 0.969 mA | 0.183 mA | 334.0 um2 drawn core; other blocks not drawn |
| standard-cell table, 64 random words | 64 of 64 | 0.668 pJ | 1.905 mA | 0.210 mA | 1014.2 um2 |

The stored pattern is the array's worst case and easy for logic. At this size and on these runs the table takes less energy a read than aarom for either pattern, and more peak current for random words.
