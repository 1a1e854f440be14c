# aarom_core: unselected bitlines floated beside the one read

Each read precharges only the selected column's four bitlines; the other twelve floated. The bitlines run bit 0 column 0..3, bit 1 column 0..3, and so on, so each selected bitline sits between bitlines of other columns. The extraction (`signoff extract`) put 2.48 fF between bl0 and bl1, 2.00 fF between bl1 and bl2 and 2.11 fF between bl3 and bl4, against about 11 fF of bitline in all with its drains (the model's block runs). A stored 1 read beside a neighbour that the read before had left high, and whose cell in the new row holds a 0, lost about 0.35 V of bitline at tt as the neighbour fell (macro run on the extracted core). The neighbour also started above the rail, lifted as the read's own bitline precharged from 0 V beside it (1.34 V at tt in the macro run). The read-path model put the 4.5-sigma stored-1 margin under ripple at 3 mV at sf_hot, against the specification's 60 mV (model on block runs at the corner).

## Fix

Every unselected column's bitlines are held at VSS, so a selected bitline's neighbours are held low and shield it, and no neighbour can fall during the read. Each data bitline of column c has three NMOS of the cell's size (0.40/0.13) to VSS, gates on the Y of the three other columns. Exactly one Y is high in a read, so an unselected bitline has one hold on and a selected one has none. No port or signal was added. The replica columns get the same three drains with their gates on VSS, so the replica bitline keeps tracking a data bitline's load.

In the drawing, the holds are two more row pairs like the array's. They sit between the mux levels and the array, with a drain contact only where a hold exists. Their four gates are joined to the mux gates of the same Y by four metal2 straps nested left of the gate contacts. Bitline 0 moved right by 1.35 um to make room for the straps.

## Cost and figures

Every figure below comes from the extracted core, with the macro's other blocks as schematics. The before column comes from the last clean-clone run of `.ci/run`, and its wire capacitances from `signoff extract` on the core without holds. The last column comes from the runs named beside it.

| figure | before | with the holds | from |
|---|---|---|---|
| core area | 334.0 um2 (16.23 x 20.58 um) | 415.6 um2 (17.58 x 23.64 um) | `signoff run signoff/aarom_core.toml`, aarom_core.area_um2 |
| bl0 to VSS, wire | 1.76 fF | 1.95 fF | `make extract`, build/extracted/aarom_core.spice |
| bl0 to bl1, wire | 2.48 fF | 2.93 fF | same |
| bl1 to bl2, bl3 to bl4, wire | 2.00, 2.11 fF | 2.44, 2.56 fF | same |
| drains on each data bitline | | three more, each a cell's drain | cells/aarom_core.spice |
| Y0 wire capacitance, all neighbours | 1.18 fF | 3.55 fF | build/extracted/aarom_core.spice |
| gate on each Y | 16 mux gates of 0.30 um | and 12 hold gates of 0.40 um | cells/aarom_core.spice |
| core_discharge, ss_cold | 0.26 ns | 0.291 ns | `signoff run signoff/aarom_core.toml` |
| access time, tt | 0.786 ns | 0.813 ns | `signoff sim signoff/aarom.toml access --corner tt` |
| access time, ss_cold | 1.305 ns | 1.322 ns, a run of the access deck with trtol 1 outside signoff | see below |
| margin_1, sf_hot, least of 10 samples | 314.2 mV | 402.3 mV | `signoff sim signoff/aarom.toml margin --corner sf_hot` |
| margin_0, sf_hot, least of 10 samples | | 558.5 mV | same |

margin_0 at fs_cold, where the last clean-clone run found its least (510.9 mV), was run only for its first two samples, 516.8 and 523.9 mV (`signoff sim signoff/aarom.toml margin --corner fs_cold`, stopped after two of ten).

The bitlines are longer by the two row pairs (3.06 um), so their coupling to each other grew. An unselected neighbour is now held, though, so that coupling is a fixed load and no longer injects charge. In `benches/blocks/aarom_core_read.sp` at tt on the extracted core, run outside signoff with its waveforms written out, an unselected bitline stayed between -50 and +13 mV from 0.3 ns after its neighbour's Y rose. The bitline read in the cycle before fell from 1.20 V to below 50 mV within 0.21 ns of the new Y rising, before the wordline. The read's own bitline peaked at 1.223 V. All 12 reads were right, with margin0 624.8 mV and margin1 488.2 mV at tt on that deck, without mismatch.

`signoff sim signoff/aarom.toml access --corner ss_cold` on the new core stopped at 116.07 ns with 'timestep too small' on node vdd, 1.07 ns after the CLK rise of read 12, the replica-discharge point where `docs/notes/benches-timestep.md` records the same stop; readall at ss_cold and sf_hot, energy at ss_cold and two runs of `make timing` stopped the same way. Every deck now holds the step control to trtol 1 (`benches/options.inc`; `docs/notes/benches-timestep.md`, "With the bitline holds").

With the holds the read-path model's 4.5-sigma margin under ripple is 174.8 mV at sf_hot, 256.3 mV at ss_cold and 310.9 mV at ff_hot (`signoff sim signoff/aarom.toml model`, one run a corner, model on block runs of the extracted core), where the core without holds gave 3 mV at sf_hot once the model took in the lifted neighbour.
