# The read-path model misses its agreement with the macro

The first cut of the model (`model/readpath.py` on the block runs of `benches/model/params.py`) was compared with the macro on the extracted core by `benches/model/agreement.py` at tt (`signoff sim signoff/aarom.toml agreement --corner tt`, recorded in `docs/records/agreement.md` by `make agreement`). The row model_agreement asks for 30 mV at most; the run gave 204.5 mV.

| comparison | largest error |
|---|---|
| stored 0 at SAE, bits 0 to 3 | +0.9 to +2.2 mV |
| stored 1 at SAE | +79.6 to +133.5 mV (model high) |
| stored 0 across the data line's swing (0.9 to 0.3 of the rail) | -89 to +205 mV |
| stored 1 at the same instants | +12 to +120 mV (model high) |

A stored 0 agrees at SAE only because its data line is near 0 V there in both; the swing shows what the margin at SAE hides.

## What the macro does that the model does not

- Stored 1, first read after its column sat discharged. In the macro run, read 16 (word 29, column 1, after 16 reads of column 0) starts with the data line at 1.226 V at RWL's rise and falls to 1.063 V by SAE, before any kick; the read after it (read 17, same word) falls only from 1.237 to 1.202 V. The first read's data line is sharing charge with a bitline that is not back at the rail. The model starts every bitline at the rail. Why the bitline is short of the rail after the precharge phase was not found: the bitlines of the extracted core are not labelled in its top cell, so the run cannot probe them.
- Stored 0. The macro's data line reaches 0.9 of the rail 77 ps after RWL's rise (bit 0), where the model's is still at 1.135 V; from 0.7 to 0.3 of the rail the macro's falls at about 7 V/ns and the model's at about 8.8 V/ns. The model switches the cell on as a step at RWL's 50% point, while the macro's wordline comes from the row decoder with its own timing and edge, which the block runs do not measure (the SAE run has no row decoder). The faster fall points at too little capacitance or too much current in the model, or at the cell's current following its wordline's edge; it was not separated.

## The comparison can fail an optimistic model

The same macro run compared with the model whose bitlines and data lines are their wires alone (no junction or gate capacitance, `--no-junctions`) gives errors of 0.9 to 2.2 mV at SAE for a stored 0, the same as the full model, and up to 817 mV across the swing: margin_error_mv 817.4 against 204.5. The SAE instant alone would not tell the two apart.

## Next

Measure in the block runs what the macro shows: the selected bitline's level at the end of the precharge phase after the column sat discharged (a block run of the core with the column decoder's precharge timing, and the bitlines labelled in the core's top cell so they can be probed), and the data wordline's edge from the row decoder; then compare again. model_agreement stays on `signoff/pending` with its figure until then.

## Seen in the block runs, not yet acted on

- The data lines float about 40 mV above the rail at tt (34 mV at ss_cold) once PDB rises: the precharge PMOS's gate kicks them. The model takes each line's step at the release from the SAE block run (`sae.release_lines`).
- DL3 has an extracted coupling capacitor of 0.134 fF to RDL in the drawn core, which pulls it down about 34 mV as the replica's data line falls before SAE; DL0 to DL2 rise about 40 mV over the same interval, DL3 about 6 mV. It costs bit 3's stored 1 margin; the wiring is in `layout/core.py`.
- With SAE high, a data line's capacitance about doubles near the trip point (about 14 fF against 6.3 fF), from the sense inverter's gain on its input devices' gate-drain capacitance; before SAE the inverter is off, and the model uses the idle figure there (`dataline.c_idle`).
