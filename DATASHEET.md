# aarom: 64 x 4 mask-programmed ROM macro, IHP SG13G2

Reference manual. Every figure names the run that made it and whether it comes from the schematic, the extracted layout or the model. "CI" is the last clean-clone run of `.ci/run` (`signoff run signoff/aarom.toml`); "extracted array" means the macro with its drawn core extracted and its other blocks as schematics with estimated wire loads.

## What it is

aarom stores 64 words of 4 bits, fixed by the drain contacts of its array (`rom/contents.hex`, built into the array netlist by `rom/program.py` and into the drawn core by `layout/core.py`). A read starts at each rising edge of CLK. The address latches close while CLK is high; only the four bitlines of the addressed column are precharged (selected-bitline precharge), while the other twelve are held at VSS by hold devices on the other columns' selects, so that they shield the four that are read. A replica bitline times the sense enable, and Q holds the word until the next read's sense. It runs on the kit's 1.2 V `sg13_lv` devices from 1.08 to 1.32 V and -40 to 85 C, with 100 mV of antiphase ripple on each rail. There is no trim: every margin is as built.

## Ports

| port | direction | function | capacitance at tt |
|---|---|---|---|
| CLK | in | a read starts at each rising edge; the read ends by itself | 11.00 fF rising, 10.81 fF falling |
| A5..A0 | in | word address: A1:A0 the column, A5:A2 the row (word = 4 x row + column) | 1.86 fF rising, 1.82 fF falling, each |
| Q3..Q0 | out | the word, valid within the access time after CLK's rise, held to the next read's sense | drives a kit flip-flop's D and 2 fF of wire in the benches |
| VDD, VSS | supply | 1.08 to 1.32 V | 0.5 pF of the macro's own decoupling between them |

Pin capacitance: each pin driven alone through 1.5 kohm with an 80 ps source edge, the macro idle with CLK low (the address latches open), charge over a full edge over the swing (`make timing`, `docs/records/timing.md`, extracted array).

## Timing

```
CLK   ___/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾
A     =X= setup | hold =X===================   (latches open while CLK, WLEN, SAE and RWL are low)
WL    _____/‾‾‾‾\______________/‾‾‾‾\____
SAE   ________/‾\_________________/‾\____
Q     ========X=== word ==========X======
          |<- access ->|
          |<- Q hold ->|   (the old word until the next read's sense)
```

TIMING_TABLE

Setup fails as the new column's bitlines are not yet precharged (a stored 1 reads 0); hold is about zero, so the address may change at CLK's rise. Any CLK-high pulse wider than about 0.14 ns starts a whole read, which ends by itself. With CLK held low for 10 us or held high for 10 us at ff_hot, Q stayed within 7.6 mV of its rail and every following read was right (`make timing`), so there is no lowest clock frequency. The access times are CI's `access` bench (the slowest of 13 reads chosen to toggle every Q both ways on the slowest cells); the other figures are `make timing`'s bisections on reads alternating word 0 and word 29, which differ in every bit (`docs/records/timing.md`, its criteria there; extracted array, no ripple).

## Operating range and rows

Supply 1.08 to 1.32 V, -40 to 85 C: the five corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V, -40 C). Every row of the specification, its worst figure over its corners and where it comes from:

ROWS_TABLE

## Curves

![A read at tt](docs/plots/read_tt.png)

Bit 0's data line, SAE and trip point in two reads of the margin bench at tt on the extracted core: a stored 0 and the lone 1's first read after its column sat discharged (`docs/plots/plot_read.py` on the margin run of tt sample 1 in CI).

![Access time over corners and crossings](docs/plots/access_crossings.png)

Access time, CLK rise to the last Q crossing, worst over the access bench's reads, on the extracted array: the five corners from `make corners` (`docs/records/energy.md`) and six crossings of process, supply, temperature and passives from `make crossings` (`docs/records/crossings.md`), against the 4.0 ns limit.

![Margin distributions](docs/plots/margin_distribution.png)

MISMATCH_PARAGRAPH

![Energy and standby per corner](docs/plots/energy_corners.png)

ENERGY_PARAGRAPH

![Model margin against ripple frequency](docs/plots/model_ripple.png)

The model's 4.5-sigma margin of each state against the ripple's frequency, the worst over its phase, at each corner (`docs/plots/plot_model.py` on CI's model runs; model on block runs of the extracted core at each corner).

![The drawn core](docs/plots/aarom_core_layout.png)

The drawn core, CORE_AREA (`layout/plot.py`): from the bottom, the column mux in four levels, the two row pairs of bitline holds, the 16 x 16 array, the replica row and the bitline precharge in its nwell; the six replica columns on the right.

## The model

`model/readpath.py` integrates each read's bitline and data line from the block runs of `benches/model/params.py` at the corner: the cell's current against its gate and drain with its threshold shifted, the mux's against its gate, bitline and data line, the off currents, each line's capacitance with the drains' junctions and the extracted wires and its couplings to the lines that move beside it, the data wordline's and RWL's edges and the selected Y's sag from a read of the core with the decoders and control, the sense inverter's trip point with its input devices shifted, and SAE's timing. Its sigmas are the kit's Vt mismatch coefficients over each device's area; the 4.5-sigma point is found along the direction in which the margin falls fastest, then evaluated in full under 100 mV of antiphase ripple from 10 MHz to 1 GHz at every phase against the read. MODEL_PARAGRAPH

## Against a standard-cell table

COMPARE_SECTION
