# Records

Each record is written by the command named, outside CI. From commit 81fd3f5 on, a record's first lines name the commit whose code it ran on (`benches/provenance.py`); for the records written before that, the commit below is taken from the history: the commit that added the record, and the code it ran on, which is that of the commit before it where the record's commit changed no code that the run used.

| record | command | committed in | ran on the code of | core |
|---|---|---|---|---|
| `agreement.md` | `make agreement` | the same commit as this line | 103fb38 (named in the record) | extracted, with the bitline holds, the shield beside the replica and the replica drawn as the array |
| `compare.md` | `make compare` | d04488d | 26e3f37 | extracted, with the bitline holds, before the shield |
| `crossings.md` | `make crossings` | d04488d | 26e3f37 | extracted, with the bitline holds, before the shield |
| `crossings-schematic.md` | `benches/crossings.py --core schematic` | 9e3b757 | before the core was drawn | the schematic core, without holds: kept for comparison, not current |
| `energy.md` | `make corners` | 6e5eb7b | 6e5eb7b or its parent 4a33fdd: the record came in one commit with code changes (KLU in every deck), so which of the two it ran on is not recorded | extracted, with the bitline holds, before the shield |
| `leakage.md` | `make leakage` | db7faff | db7faff | the schematic devices alone; no core |
| `margin-distribution.md` | `docs/plots/plot_datasheet.py` | 6b55cef | from the runs of `mismatch.md` | as `mismatch.md` |
| `mismatch.md` | `make mismatch` | 6b55cef | d04488d | extracted, with the bitline holds, before the shield |
| `phases.md` | `make phases` | b266476 | 6b55cef | extracted, with the bitline holds, before the shield |
| `timing.md` | `make timing` | b89f120 | 6e5eb7b (b89f120 changed only the margin deck, which the timing runs do not use) | extracted, with the bitline holds, before the shield |
| `user-patterns.md` | `make user-patterns` | 6b55cef | d04488d | cores drawn for each pattern, with the bitline holds, before the shield |
| `ci-time.md` | written from clean-clone runs of `.ci/run` | | each line names its commit | |

The shield beside the replica and the replica drawn as the array came in at commit bb92c1f; every record but `agreement.md` and `ci-time.md` ran on the core before them, and none of those was rerun on the new core.
