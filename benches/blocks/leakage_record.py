#!/usr/bin/env python3
"""Writes the leakage record from the output of benches/blocks/leakage.sp.

usage: benches/blocks/leakage_record.py LOG RECORD
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import provenance  # noqa: E402

DEVICES = [
    ("cell_na", "array cell, sg13_lv_nmos", 0.40),
    ("mux_na", "column mux, sg13_lv_nmos", 0.30),
    ("precharge_na", "bitline precharge, sg13_lv_pmos", 0.30),
    ("wordline_pmos_na", "wordline driver pull-up, sg13_lv_pmos", 1.6),
]


def main(log, record):
    text = open(log).read()
    values = dict(re.findall(r"^(\w+_na) = (\S+)$", text, re.M))
    rows = []
    for name, device, width in DEVICES:
        if name not in values:
            sys.exit(f"leakage_record.py: {log} has no {name}")
        current = float(values[name])
        if not current > 0:
            sys.exit(f"leakage_record.py: {name} = {current} is not a positive current")
        rows.append(f"| {device} | {width:.2f} | {current:.3f} | {current / width:.2f} |")
    lines = [
        "# Off current at ff_hot",
        "",
        "Each device has the full supply across it with its gate off, as in standby "
        "(ff corner, 1.32 V, 85 C, L = 0.13 um). Written by `make leakage` from a DC run of "
        f"`benches/blocks/leakage.sp` on the schematic devices, on {provenance.code_state()}.",
        "",
        "| device | W (um) | off current (nA) | nA/um |",
        "|---|---|---|---|",
        *rows,
        "",
    ]
    open(record, "w").write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
