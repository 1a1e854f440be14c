#!/usr/bin/env python3
"""Draw the aarom_core cell from the stored pattern.

usage: layout/core.py [--contents rom/contents.hex] [--out build/gds/aarom_core.gds]
"""
import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rom"))
from program import (BITLINES, COLUMNS, REPLICA_COLUMNS, REPLICA_DISCHARGE, ROWS,  # noqa: E402
                     ContentsError, read_contents, stored)

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, METAL2_PIN, METAL2_TEXT = (19, 0), (10, 0), (10, 2), (10, 25)
BOUNDARY = (189, 4)

# rules, nm
CUT = 160                  # Cnt.a
CUT_IN_ACTIV = 70          # Cnt.c
CUT_IN_POLY = 70           # Cnt.d
CUT_TO_GATE = 110          # Cnt.f
ACTIV_SPACE = 210          # Act.b
ENDCAP = 180               # Gat.c
POLY_SPACE = 180           # Gat.b
POLY_TO_ACTIV = 70         # Gat.d
PSD_OVER_TIE = 30          # pSD.c1, pSD.d1
PSD_TO_NACTIV = 180        # pSD.d, pSD.c
WELL_OVER_PMOS = 310       # NW.c
WELL_TO_TIE = 240          # NW.e, NW.f
VIA = 190                  # V1.a
METAL2_SPACE = 210         # M2.b
VIA_END = VIA // 2 + 50    # V1.c1, Mn.c1: a metal line ends 50 past its via

# devices
L = 130
CELL_W = 400
PERIPHERY_W = 300          # precharge and mux

# the drawing
DRAIN = CUT_IN_ACTIV + CUT + CUT_TO_GATE                 # 340: a contacted end past the gate
SOURCE = 2 * CUT_TO_GATE + CUT                           # 380: a shared source between two gates
PAIR = 2 * DRAIN + 2 * L + SOURCE                        # 1320
PAIR_PITCH = PAIR + ACTIV_SPACE                          # 1530 along a bitline, two rows
PITCH = CELL_W + ACTIV_SPACE                             # 610 across
# data wordlines stop short of the replica (at least CELL_W + 2 * ENDCAP + POLY_SPACE, 940), and a vss shield runs
# halfway, so that bl15 and the first replica column each see it as a held neighbour at the array's pitch
REPLICA_GAP = 2 * PITCH                                  # 1220
STRIP = 2 * DRAIN + L                                    # 810: a precharge or mux device
LEVEL = STRIP - DRAIN + POLY_TO_ACTIV + 10               # 550: a level's gate row clears the next level's devices
END = CUT_IN_ACTIV + CUT // 2                            # 150: a cut's centre from its activ's end
TIE = 300
PAD = 320, 290                                           # metal1 on a cut and a via1 (M1.d)
PORT_PAD = 300, 310                                      # metal1 on a gate contact
ROW = 280                                                # metal1 vss row over the sources
WIRE2 = 240                                              # metal2 bitlines, stubs and bars
STRAP = 480
Y_STRAP_PITCH = WIRE2 + METAL2_SPACE                     # 450: metal2 straps joining each y's mux and hold gates

X0 = 800 + (COLUMNS - 1) * Y_STRAP_PITCH                 # centre of bitline 0, y straps left of the gate contacts
PAD_X = X0 - 530                                         # left gate contacts: wordlines, y and pcb
LEFT_ROW_END = X0 - CUT // 2 - 50                        # vss rows start just past bitline 0's source cut


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("aarom_core")

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, w, h):
        self.box(layer, x - w // 2, y - h // 2, x + w // 2, y + h // 2)

    def cut(self, x, y):
        self.centred(CONT, x, y, CUT, CUT)

    def via(self, x, y):
        self.centred(VIA1, x, y, VIA, VIA)

    def drain(self, x, y):
        """a cut, its metal1 pad and a via1 up to metal2"""
        self.cut(x, y)
        self.centred(METAL1, x, y, *PAD)
        self.via(x, y)

    def gate_contact(self, x, y):
        self.centred(GATPOLY, x, y, CUT + 2 * CUT_IN_POLY, CUT + 2 * CUT_IN_POLY)
        self.cut(x, y)
        self.centred(METAL1, x, y, *PORT_PAD)

    def label(self, text, layers, x, y, size=None):
        pin, text_layer = layers
        if size:
            self.centred(pin, x, y, *size)
        dbu = self.layout.dbu
        self.cell.shapes(self.layout.layer(*text_layer)).insert(db.DText(text, db.DTrans(x * dbu, y * dbu)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path), options)


def draw(words):
    d = Drawing()
    m1_port, m2_port, m2_name = (METAL1_PIN, METAL1_TEXT), (METAL2_PIN, METAL2_TEXT), (None, METAL2_TEXT)

    # across: bitlines 0..15, the replica columns, the dummy column, right gate contacts, vss strap, vdd strap
    data_x = [X0 + PITCH * bitline for bitline in range(BITLINES)]
    replica_x = [data_x[-1] + REPLICA_GAP + PITCH * column for column in range(REPLICA_COLUMNS)]
    every_x = data_x + replica_x
    dummy_x = replica_x[-1] + PITCH
    cell_x = every_x + [dummy_x]
    shield_x = data_x[-1] + REPLICA_GAP // 2
    right_pad = dummy_x + 500
    vss_x = right_pad + 200
    vdd_x = vss_x + STRAP + 300
    right = vdd_x + 800

    # along, from the bottom: substrate tie, mux levels, bitline holds, array, replica pair, dummy row, substrate tie,
    # precharge levels in the nwell
    bottom_tie = 80 + TIE // 2
    mux_top = [bottom_tie + TIE // 2 + PSD_OVER_TIE + PSD_TO_NACTIV + STRIP + LEVEL * (3 - level) for level in range(4)]
    holds = [mux_top[0] + ACTIV_SPACE + PAIR_PITCH * pair for pair in range(COLUMNS // 2)]
    array = holds[-1] + PAIR_PITCH
    pairs = [array + PAIR_PITCH * pair for pair in range(ROWS // 2)]
    replica_pair = array + PAIR_PITCH * (ROWS // 2)
    dummy_row = replica_pair + PAIR_PITCH
    top_tie = dummy_row + STRIP + PSD_TO_NACTIV + PSD_OVER_TIE + TIE // 2
    well = top_tie + TIE // 2 + WELL_TO_TIE
    precharge = [well + WELL_OVER_PMOS + LEVEL * level for level in range(4)]
    well_tie = precharge[3] + STRIP + PSD_TO_NACTIV + PSD_OVER_TIE + TIE // 2
    top = well_tie + TIE // 2 + WELL_TO_TIE

    sources = []

    def row_pair(base, contacted, kinds=("word", "word")):
        """Two rows on a shared grounded source across every column, each device with its own drain
        where contacted(row, index). A word row has the data columns' gate from the left contact and
        the replica and dummy columns' on a gate of their own tied to vss; the rwl row is one gate
        from the left contact; a dummy row is one gate tied to vss at the right. Returns the two
        gates' lower edges."""
        source_y = base + DRAIN + L + SOURCE // 2
        sources.append(source_y)
        for index, x in enumerate(cell_x):
            d.box(ACTIV, x - CELL_W // 2, base, x + CELL_W // 2, base + PAIR)
            d.cut(x, source_y)
            for row, y in ((0, base + END), (1, base + PAIR - END)):
                if contacted(row, index):
                    d.drain(x, y)
        d.box(METAL1, LEFT_ROW_END, source_y - ROW // 2, vss_x + STRAP, source_y + ROW // 2)
        d.via(vss_x + STRAP // 2, source_y)
        gates = (base + DRAIN, base + DRAIN + L + SOURCE)
        for gate, kind in zip(gates, kinds):
            if kind in ("word", "rwl"):
                end = data_x[-1] if kind == "word" else cell_x[-1]
                d.box(GATPOLY, PAD_X, gate, end + CELL_W // 2 + ENDCAP, gate + L)
                d.gate_contact(PAD_X, gate + L // 2)
            if kind in ("word", "dummy"):
                start = replica_x[0] if kind == "word" else data_x[0]
                d.box(GATPOLY, start - CELL_W // 2 - ENDCAP, gate, right_pad, gate + L)
                d.gate_contact(right_pad, gate + L // 2)
        d.box(METAL1, right_pad - 100, base + DRAIN + L // 2 - PORT_PAD[1] // 2, vss_x + STRAP,
              base + DRAIN + L + SOURCE + L // 2 + PORT_PAD[1] // 2)
        return gates

    # array: rows in pairs, each cell contacted where it stores a 0; the replica load cells' gates on vss, the
    # dummy column's drains bare
    for pair, base in enumerate(pairs):
        gates = row_pair(base, lambda row, index, pair=pair:
                         index in range(BITLINES, len(every_x))
                         or index < BITLINES and stored(words, 2 * pair + row, index) == 0)
        for row, gate in enumerate(gates):
            d.label(f"WL{2 * pair + row}", m1_port, PAD_X, gate + L // 2, PORT_PAD)

    # bitline holds: two row pairs like the array's, row r on y(3 - r) as the mux levels run; a drain on the bitline
    # where the bitline's column is not the row's y, the replica's gates on vss
    hold_gate = {}
    for pair, base in enumerate(holds):
        gates = row_pair(base, lambda row, index, pair=pair:
                         index < len(every_x) and index % COLUMNS != 3 - (2 * pair + row))
        for row, gate in enumerate(gates):
            hold_gate[3 - (2 * pair + row)] = gate + L // 2

    # replica row: the lower row of a pair drawn as the array's, its discharging cells in the middle replica columns;
    # its partner row and a row beyond are dummies on vss, so the replica cells do not sit at the tie
    gate, _ = row_pair(replica_pair, lambda row, index: row == 0 and index - BITLINES in REPLICA_DISCHARGE,
                       ("rwl", "dummy"))
    d.label("RWL", m1_port, PAD_X, gate + L // 2, PORT_PAD)

    # dummy row at the top edge: one strip a column, its bare drain towards the array, its source on vss
    source_y = dummy_row + STRIP - END
    sources.append(source_y)
    for x in cell_x:
        d.box(ACTIV, x - CELL_W // 2, dummy_row, x + CELL_W // 2, dummy_row + STRIP)
        d.cut(x, source_y)
    d.box(METAL1, LEFT_ROW_END, source_y - ROW // 2, vss_x + STRAP, source_y + ROW // 2)
    d.via(vss_x + STRAP // 2, source_y)
    gate = dummy_row + DRAIN
    d.box(GATPOLY, data_x[0] - CELL_W // 2 - ENDCAP, gate, right_pad, gate + L)
    d.gate_contact(right_pad, gate + L // 2)
    d.box(METAL1, right_pad - 100, gate + L // 2 - PORT_PAD[1] // 2, vss_x + STRAP, source_y + ROW // 2)

    # vss shield between bl15 and the replica columns, from the bottom tie to the bitlines' tops: it keeps the replica
    # bitline's and data line's full swing off bl15 and dl3. It is drawn on metal1 as well, because the drain pads on
    # metal1 still coupled bl15 to rbl by 0.13 fF past a shield on metal2 alone.
    shield_top = max(precharge) + END + VIA_END
    d.box(METAL2, shield_x - WIRE2 // 2, bottom_tie - VIA_END, shield_x + WIRE2 // 2, shield_top)
    d.box(METAL1, shield_x - WIRE2 // 2, bottom_tie, shield_x + WIRE2 // 2, shield_top)
    for y in [bottom_tie, top_tie] + sources:
        d.via(shield_x, y)

    # substrate ties under the mux and above the array, joined by the vss strap
    for y in (bottom_tie, top_tie):
        d.box(ACTIV, X0 - 460, y - TIE // 2, cell_x[-1] + 460, y + TIE // 2)
        d.box(PSD, X0 - 460 - PSD_OVER_TIE, y - TIE // 2 - PSD_OVER_TIE, cell_x[-1] + 460 + PSD_OVER_TIE, y + TIE // 2 + PSD_OVER_TIE)
        for x in cell_x:
            d.cut(x, y)
        d.box(METAL1, X0 - 460, y - 130, vss_x + STRAP, y + 130)
        d.via(vss_x + STRAP // 2, y)
    d.box(METAL2, vss_x, bottom_tie - VIA_END, vss_x + STRAP, top_tie + VIA_END)
    d.label("VSS", m2_port, vss_x + STRAP // 2, (bottom_tie + top_tie) // 2, (STRAP, 2000))

    # precharge pmos: level c holds column c of every bit, and level 3 the replica columns
    bitline_top = {}
    for index, x in enumerate(every_x):
        base = precharge[index % COLUMNS if index < BITLINES else 3]
        d.box(ACTIV, x - PERIPHERY_W // 2, base, x + PERIPHERY_W // 2, base + STRIP)
        d.drain(x, base + END)
        d.drain(x, base + STRIP - END)
        d.box(METAL2, x - WIRE2 // 2, base + STRIP - END - VIA_END, x + WIRE2 // 2, well_tie)
        bitline_top[index] = base + END + VIA_END
    for level, base in enumerate(precharge):
        gate = base + DRAIN
        d.box(GATPOLY, PAD_X, gate, data_x[-1] + PERIPHERY_W // 2 + ENDCAP, gate + L)
        d.gate_contact(PAD_X, gate + L // 2)
        d.label(f"PCB{level}", m1_port, PAD_X, gate + L // 2, PORT_PAD)
    gate = precharge[3] + DRAIN
    d.box(GATPOLY, replica_x[0] - PERIPHERY_W // 2 - ENDCAP, gate, right_pad, gate + L)
    d.gate_contact(right_pad, gate + L // 2)
    d.label("PCBR", m1_port, right_pad, gate + L // 2, PORT_PAD)
    d.box(PSD, X0 - 720, precharge[0] - PSD_TO_NACTIV, cell_x[-1] + 680, precharge[3] + STRIP + PSD_TO_NACTIV)
    d.box(NWELL, X0 - 760, well, cell_x[-1] + 800, top)

    # nwell tie under the vdd bar
    d.box(ACTIV, X0 - 460, well_tie - TIE // 2, cell_x[-1] + 460, well_tie + TIE // 2)
    for x in cell_x:
        d.cut(x, well_tie)
        d.via(x, well_tie)
    d.box(METAL1, X0 - 460, well_tie - 130, cell_x[-1] + 460, well_tie + 130)
    d.box(METAL2, X0 - 460, well_tie - 150, vdd_x + 400, well_tie + 150)
    d.label("VDD", m2_port, X0, well_tie, (600, 300))

    # column mux: level 3 - c holds column c of every bit, level 0 (next to the array) the replica columns
    bars = mux_top[3] - STRIP + END
    bitline_bottom = {}
    for index, x in enumerate(every_x):
        base = mux_top[3 - index % COLUMNS if index < BITLINES else 0]
        d.box(ACTIV, x - PERIPHERY_W // 2, base - STRIP, x + PERIPHERY_W // 2, base)
        d.drain(x, base - END)
        d.drain(x, base - STRIP + END)
        d.box(METAL2, x - WIRE2 // 2, base - STRIP + END + VIA_END, x + WIRE2 // 2, bars)
        bitline_bottom[index] = base - END - VIA_END
    mux_gate = {}
    for level, base in enumerate(mux_top):
        gate = base - DRAIN - L
        d.box(GATPOLY, PAD_X, gate, data_x[-1] + PERIPHERY_W // 2 + ENDCAP, gate + L)
        d.gate_contact(PAD_X, gate + L // 2)
        d.label(f"Y{3 - level}", m1_port, PAD_X, gate + L // 2, PORT_PAD)
        mux_gate[3 - level] = gate + L // 2

    # y straps: each hold row's gate joined to its mux level's on metal2, nested left of the gate contacts, y3's over them
    for column in range(COLUMNS):
        x = PAD_X - Y_STRAP_PITCH * (COLUMNS - 1 - column)
        low, high = mux_gate[column], hold_gate[column]
        for y in (low, high):
            d.box(METAL1, x - VIA_END, y - PAD[1] // 2, PAD_X, y + PAD[1] // 2)
            d.via(x, y)
        d.box(METAL2, x - WIRE2 // 2, low - VIA_END, x + WIRE2 // 2, high + VIA_END)

    # replica mux gates on vdd, through the vdd strap
    gate = mux_top[0] - DRAIN - L
    d.box(GATPOLY, replica_x[0] - PERIPHERY_W // 2 - ENDCAP, gate, right_pad, gate + L)
    d.gate_contact(right_pad, gate + L // 2)
    d.box(METAL1, right_pad - 100, gate + L // 2 - PORT_PAD[1] // 2, vdd_x + 400, gate + L // 2 + PORT_PAD[1] // 2)
    d.via(vdd_x + 200, gate + L // 2)
    d.box(METAL2, vdd_x, gate + L // 2 - VIA_END, vdd_x + 400, well_tie + 150)

    # data lines: a metal2 bar under each bit's four columns, and one under the replica's
    for bit in range(BITLINES // COLUMNS):
        first, last = data_x[COLUMNS * bit], data_x[COLUMNS * bit + COLUMNS - 1]
        d.box(METAL2, first - VIA_END, bars - WIRE2 // 2, last + VIA_END, bars + WIRE2 // 2)
        d.label(f"DL{bit}", m2_port, (first + last) // 2, bars, (last - first, WIRE2))
    first, last = replica_x[0], replica_x[-1]
    d.box(METAL2, first - VIA_END, bars - WIRE2 // 2, last + VIA_END, bars + WIRE2 // 2)
    d.label("RDL", m2_port, (first + last) // 2, bars, (last - first, WIRE2))

    # bitlines on metal2, the replica's shorted over the top tie
    for index, x in enumerate(every_x):
        d.box(METAL2, x - WIRE2 // 2, bitline_bottom[index], x + WIRE2 // 2, bitline_top[index])
        if index < BITLINES:
            d.label(f"BL{index}", m2_name, x, (array + replica_pair) // 2)
    d.box(METAL2, first - WIRE2 // 2, top_tie - WIRE2 // 2, last + WIRE2 // 2, top_tie + WIRE2 // 2)
    d.label("RBL", m2_name, (first + last) // 2, top_tie)

    d.box(BOUNDARY, 0, 0, right, top)
    return d


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--contents", default="rom/contents.hex")
    parser.add_argument("--out", default="build/gds/aarom_core.gds")
    args = parser.parse_args()
    try:
        words = read_contents(args.contents)
    except ContentsError as error:
        sys.exit(f"core.py: {error}")
    draw(words).write(pathlib.Path(args.out))


if __name__ == "__main__":
    main()
