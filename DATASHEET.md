# aarom: 64 x 4 mask-programmed ROM macro, IHP SG13G2

Reference manual. Every figure names the run that made it and whether it comes from the schematic, the extracted layout or the model. "CI" is a clean-clone run of `.ci/run` (`signoff run signoff/aarom.toml`) on commit 53e5034 where no other commit is named; "extracted array" means the macro with its drawn core extracted and its other blocks as schematics, with the wire loads of the README's floor plan at 0.3 fF/um.

## What it is

aarom stores 64 words of 4 bits, fixed by the drain contacts of its array (`rom/contents.hex`, built into the array netlist by `rom/program.py` and into the drawn core by `layout/core.py`). A read starts at each rising edge of CLK. The address latches close while CLK is high; only the four bitlines of the addressed column are precharged (selected-bitline precharge), while the other twelve are held at VSS by hold devices on the other columns' selects, so that they shield the four that are read. A replica bitline, whose wordline RWL is driven through a copy of a data wordline's decoder stages, times the sense enable, and Q holds the word until the next read's sense. While CLK is low the data lines precharge first, the replica's bitline three delay stages later and the selected column's bitlines once the column select has settled, so that their charging currents do not add. It runs on the kit's 1.2 V `sg13_lv` devices from 1.08 to 1.32 V and -40 to 85 C, with 100 mV of antiphase ripple on each rail. There is no trim: every margin is as built.

## Ports

| port | direction | function | capacitance at tt |
|---|---|---|---|
| CLK | in | a read starts at each rising edge; the read ends by itself | 6.87 fF rising, 6.85 fF falling |
| A5..A0 | in | word address: A1:A0 the column, A5:A2 the row (word = 4 x row + column) | 0.93 fF rising, 0.91 fF falling, each |
| Q3..Q0 | out | the word, valid within the access time after CLK's rise on still rails, and within 4.0 ns under the specification's ripple; held to the next read's sense | drives a kit flip-flop's D and 2 fF of wire in the benches |
| VDD, VSS | supply | 1.08 to 1.32 V | 0.5 pF of the macro's own decoupling between them |

Pin capacitance: each pin driven alone through 1.5 kohm with an 80 ps source edge, the macro idle with CLK low (the address latches open), charge over a full edge over the swing (`make timing` on the code of a87c84e, `docs/records/timing.md`, extracted array).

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

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| access time, CLK rise to Q valid, still rails (CI `access`) | 0.920 ns | 1.530 ns | 0.634 ns |
| address setup to CLK rise | 0.476 ns | 0.764 ns | 0.330 ns |
| address hold after CLK rise | -0.001 ns | -0.011 ns | 0.003 ns |
| least CLK high | 0.072 ns | 0.131 ns | not found: its first run stopped (trtol 3) |
| least CLK low | 0.845 ns | 1.380 ns | 0.624 ns |
| highest clock frequency, 50 % duty | 407.2 MHz | 243.4 MHz | 565.1 MHz |
| Q hold after CLK rise (a Q bit 10 % of the supply off its rail) | 0.874 ns | 1.467 ns | 0.602 ns |
| clock held low or high for 10 us | | | every read right, Q within 6.5 mV of its rail |

Every figure of the table was measured on still rails. Under the specification's ripple at ss_cold a CLK-low phase near the table's least, falling in the ripple's trough, reads wrong words, so the least CLK low holds on still rails only. Under ripple the macro is checked at 100 MHz with 50 % duty, where every word holds from 4.0 ns after CLK's rise (`ripple_read`). Setup fails as the new column's bitlines are not yet precharged (a stored 1 reads 0); hold is about zero, so the address may change at CLK's rise. Any CLK-high pulse wider than about 0.13 ns at the pin starts a whole read at tt and ss_cold, which ends by itself; at ff_hot the bisection's first run stopped in ngspice (`docs/notes/benches-timestep.md`), so that figure is not found. The least CLK low grew with the quieter read (0.622 ns at tt before it, `docs/records/timing-before.md`): the column's precharge now starts only after the column select has settled, and the least CLK low is the time it needs. With CLK held low for 10 us or held high for 10 us at ff_hot, Q stayed within 6.5 mV of its rail and every following read was right (`make timing`), so there is no lowest clock frequency. The access times are CI's `access` bench on commit 53e5034 (the slowest of 13 timed reads chosen to toggle every Q both ways on the slowest cells, after an untimed first read of word 3 that sets every Q against word 63's); the other figures are `make timing`'s bisections on the code of a87c84e, on reads alternating word 0 and word 29, which differ in every bit (`docs/records/timing.md`, its criteria there; extracted array).

## Operating range and rows

Supply 1.08 to 1.32 V, -40 to 85 C: the five corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V, -40 C). Every row of the specification, its worst figure over its corners and where it comes from:

| row | limit | worst | corner | from |
|---|---|---|---|---|
| access_time | at most 4.0 ns | 1.53 ns, still rails (tt 0.92, ff_hot 0.63, sf_hot 1.18, fs_cold 1.19) | ss_cold | extracted array |
| access_time_stretch (stretch) | at most 2.5 ns at tt | 0.92 ns | tt | extracted array |
| read_tt | 64 words at tt | 64 | tt | extracted array |
| read_all | 64 words | 64 at every corner | all five | extracted array |
| margin_0 | at least 250 mV | 511.0 mV, all 50 samples finished | fs_cold | extracted array |
| margin_1 | at least 250 mV | 410.7 mV, all 50 samples finished | sf_hot | extracted array |
| ripple_read | 64 words | 64 | ss_cold and ff_hot | extracted array |
| energy | at most 1.2 pJ | 0.810 pJ | tt | extracted array |
| standby | at most 1.0 uA | 0.534 uA | ff_hot | extracted array |
| model_margin | at least 60 mV at 4.5 sigma, 10 MHz to 1 GHz | 149.3 mV (tt 250.3, ss_cold 238.5, ff_hot 296.8, fs_cold 263.7) | sf_hot | model on block runs at the corner |
| model_agreement | at most 30 mV at tt | 68.8 mV, in `signoff/pending` | tt | model against the extracted array |
| energy_quiet (project) | at most 0.60 pJ at tt | 0.810 pJ, in `signoff/pending` | tt | extracted array |
| peak_current (project) | at most 0.7 mA at tt, 10 ps steps | 0.632 mA | tt | extracted array |
| wordline_lag (project) | at most 90 ps | -5.8 ps (tt -6.5, ss_cold -5.9, sf_hot -6.6, fs_cold -7.1); negative: the data wordline rises first | ff_hot | model's SAE runs on the extracted core |
| powerup (project) | 25 reads | 25 | ss_cold and ff_hot | extracted array |
| runt (project) | 8 reads | 8 | ss_cold and ff_hot | extracted array |
| narrow (project) | 10 reads | 10 | ss_cold and ff_hot | extracted array |
| core_discharge (aarom_core, project) | at most 1.2 ns | 0.30 ns | ss_cold | extracted core |

Figures from CI (commit 53e5034, SIGNOFF OPEN on `signoff/aarom.toml`, the layout fault and both circuit faults caught; open only the rows in signoff/pending).

## Curves

![Two reads at tt](docs/plots/read_waves.png)

Two reads at tt on the extracted core (`make waves`: `benches/waves.sp` on the code of a87c84e, plot by `docs/plots/plot_waves.py`): word 60, a stored 0 on BL0, then word 29, a stored 1 on BL1, both for bit 0. Each column's bitlines precharge while CLK is low before its read, once its select has settled, and the other column's are held at VSS. At CLK's fall the data lines' precharge starts before the address latches have moved the column select, so DL0's precharge lifts BL0, discharged by the read of word 60, to 0.51 V through column 0's mux 0.72 ns after the fall; BL0 is back under 0.1 V 0.21 ns later, once Y1's holds take it, and BL1 passes 0.6 V 0.37 ns after that. That charge is spent for nothing (the energy rows count it). Starting the data lines' precharge two delay stages later (`docs/notes/aarom_ctrl-quieter-read.md`, attempt 6) took 18 fJ off a read but raised the peak current, since its end then came with WLEN's rise.

![A read at tt](docs/plots/read_tt.png)

Bit 0's data line, SAE and trip point in two reads of the margin bench at tt on the extracted core: a stored 0 and the lone 1's first read after its column sat discharged (`docs/plots/plot_read.py` on the margin run of tt sample 1 in CI, commit 53e5034).

![Access time over corners and crossings](docs/plots/access_crossings.png)

Access time, CLK rise to the last Q crossing, worst over the access bench's reads, on the extracted array and still rails: the five corners from `make corners` (`docs/records/energy.md`) and six crossings of process, supply, temperature and passives from `make crossings` (`docs/records/crossings.md`, on the core with the bitline holds; every block bench passed at every crossing), against the 4.0 ns limit. The slowest crossing is ss_hot_low (ss, 1.08 V, 85 C) at 1.32 ns. Both records ran on the blocks and wire loads before the quieter read and were not rerun; on the present macro CI's access runs give the five corners (the rows' table above).

![Margin distributions](docs/plots/margin_distribution.png)

margin_0 at fs_cold and margin_1 at sf_hot over seeds 1 to 100 of `make mismatch` (`docs/records/mismatch.md`, `docs/records/margin-distribution.md`, 2 mV bins; plot by `docs/plots/plot_datasheet.py`), on the extracted array with the bitline holds, before the shield beside the replica: margin_0 mean 516.6 mV, sigma 5.8 mV, least 501.1 mV; margin_1 mean 410.8 mV, sigma 8.3 mV, least 387.6 mV. Seeds 1 to 10 are CI's samples; on that core they gave 508.1 and 400.9 mV, and on the present macro CI gives 511.0 and 410.7 mV. The 100 samples were not rerun on the present macro: `make mismatch` on the code of a87c84e, with the step control at trtol 3, lost 4 of its 200 runs and was stopped (`docs/notes/benches-timestep.md`). The model's first-order spread of the same margins, from the cell and the sense inverter's two input devices only, is 8.4 mV for margin_1 at sf_hot and 8.3 mV for margin_0 at fs_cold (CI's block runs, no ripple), against the 8.3 and 5.8 mV sigma of the 100 transistor samples, which vary every device of the macro. The model's figures are each for one read on one bit, while each transistor sample's margin is the least over the bench's reads and four bits; that difference was not separated in these runs.

![Energy and standby per corner](docs/plots/energy_corners.png)

Energy per read at 100 MHz (32 counted reads of fixed-seed random words) and standby current with CLK held low, at each corner, on the extracted array (`make corners`, `docs/records/energy.md`, on the core before the shield and with the blocks and wire loads before the quieter read; not rerun since; plot by `docs/plots/plot_datasheet.py`). Energy is 0.818 pJ at tt (0.825 pJ in CI on the core with the shield), 1.025 pJ at ff_hot and 0.653 to 0.666 pJ at the 1.08 V corners. Standby is 0.517 uA at ff_hot, 0.107 uA at sf_hot, 0.0087 uA at tt, 0.0020 uA at fs_cold and 0.0007 uA at ss_cold. The limits apply at tt (energy, 1.2 pJ) and ff_hot (standby, 1 uA) only. The bitline holds raised energy at tt from 0.759 pJ: each read of another column now precharges its four bitlines from 0 V.

![Model margin against ripple frequency](docs/plots/model_ripple.png)

The model's 4.5-sigma margin of each state against the ripple's frequency, the worst over its phase, at each corner (`docs/plots/plot_model.py` on CI's model runs, commit 53e5034; model on block runs of the extracted core at each corner). Each curve is the least over the four bits.

![The drawn core](docs/plots/aarom_core_layout.png)

The drawn core, 464.6 um2 by signoff's `aarom_core.area_um2` (`layout/plot.py`): from the bottom, the column mux in four levels, the two row pairs of bitline holds, the 16 x 16 array, the replica row RWL drawn as one row of a shared-source pair with a dummy partner on VSS, a dummy row at the top edge, and the bitline precharge in its nwell; on the right, a VSS shield line on Metal1 and Metal2 beside bl15, the six replica columns and a dummy column beyond them. The extraction holds no capacitor between a data bitline or data line and the replica's bitline or data line (`make coupling`); the replica cells' junctions equal a data cell's (`docs/notes/aarom_core-replica-neighbours.md`). bl0's column has no dummy column at the left edge (`signoff/pending`).

## The model

`model/readpath.py` integrates each read's bitline and data line from the block runs of `benches/model/params.py` at the corner: the cell's current against its gate and drain with its threshold shifted, the mux's against its gate, bitline and data line, the off currents, the precharge devices' on-current from before CLK's rise, each line's capacitance with the drains' junctions and the extracted wires and its couplings to the lines that move beside it (the same column's bitlines and data lines in the other bits, the replica's bitline and data line), the data wordline's and RWL's edges and the selected Y's sag from a read of the core with the decoders and control, each bit's own sense inverter's trip point with its input devices shifted, and SAE's timing. Its sigmas are the kit's Vt mismatch coefficients over each device's area. Every bit's heaviest stored 0 and weakest stored 1 are read in one batch under 100 mV of antiphase ripple from 10 MHz to 1 GHz at every phase against the read; the 4.5-sigma point is taken along the direction of steepest fall, found again at each read's worst ripple, and each device alone at 4.5 sigma is read too; the least is the figure. In CI of 53e5034 its 4.5-sigma margin under ripple is 149.3 mV at sf_hot, the worst corner, and it agrees with the macro within 11.7 mV still but only within 68.8 mV under ripple at tt, where two stored 1s are compared at an instant within a few ps of the macro's SAE (`signoff/pending`, `docs/notes/model-agreement.md`; the record `docs/records/agreement.md` is of 103fb38, 17.0 and 22.0 mV); without the drains' junctions and gate capacitance it missed by 901.2 mV across a stored 0's swing in the record's run. It always takes the kick of a sense latch that flips, so a read that repeats the word before is about 22 mV pessimistic under ripple. Its fault is bit 3's sense inverter with its input PMOS at 10 um in place of 1.0 um (`tests/faults/sense_trip.patch`), which model_margin catches (15.69 mV at ss_cold against the 60 mV limit, in CI's faults check of 53e5034).

## Against a standard-cell table

The same 64 words synthesized from the kit's standard cells (Yosys on the typical Liberty; six address flip-flops and the decode, each net loaded at 0.3 fF/um as aarom's wires) and run with aarom on the same benches at tt (`make compare` on the code of a87c84e, `docs/records/compare.md`; aarom on its extracted core, programmed and drawn for each pattern, the other blocks schematic). signoff: the sign-off pattern, the energy bench's 32 random reads; random: 64 random words, the same reads; fetch: the random words, words 0 to 33 in order as the sequencer fetches them.

| case | design | words right | energy a read | peak supply current | rms supply current | area |
|---|---|---|---|---|---|---|
| signoff | standard-cell table | 64 of 64 | 0.263 pJ | 0.874 mA | 0.098 mA | 415.5 um2 of cells, unplaced |
| signoff | aarom | 64 of 64 | 0.807 pJ | 0.632 mA | 0.147 mA | 464.6 um2 drawn core; other blocks not drawn |
| random | standard-cell table | 64 of 64 | 0.727 pJ | 1.948 mA | 0.222 mA | 1014.2 um2 of cells, unplaced |
| random | aarom | 64 of 64 | 0.793 pJ | 0.603 mA | 0.145 mA | 464.6 um2 drawn core |
| fetch | standard-cell table | 34 of 34 | 0.570 pJ | 2.421 mA | 0.173 mA | 1014.2 um2 of cells, unplaced |
| fetch | aarom | 34 of 34 | 0.790 pJ | 0.665 mA | 0.142 mA | 464.6 um2 drawn core |

![Energy and peak current against the table](docs/plots/compare_energy.png)

On the same words and reads aarom draws a third of the table's peak supply current and about two thirds of its rms current on random words, but still more energy a read: 0.793 against 0.727 pJ on random words and 0.790 against 0.570 pJ on the sequential fetch, where the column, decoded from A1:A0, changes on every read. On the sign-off pattern, which is the array's worst case and easy for logic, the table takes a third of aarom's energy. Peak and rms come from the energy deck itself, which takes steps of at most 10 ps (plot by `docs/plots/plot_datasheet.py` from the record).
