# The read-path model against the macro: five attempts

The row model_agreement asks the model (`model/readpath.py` on the block runs of `benches/model/params.py`) to agree with the macro on the extracted core within 30 mV at tt. `benches/model/agreement.py` compares both states' margins at SAE and, where a stored 0's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, across its swing (`signoff sim signoff/aarom.toml agreement --corner tt`, recorded in `docs/records/agreement.md` by `make agreement`). At those instants the line falls at about 9 V/ns, so 30 mV is about 3 ps of timing. It also runs the same sequence on the macro under the specification's ripple and compares the model at each read's phase; model_agreement is the worse of the two. A level that a data line never crosses before SAE, or a bit with no read of a state, fails the bench.

| attempt | what changed | largest error | run |
|---|---|---|---|
| 1 | the model as first built: the cell on as a step at RWL's rise, then the bitline coupling of the column read before | 204.5 mV (swing), 56.2 mV (SAE) | CI run of the model's first landing |
| 2 | the data wordline's edge from a block run with the row decoder; the macro's fall resolved; a bitline's coupling to its own data line and to the bitlines that fall with it; a floating neighbour lifted above the rail and followers | 32.8 mV (swing), 13.0 mV (SAE) | `signoff sim ... agreement --corner tt`, on the core with the holds (below) |
| 3 | the bitline's step as its precharge ends and its lift as its wordline rises | 13.0 mV (SAE), 12.1 mV (swing): met; 13.9 mV in CI (commit b89f120) | the same, on the same core |
| 4 | the margin sequence also reads words 3 and 59 (column 3 after column 0); the model reads each bit with its own sense inverter, the replica's bitline and data line falling beside every line, the precharge devices' on-current; the comparison under ripple | still: 37.1 mV at SAE (bit 1's stored 1 in word 3), 23.0 mV across the swing: missed; under ripple: 13.9 mV at SAE, 21.9 mV across the swing | `make agreement` (below) |
| 5 | a falling data line of the read's column couples into the data line beside it (0.057 fF in the extraction) | still: 13.1 mV at SAE, 17.0 mV across the swing; under ripple: 22.0 mV at SAE, 15.3 mV across the swing: met at 22.0 mV | `signoff sim signoff/aarom.toml agreement --corner tt` on a side branch whose model code commit 00407e8 took over unchanged (below) |

## Attempt 2: what the macro does that the model did not

Each was found by rerunning the agreement's macro deck with the internal nets saved (bitlines, the chosen wordline, Y, RBL) and comparing them with the model's at the same instants.

- The wordline's edge. The block run of the sense timing had no row decoder, so the model switched the cell on as a step at RWL's rise. The macro's wordline reaches 0.9 V quickly and then crawls to the rail over 100 ps, and the cell's current follows it (85 uA at a 1.0 V gate, 147 uA at 1.2 V, at tt). The block run now reads a word through the row and column decoders (`benches/model/sae.sp`), the model takes the wordline's and RWL's edges from it as fractions of the rail against time from RWL's rise, and the cell's current from a table over its gate voltage.
- The macro's own time step. The margin deck's step control took steps of 30 to 45 ps over a data line's fall, and its waveform, interpolated between them, put the fall 10 ps early. The agreement's macro run now places a timepoint every 5 ps over each read's sense by a source on a node of its own; with 2.5 ps the crossings moved by less than 0.1 ps. The model's 2 ps step against 1 ps changed its figure by 0.05 mV.
- Coupling. A stored 0's falling bitline pulls its own data line through their 0.19 fF before the mux conducts, and the same column's bitlines of the other bits, falling with it, pull it too; the replica data line pulls DL3 through 0.134 fF as it falls before SAE (this was measured before as a step at the precharge's end, and now follows RDL's own fall in the model).
- The selected Y sags about 15 mV under the falling bitlines and data lines (the column decoder's Y driver against the mux gates); the model takes the sag from a block run that reads the word of most 0s.
- The sense latches flip in the read of the lone 1 after a 0, and the flip kicks the data line down further than a read that repeats its word; the block run now starts its latches from a 0.
- In the core as first drawn, the unselected columns floated. The lone 1's first read found its neighbour, precharged again as the column decoder followed the new address, at 1.34 V, lifted by the read's own bitline precharging beside it, and falling as the row's wordline rose: the lone 1's bitline lost 0.35 V. With that case in the model, model_margin fell to 3 mV at sf_hot, and the core now holds the unselected columns at VSS (`docs/notes/aarom_core-bitline-holds.md`). The model keeps the floating case for a core without holds (a bitline's `held_by` list is empty there).

## Attempt 3: the bitline's own steps

With the holds the macro's bitline was seen to start 12 to 22 mV above the rail, where the model's started at it, and the model's fall led by about 3 ps all through. Two steps lift it: the precharge gate's rise as the precharge ends (through the PMOS's overlap and the wire) and the wordline's rise (through the contacted cell's gate over its drain). Each bitline's share of its capacitance to its precharge gate and to a contacted cell's wordline now comes from the ac block run (`benches/model/coupling.sp`, about 0.8 to 1.4 % and 1.3 to 2.3 % at tt), and the model steps the bitline by the first times the rail at the precharge's end and drives it with the second times the wordline's slope.

## The comparison can fail an optimistic model

The same macro run against the model with its bitlines and data lines as wires alone (no junction or gate capacitance, `--no-junctions`) gives 902.1 mV across the swing, while at SAE a stored 0 agrees within a few mV: the instants across the swing are what make the comparison able to fail such a model (`docs/records/agreement.md`).

## Attempt 4: the read after a column change

The margin sequence now reads word 3 (column 3, row 0) right after sixteen reads of column 0, and word 59 after it. The first code of this attempt gave 37.11 mV on the run of the sequence's commit. The attempt's own `make agreement` gave 37.14 mV at SAE: the macro's stored 1 on bit 1 in word 3 holds 506.0 mV, the model 543.2 mV. On bit 3 in the same read the macro holds 485.8 mV and the model 510.9 mV, 25.1 mV apart. At 23.0 mV, the swing is within the limit. Bits 0 and 2 are read in word 29 and stay 13.2 to 13.3 mV apart. That one-signed error comes with every stored 1. Taking the kick as the least value over the window did not move it: the block run's line falls through the whole window.

At the time the cause was taken to be the column read before (attempt 5 found otherwise). BL7 (bit 1, column 3) runs beside BL8 (bit 2, column 0), with 2.55 fF between them in the extraction. Column 0 holds a 0 in every row, so its bitlines were discharged in read 15. In the model every column-0 bitline is held at VSS while column 3 is read, so none moves. In the macro the holds turn on with Y3, and column 0 stays selected until the column decoder follows the new address. A model read of BL7 with column 0's bitlines floating from the rail and falling with their cells was also run: 452.6 mV, against 543.2 mV held. That is `readpath.read` at tt on this run's block runs, by hand. The macro's 506.0 mV lies between the two, which was read as the old column's bitlines moving at the start of the new read, but less than a floating line would.

Under ripple the supplies' first rising edge is placed so that an edge starts 0.1 ns after read 17's CLK rise, after PDB's rise and before SAE. Each read's model runs at its own phase of the 23 MHz ripple. Its CLK rise is taken from the macro's RWL rise less the block run's t_rwl. Every line and trip point is taken from VSS, each bit's trip point at the rail of its instant, from the block run. The macro run has no DC sweep, since it sits at a moving rail. RWL's rise is timed at half the rail of its instant. Timed at the nominal half instead, a read at a rail 0.2 V off was timed about 11 ps off, and the first comparison missed by 75.5 mV across the swing. Under ripple the model agrees within 13.9 mV at SAE and 21.9 mV across the swing.

## Attempt 5: the neighbouring data lines, not the old column

Attempt 4 put the error on column 0's bitlines, recharged at the column change. To check this, the agreement's macro deck of attempt 4 (its extracted core, before BL15's shield, at tt) was run again to 172 ns with the bitlines, Y0, Y3, PCB0, PCB3, PCH, LAT and the data lines saved. The recharge is real but ends long before the read of word 3. CLK falls at 160.13 ns and the latches open. PCB0 is low from 160.48 to 160.67 ns, until Y0 falls (160.60 ns) and Y3 rises (160.60 ns). Column 0's stored-0 bitlines reach 0.86 to 0.90 V at 160.63 ns, and the holds bring them below 10 mV by 160.92 ns. Word 3's CLK rises at 165.13 ns. From then to the end of SAE, BL8 stays between -8 and +7 mV, and BL0, BL4 and BL12 between -26 and +8 mV. The same deck at ss_cold (1.08 V, -40 C), on the extracted core with BL15's shield and stopped at 167 ns, gives a slower but similar picture. The old column's bitlines peak at 0.74 to 0.79 V at 161.01 ns and are below 10 mV by 161.40 ns, 1.23 ns after CLK's fall (160.17 ns). From word 3's CLK rise (165.17 ns) to the end of SAE they stay between -20 and +7 mV. In this sequence the model's picture of the old column (held at VSS) is right at both corners. A block run of the column change would only measure that zero, so none was added. The recharge would reach into the next read only with CLK low for less than about 0.8 ns at tt and 1.2 ns at ss_cold.

The same run shows where the 37 mV goes. DL1 floats at 1.238 V after the precharge's release, above BL7, so its mux is off. Between RWL's rise and SAE it falls to 1.216 V, while BL7 moves by 5 mV. Nothing in the model moved it. The lines that fall in that interval are BL3 and BL11 (bits 0 and 2 hold a 0 in word 3), then DL0 and DL2 behind their muxes. DL1 couples to each of DL0 and DL2 by 0.057 fF in the extraction, against its own 5.8 fF, and the two together give about 22 mV when they fall by 1.1 V. Word 29 holds 1s in every bit, so no data line falls beside a stored 1 there, and bits 0 and 2 agreed within 13 mV. Bit 3 in word 3 has DL2 on one side, so it lost about half as much.

The fix: `benches/model/params.py` writes each data line's extracted capacitance to the other data lines (`c_datalines`). `model/readpath.py` runs a same-column aggressor as a stored 0's read, as before, and now couples its data line's fall into the victim's data line and bitline. A same-column bitline becomes an aggressor of a stored 1 in the sweep when its data line couples by more than 0.02 fF (`COUPLED_DL`). That adds the neighbouring bits' bitlines to every stored 1 read in model_margin. On attempt 4's run folder, this code alone (`--compare-only`, with the extracted 0.0568 fF added to its params; the shield leaves that figure as it was, 0.0568 fF in the run below) moved bit 1's stored 1 in word 3 from 543.2 to 519.5 mV against the macro's 506.0. The still error went from 37.1 to 13.5 mV.

The run of `signoff sim signoff/aarom.toml agreement --corner tt` on a side branch whose model code commit 00407e8 took over unchanged (extracted core with the holds and BL15's shield, other blocks as schematics) gave these figures:

| | at SAE | across the swing |
|---|---|---|
| still | 13.1 mV | 17.0 mV |
| under ripple | 22.0 mV | 15.3 mV |

model_agreement is 22.0 mV, within the 30 mV limit. The code of 2f32ce8 on the same run folder (`benches/model/agreement.py --compare-only`) gives 36.7 mV still and 21.8 mV under ripple, so the shield did not move the miss. Still, every stored 1 now agrees at SAE within 12.5 to 13.1 mV, with the model above the macro. Bit 1 in word 3 is at 519.1 mV against 506.0 mV.

Under ripple, bits 1 and 3 now show the model 22.0 and 21.9 mV below the macro at SAE (339.0 against 361.0 mV, and 349.4 against 371.4 mV). Across the swing of the same read they agree within 2 mV, where attempt 4 was 19 to 22 mV above. The read is word 59, which repeats word 3's data. Its sense latches do not flip, so the macro's data line falls by about 30 mV at SAE. The model always takes the kick of a latch that flips from a 0, here 67 mV (from the block run). Before this attempt, the missing data-line coupling hid that pessimism at this read. A kick that depends on the word read before is left for later.

model_margin, from `signoff sim signoff/aarom.toml model --corner C` on a side branch at sf_hot and tt and at the other corners, whose model code commit 00407e8 took over unchanged. The model is run on its block runs (extracted core with the shield, other blocks as schematics). "Before" is the sweep of 2f32ce8's code on the same run's params.json.

| corner | before | after | least stored 1 after |
|---|---|---|---|
| sf_hot | 170.33 | 152.61 | bit 1, BL5, beside BL1 and BL9, 316 MHz |
| tt | 282.82 | 262.44 | bit 1, BL5, beside BL1 and BL9, 316 MHz |
| ss_cold | 254.95 | 237.55 | bit 1, BL5, beside BL1 and BL9, 316 MHz |
| ff_hot | 325.42 | 301.69 | bit 1, BL5, beside BL1 and BL9, 1 GHz |
| fs_cold | 281.53 | 263.72 | bit 1, BL5, beside BL1 and BL9, 316 MHz |

The least stored 0 moved by less than 1 mV at every corner. The extra aggressors cost the sweep CPU time, measured on the same params.json with both codes (user and system, on a machine shared with other runs). Before, the sweep took 47.3 s at sf_hot, 29.0 s at tt, 68.5 s at ss_cold, 25.0 s at ff_hot and 32.1 s at fs_cold. After, it took 69.6, 41.9, 98.4, 29.6 and 53.9 s. That is 92 s more over the five corners, plus the fault's copy. The whole model bench took 168, 149, 213, 142 and 162 s after the change. The agreement bench took 605 s at tt, and its comparison took 6.6 s against 8.9 s before.

The model fault (`tests/faults/sense_trip.patch`, bit 3's input PMOS at 10 um) was planted on a copy of a side branch whose model code commit 00407e8 took over unchanged and run with `signoff sim signoff/aarom.toml model --corner sf_hot`. model_margin came to 55.38 mV (bit 3's stored 1 on BL14, 316 MHz, along (0, +0.96, -0.29)), so the fault is still caught. The code of 2f32ce8 on that run's params.json gives 58.55 mV.

## With the quieter read's decoder

In the clean-clone CI of a87c84e, model_agreement missed: 54.5 mV still and 70.4 mV under ripple at tt. Still, a stored 0's data line fell faster in the model than in the macro across its swing (errors of +31 to +55 mV at the instants, +7 mV at SAE). The model reads one row's wordline edge from its SAE run, that of the word with the most stored 1s, word 6 in row 1; with WLEN gating the A5:A4 predecoder, a row's wordline rose with its group line, and the group lines' wires ran 13 um (ph0, rows 0 to 3) to 22 um (ph3), so row 1's wordline rose a few ps before those of the rows that the margin sequence's middle stored 0 reads. With the four group lines drawn to ph3's length (6.6 fF each), `signoff sim signoff/aarom.toml agreement --corner tt` on a copy of a87c84e gave 11.7 mV still (8.4 mV across the swing).

Under ripple it gave 68.8 mV: every comparison within 13 mV but the last instant of bits 1 and 3's stored 1, 338 and 346 ps after RWL, where the macro's line still stood at 415.9 and 417.6 mV and the model's had already dropped by the sense's kick (347.1 and 356.4 mV; at each one's own SAE they agree within 8 mV). Those instants come from the middle stored 0's fall in a read whose rail is low, and lie within a few ps of the macro's SAE, so the model's SAE instant under a moving rail decides them. This was not resolved; model_agreement stands in `signoff/pending`.
