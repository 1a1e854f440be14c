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
| `aarom_core` | `cells/aarom_core.spice` (generated) | 16 x 16 cells of 0.40/0.13 um, bitline precharge and 4:1 mux, replica of two cells on RWL into six columns |
| `aarom_sense` | `cells/aarom_sense.spice` | per bit: data-line precharge, clocked sense inverter, latch while SAE is low, Q buffer |
| `aarom_ctrl` | `cells/aarom_ctrl.spice` | clock input, interlocks, WLEN latch, RWL driver, RDL precharge and detector, SAE pulse |
| `aarom` | `cells/aarom.spice` | the top: the six blocks and the estimated wire loads between them |

Ports of `aarom`: `CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS`. Word w = 4 x row + column, with A1:A0 the column and A5:A2 the row. A read starts at each rising edge of CLK. Precharge and the address latches open only while CLK, WLEN, SAE and RWL are all low, and SAE ends the read by itself, so the read does not depend on how long CLK stays high.

The stored pattern has one hex digit a line, word 0 first, 64 lines. The default is the worst case for the benches: in each bit one column all 0, one column of fifteen 0s whose lone 1 sits in row 7, one column with a single 0, and one alternating column.

## Results

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make read` | the main job: simulates the macro reading all 64 words at typical and prints each word against its stored value |
| `make test` | the tests: pytest, then `signoff run signoff/aarom.toml`, then prints `signoff/pending` |

`make leakage` writes the off current of each array device type at ff_hot to `docs/records/leakage.md`. Each block has its own bench in `benches/blocks/`, run at one corner with `python3 benches/blocks/run.py benches/blocks/DECK.sp CORNER`.

The project needs `signoff`, the sign-off command installed on these machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything failing is on `signoff/pending`, which lists every row not yet met and every part not yet built. The configuration is of kind `models`, so signoff does not check that each corner is present, that the blocks are transistors, or that a post script's figure comes from a simulation. The decks instantiate `aarom` from `cells/aarom.spice`, whose blocks are all transistor netlists, and every figure is printed from that deck's own run.

## CI

CI_PLAN

## Layout of the project

`cells/` blocks, `rom/` the stored pattern and its programming script, `benches/` the decks and their stimulus (`benches/stimulus.py`), `benches/blocks/` the block benches, `model/` the read and margin measurements, `signoff/` the configuration, the locked limits and the pending list, `tests/` pytest with `tests/cases/` (inputs written here), `docs/notes/` one design failure a note, `docs/records/` recorded runs, `doc/design_review.rst` the review table.
