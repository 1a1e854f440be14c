# aarom_core: bl15 coupled to the replica, and the replica cells sat at the array's edge

Two faults of the drawn core concerned the replica, which times every read.

bl15 (bit 3, column 3) ran one gap away from the first replica column, with nothing between them. The extraction put 1.39 fF between bl15 and the replica bitline RBL, which falls rail to rail in every read while a stored 1 on bl15 floats, and 0.134 fF between DL3 and the replica data line RDL, where DL3's mux stub and bar end run beside RDL's. Every other bitline has held neighbours, which sit at VSS and inject nothing.

The two discharging replica cells (gate RWL) were drawn as single strips with a source of their own at the array's top edge, next to the substrate tie, with no row beyond them. Their source area was 0.136 um2 against the 0.076 um2 that a data cell gets from its shared source, and their surroundings (edge, stress, the well edge above the tie) differed from the data cells' in one direction.

## Fix

A VSS line runs between bl15 and the replica columns, from the bottom tie to the top of the bitlines, on Metal2 and on Metal1 under it, with a Via1 onto every VSS source row and both substrate ties. The gap between bl15 and the first replica column was widened from 0.95 to 1.22 um (two bitline pitches), so that the shield sits at the array's pitch from both, and bl15 and the first replica column each see it as a held neighbour. It passes between the ends of the DL3 and RDL bars and between their mux stubs, which shields DL3 as well. A shield on Metal2 alone, in the 1.22 um gap, still left 0.134 fF between bl15 and RBL through the drain pads on Metal1 (`signoff extract` on that drawing), hence the Metal1 line.

RWL is now the lower row of a shared-source pair drawn exactly as the data pairs, above row 15 at the array's pair pitch. Its partner row is a dummy with its gate on VSS, and one more dummy row (single strips, source on VSS) sits between the pair and the top tie. A dummy column beyond the last replica column gives the replica columns a neighbour at the array's pitch on that side. The two discharging cells moved from replica columns 0 and 1 to columns 2 and 3, so each has replica columns at the array's pitch on both sides, as a data cell has. All six replica columns are shorted into RBL, so which two discharge does not change the circuit. The dummy devices (67: 46 in the two dummy rows, 21 in the dummy column) have bare drains and their gates on VSS, except the dummy column's cell in the RWL row, which RWL's gate crosses, as it crosses the data columns. They are in the netlist that `rom/program.py` writes, so LVS stays clean.

## Figures

Couplings and capacitances come from `signoff extract signoff/aarom_core.toml aarom_core` (build/extracted/aarom_core.spice), summed over every capacitor between the two nets, the coupling figures as `layout/coupling.py` prints them. Before is the drawing of commit 81fd3f5.

| extracted capacitance | before | after |
|---|---|---|
| bl15 to RBL | 1.391 fF | none extracted |
| DL3 to RDL | 0.134 fF | none extracted |
| largest other bitline to RBL or RDL | 0.034 fF (bl13 to RBL) | none extracted |
| largest other data line to RBL or RDL | none | none extracted |
| largest bitline to data line, for scale | 0.189 fF (BL0 to DL0) | 0.189 fF (BL0 to DL0) |
| bl15, all wire | 5.57 fF | 7.32 fF |
| bl0 and bl12, all wire | 5.98, 7.70 fF | 6.24, 8.11 fF |
| RBL, all wire | 14.25 fF | 15.51 fF |
| RDL, all wire | 1.40 fF | 1.47 fF |
| RWL, all wire | 0.92 fF | 1.03 fF |

bl15's 1.39 fF to RBL became 2.96 fF more to VSS (1.17 to 4.13 fF), the shield as a held neighbour. It is still lighter than the all-0 bitlines (bl12, 8.11 fF of wire and 16 drains against bl15's 8). Every bitline is 2.04 um longer with the replica pair and the dummy row, so the other bitlines' wire grew by 0.26 to 0.44 fF. RWL crosses one more gate (23, against a data wordline's 16) and a wider gap.

The replica cells' junctions in the same extractions, against a contacted data cell's (AD and PD on the bitline side, AS and PS on the source):

| device | AD | PD | AS | PS |
|---|---|---|---|---|
| data cell, before and after | 0.136 um2 | 1.48 um | 0.076 um2 | 0.78 um |
| replica cell on RWL, before | 0.136 um2 | 1.48 um | 0.136 um2 | 1.48 um |
| replica cell on RWL, after | 0.136 um2 | 1.48 um | 0.076 um2 | 0.78 um |

The core's area (`signoff run signoff/aarom_core.toml`, aarom_core.area_um2) went from 415.6 to 464.6 um2.

core_discharge (`benches/core/discharge.sp`, extracted core alone), from `signoff run signoff/aarom_core.toml` on this drawing and `signoff run signoff/aarom_core.toml --only drc,lvs,pex,spec` on a copy of commit 81fd3f5:

| corner | wl_to_dl_ns before | after | rwl_to_rdl_ns before | after |
|---|---|---|---|---|
| tt | 0.175 | 0.180 | 0.206 | 0.209 |
| ss_cold | 0.291 | 0.298 | 0.363 | 0.374 |
| ff_hot | 0.126 | 0.130 | 0.142 | 0.147 |
| sf_hot | 0.248 | 0.254 | 0.296 | 0.302 |
| fs_cold | 0.197 | 0.202 | 0.236 | 0.240 |

The replica's slack, as `docs/notes/aarom_core-extracted-replica-slack.md` measured it, comes from `benches/blocks/aarom_core_read.sp` at ss_cold through `benches/blocks/run.py --core extracted` (extracted core, sense block schematic, no mismatch), run on the extraction of commit 81fd3f5 and on this one:

| figure at ss_cold | before | after |
|---|---|---|
| detector trip after the all-0 data line is 250 mV below the sense trip point (the slack) | 0.179 ns | 0.181 ns |
| RWL to SAE, slowest read | 0.739 ns | 0.750 ns |
| margin0_mv of the deck | 549.5 mV | 549.5 mV |
| margin1_mv of the deck | 459.8 mV | 477.9 mV |
| DL3 at SAE, stored 1 on bl13 (read 2) | 1.092 V | 1.116 V |
| DL3 at SAE, stored 1 on bl15 (read 5) | 1.079 V | 1.106 V |

The slack did not fall (1 ps more): RBL is 1.26 fF heavier and RWL slower, while the data bitlines grew by 0.26 to 0.44 fF. The replica's load was left at k = 3. In the same run bit 3's stored 1 at SAE lay 24 mV below bits 0 to 2 before (read 2: 1.092 V against 1.117 V) and now lies within 1 mV of them, since RDL's and RBL's fall no longer reach DL3 and bl15.

The block deck's own run time grew from 207 and 235 core-seconds (two runs of the old core) to 1,193 core-seconds on the new one. That deck runs with ngspice's default integration and no rshunt, unlike every CI deck (`benches/options.inc`), and is not run in CI. Its DC sweep alone took 199 against 134 core-seconds when both extractions were run side by side, so most of the growth is in the transient. A copy of the new extraction with the dummies (and the six replica holds with bare drains) removed had not finished after 7.6 core-minutes, when it was stopped, so the dummies are not the cause. The cause was not found.

## Cost

The 67 dummy devices are simulated in every macro bench on the extracted core. Each pair of runs below was made side by side, on a copy of commit 81fd3f5 and on this drawing, and timed with `/usr/bin/time` (user and system):

| run | before | after | figures, before and after |
|---|---|---|---|
| `signoff sim signoff/aarom.toml access --corner tt` | 109.1 s | 114.1 s | access time 0.8031 and 0.8106 ns |
| `signoff sim signoff/aarom.toml margin --corner tt --samples 0` | 173.0 s | 181.5 s | margin0 624.6 and 624.3 mV, margin1 486.5 and 506.8 mV |
| `signoff sim signoff/aarom.toml model --corner tt` | 164.1 s | 165.6 s | model_margin 283.1 and 281.4 mV |
| `signoff run signoff/aarom_core.toml --only drc,lvs,pex,spec,faults` | 81.8 s | 79.5 s | |

The macro decks take about 5 % more CPU. If every macro bench of the clean-clone run grows alike, CI grows by about 700 core-seconds.

On this drawing `signoff sim signoff/aarom.toml access` also ran at ss_cold (1.3331 ns, 108.8 core-seconds) and sf_hot (1.0493 ns, 101.2 core-seconds) with no step-size stop; the old core was not run at those corners here.

## Margins of the stored 1s beside the replica, at sf_hot

The margin sequence reads stored 1s on bl15 since commit 81fd3f5: word 3 (row 0) after a read of column 0, then word 59 (row 14) in the same column. `signoff sim signoff/aarom.toml margin --corner sf_hot --samples 0` (no mismatch) ran once on the extraction of commit 81fd3f5 and once on this drawing (commit bb92c1f), and `benches/margin.py --each` gave each read's margin (trip point 612.9 mV for every bit in both runs):

| stored 1 | before | after |
|---|---|---|
| bl15, word 3, after the column change | 396.8 mV, the least of the run | 426.5 mV |
| bl15, word 59 | 429.3 mV | 458.7 mV |
| bit 3's lone 1 (bl13, word 29), first read | 444.6 mV | 470.6 mV |
| bit 1 in word 3 (bl7, column 3), after the column change | 415.0 mV | 415.3 mV, now the least of the run |
| bits 0 and 2's lone 1 (word 29), first read | 437.0 and 436.9 mV | 436.9 and 437.1 mV |

Before the shield, bl15's stored 1 read after a column change was 18 mV below bit 1's in the same read; after it, 11 mV above. Bit 3's lone 1 went from 8 mV above bits 0 and 2 to 34 mV above them, since RDL no longer pulls DL3 down. The least stored 1 of the run is now a read after a column change on a bitline that the replica does not reach. margin0 was 599.3 and 598.6 mV.
