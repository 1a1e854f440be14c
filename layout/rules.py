#!/usr/bin/env python3
"""Measure two of the kit's layout rules on a drawn cell: LU.b and wide-metal spacing.

usage: layout/rules.py GDS [--cell aarom_core]

Prints one line per figure, then `rules: pass` or `rules: fail`; exits 0 only
on pass, 1 when a rule fails, 2 when the input cannot be read.

Layer numbers are read from the kit's layers_def.drc under $PDK_ROOT. The cell
is flattened from its top; every layer is merged before it is measured.

Readings of the rule text (SG13G2 layout rules, 5.16, 5.17, 5.25, 7.2.2):

LU.b, "max. space from any portion of N+Activ inside PWell to a pSD-PWell tie,
20 um". PWell is everywhere outside NWell and PWell:block (46/21), as in the
kit's deck. N+ active is Activ not under pSD or nSD:block (7/21); the gate area
is part of it, as in the kit's deck. A tie is pSD Activ in PWell that carries
at least one Cont: the kit's deck also counts uncontacted pSD Activ, which ties
nothing. The space is Euclidean, from each point of N+ active to the nearest
point of a tie, and the figure is its largest value over all N+ active. It is
found by bisection on the distance d: N+ active less the ties grown by a disc
of radius d (a 512-gon through the circle, under 1 nm pessimistic at 20 um)
is empty for d at or above the figure. The kit's deck instead flags whole N+
shapes that no tie reaches within 20 um, which passes a long shape with a tie
at one end.

Wide-metal spacing, "min. space of lines if at least one line is wider than W
and the parallel run is more than L": M1.e (W 0.3, L 1.0, space 0.22), M1.f
and Mn.f (W 10, L 10, space 0.6), Mn.e for Metal2..5 (W 0.39, L 1.0, space
0.24), TM2.bR (W 5, L 50, space 5; not within IND). A wide line is the part of
the layer that survives shrinking and regrowing by W/2 (wider than W in both
directions), as in the kit's deck. Spaces are edge to edge, between facing
parallel edges (projection metrics), between shapes and within one shape
(notches), and shielded by any shape of the layer in between. The layer is
checked against itself and a space counts only over the part of a facing edge
that lies on a wide line's edge; the kit's deck checks the layer against its
own wide part, where shielding hides the space between two wide lines. The
parallel run is the length of a connected stretch of such space below the
threshold, measured along the edges: the kit's deck takes each pair of facing
edges alone, so a neighbour with a jog passes there when each straight piece
is shorter than L; here the pieces join into one run. The figure per rule is
the least space s such that the space at or below s beside wide lines runs
longer than L; a violation is each connected stretch below the required space
that runs longer than L. Spaces are searched up to four times the required
space; none within that prints as none. A pair of edges that are neither
horizontal nor vertical is taken alone, its run the longer side of its box.
"""

import argparse
import math
import os
import re
import sys

import klayout.db as db

CELL = "aarom_core"
LAYERS_DEF = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

LU_B_UM = 20.0
DISC_POINTS = 512

# name, layer, width above, run above, least space (um)
WIDE_RULES = [
    ("metal1_wide", "metal1_drw", 0.3, 1.0, 0.22),
    ("metal1_wide10", "metal1_drw", 10.0, 10.0, 0.6),
] + [
    rule
    for n in range(2, 6)
    for rule in (
        (f"metal{n}_wide", f"metal{n}_drw", 0.39, 1.0, 0.24),
        (f"metal{n}_wide10", f"metal{n}_drw", 10.0, 10.0, 0.6),
    )
] + [
    ("topmetal2_wide", "topmetal2_drw", 5.0, 50.0, 5.0),
]
WIDE_EXCLUDE = {"topmetal2_wide": "ind_drw"}
SEARCH = 4.0

USED = ["activ_drw", "cont_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "ind_drw"] + sorted(
    {r[1] for r in WIDE_RULES})


class InputError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set: the layer numbers come from the kit's layers_def.drc")
    path = os.path.join(root, LAYERS_DEF)
    try:
        text = open(path).read()
    except OSError as e:
        raise InputError(f"cannot read {path}: {e}")
    table = {m[0]: (int(m[1]), int(m[2]))
             for m in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    missing = [n for n in USED if n not in table]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    return {n: table[n] for n in USED}


def load(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    if os.path.getsize(path) == 0:
        raise InputError(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:
        raise InputError(f"cannot read {path}: {e}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise InputError(f"{path} has no cell {cell_name} (top cells: {tops})")
    return layout, cell


def flat(layout, cell, ld):
    index = layout.find_layer(ld[0], ld[1])
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell, index)).merged()


def um(v, dbu):
    return v * dbu


def disc(r, n=DISC_POINTS):
    # vertices on the circle: the grown tie stays inside the true disc
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)),
                                round(r * math.sin(2 * math.pi * k / n))) for k in range(n)])


def lu_b(reg, dbu):
    pwell_out = reg["nwell_drw"] + reg["pwell_block"]
    nplus = (reg["activ_drw"] - reg["psd_drw"] - reg["nsd_block"] - pwell_out).merged()
    ties = ((reg["activ_drw"] & reg["psd_drw"]) - pwell_out).merged()
    ties = ties.interacting(reg["cont_drw"] & ties)
    name = "lu_b_max_um"
    limit = f"(limit {LU_B_UM:.1f})"
    if nplus.is_empty():
        return False, f"{name} = none (no N+ active outside NWell) {limit} fail"
    if ties.is_empty():
        return False, f"{name} = none (no contacted substrate tie) {limit} fail"

    edges = list(ties.edges().each())

    def left(d):
        # ties grown by d: the ties and a disc swept along each of their edges
        if d == 0:
            return nplus - ties
        p = disc(d)
        return nplus - ties - db.Region([p.minkowski_sum(e, False) for e in edges])

    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, int(math.hypot(box.width(), box.height())) + 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if left(mid).is_empty():
            hi = mid
        else:
            lo = mid
    worst = next(left(lo).each()).bbox().center()
    d = um(hi, dbu)
    ok = d <= LU_B_UM
    at = f"at ({um(worst.x, dbu):.2f}, {um(worst.y, dbu):.2f})"
    return ok, f"{name} = {d:.2f} {limit} {at} {'pass' if ok else 'fail'}"


def axis(edge):
    if edge.dy() == 0:
        return 0
    if edge.dx() == 0:
        return 1
    return None


def facing_markers(metal, wide, window):
    """(space, run axis, marker) for each space beside a wide line's edge."""
    wide_edges = wide.edges() & metal.edges()
    lines = {}
    for e in wide_edges.each():
        a = axis(e)
        if a is not None:
            span = (e.p1.x, e.p2.x) if a == 0 else (e.p1.y, e.p2.y)
            key = (a, e.p1.y if a == 0 else e.p1.x)
            lines.setdefault(key, []).append((min(span), max(span)))
    pairs = metal.space_check(window, False, db.Region.Projection, None, None, None, True)
    out = []
    for ep in pairs.each():
        f, s = ep.first, ep.second
        g = ep.distance()
        a = axis(f)
        if a is None or axis(s) != a:
            on = (db.Edges([f]) & wide_edges) + (db.Edges([s]) & wide_edges)
            if not on.is_empty():
                out.append((g, None, ep.polygon(0)))
            continue
        # stretch of the pair along the run axis, and the parts of it on wide edges
        spans = [sorted((e.p1.x, e.p2.x) if a == 0 else (e.p1.y, e.p2.y)) for e in (f, s)]
        lo, hi = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
        if hi <= lo:
            continue
        across = sorted([f.p1.y, s.p1.y] if a == 0 else [f.p1.x, s.p1.x])
        for e in (f, s):
            for p, q in lines.get((a, e.p1.y if a == 0 else e.p1.x), []):
                p, q = max(p, lo), min(q, hi)
                if q <= p:
                    continue
                b = db.Box(p, across[0], q, across[1]) if a == 0 else db.Box(across[0], p, across[1], q)
                out.append((g, a, db.Polygon(b)))
    return out


def runs(markers, keep, run_min):
    """connected stretches of kept space whose run exceeds run_min: list of bboxes."""
    found = []
    for a in (0, 1):
        r = db.Region([m for g, ax, m in markers if ax == a and keep(g)]).merged()
        for p in r.each():
            b = p.bbox()
            if (b.width() if a == 0 else b.height()) > run_min:
                found.append(b)
    for g, ax, m in markers:
        if ax is None and keep(g):
            e = m.bbox()
            if max(e.width(), e.height()) > run_min:
                found.append(e)
    return found


def wide_space(reg, dbu, name, layer, width, run, space):
    metal = reg[layer]
    if name in WIDE_EXCLUDE:
        checked = metal - reg[WIDE_EXCLUDE[name]]
    else:
        checked = metal
    half = int(round(width / dbu / 2))
    wide = checked.sized(-half).sized(half) & checked
    run_min = int(round(run / dbu))
    limit_dbu = int(round(space / dbu))
    window = int(round(SEARCH * space / dbu))
    label = f"{name}_space_min_um"
    rule = f"(limit {space:.2f}, width > {width:g}, run > {run:g})"
    if wide.is_empty():
        return True, f"{label} = none (no line wider than {width:g}) {rule} violations 0 pass"
    markers = facing_markers(metal, wide, window)
    bad = runs(markers, lambda g: g < limit_dbu, run_min)
    least = None
    gaps = sorted({g for g, _, _ in markers})
    lo, hi = -1, len(gaps)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if runs(markers, lambda g, t=gaps[mid]: g <= t, run_min):
            hi = mid
        else:
            lo = mid
    if hi < len(gaps):
        least = gaps[hi]
    ok = not bad
    verdict = "pass" if ok else "fail"
    if least is None:
        return ok, f"{label} = none within {um(window, dbu):.2f} {rule} violations {len(bad)} {verdict}"
    where = bad[0] if bad else runs(markers, lambda g: g <= least, run_min)[0]
    c = where.center()
    at = f"at ({um(c.x, dbu):.2f}, {um(c.y, dbu):.2f})"
    return ok, f"{label} = {um(least, dbu):.2f} {rule} violations {len(bad)} {at} {verdict}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a drawn cell")
    ap.add_argument("gds")
    ap.add_argument("--cell", default=CELL)
    args = ap.parse_args(argv)
    try:
        layers = kit_layers()
        layout, cell = load(args.gds, args.cell)
    except InputError as e:
        print(f"rules: error: {e}", file=sys.stderr)
        print("rules: fail")
        return 2
    dbu = layout.dbu
    reg = {n: flat(layout, cell, ld) for n, ld in layers.items()}
    results = [lu_b(reg, dbu)] + [wide_space(reg, dbu, *r) for r in WIDE_RULES]
    for _, line in results:
        print(line)
    ok = all(r[0] for r in results)
    print(f"rules: {'pass' if ok else 'fail'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
