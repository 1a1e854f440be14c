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
import re
import sys

LIMIT_FF = 0.2
BITLINES = [f"bl{index}" for index in range(16)]
DATA_LINES = [f"dl{bit}" for bit in range(4)]
REPLICA = ["rbl", "rdl"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class CouplingError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read(path, cell):
    """The nets and the capacitors (net, net, farads) of `cell`."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: cannot read: {error}")
    nets, capacitors, inside, found = set(), [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            if inside:
                nets.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword.startswith("c"):
            if len(words) != 4:
                raise CouplingError(f"{path}:{number}: capacitor line does not parse: {line}")
            try:
                farads = value(words[3])
            except ValueError:
                raise CouplingError(f"{path}:{number}: capacitor value {words[3]!r} does not parse") from None
            if farads < 0:
                raise CouplingError(f"{path}:{number}: negative capacitor value {words[3]!r}")
            capacitors.append((words[1].lower(), words[2].lower(), farads))
            nets.update((words[1].lower(), words[2].lower()))
        else:
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    if not found:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise CouplingError(f"{path}: {cell} has no capacitors; is it the extraction?")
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
