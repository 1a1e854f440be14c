# The read-path model against the macro: four attempts

The row model_agreement asks the model (`model/readpath.py` on the block runs of `benches/model/params.py`) to agree with the macro on the extracted core within 30 mV at tt. `benches/model/agreement.py` compares both states' margins at SAE and, where a stored 0's data line crosses 0.9, 0.7, 0.5 and 0.3 of the rail, across its swing (`signoff sim signoff/aarom.toml agreement --corner tt`, recorded in `docs/records/agreement.md` by `make agreement`). At those instants the line falls at about 9 V/ns, so 30 mV is about 3 ps of timing. It also runs the same sequence on the macro under the specification's ripple and compares the model at each read's phase; model_agreement is the worse of the two. A level that a data line never crosses before SAE, or a bit with no read of a state, fails the bench.

| attempt | what changed | largest error | run |
|---|---|---|---|
| 1 | the model as first built: the cell on as a step at RWL's rise, then the bitline coupling of the column read before | 204.5 mV (swing), 56.2 mV (SAE) | CI run of the model's first landing |
| 2 | the data wordline's edge from a block run with the row decoder; the macro's fall resolved; a bitline's coupling to its own data line and to the bitlines that fall with it; a floating neighbour lifted above the rail and followers | 32.8 mV (swing), 13.0 mV (SAE) | `signoff sim ... agreement --corner tt`, on the core with the holds (below) |
| 3 | the bitline's step as its precharge ends and its lift as its wordline rises | 13.0 mV (SAE), 12.1 mV (swing): met; 13.9 mV in CI (commit b89f120) | the same, on the same core |
| 4 | the margin sequence also reads words 3 and 59 (column 3 after column 0); the model reads each bit with its own sense inverter, the replica's bitline and data line falling beside every line, the precharge devices' on-current; the comparison under ripple | still: 37.1 mV at SAE (bit 1's stored 1 in word 3), 23.0 mV across the swing: missed; under ripple: 13.9 mV at SAE, 21.9 mV across the swing | `make agreement` (below) |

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

Under ripple the supplies' first rising edge is placed so that an edge starts 0.1 ns after read 17's CLK rise, after PDB's rise and before SAE. Each read's model runs at its own phase of the 23 MHz ripple. Its CLK rise is taken from the macro's RWL rise less the block run's t_rwl. Every line and trip point is taken from VSS, each bit's trip point at the rail of its instant, from the block run. The macro run has no DC sweep, since it sits at a moving rail. RWL's rise is timed at half the rail of its instant. Timed at the nominal half instead, a read at a rail 0.2 V off was timed about 11 ps off, and the first comparison missed by 75.5 mV across the swing. In this attempt's run, under ripple the model agreed within 13.9 mV at SAE and 21.9 mV across the swing.

The first reading of the cause was the column read before: BL7 (bit 1, column 3) runs beside BL8 (bit 2, column 0) with 2.55 fF between them, and the model holds column 0's bitlines at VSS through the read of column 3. A model read of BL7 with column 0's bitlines floating from the rail gave 452.6 mV (a call of `readpath.read` at tt on this run's block runs, outside the bench). A run of the margin deck at tt with BL7, BL8, DL0 to DL2, SAE, Y0, Y3, PCB0, PCB3, PDB and Q1 saved (a copy of `benches/margin.sp` through `benches/blocks/run.py --core extracted`, on commit 2f32ce8) showed otherwise: the old column moves at the column change, as the address latches open (BL8 up to 0.83 V at 160.6 ns, 0.4 ns after CLK's fall, and back to 0 V by 161.0 ns, while BL7 precharges), but through the read of word 3 from 165 ns BL8 stays within 8 mV of 0 V. DL1 in that read and in the read of word 59 after it are the same until SAE (1.238 V as the precharge ends, 1.2165 and 1.2150 V at SAE's rise), and differ only within SAE's pulse (least 1.1425 V as Q1 flips from 0 to 1, against 1.1799 V when it stays). So the column change is not the cause.

## Attempt 5: the data lines of the other bits

What the model lacked was the coupling between data lines. In word 3 (A) bits 0 and 2 hold 0s, so DL0 and DL2 fall rail to rail beside DL1, and DL2 beside DL3; in word 29 (F) none falls, which is why bits 0 and 2 agreed there. The extraction puts 0.057 fF between each pair of neighbouring data lines, below the 0.1 fF under which the model left a neighbour out, but a data line carries only a few fF, so two neighbours falling 1.2 V move it by about 20 mV, the size of the macro's fall of DL1 before SAE. The block runs now give each data line's extracted capacitance to the other bits' data lines (`c_datalines` in params.json, from `benches/model/params.py`), and a bitline of the read's own column in another bit, falling as a stored 0 of its own read, drives its data line's fall into the read's data line through that capacitance (`readpath.dataline_to`). The model's sweep takes every such bitline as an aggressor of a stored 1 whenever its data line couples at all. `tests/test_readpath.py` has the capacitive divider with a known answer.

`signoff sim signoff/aarom.toml agreement --corner tt` on this code (commit f0d2b55, the core with the shield): still 13.08 mV at SAE and 14.34 mV across the swing, under ripple 22.02 mV at SAE and 12.97 mV across the swing, so model_agreement is 22.02 mV. On the same core before this change it was 36.7 mV (still; 21.8 mV under ripple).
