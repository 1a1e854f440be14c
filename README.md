# aarom

aarom is a 64-word by 4-bit mask-programmed NOR ROM macro on IHP SG13G2. It holds the packet-sequencer microcode of a 2.4 GHz transceiver beside the digital core, so it must read every word within 4.0 ns of the clock edge while the core bounces its supply by 100 mV on each rail, at 1.08 to 1.32 V and -40 to 85 C, and draw little. Each read precharges only the four bitlines of the selected column (selected-bitline precharge), the other twelve are held at VSS and shield them, and a replica bitline times the sense enable.

The macro is hand-written SPICE on the kit's `sg13_lv` devices, one leaf block a file in `cells/`. The array netlist is generated from the stored pattern `rom/contents.hex` by `rom/program.py`. The core (array, precharge, mux and replica) is drawn by `layout/core.py` and every macro bench simulates its extraction; the other blocks are schematics with estimated wire loads. `model/readpath.py` is a model of the read path whose parameters come from block runs at each corner.

## Block diagram

```
            A5..A2 --+                       +-- WL0..15 -->+------------------------------+
 A5..A0 -->[alatch]--+->[rowdec: 2x 2-to-4 --+   RWL  ----->| aarom_core                   |
             ^  AT/AB|    NAND3-INV x16]     |              | 16x16 NOR cells, replica     |
             |       +->[coldec: Y0..3,      +-- Y0..3 ---->| 16 BL precharge PMOS         |
 CLK ------>[ctrl]--LAT  PCB0..3=NAND(PCH,Y)]-- PCB0..3 --->| 16 mux NMOS (4:1 x4)         |
             |  |  +--PCH---------^              PCBR ----->| 6 replica columns, RWL row   |
             |  +-WLEN-> rowdec                             +--DL0..3----------RDL---------+
             +-<- RDL (RDL precharge, detector) ----------------|---------+
             +-- SAE/SAEB, PDB --> [aarom_sense: DL precharge, clocked inverter, latch] --> Q0..Q3
```

| block | file | function |
|---|---|---|
| `aarom_alatch` | `cells/aarom_alatch.spice` | six static address latches, transparent while LAT is low |
| `aarom_rowdec` | `cells/aarom_rowdec.spice` | two 2-to-4 predecoders and sixteen NAND3-inverter wordline drivers gated by WLEN |
| `aarom_coldec` | `cells/aarom_coldec.spice` | column select Y0..Y3 and the selected-bitline precharge PCBc = NAND(PCH, Yc) |
| `aarom_core` | `cells/aarom_core.spice` (generated), drawn by `layout/core.py` | 16 x 16 cells of 0.40/0.13 um, bitline precharge and 4:1 mux, hold devices that keep the unselected columns' bitlines at VSS, replica of two cells on RWL into six columns |
| `aarom_sense` | `cells/aarom_sense.spice` | per bit: data-line precharge, clocked sense inverter, latch while SAE is low, Q buffer |
| `aarom_ctrl` | `cells/aarom_ctrl.spice` | clock input, interlocks, WLEN latch, RWL driver, RDL precharge and detector, SAE pulse |
| `aarom_decap` | `cells/aarom_decap.spice` | the macro's own supply decoupling, eight thick-oxide NMOS gates of 10/2 um (about 0.5 pF) |
| `aarom` | `cells/aarom.spice` | the top: the six blocks and the estimated wire loads between them |

Ports of `aarom`: `CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS`. Word w = 4 x row + column, with A1:A0 the column and A5:A2 the row. A read starts at each rising edge of CLK. Precharge and the address latches open only while CLK, WLEN, SAE and RWL are all low, and SAE ends the read by itself, so the read does not depend on how long CLK stays high.

The stored pattern has one hex digit a line, word 0 first, 64 lines. The default is the worst case for the benches: in each bit one column all 0, one column of fifteen 0s whose lone 1 sits in row 7, one column with a single 0, and one alternating column.

## Results

The core is drawn (`layout/core.py`, 415.6 um2 by signoff's `aarom_core.area_um2`, against 600 um2 in the plan) and every macro bench simulates its extraction; the other blocks are schematics with estimated wire loads. The core's extracted wires are plain capacitors and do not follow the capacitance corner. Figures come from the last clean-clone run of `.ci/run` (commit 30d4d67, the same figures as the run of b266476 before it: SIGNOFF PASS on `signoff/aarom_core.toml` and on `signoff/aarom.toml`, with the layout fault and both circuit faults caught; the model fault gave 49.07 mV at sf_hot against the 60 mV limit). Worst means the worst over the row's corners.

| row | limit | worst | corner | from |
|---|---|---|---|---|
| access_time | at most 4.0 ns | 1.32 ns (tt 0.80, ff_hot 0.56, sf_hot 1.04, fs_cold 1.02) | ss_cold | extracted array |
| access_time_stretch (stretch) | at most 2.5 ns at tt | 0.80 ns | tt | extracted array |
| read_tt | 64 words at tt | 64 | tt | extracted array |
| read_all | 64 words | 64 at every corner | all five | extracted array |
| margin_0 | at least 250 mV | 508.1 mV, all 50 samples finished | fs_cold | extracted array |
| margin_1 | at least 250 mV | 400.9 mV, all 50 samples finished | sf_hot | extracted array |
| ripple_read | 64 words | 64 | ss_cold and ff_hot | extracted array |
| energy | at most 1.2 pJ | 0.818 pJ | tt | extracted array |
| standby | at most 1.0 uA | 0.517 uA | ff_hot | extracted array |
| model_margin | at least 60 mV at 4.5 sigma, 10 MHz to 1 GHz | 171.3 mV (tt 283.4, ss_cold 256.2, ff_hot 307.5, fs_cold 283.2) | sf_hot | model on block runs at the corner |
| model_agreement | at most 30 mV at tt | 13.9 mV | tt | model against the extracted array |
| powerup (project) | 25 reads | 25 | ss_cold and ff_hot | extracted array |
| runt (project) | 8 reads | 8 | ss_cold and ff_hot | extracted array |
| narrow (project) | 10 reads | 10 | ss_cold and ff_hot | extracted array |
| core_discharge (aarom_core, project) | at most 1.2 ns | 0.29 ns | ss_cold | extracted core |

The unselected columns' bitlines are held at VSS (`docs/notes/aarom_core-bitline-holds.md`). Before, they floated: the comparison of the model with the macro found a stored 1 read beside a neighbour that the read before had left high, lifted above the rail by the read's own precharge beside it and falling with the new row, losing about 0.35 V of bitline at tt, and the model then put model_margin at 3 mV at sf_hot. Three hold devices on each data bitline, gated by the other columns' Ys, keep every unselected bitline at VSS during a read, so the four read are shielded; no port or signal was added. It cost 81.6 um2 of core, three drains on each bitline and twelve gates on each Y, and raised energy at tt from 0.759 to 0.818 pJ (`make corners`).

With the holds the read decks stopped ('timestep too small' on node vdd, about 1 ns after a CLK rise, where the replica discharges and the sense fires) at several corners, as the ripple and powerup decks had before: a Newton failure on a long step, from which ngspice does not recover with the kit's OSDI devices. Every deck now holds the step control to trtol 1 (`benches/options.inc`, `docs/notes/benches-timestep.md`); a whole run with the margin deck at the default stopped two sf_hot samples. That costs CI time, counted below; KLU as the linear solver wins back about 13 %.

The model (`model/readpath.py`, on block runs at each corner by `benches/model/params.py`) agrees with the macro within 13.9 mV at tt, at SAE and across a stored 0's swing, after three recorded attempts (`docs/notes/model-agreement.md`, `docs/records/agreement.md`); the same macro run against the model without junction or gate capacitance misses by 902.1 mV across the swing. Its fault is bit 0's sense inverter with its input PMOS at 10 um in place of 1.0 um (`tests/faults/sense_trip.patch`), which signoff's faults check plants and model_margin catches (49.0 mV at sf_hot in CI). Two slips on the replica path, the detector NMOS at 0.15 um and the detector PMOS at 10 um, left model_margin met and are kept as records (`doc/design_review.rst`, T4). The control is transistors and the specification asks for no logic, so there is no logic fault.

`layout/rules.py` on the drawn core: LU.b largest distance 9.60 um (at most 20), least space beside a wide Metal2 line 0.30 um (at least 0.24). `make timing` found every datasheet timing figure at tt, ss_cold and ff_hot (`docs/records/timing.md`): address setup at most 0.579 ns and hold at most 0.002 ns, against the plan's 1.0 and 0.1 ns at ss_cold. On the core with the holds, `make crossings` ran 36 of 36 runs right (`docs/records/crossings.md`), and `make mismatch` finished all 220 margin runs and both ripple runs half a period later (`docs/records/mismatch.md`): over 100 samples margin_0 at fs_cold is at least 501.1 mV (sigma 5.8 mV) and margin_1 at sf_hot at least 387.6 mV (sigma 8.3 mV).

`make compare` ran the same 64 words synthesized from the kit's standard cells (Yosys on the typical Liberty; six address flip-flops and the decode) on the same energy and readall benches at tt, aarom on its extracted core with the holds (`docs/records/compare.md`): with this stored pattern, which is the array's worst case but is easy for logic, the table read all 64 words with 0.253 pJ a read against aarom's 0.818 pJ, 0.86 against 1.04 mA peak supply current, and 415.5 um2 of unplaced cells against aarom's drawn core (its other blocks are not drawn). For 64 random words the table took 0.660 pJ a read, 1.91 mA peak and 1014 um2; aarom was not reprogrammed with them. On these runs aarom is not the lower-energy choice at this size.

A user's own words: `make read CONTENTS=path/to/words.hex` (`rom/read.py`) builds the array netlist and the drawn core from that file in `build/user/NAME/`, extracts it with `signoff extract`, reads every word at typical (`CORNER=ss_cold` for another corner) with a progress line every 5 s, and prints each word against the file and `words_ok`; a malformed file stops it with the line named. `make user-patterns` ran it on all-0, all-1, a fixed-seed random and the inverted sign-off pattern, on the core with the holds (`docs/records/user-patterns.md`): every word right, and no read slower than the access bench's figure for the sign-off pattern by more than 1.2 ps at tt (inverted) and none slower at ss_cold. By construction the sign-off pattern holds the heaviest bitline (an all-0 column) and the weakest 1 (a lone 1 under fifteen 0s) that any pattern can; it does not bound a user's sense margin under mismatch, which was run only on the sign-off pattern. The slowest read of the sign-off pattern in readall order was word 40 at tt and word 4 at ss_cold, both in column 0, the all-0 column, whose rows 0, 1 and 15 the access bench reads.

## Commands

| command | what it does |
|---|---|
| `make read` | the main job: simulates the macro reading all 64 words at typical and prints each word against its stored value |
| `make test` | the tests: pytest, `layout/rules.py` on the drawn core, `signoff run` on `signoff/aarom_core.toml` and `signoff/aarom.toml`, then prints `signoff/pending` |
| `make read CONTENTS=path/to/words.hex` | a user's own words, read back at typical on a core drawn and extracted for them |

`make phases` runs the ripple bench at four phases and the powerup bench at every corner (`docs/records/phases.md`), `make agreement` records the model against the macro at tt (`docs/records/agreement.md`), `make timing` measures the datasheet's pin capacitance, address setup and hold, least CLK high and low, Q hold, highest clock frequency and clock stops (`docs/records/timing.md`), `make corners` runs energy, standby and access at every corner (`docs/records/energy.md`), `make plots` makes the datasheet's plots (with matplotlib, which CI does not install), `make waves` runs two reads on the extracted core at tt with its inner nets saved and plots them, `make compare` the standard-cell table beside aarom (`docs/records/compare.md`), `make crossings` runs each block's shortest bench and the access bench at the crossings on the extracted core (`docs/records/crossings.md`), `make mismatch` runs 100 margin samples at each state's worst corner and the review runs R4 and R5 (`docs/records/mismatch.md`), `make rules` measures LU.b and the wide-metal spacing on the drawn core, and `make leakage` writes the off current of each array device type at ff_hot to `docs/records/leakage.md`. `DATASHEET.md` is the reference manual. Each block has its own bench in `benches/blocks/`, run at one corner with `python3 benches/blocks/run.py benches/blocks/DECK.sp CORNER`.

The project needs `signoff`, the sign-off command installed on these machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending`, which lists every row not yet met and every part not yet built. The configuration is of kind `models`, so signoff does not check that each corner is present, that the blocks are transistors, or that a post script's figure comes from a simulation. The decks instantiate `aarom` from `cells/aarom.spice`, whose blocks are all transistor netlists, and every figure is printed from that deck's own run.

## CI

`.ci/run` installs the Python packages of `requirements.txt` and runs `make test`, which builds the array netlist, the core's GDS and the stimulus, runs pytest, measures the two layout rules with `layout/rules.py`, runs `signoff run` on `signoff/aarom_core.toml` and then on `signoff/aarom.toml`, and prints `signoff/pending`. CI fails on SIGNOFF FAIL or ERROR, on a failed rule and on any pytest failure.

Each run is one ngspice process on one thread, and signoff runs them side by side. The last clean-clone run of `.ci/run` (commit 30d4d67, 8 cores, empty HOME; a pytest run and the CPU sampler shared the machine) ended SIGNOFF PASS on both configurations in 42.0 minutes, and `/usr/bin/time` counted 14,842 core-seconds (14,795 user and 47 system). The table splits that by bench, from each process's own CPU time sampled every 0.5 s during the run; processes shorter than that are missed, which accounts for the 187 core-seconds between the table's sum (14,655) and the total.

| bench | simulated | corners | runs | CPU a run | core-seconds |
|---|---|---|---|---|---|
| margin | 18 reads and a DC trip sweep | all five, 10 samples each | 50 | 96 to 143 s | 6,016 |
| ripple | 164 reads, 1.65 us, steps of at most 0.2 ns | ss_cold, ff_hot | 2 | 1,077 to 1,158 s | 2,235 |
| readall | 64 reads, 0.65 us | all five | 5 | 383 to 451 s | 2,058 |
| powerup | five cases, two with a 10 us ramp | ss_cold, ff_hot | 2 | 562 to 579 s | 1,140 |
| faults: model on the sense_trip copy | | all five | 5 | 125 to 140 s | 655 |
| model | block runs (DC, AC, eleven transients) and the ripple sweep | all five | 5 | 118 to 131 s | 632 |
| faults: access on the column_select_swap copy | | all five | 5 | 84 to 98 s | 449 |
| access | 13 reads | all five | 5 | 78 to 88 s | 409 |
| agreement | the margin sequence on the macro, 5 ps timepoints over three reads, and the model's block runs | tt | 1 | 313 s | 313 |
| energy | 34 reads | tt | 1 | 246 s | 246 |
| runt | 10 reads | ss_cold, ff_hot | 2 | 75 to 80 s | 155 |
| narrow | 10 reads | ss_cold, ff_hot | 2 | 68 to 74 s | 141 |
| pytest | | | | | 61 |
| standby | 6 us, CLK held low | ff_hot | 1 | 55 s | 55 |
| aarom_core: DRC, LVS, extraction, core row, layout fault | 2 reads on the core alone | all five | 5 | | about 60 |
| signoff's own work, the rules script, set-up | | | | | about 30 |

Counted by reads, from the same run: a read of the whole macro costs 6 to 8 s of one core on this machine, and the margin deck's DC trip sweep about 10 s a run. The work that the review's repairs add to CI, before it is built:

| bench | runs | reads a run now | s a read | added | core-seconds added |
|---|---|---|---|---|---|
| margin | 50 | 18 | 6.1 | words 3 and 59, stored 1s on bl15 beside the replica | about 610 |
| access, and its fault's copy | 10 | 13 | 6.3 | word 3 first, so that word 63 moves every Q and is timed | about 65 |
| agreement | 1 | 18 (5 ps timepoints over 3) | 17 | words 3 and 59 (two more reads at 5 ps), and the margin sequence again under ripple at one phase | about 190 |
| model, and its fault's copy | 10 | one read a rail, five rails, in block runs | | all four bits, both states and every moving neighbour in the one ripple sweep (9 s a corner now, batched), the sense inverters' trip per bit, the precharge devices' on-current | about 200 |

That is about 1,070 core-seconds more, against a run already 2,842 over the budget on this machine.

That is 2,842 core-seconds over the budget of 12,000 (100 minutes on 2 cores), against an aim of 10,000, so the row `ci_time` stays open. The same benches took 12,259 core-seconds in the run of b266476 and 11,970 in that of 26e3f37: every deck's runs took 20 to 35 % more CPU in this session (a tt margin run 117 to 142 s against 89 to 118 s, on the same deck and core), and one tt margin run of this run's deck alone on the machine afterwards took 126 s, so the machine, not the concurrency, is slower. Only the model bench's own Python changed (the ripple sweep in one batch, 59 s to 9 s a corner at ss_cold). The attempts on this row are in `docs/records/ci-time.md`. The step control that every deck holds (trtol 1, `docs/notes/benches-timestep.md`) costs most of the rest: the margin runs took 4,840 core-seconds before it, readall 1,140, on the machine of that session. A whole-macro read costs 5 to 8 s of one core at 100 MHz. Longer sweeps are make targets outside CI: `make timing` (111 runs, about 100 core-minutes), `make corners` (15 runs, about 45 core-minutes), `make crossings` (36 runs, about 32 core-minutes), `make mismatch` (220 margin runs and two ripple runs, about 8 core-hours), `make phases` (13 runs, about 3 core-hours; the run times in its last record are wall times of runs that shared the machine at the lowest priority with a CI run), `make compare` (about 40 core-minutes), `make user-patterns` (about 50 core-minutes), `make waves` (about 25 core-seconds) and `make agreement`. These figures were taken on the machines of earlier sessions.

## Layout of the project

`cells/` blocks, `layout/` the core's drawing script, its plot and the rules script, `rom/` the stored pattern, its programming script and the user read (`rom/read.py`), `benches/` the decks, their stimulus (`benches/stimulus.py`) and the waveform checks they run (`benches/reads.py`, `benches/margin.py`), `benches/blocks/` the block benches, `benches/model/` the model's block runs (`params.py`) and its two command benches (`run.py` for model_margin, `agreement.py` for model_agreement), `benches/timing/` the datasheet's timing decks and script, `benches/corners.py` energy, standby and access at every corner, `benches/compare/` the standard-cell comparison, `model/` the read-path model alone, `signoff/` the configuration, the locked limits and the pending list, `tests/` pytest with `tests/cases/` (inputs written here) and `tests/faults/` (the planted faults), `docs/notes/` one design failure a note, `docs/records/` recorded runs, `doc/design_review.rst` the review table.
