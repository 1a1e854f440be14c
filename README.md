# aarom

aarom is a 64-word by 4-bit mask-programmed NOR ROM macro on IHP SG13G2. It holds the packet-sequencer microcode of a 2.4 GHz transceiver beside the digital core, so it must read every word within 4.0 ns of the clock edge while the core bounces its supply by 100 mV on each rail, at 1.08 to 1.32 V and -40 to 85 C, and draw little. Each read precharges only the four bitlines of the selected column (selected-bitline precharge), and a replica bitline times the sense enable.

The macro is hand-written SPICE on the kit's `sg13_lv` devices, one leaf block a file in `cells/`. The array netlist is generated from the stored pattern `rom/contents.hex` by `rom/program.py`. Everything here is simulated on the schematic with estimated wire loads; the core is not drawn yet.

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
| `aarom_core` | `cells/aarom_core.spice` (generated), drawn by `layout/core.py` | 16 x 16 cells of 0.40/0.13 um, bitline precharge and 4:1 mux, replica of two cells on RWL into six columns |
| `aarom_sense` | `cells/aarom_sense.spice` | per bit: data-line precharge, clocked sense inverter, latch while SAE is low, Q buffer |
| `aarom_ctrl` | `cells/aarom_ctrl.spice` | clock input, interlocks, WLEN latch, RWL driver, RDL precharge and detector, SAE pulse |
| `aarom_decap` | `cells/aarom_decap.spice` | the macro's own supply decoupling, eight thick-oxide NMOS gates of 10/2 um (about 0.5 pF) |
| `aarom` | `cells/aarom.spice` | the top: the six blocks and the estimated wire loads between them |

Ports of `aarom`: `CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS`. Word w = 4 x row + column, with A1:A0 the column and A5:A2 the row. A read starts at each rising edge of CLK. Precharge and the address latches open only while CLK, WLEN, SAE and RWL are all low, and SAE ends the read by itself, so the read does not depend on how long CLK stays high.

The stored pattern has one hex digit a line, word 0 first, 64 lines. The default is the worst case for the benches: in each bit one column all 0, one column of fifteen 0s whose lone 1 sits in row 7, one column with a single 0, and one alternating column.

## Results

The core is drawn (`layout/core.py`, 334.0 um2 by signoff's `aarom_core.area_um2`, against 600 um2 in the plan) and every macro bench simulates its extraction; the other blocks are schematics with estimated wire loads. The core's extracted wires are plain capacitors and do not follow the capacitance corner. Figures come from the last clean-clone run of `.ci/run` (both configurations: SIGNOFF PASS for aarom_core, SIGNOFF OPEN for aarom). Worst means the worst over the row's corners.

| row | limit | worst | corner | from |
|---|---|---|---|---|
| access_time | at most 4.0 ns | 1.31 ns | ss_cold | extracted array |
| access_time_stretch (stretch) | at most 2.5 ns at tt | 0.79 ns | tt | extracted array |
| read_tt | 64 words at tt | 64 | tt | extracted array |
| read_all | 64 words | 64 at every corner | all five | extracted array |
| margin_0 | at least 250 mV | 510.9 mV, all 50 samples finished | fs_cold | extracted array |
| margin_1 | at least 250 mV | 314.2 mV, all 50 samples finished | sf_hot | extracted array |
| ripple_read | 64 words | ss_cold run stopped in ngspice; 64 at ff_hot | | extracted array, pending |
| energy | at most 1.2 pJ | 0.76 pJ | tt | extracted array |
| standby | at most 1.0 uA | 0.50 uA | ff_hot | extracted array |
| model_margin, model_agreement | | not measured | | the model is not built yet |
| powerup (project) | 25 reads | ss_cold run stopped in ngspice | | extracted array, pending |
| runt (project) | 8 reads | 8 | ss_cold and ff_hot | extracted array |
| narrow (project) | 10 reads | 10 | ss_cold and ff_hot | extracted array |
| core_discharge (aarom_core, project) | at most 1.2 ns | 0.26 ns | ss_cold | extracted core |

In the runs on the extracted core, the ripple and powerup runs at ss_cold stop in ngspice ('timestep too small'), so ripple_read and powerup, met in earlier runs on the schematic core, stand on `signoff/pending` with the two model rows. The margin stalls were cured by the macro's own supply decoupling (`cells/aarom_decap.spice`); the powerup stop also comes without it, and what was tried on both is in `docs/notes/benches-timestep.md`. `layout/rules.py` on the drawn core: LU.b largest distance 8.07 um (at most 20), least space beside a wide Metal2 line 0.30 um (at least 0.24), no wide line on the other metals. `make crossings` passed all 36 runs (`docs/records/crossings.md`); `make mismatch` finished all 220 margin runs (`docs/records/mismatch.md`). The last whole `.ci/run` took 29 minutes on 8 cores here, with 153 minutes of user CPU time.

## Commands

| command | what it does |
|---|---|
| `make read` | the main job: simulates the macro reading all 64 words at typical and prints each word against its stored value |
| `make test` | the tests: pytest, `layout/rules.py` on the drawn core, `signoff run` on `signoff/aarom_core.toml` and `signoff/aarom.toml`, then prints `signoff/pending` |

`make crossings` runs each block's shortest bench and the access bench at the crossings on the extracted core (`docs/records/crossings.md`), `make mismatch` runs 100 margin samples at each state's worst corner and the review runs R4 and R5 (`docs/records/mismatch.md`), `make rules` measures LU.b and the wide-metal spacing on the drawn core, and `make leakage` writes the off current of each array device type at ff_hot to `docs/records/leakage.md`. Each block has its own bench in `benches/blocks/`, run at one corner with `python3 benches/blocks/run.py benches/blocks/DECK.sp CORNER`.

The project needs `signoff`, the sign-off command installed on these machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending`, which lists every row not yet met and every part not yet built. The configuration is of kind `models`, so signoff does not check that each corner is present, that the blocks are transistors, or that a post script's figure comes from a simulation. The decks instantiate `aarom` from `cells/aarom.spice`, whose blocks are all transistor netlists, and every figure is printed from that deck's own run.

## CI

`.ci/run` installs the Python packages of `requirements.txt` and runs `make test`, which builds the array netlist, the core's GDS and the stimulus, runs pytest, measures the two layout rules with `layout/rules.py`, runs `signoff run` on `signoff/aarom_core.toml` and then on `signoff/aarom.toml`, and prints `signoff/pending`. CI fails on SIGNOFF FAIL or ERROR, on a failed rule and on any pytest failure.

Each run is one ngspice process on one thread, and signoff runs them side by side. The times below are the wall time of each run in the last clean-clone run of `.ci/run` on 8 cores, with eight runs sharing the cores, so their sum is close to the core-seconds spent. That run took 29 minutes in all, with 153 minutes of user CPU time.

| bench | simulated | corners | runs | time a run | core-seconds |
|---|---|---|---|---|---|
| margin | 18 reads and a DC trip sweep | all five, 10 samples each | 50 | 66 to 130 s | 4,700 |
| readall | 64 reads, 0.65 us | all five | 5 | 226 to 277 s | 1,220 |
| ripple | 164 reads, 1.65 us, steps of at most 0.2 ns | ss_cold, ff_hot | 2 | 858 s (ss_cold stopped after 345 s) | 1,200 |
| powerup | five cases, two with a 10 us ramp | ss_cold, ff_hot | 2 | 428 to 547 s (ss_cold stopped) | 980 |
| access | 13 reads | all five | 5 | 55 to 61 s | 290 |
| access, circuit fault | 13 reads on the faulty copy | all five | 5 | about 60 s (69 s for the five together) | about 300 |
| energy | 34 reads | tt | 1 | 141 s | 140 |
| runt | 10 reads | ss_cold, ff_hot | 2 | 50 to 56 s | 110 |
| narrow | 10 reads | ss_cold, ff_hot | 2 | 42 to 47 s | 90 |
| standby | 6 us, CLK held low | ff_hot | 1 | 61 s | 60 |
| aarom_core: DRC, LVS, extraction, core row, layout fault | 2 reads on the core alone | all five | 5 | under 10 s | about 50 |

That is about 9,100 core-seconds (the two stopped runs would add a few hundred more if they ran through), against a budget of 12,000 (30 minutes on 8 cores, 100 minutes on 2). A whole-macro read costs 3 to 4 s of one core at 100 MHz. The benches list the longest runs first. Longer sweeps are make targets outside CI: `make crossings` (36 runs, about 37 core-minutes) and `make mismatch` (220 margin runs and two ripple runs, about 6 core-hours).

## Layout of the project

`cells/` blocks, `layout/` the core's drawing script, its plot and the rules script, `rom/` the stored pattern and its programming script, `benches/` the decks and their stimulus (`benches/stimulus.py`), `benches/blocks/` the block benches, `model/` the read and margin measurements, `signoff/` the configuration, the locked limits and the pending list, `tests/` pytest with `tests/cases/` (inputs written here) and `tests/faults/` (the planted faults), `docs/notes/` one design failure a note, `docs/records/` recorded runs, `doc/design_review.rst` the review table.
