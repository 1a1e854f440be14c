# aarom

aarom is a 64-word by 4-bit mask-programmed NOR ROM macro on IHP SG13G2. It holds the packet-sequencer microcode of a radio beside its digital core, so it must read every word within 4.0 ns of the clock edge while that core bounces each rail by 100 mV, at 1.08 to 1.32 V and -40 to 85 C, and draw little. Each read precharges only the four bitlines of the selected column (selected-bitline precharge); the other twelve are held at VSS and shield them, and a replica bitline times the sense enable.

The blocks are hand-written SPICE on the kit's `sg13_lv` devices, one block a file in `cells/`. `rom/program.py` writes the array netlist from the stored words (`rom/contents.hex`), and `layout/core.py` draws the core (array, precharge, mux, holds and replica); every macro bench simulates the core's extraction, and the other blocks are schematics with estimated wire loads. `model/readpath.py` is the read path as equations, on parameters from block runs at each corner. `DATASHEET.md` is the reference manual.

## Block diagram

```
            A5..A2 --+                          +-- WL0..15 -->+------------------------------+
 A5..A0 -->[alatch]--+->[rowdec: A3:A2 predecoder, |  RWL ------>| aarom_core                   |
             ^  AT/AB|    A5:A4 predecoder gated  --+             | 16x16 NOR cells, replica     |
             |       |    by WLEN, NAND2-INV x16,   +-- RWLE --+  | 16 BL precharge PMOS         |
             |       |    RWL through a copy]                  |  | 16 mux NMOS (4:1 x4), holds  |
             |       +->[coldec: Y0..3,          -- Y0..3 ---->| 6 replica columns, RWL row   |
 CLK ------>[ctrl]--LAT  PCB0..3=NAND(PCH,Y)]    -- PCB0..3 -->|                              |
             |  |  +--PCH---------^               PCBR ----->|                              |
             |  +-WLEN-> rowdec      RWLE --+                  +--DL0..3----------RDL---------+
             +-<- RWLE, RDL (RDL precharge, detector) ------------|---------+
             +-- SAE/SAEB, PDB --> [aarom_sense: DL precharge, clocked inverter, latch] --> Q0..Q3
```

| block | file | function |
|---|---|---|
| `aarom_alatch` | `cells/aarom_alatch.spice` | six static address latches, transparent while LAT is low |
| `aarom_rowdec` | `cells/aarom_rowdec.spice` | the A3:A2 predecoder, the A5:A4 predecoder gated by WLEN, sixteen NAND2-inverter wordline drivers, and RWL's driver through a copy of the same stages and loads, with RWLE, RWL buffered for the control |
| `aarom_coldec` | `cells/aarom_coldec.spice` | column select Y0..Y3 and the selected-bitline precharge PCBc = NAND(PCH, Yc) |
| `aarom_core` | `cells/aarom_core.spice` (generated), drawn by `layout/core.py` | 16 x 16 cells of 0.40/0.13 um, bitline precharge and 4:1 mux, hold devices that keep the unselected columns' bitlines at VSS, replica of two cells on RWL into six columns |
| `aarom_sense` | `cells/aarom_sense.spice` | per bit: data-line precharge, clocked sense inverter, latch while SAE is low, Q buffer |
| `aarom_ctrl` | `cells/aarom_ctrl.spice` | clock input, interlocks, WLEN latch with a set that ends itself, the precharge phases (the column's precharge after the column select settles), RDL precharge and detector, SAE pulse |
| `aarom_decap` | `cells/aarom_decap.spice` | the macro's own supply decoupling, eight thick-oxide NMOS gates of 10/2 um (about 0.5 pF) |
| `aarom` | `cells/aarom.spice` | the top: the six blocks and the wire loads between them, from the floor plan below |

Ports of `aarom`: `CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS`. Word w = 4 x row + column, with A1:A0 the column and A5:A2 the row. A read starts at each rising edge of CLK. The data lines' precharge and the address latches open only while CLK, WLEN, SAE and RWL (through RWLE) are all low; the replica's precharge starts three delay stages later and the selected column's once its select has settled, so that their charging currents do not add. SAE ends the read by itself, so the read does not depend on how long CLK stays high.

The stored pattern has one hex digit a line, word 0 first, 64 lines. The default is the worst case for the benches: in each bit one column all 0, one column of fifteen 0s whose lone 1 sits in row 7, one column with a single 0, and one alternating column.

## Floor plan

Only the core is drawn. The other blocks are placed around it as below, and each wire between blocks carries 0.3 fF/um, the Metal2 rate of the drawn core's own bitlines (0.31 to 0.38 fF/um in its extraction), for the length shown here (`cells/aarom.spice`; the long nets inside the control, the decoders and the latches carry the same rate in their own files). Lengths are estimates from this plan, not from a drawing.

```
   x (um): -14       -8        0                       18.5  21
  y=25.2    +---------+---------+------------------------+----+
            |         | PCB0..3 |<- pins at the top left  |    |  PCBR pin at the top right:
            |         | run up  |                         |    |  28 um from the control
  y=19      |         | the edge| RWL row (pin at left)   | de |
            | row     | row     |                         | cap|
            | predec- | drivers |      aarom_core         |    |
            | oders   | NAND2-  |   18.46 x 25.17 um      |    |
            |         | INV x16 |                         |    |
  y=6       |         +---------+                         |    |
            |         | coldec  |<- Y0..3 pins            |    |
  y=0       +---------+---------+--DL0..3------------RDL--+----+
            | alatch (6 bits)   | aarom_sense (4 bits)  | aarom_ctrl |
  y=-6      +-------------------+-----------------------+------------+
```

| net | from, to | length | load |
|---|---|---|---|
| LAT | control to the far address latch along the bottom row | 27 um | 8.1 fF, and 4.2 fF along the six latches |
| WLEN | control to the row decoder's gated predecoders | 27 um | 8.1 fF, and 1.5 fF along them |
| PCH | control to the column decoder | 23 um | 6.9 fF, and 1.8 fF along its four columns |
| PCBR | control up the core's right edge to its pin | 28 um | 8.4 fF |
| RWLE | RWL's buffer in the row decoder to the control | 35 um | 10.5 fF |
| PCB0..3 | column decoder up the core's left edge to the pins | 20 um | 6 fF each |
| SAE, SAEB, PDB | control along the four sense bits | 10 um | 3 fF each |
| AT0..5, AB0..5 | latches to the decoders | 8 um | 2.4 fF each |
| pl0..3 | A3:A2 predecoder to the drivers and along the sixteen | 20 um | 6 fF each |
| ph0..3, replica line | A5:A4 predecoder up to its four rows and along them | 22 um each: ph3's, the farthest, with ph0 to ph2 drawn to its length | 6.6 fF each, the replica's copy too |
| WL0..15, RWL, Y0..3 | drivers into the core | about 3 um | 1 fF each |
| DL0..3 | mux row to the sense inputs | 5 um | 1.5 fF each |
| RDL, CLK | pin to the detector; pin to the clock inverter | 2 um | 0.6 fF each |

## Results

From the clean-clone run of `.ci/run` of commit 53e5034 (SIGNOFF PASS on `signoff/aarom_core.toml` and SIGNOFF OPEN on `signoff/aarom.toml`, the layout fault and both circuit faults caught; open only the rows in signoff/pending); worst over the row's corners.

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

The core is 464.6 um2 (signoff's `aarom_core.area_um2`, against 600 um2 in the plan). The sign-off pattern holds the heaviest bitline (an all-0 column) and the weakest stored 1 (a lone 1 under fifteen 0s) that any pattern can, and reads stored 1s on the bitline beside the replica; a user's own words were read back at typical and ss_cold with every word right (`docs/records/user-patterns.md`, on the core before the shield beside the replica and the blocks before the quieter read), but their sense margin under mismatch was run only on the sign-off pattern.

The quieter read (`docs/notes/aarom_ctrl-quieter-read.md`) took the macro from 0.901 pJ a read and 1.046 mA of peak supply current at tt, with the wire loads of the floor plan on the old blocks, to the figures above. On the same benches, the same stored words and the same reads at tt, the kit's standard cells take 0.727 pJ a read on random words against aarom's 0.793 pJ, and 0.570 against 0.790 pJ on a sequential fetch of words 0 to 33, with 1.95 and 2.42 mA of peak supply current against aarom's 0.60 and 0.67 mA (`make compare` on the code of a87c84e, `docs/records/compare.md`): aarom draws a third of the table's peak current and less rms current, but still more energy a read. What it swings in every read, and why 0.60 pJ needs the array or the floor plan changed, is in the note.

Notes in `docs/notes/` keep each design failure with its cause and fix, among them the bitline holds (`aarom_core-bitline-holds.md`), the shield and the replica drawn as the array (`aarom_core-replica-neighbours.md`), the quieter read (`aarom_ctrl-quieter-read.md`), the step control of the decks (`benches-timestep.md`) and the model's agreement (`model-agreement.md`, `model-every-bit.md`). `docs/records/README.md` lists the recorded runs (timing before and after the quieter read, mismatch over 100 samples, the standard-cell comparison, and older ones) with the commit each ran on. `doc/design_review.rst` names the test or run of every case that the reviews found. `signoff/pending` holds what is open: CI's time, the array's left edge without a dummy column, energy_quiet, and model_agreement under ripple.

## Commands

| command | what it does |
|---|---|
| `make read` | the main job: draws and extracts the core for `rom/contents.hex`, reads all 64 words at typical with a progress line every 5 s, and prints each word against its stored value |
| `make test` | the tests: pytest, the layout rules, `signoff run` on `signoff/aarom_core.toml` and `signoff/aarom.toml`, the coupling check on the extraction, then `signoff/pending` |
| `make read CONTENTS=path/to/words.hex [CORNER=ss_cold]` | a user's own words, on a core drawn and extracted for them in `build/user/NAME/`; a malformed file stops it with the line named |

Recorded sweeps outside CI: `make timing`, `make corners`, `make crossings`, `make mismatch`, `make phases`, `make compare`, `make user-patterns`, `make agreement`, `make leakage`; `make plots`, `make waves` and `make layout-plot` draw the datasheet's plots (with matplotlib, which CI does not install). Each block has its bench in `benches/blocks/` (`python3 benches/blocks/run.py benches/blocks/DECK.sp CORNER`).

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that everything failing is on `signoff/pending`, which lists every row not yet met. The configuration is of kind `models`, so signoff does not check that each corner is present or that a post script's figure comes from a simulation; the decks instantiate `aarom` from `cells/aarom.spice`, whose blocks are all transistors, and print every figure from their own run. The control is transistors and the specification asks for no logic, so there is no logic fault.

## CI

`.ci/run` installs the Python packages of `requirements.txt` and runs `make test`. It fails on SIGNOFF FAIL or ERROR, a failed rule or coupling check, and any pytest failure. Each ngspice run is one process on one thread; signoff runs them side by side, in the order of the locked rows.

The clean-clone run of `.ci/run` of commit 53e5034 (8 cores, empty HOME, the decks at trtol 3) ended SIGNOFF PASS on `signoff/aarom_core.toml` and SIGNOFF OPEN on `signoff/aarom.toml` (only the rows in `signoff/pending` failed; both circuit faults caught) in 62.0 minutes, and `/usr/bin/time` counted 13,728 (13,675 user and 53 system) core-seconds. It shared the machine with `make mismatch` on the code of a87c84e (8 runs at the lowest priority) for its first 51 minutes, so its wall time and, by the cores' shared caches, its CPU count are above what it takes alone. The table splits it by bench, from each process's own CPU time sampled every 0.5 s during the run (processes shorter than that are missed: the rows sum to 13,376), and counts each bench's reads:

| bench | simulated | corners | runs | CPU a run | core-seconds |
|---|---|---|---|---|---|
| margin | 20 reads and a DC trip sweep | all five, 10 samples each | 50 | 100 to 118 s | 5,422 |
| ripple | 164 reads, steps of at most 0.2 ns, trtol 1 | ss_cold, ff_hot | 2 | 1,014 to 1,076 s | 2,090 |
| readall | 64 reads | all five | 5 | 283 to 323 s | 1,529 |
| powerup | five cases, two with a 10 us ramp, trtol 1 | ss_cold, ff_hot | 2 | 460 to 493 s | 952 |
| energy | 34 reads, steps of at most 10 ps | tt | 1 | 528 s | 528 |
| model | block runs and the ripple sweep of eight reads | all five | 5 | 97 to 106 s | 503 |
| faults: model on the sense_trip copy |  | all five | 5 | 83 to 97 s | 446 |
| agreement | 20 reads still and 20 under ripple, and block runs | tt | 1 | 440 s | 440 |
| access | 14 reads, 13 timed | all five | 5 | 76 to 80 s | 388 |
| faults: access on the column_select_swap copy |  | all five | 5 | 59 to 64 s | 306 |
| runt | 10 reads | ss_cold, ff_hot | 2 | 51 to 52 s | 103 |
| narrow | 10 reads | ss_cold, ff_hot | 2 | 46 to 52 s | 98 |
| standby | 6 us, CLK held low | ff_hot | 1 | 46 s | 46 |
| the model's Python (its sweep, in the model runs and the fault's copy) | | | | | 280 |
| the agreement's Python (its comparison) | | | | | 7 |
| pytest | | | | | 149 |
| aarom_core: DRC, LVS, extraction, core row, layout fault, coupling check | | | | | 52 |
| signoff's own work, the rules script, set-up | | | | | 35 |
sampled sum 13376

That is over the budget of 12,000 core-seconds (100 minutes on 2 cores) and the aim of 10,000, so `ci_time` stays open. The step control was chosen on the redesigned read (`docs/notes/benches-timestep.md`): at the default 12 of 42 margin runs stopped, and trtol 3, on which this run was made, then lost 4 of 200 runs of `make mismatch`, so the committed decks are back at trtol 1. The first whole run on trtol 1 with the new blocks, a clean-clone run of b6639db (8 cores, empty HOME, nothing else on the machine), ended the same way, SIGNOFF PASS on the core and SIGNOFF OPEN on the macro with only energy_quiet and model_agreement failing and both circuit faults caught, with every run finished (all 50 margin runs), but `/usr/bin/time` counted 39,984 (39,866 user and 118 system) core-seconds in 111.0 minutes; a second one, of b2fcadd (documents only against b6639db), gave the same verdicts and figures in 39,895 core-seconds and 109.7 minutes. Most of that is the machine: the ripple and powerup decks, at trtol 1 in both runs and otherwise unchanged, took 2,655 to 2,789 s and 1,158 to 1,237 s a run in wall time against 1,014 to 1,076 s and 460 to 493 s of CPU, and one tt margin run alone on it took 313 s of CPU against 161 to 171 s at trtol 1 on the machine of 53e5034 (`docs/records/ci-time.md`). On 2 such cores CI would take about 5.6 hours. The energy deck now takes steps of at most 10 ps (528 s against 205 s) so that its peak current is a figure the step control cannot move. Every attempt is in `docs/records/ci-time.md`. The longer sweeps are make targets outside CI: `make timing` took 8,517 core-seconds on the code of a87c84e, sharing the machine (`docs/records/timing.md`, with one run lost); `make mismatch` runs about 220 margin runs of about 110 to 170 s each.

## Folders

`cells/` blocks; `layout/` the core's drawing, its plot, the rules and coupling checks; `rom/` the stored words, the programming script and the user read; `benches/` the decks, their stimulus and waveform checks, with `blocks/`, `core/`, `model/` (the model's block runs and its two command benches), `timing/` and `compare/`; `model/` the model alone; `signoff/` the configuration, locked limits and pending list; `tests/` pytest, with `cases/` and `faults/`; `docs/` notes, records and plots; `doc/design_review.rst` the review table.
