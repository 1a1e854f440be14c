# The read-path model misses its agreement with the macro

The model (`model/readpath.py` on the block runs of `benches/model/params.py`) was compared with the macro on the extracted core by `benches/model/agreement.py` at tt (`signoff sim signoff/aarom.toml agreement --corner tt`, recorded in `docs/records/agreement.md` by `make agreement`). The row model_agreement asks for 30 mV at most; the run gave 204.5 mV.

| comparison | largest error |
|---|---|
| stored 0 at SAE, bits 0 to 3 | +0.9 to +2.2 mV |
| stored 1 at SAE | +79.6 to +133.5 mV (model high); +39.6 to +56.2 mV with the bitline coupling |
| stored 0 across the data line's swing (0.9 to 0.3 of the rail) | -89 to +205 mV |
| stored 1 at the same instants | +12 to +120 mV (model high) |

A stored 0 agrees at SAE only because its data line is near 0 V there in both; the swing shows what the margin at SAE hides.

## What the macro does that the model does not

- Stored 1, the first read of column 1 after sixteen reads of column 0. In the macro run, read 16 (word 29) starts with the data line at 1.226 V at RWL's rise and falls to 1.063 V by SAE, before any kick; the read after it (read 17, same word) falls only from 1.237 to 1.202 V. A rerun of the same deck with the bitlines saved (the extracted nets are named bl0 to bl15) showed why: BL1 was precharged to 1.20 V, and it fell to 0.87 V as row 7's wordline rose, with no cell of its own conducting. Its neighbour BL0, the all-0 column read just before, had been precharged again at the start of the precharge phase (to 1.34 V, while column 0 was still selected), and row 7's cell discharged it; the extraction puts 2.48 fF between bl0 and bl1 and 2.0 fF between bl1 and bl2, against about 12 fF of bitline, and about 0.19 fF between DL0 and each of bl0 to bl4. The model first left all of this out.
- Stored 0. The macro's data line reaches 0.9 of the rail 77 ps after RWL's rise (bit 0), where the model's is still at 1.135 V; from 0.7 to 0.3 of the rail the macro's falls at about 7 V/ns and the model's at about 8.8 V/ns. The model switches the cell on as a step at RWL's 50% point, while the macro's wordline comes from the row decoder with its own timing and edge, which the block runs do not measure (the SAE run has no row decoder). The faster fall points at too little capacitance or too much current in the model, or at the cell's current following its wordline's edge; it was not separated.

## Bitline coupling in the model

The block runs now read each bitline's and data line's extracted capacitance to every other bitline (`c_bitlines`), and the model drives a stored 1's bitline and data line with the current those capacitors carry from bitlines that fall in the same read (each computed as a stored 0's bitline of its own). Only the bitlines of the column read before can start at the rail, so by default the model lets fall those of the other column that couples most, each holding a 0 in the row read (`worst_neighbours`); the agreement bench gives it the sequence's own case, column 0 of every bit. With it the stored 1's error at SAE fell from 133.5 to 56.2 mV at tt, and model_margin's worst fell from 177.3 mV to 106.5 mV at sf_hot (runs of `signoff sim signoff/aarom.toml model`, one a corner). With every coupled bitline falling at once, which no precharge sequence allows, it fell below 0 at sf_hot.

This is a weakness of the array as drawn, not only of the model: a stored 1 read in the cycle after a neighbouring column loses about 110 mV of data line at tt (the macro run above), and the margin bench catches it only because its lone 1 follows the all-0 column. Shielding the bitlines, or discharging the previous column's bitlines at the start of the precharge phase, would remove it; neither is done yet.

## The comparison can fail an optimistic model

The same macro run compared with the model whose bitlines and data lines are their wires alone (no junction or gate capacitance, `--no-junctions`) gives errors of a few mV at SAE for a stored 0, as the full model does, and up to 817 mV across the swing: margin_error_mv 817.4 against 204.5. The SAE instant alone would not tell the two apart.

## Next

Measure the data wordline's edge from the row decoder in the block runs (the SAE run has no row decoder) and separate the stored 0's faster fall into capacitance and current; then compare again. model_agreement stays on `signoff/pending` with its figure until then.

## Seen in the block runs, not yet acted on

- The data lines float about 40 mV above the rail at tt (34 mV at ss_cold) once PDB rises: the precharge PMOS's gate kicks them. The model takes each line's step at the release from the SAE block run (`sae.release_lines`).
- DL3 has an extracted coupling capacitor of 0.134 fF to RDL in the drawn core, which pulls it down about 34 mV as the replica's data line falls before SAE; DL0 to DL2 rise about 40 mV over the same interval, DL3 about 6 mV. It costs bit 3's stored 1 margin; the wiring is in `layout/core.py`.
- With SAE high, a data line's capacitance about doubles near the trip point (about 14 fF against 6.3 fF), from the sense inverter's gain on its input devices' gate-drain capacitance; before SAE the inverter is off, and the model uses the idle figure there (`dataline.c_idle`).
