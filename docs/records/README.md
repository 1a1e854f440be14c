# Records

Each record is written by the command named, outside CI. From commit 81fd3f5 on, a record's first lines name the commit whose code it ran on (`benches/provenance.py`); for the records written before that, the commit below is taken from the history: the commit that added the record, and the code it ran on, which is that of the commit before it where the record's commit changed no code that the run used.

| record | command | committed in | ran on the code of | core |
|---|---|---|---|---|
| `agreement.md` | `make agreement` | the same commit as this line | 103fb38 (named in the record) | extracted, with the bitline holds, the shield beside the replica and the replica drawn as the array |
| `compare.md` | `make compare` | the same commit as this line | a87c84e (named in the record) | extracted, the quieter read's blocks; the random words' core drawn and extracted for them |
| `crossings.md` | `make crossings` | d04488d | 26e3f37 | extracted, with the bitline holds, before the shield |
| `crossings-schematic.md` | `benches/crossings.py --core schematic` | 9e3b757 | before the core was drawn | the schematic core, without holds: kept for comparison, not current |
| `energy.md` | `make corners` | 6e5eb7b | 6e5eb7b or its parent 4a33fdd: the record came in one commit with code changes (KLU in every deck), so which of the two it ran on is not recorded | extracted, with the bitline holds, before the shield |
| `leakage.md` | `make leakage` | db7faff | db7faff | the schematic devices alone; no core |
| `margin-distribution.md` | `docs/plots/plot_datasheet.py` | 6b55cef | from the runs of `mismatch.md` | as `mismatch.md` |
| `mismatch.md` | `make mismatch` | 6b55cef | d04488d | extracted, with the bitline holds, before the shield; a run on the code of a87c84e was stopped after 4 of its 200 runs stopped at trtol 3 and wrote no record (`docs/notes/benches-timestep.md`) |
| `phases.md` | `make phases` | b266476 | 6b55cef | extracted, with the bitline holds, before the shield |
| `timing.md` | `make timing` | the same commit as this line | a87c84e (named in the record) | extracted, the quieter read's blocks |
| `timing-before.md` | `benches/timing/timing.py --record docs/records/timing-before.md` | 856a618 | cb1631a (named in the record): the wire loads as drawn, before the quieter read's blocks | extracted, with the shield and the replica drawn as the array |
| `user-patterns.md` | `make user-patterns` | 6b55cef | d04488d | cores drawn for each pattern, with the bitline holds, before the shield |
| `ci-time.md` | written from clean-clone runs of `.ci/run` | | each line names its commit | |

The shield beside the replica and the replica drawn as the array came in at commit bb92c1f, the wire loads as drawn at cb1631a and the quieter read's blocks at 2e49d44 and 856a618. `compare.md` and `timing.md` ran on the quieter read's blocks (a87c84e, before the group lines were matched), `timing-before.md` on the wire loads as drawn with the old blocks; `agreement.md` on 103fb38; `crossings.md`, `energy.md`, `mismatch.md`, `margin-distribution.md`, `phases.md` and `user-patterns.md` ran on the core before the shield and the old blocks, and were not rerun.
