#!/usr/bin/env python3
"""Capacitive coupling of the data bitlines and data lines to the replica, from the extracted core.

usage: layout/coupling.py EXTRACTED_NETLIST [--cell aarom_core]

Sums every capacitor between each data bitline (BL0..BL15) or data line (DL0..DL3) and the
replica bitline RBL or the replica data line RDL, prints the largest sum of each kind in fF, then
`coupling: pass` or `coupling: fail`. Exits 0 on pass, 1 when a pair couples more than 0.2 fF,
2 when the netlist cannot be read: a missing file or cell, a net that is not there, no
capacitor at all, or a capacitor line that does not parse.

Net names are matched without regard to case, as the extraction writes some in lower case
(bl15, rbl) and the ports as the schematic names them (DL3, RDL).
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model.netlist import NetlistError, subckts  # noqa: E402

LIMIT_FF = 0.2
BITLINES = [f"bl{index}" for index in range(16)]
DATA_LINES = [f"dl{bit}" for bit in range(4)]
REPLICA = ["rbl", "rdl"]


class CouplingError(Exception):
    pass


def read(path, cell):
    """The nets and the capacitors (net, net, farads) of `cell`, through the project's netlist reader."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: cannot read: {error}")
    try:
        found = subckts(text)
    except NetlistError as error:
        raise CouplingError(f"{path}: {error}") from None
    if cell not in found:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    block = found[cell]
    capacitors = []
    for element in block.capacitors:
        if element.value < 0:
            raise CouplingError(f"{path}: negative capacitor value in {element.line!r}")
        capacitors.append((element.nets[0].lower(), element.nets[1].lower(), element.value))
    if not capacitors:
        raise CouplingError(f"{path}: {cell} has no capacitors; is it the extraction?")
    nets = set(block.nets()) | {port.lower() for port in block.ports}
    missing = [net for net in BITLINES + DATA_LINES + REPLICA if net not in nets]
    if missing:
        raise CouplingError(f"{path}: {cell} has no net {', '.join(net.upper() for net in missing)}")
    return nets, capacitors


def couplings(capacitors):
    """The summed capacitance of every pair of a data net and a replica net, in fF."""
    total = {(victim, aggressor): 0.0 for victim in BITLINES + DATA_LINES for aggressor in REPLICA}
    for a, b, farads in capacitors:
        for pair in ((a, b), (b, a)):
            if pair in total:
                total[pair] += farads * 1e15
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="aarom_core")
    args = parser.parse_args()
    try:
        _, capacitors = read(args.netlist, args.cell.lower())
    except CouplingError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        print("coupling: fail")
        sys.exit(2)

    total = couplings(capacitors)
    over = []
    for victims, kind in ((BITLINES, "bitline"), (DATA_LINES, "data_line")):
        for aggressor in REPLICA:
            worst = max(victims, key=lambda victim: total[(victim, aggressor)])
            figure = total[(worst, aggressor)]
            verdict = "fail" if figure > LIMIT_FF else "pass"
            pair = f"{worst.upper()} to {aggressor.upper()}" if figure > 0 else "no capacitor"
            print(f"{kind}_to_{aggressor}_max_ff = {figure:.4f} {pair}, at most {LIMIT_FF} {verdict}")
    for (victim, aggressor), figure in sorted(total.items()):
        if figure > LIMIT_FF:
            over.append(f"{victim.upper()} to {aggressor.upper()} {figure:.4f} fF")
    if over:
        for line in over:
            print(f"over {LIMIT_FF} fF: {line}")
        print("coupling: fail")
        sys.exit(1)
    print("coupling: pass")


if __name__ == "__main__":
    main()
