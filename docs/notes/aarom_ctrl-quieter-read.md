# aarom_ctrl and the decoders: a quieter read that stays above 0.60 pJ

The macro is meant to draw less supply current than the standard-cell table that it replaces. With the wires between blocks at the rate the drawn core extracts (0.3 fF/um, lengths from the README's floor plan) it drew 0.901 pJ a read at tt, with 1.046 mA of peak and 201 uA of rms supply current (the energy bench with steps of at most 10 ps, on the cells of cb1631a). The project rows ask for at most 0.60 pJ (`energy_quiet`) and 0.7 mA (`peak_current`).

Every figure below is from `signoff sim signoff/aarom.toml BENCH --corner CORNER` on the extracted core with the other blocks as schematics, unless it says otherwise. The split by block comes from copies of the energy bench's run folder in which each device's VDD connection went through a 0 V source of its own (one per device group), run with ngspice outside signoff; those copies are not committed.

## Where the energy went

On the cells of cb1631a, by block (fJ a read at tt, 10 ps steps): control 487, core (bitline, replica and data-line precharge through the core's PMOS) 138, sense 71, address latches 67, column decoder 53, row predecoders 48, wordline drivers 37. In the control: the WLEN driver 98 (65 fF into sixteen NAND3 drivers, fifteen of which cannot fire), the WLEN latch's pull-up 53, the RWL driver and its 35 um run 53, SAE 34, CKB 33, PCH 32, LAT 27, SAN 26.

## What was changed

- WLEN gates the predecoder of A5:A4 (`aarom_rowdec_gate`, NAND3 and a line driver), so it drives five gate inputs (four and RWL's copy) in place of sixteen drivers, and only the selected group's line swings. The wordline drivers are NAND2 and an inverter.
- RWL is driven from the row decoder through a copy of a data wordline's stages: the gated predecoder with its address inputs on, a line loaded as a group line (its own driver and three more driver inputs that never fire, the wire as long as the farthest group's), and a driver. RWL carries a data wordline's load; RWLE, RWL through two small inverters, takes the 35 um to the control, whose IDLE waits for it. In the model's SAE runs a data wordline rises 13 to 14 ps before RWL (`wordline_lag`, sf_hot and ss_cold, 2e49d44).
- The WLEN latch's set ends itself: ARM is NOR(DET, SAE, WLEN), so the set stack turns off as WLEN rises and a long-L NMOS keeper holds WB low through the read; the reset never pulls against the set.
- PCH = NOR(PRO, PRD), with PRD as PRO through four long-L inverters: PCH still falls with PRO at the CLK rise, but rises only after the address latches have opened and the column select has settled, so a column being left is no longer precharged against its holds. At ss_cold Y settled 0.21 ns before PCH rose, at ff_hot 0.33 ns (access runs of the state named "attempt 3" below, rerun with the nodes saved).
- The control's gates are sized to the loads they drive at a fanout of about three, except on the read's path.
- Not done: RWL is not released at the detector's trip. By the review's count that saves about 10 fJ, and DET would have to run the 35 um back to the row decoder, about 10 fF more in every read.

## Attempts at 0.60 pJ and 0.7 mA

| attempt | change | energy (tt) | peak | access (ss_cold) |
|---|---|---|---|---|
| before | wire loads as drawn, cb1631a | 0.901 pJ | 1.046 mA | 1.446 ns |
| 1 | the changes above, first sizes (not committed) | 0.860 pJ (coarse steps) | | 1.651 ns |
| 2 | the replica line's three load copies tied off (in attempt 1 they fired every read, about 50 fJ), the gated predecoder, the wordline driver's NAND2, CKB, PRO, the set and SAEB widened for speed, the Q buffer's NMOS at 0.5 um; 2e49d44 | 0.839 pJ | 0.993 mA | 1.473 ns |
| 3 | the address latches' output drivers at 0.4/0.2 um, PDB's and PCBR's NMOS stacks halved, the WLEN driver's PMOS at 3 um | 0.822 pJ | 0.874 mA | 1.484 ns |
| 4 | the latches' input stage at 0.3/0.2 um, LAT's PMOS at 0.6 um, the WLEN driver's PMOS at 2.5 um | 0.810 pJ | 0.810 mA | 1.493 ns |
| 5 | PCBR = OR(PRO, PRD's second delay stage): the replica's precharge 0.2 to 0.3 ns after the CLK fall | 0.814 pJ | 0.760 mA | 1.495 ns |
| 6 | PDB from the same OR: the data lines' precharge moved with the replica's | 0.796 pJ | 0.839 mA | 1.489 ns |
| 7 | PDB back to NAND(CKB, IDLE); PCBR = NAND(CKB, DY3), which ends the replica's precharge one stage after CKB falls and starts it three delay stages after the CLK fall; the WLEN driver's PMOS at 2 um; 856a618 | 0.807 pJ | 0.632 mA | 1.513 ns |
| in CI | attempt 7 with the row decoder's four group lines drawn to one length (for the model's agreement); the clean-clone CI of 53e5034 | 0.810 pJ | 0.632 mA | 1.530 ns |

By block at attempt 2 (fJ a read at tt): control 347, core 106, the RWL path in the row decoder 96, sense 87, latches 69, predecoders 60, column decoder 40, wordline drivers 34. The RWL path costs more than the old RWL driver in the control (53): the copy of a group line and the return to the control (RWLE, 10.5 fF) swing in every read, and RWL's own row is a data wordline's load.

Attempts 3 to 7 went after the peak. In attempt 2 the peak came 0.56 ns after the CLK fall: the replica bitline's precharge (204 uA through the core's six 0.3 um PMOS), the data lines' (179 uA) and the address latches that change, about 0.14 mA each, all at once, since the latches open with the precharge. In attempt 3 the CLK rise gave the next peak, 0.72 mA, with the WLEN driver at 0.45 mA. In attempt 5 the CLK fall's step fell to 0.63 mA (the data lines 194 uA and five latches 81 to 93 uA each), and the CLK rise held the peak, 0.76 mA: the replica's precharge now ended through PRO and the OR, two stages later than before, at the instant WLEN rose (PCBR 172 uA, WLEN 408 uA). Attempt 6 put the data lines' precharge end there too (0.84 mA). Attempt 7 ends both precharges one stage after CKB again, before WLEN, and keeps only the replica's start late: 0.632 mA, and the project row `peak_current` is met. Each attempt's runs: `signoff sim signoff/aarom.toml energy --corner tt` and `access --corner ss_cold`; attempt 5 also ran runt and narrow at ss_cold, attempts 6 and 7 at ss_cold and ff_hot (every read right), attempt 6 standby at ff_hot (0.534 uA) and attempt 7 powerup at ss_cold (25 reads).

## Why 0.60 pJ is out of reach here

After attempt 7 the largest parts are what a read of this architecture must swing: the selected column's four bitlines from 0 V on each column change (three reads in four on random addresses; the holds keep an unselected column at VSS), the stored 0s' bitlines and data lines, the replica's bitline and data line (about 40 fF, rail to rail), RWL's row, one wordline, and the lines that run the floor plan's lengths in every read (LAT 12 fF, PCBR 8.4 fF, PCH 8.7 fF, WLEN 9.6 fF, RWLE 10.5 fF, a PCB line 6 fF, SAE, SAEB and PDB 3 fF each). Removing them asks for a change of the array or the floor plan, not of the control: a column decoded from the high address bits (a sequential fetch then stays in one column), a replica of fewer columns, or the control beside the row decoder. Those are outside this piece; `energy_quiet` stays in `signoff/pending` with its best figure.

One waste is left in the control's timing: the data lines' precharge starts at the CLK fall, before the address latches move the column select, so it lifts a discharged bitline of the column being left through its mux (to 0.51 V at tt in `make waves` on a87c84e) until the new column's holds take it. Starting it later with the replica's precharge (attempt 6) took 18 fJ off a read, but its end then came two stages later too, with WLEN's rise, and the peak rose to 0.84 mA; a start delayed without delaying the end, as PCBR's in attempt 7, was not tried.
