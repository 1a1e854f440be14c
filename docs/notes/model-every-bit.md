# The read-path model read one bit with another bit's sense inverter

## What was wrong

model_margin swept one bitline for each state: the one with the most contacted cells, a tie broken by name, so bit 2 (BL9 for a stored 1). Every bit's trip point came from a copy of bit 0's sense inverter. The macro's weakest stored 1 is bit 3's: DL3 runs beside the replica's data line RDL (0.134 fF in the extraction) and BL15 beside the replica's bitline RBL (1.39 fF), and both fall in every read before SAE. The model never read bit 3, and left the replica's lines out of every data bitline's coupling. Its fault, a slip on bit 0's sense inverter, was caught only because the model copied that inverter to the bit it read; the bit-3 read on DL3, beside RDL, took the lowest margin with it.

Its 4.5-sigma direction came from a gradient at the still supply, where a stored 0's data line has bottomed out before SAE, so the cell hardly moved the margin and the direction was almost the sense inverter's alone. A cell 4.5 sigma weak in a ripple trough was never read. The lines were pinned to the rail until PDB rose, with no lag behind a moving rail.

## Fix

- `benches/model/trip.sp` sweeps copies of every bit's own clocked inverter (`trips.inc`, written by `benches/model/params.py` from `aarom_sense`), and each bit has its own trip table and its input devices' own sigma.
- `model/readpath.py` sweeps, for every bit, its heaviest bitline holding a 0 and its weakest stored 1 (the least margin at the still supply among its bitlines that hold a 1), eight reads in one batch over every ripple frequency and phase. The replica's bitline and data line fall in every read, and couple into each bitline and data line through their extracted capacitance (`c_replica` of each bitline, `c_rbl` and `c_rdl` of each data line). The bitlines of the same column in the other bits fall with a stored 1 where they couple by more than 0.1 fF.
- The direction is taken again at each read's worst frequency and phase, with the devices shifted, and that read's two worst frequencies are read with it, until the worst point stops moving (three times at most). Each device alone at 4.5 sigma, with the sign that lowers the margin there, is read over the worst frequency's phases. The least of every point read is kept.
- The bitline's and data line's precharge devices drive their lines with their on-current (gate at VSS, from `benches/model/precharge.sp`) until PDB rises, integrated from 0.3 ns before CLK's rise. RBL takes its six, RDL its one.
- The kick at SAE is each line's least value over the sense window less its value at SAE's start, as `benches/margin.py` takes a stored 1 on the macro. In the block run the line falls through the whole window, so the figures are the same as end to end (tt: -60.8 to -62.8 mV at the nominal rail).
- The model fault moved to bit 3 (`tests/faults/sense_trip.patch`, below).

## Figures

Each figure comes from the model, on the block runs of `signoff sim signoff/aarom.toml model --corner C` at each corner, on the extracted core with the holds and the other blocks as schematics. It gives each bit's and state's least 4.5-sigma margin under 100 mV of ripple from 10 MHz to 1 GHz. Then come the bitline, the frequency of the worst, and the direction in sigma of (cell, sense NMOS, sense PMOS).

| corner | bit 0 stored 0 | bit 0 stored 1 | bit 1 stored 0 | bit 1 stored 1 | bit 2 stored 0 | bit 2 stored 1 | bit 3 stored 0 | bit 3 stored 1 | model_margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 489.2 | 286.0 | 487.1 | 284.2 | 487.1 | 284.3 | 488.3 | 257.4 | 257.44 |
| ss_cold | 413.8 | 257.8 | 410.0 | 256.1 | 410.1 | 256.1 | 413.7 | 234.2 | 234.22 |
| ff_hot | 554.8 | 327.7 | 547.1 | 325.8 | 547.1 | 325.9 | 550.2 | 287.9 | 287.92 |
| sf_hot | 466.5 | 173.1 | 451.3 | 171.2 | 451.4 | 171.3 | 455.8 | 145.4 | 145.44 |
| fs_cold | 384.3 | 284.1 | 383.6 | 282.3 | 383.6 | 282.4 | 384.2 | 257.6 | 257.57 |

The least stored 1 is bit 3's, BL15, at every corner: 316 MHz at tt, sf_hot and fs_cold, 31.6 MHz at ss_cold and 1 GHz at ff_hot, along (0, +0.92 to +0.93, -0.37 to -0.39), the sense inverter alone. The stored 0s read BL0, BL4, BL8 and BL12 (16 contacted cells each). Their stored 1s read BL1, BL5, BL9 (15 cells) and BL15 (8 cells, beside RBL). At sf_hot the stored 0's worst direction is mostly the cell's: (+0.94, -0.32, +0.13) on bits 1 and 2 at 10 MHz, and (+0.92, -0.37, +0.15) on bit 3 at 100 MHz. Bit 0 there is (+0.44, -0.84, +0.33). At ss_cold the least stored 0 on bits 1 and 2 is the cell alone at 4.5 sigma (17.8 MHz). The direction at the still supply was (+0.05 to +0.21, -0.91 to -0.94, +0.33 to +0.37) at each corner.

Before, in the same bench on the same core (`signoff sim ... model`, the code before these changes), model_margin was 283.12 mV at tt (bit 2's BL9 stored 1) and 256.18 mV at ss_cold.

## The fault

With each bit read by its own inverter, the slip on bit 0 (its input PMOS at 10 um in place of 1.0 um) is no longer caught. On a copy with that patch, `signoff sim signoff/aarom.toml model` gave model_margin 154.99 mV at tt, 69.38 mV at ss_cold and 60.32 mV at sf_hot, against the 60 mV limit. The same slip on bit 3's inverter, beside the replica's falling data line, gave 52.08 mV at sf_hot (bit 3's stored 1 on BL15, along (0, +0.96, -0.29) at 316 MHz) on copies at commits b425f4c and f76c29e. `tests/faults/sense_trip.patch` now plants that.

These figures are those of the code before the data-line coupling of `model-agreement.md` (attempt 5), and of the core before BL15's shield. That attempt's figures for model_margin are in its own note.
