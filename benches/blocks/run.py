#!/usr/bin/env python3
"""Run a block bench at one corner of the locked limits, outside signoff.

usage: benches/blocks/run.py DECK CORNER [--out DIR] [--core schematic|extracted]

The deck is a plain ngspice deck that uses {vdd} and includes cells by paths
relative to the project root, or by $ROOT as the macro's decks do. The corner's
models, temperature and supply are put in front of it. A deck that includes the
top cell aarom gets the six leaf blocks as well, as signoff supplies them. With
--core extracted, aarom_core comes from build/extracted/aarom_core.spice (made
by `signoff extract signoff/aarom_core.toml aarom_core`). Prints the deck's
output and exits non-zero when ngspice reports an error.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["aarom_alatch", "aarom_rowdec", "aarom_coldec", "aarom_core", "aarom_sense", "aarom_ctrl", "aarom_decap"]
EXTRACTED_CORE = ROOT / "build/extracted/aarom_core.spice"


class RunError(Exception):
    pass


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/aarom.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise RunError(f"no corner {name!r} in signoff/aarom.limits.toml")


def header(entry):
    process = entry["process"]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(entry.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(entry.get("cap"), "cap_typ")
    lines = [
        f"* {entry['name']}: {process}, {entry['vdd']} V, {entry['temp']} C, {res}, {cap}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".include {STDCELL}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
        ".options num_threads=1",
    ]
    return "\n".join(lines) + "\n"


def cell_path(cell, core):
    if cell == "aarom_core" and core == "extracted":
        if not EXTRACTED_CORE.is_file():
            raise RunError(f"{EXTRACTED_CORE} is missing: run signoff extract signoff/aarom_core.toml aarom_core")
        return EXTRACTED_CORE
    return ROOT / "cells" / f"{cell}.spice"


def body(text, core):
    def include(match):
        path = match.group(2).replace("$ROOT", str(ROOT))
        path = pathlib.Path(path) if path.startswith("/") else ROOT / path
        if path.resolve() == (ROOT / "cells/aarom_core.spice").resolve():
            path = cell_path("aarom_core", core)
        lines = f"{match.group(1)}{path}"
        if path.resolve() == (ROOT / "cells/aarom.spice").resolve():
            lines += "".join(f"\n.include {cell_path(cell, core)}" for cell in LEAVES)
        return lines

    text = re.sub(r"(?im)^(\.include\s+)(\S+)", include, text)
    # leaf blocks that the deck instantiates without including them, as signoff supplies them
    used = [cell for cell in LEAVES if re.search(rf"(?im)^(x\S*|\+)\s.*\s{cell}\s*$", text)]
    missing = [cell for cell in used if not re.search(rf"(?im)^\.include\s+\S*/{cell}\.spice\s*$", text)]
    return "".join(f".include {cell_path(cell, core)}\n" for cell in missing) + text


def prepare(deck, entry, out, core="schematic"):
    deck = pathlib.Path(deck).resolve()
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().splitlines(keepends=True)
    (out / "run.sp").write_text(text[0] + header(entry) + body("".join(text[1:]), core))
    (out / ".spiceinit").write_text((KIT / "libs.tech/ngspice/.spiceinit").read_text())
    return out


def simulate(out):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|no simulations run|timestep too small", log)
    return result.stdout, not failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--out")
    parser.add_argument("--core", choices=["schematic", "extracted"], default="schematic")
    args = parser.parse_args()
    try:
        entry = corner(args.corner)
        out = prepare(args.deck, entry, args.out or ROOT / "build/blocks" / pathlib.Path(args.deck).stem / args.corner, args.core)
    except RunError as error:
        sys.exit(f"run.py: {error}")
    output, ok = simulate(out)
    sys.stdout.write(output)
    if not ok:
        sys.exit(f"run.py: ngspice failed, see {out / 'run.log'}")


if __name__ == "__main__":
    main()
