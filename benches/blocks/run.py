#!/usr/bin/env python3
"""Run a block bench at one corner of the locked limits, outside signoff.

usage: benches/blocks/run.py DECK CORNER [--out DIR]

The deck is a plain ngspice deck that uses {vdd} and includes cells by paths
relative to the project root. The corner's models, temperature and supply are
put in front of it. Prints the deck's output and exits non-zero when ngspice
reports an error.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/aarom.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"run.py: no corner {name!r} in signoff/aarom.limits.toml")


def header(entry):
    process = entry["process"]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(entry.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(entry.get("cap"), "cap_typ")
    lines = [
        f"* {entry['name']}: {process}, {entry['vdd']} V, {entry['temp']} C",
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--out")
    args = parser.parse_args()
    deck = pathlib.Path(args.deck).resolve()
    entry = corner(args.corner)
    out = pathlib.Path(args.out or ROOT / "build/blocks" / deck.stem / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().splitlines(keepends=True)
    body = re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}", "".join(text[1:]))
    (out / "run.sp").write_text(text[0] + header(entry) + body)
    kit = MODELS.parents[1]
    (out / ".spiceinit").write_text((kit / "ngspice/.spiceinit").read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[1]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|no simulations run", result.stdout + result.stderr)
    if failed:
        sys.exit(f"run.py: ngspice failed, see {out / 'run.log'}")


if __name__ == "__main__":
    main()
