#!/usr/bin/env python3
"""Energy per read, standby current and access time at every corner of the locked limits.

usage: benches/corners.py [--jobs 4] [--record docs/records/energy.md] [--out build/corners]

CI judges energy at tt and standby at ff_hot alone; this runs the energy, standby
and access benches at all five corners, one `signoff sim signoff/aarom.toml BENCH
--corner C` a run folder (OUT/BENCH_C), and reads each figure from the run's own
spec/values.csv. A run that stops, a figure it cannot read, or a figure taken at
another corner than asked is a failure, never a zero. Exits non-zero on any failure.
"""
import argparse
import concurrent.futures
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import provenance  # noqa: E402
CONFIG = "signoff/aarom.toml"
LIMITS = ROOT / "signoff/aarom.limits.toml"

# bench, the spec row that holds its figure, the unit signoff prints
BENCHES = [
    ("energy", "energy", "pJ"),
    ("standby", "standby", "uA"),
    ("access", "access_time", "ns"),
]


class FigureError(Exception):
    pass


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return [entry for entry in limits["corner"]]


def limit(row):
    limits = tomllib.loads(LIMITS.read_text())
    for spec in limits["spec"]:
        if spec["name"] == row:
            return spec.get("max"), spec.get("corners")
    raise FigureError(f"no spec row {row!r} in {LIMITS.name}")


def read_figure(values, row, corner, unit):
    """The figure of ROW at CORNER from a signoff spec/values.csv."""
    path = pathlib.Path(values)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: not a values table (header {reader.fieldnames})")
        rows = [entry for entry in reader if entry["row"] == row]
    if not rows:
        raise FigureError(f"{path}: no row {row!r}")
    taken = [entry for entry in rows if entry["where"] == corner]
    if not taken:
        where = ", ".join(sorted({entry["where"] for entry in rows}))
        raise FigureError(f"{path}: row {row!r} taken at {where}, not at {corner}")
    if len(taken) > 1:
        raise FigureError(f"{path}: row {row!r} appears {len(taken)} times at {corner}")
    entry = taken[0]
    if entry["unit"] != unit:
        raise FigureError(f"{path}: row {row!r} in {entry['unit']!r}, expected {unit!r}")
    try:
        value = float(entry["value"])
    except ValueError:
        raise FigureError(f"{path}: row {row!r} value {entry['value']!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{path}: row {row!r} value {entry['value']!r} is not finite")
    return value


def core_source(folder):
    """extracted or schematic: which aarom_core the run simulated, from its cells.spice."""
    decks = sorted(pathlib.Path(folder).glob("spec/*/*/cells.spice"))
    if not decks:
        return "unknown"
    text = decks[0].read_text()
    match = re.search(r"(?ims)^\.subckt aarom_core\b.*?^\.ends", text)
    if not match:
        return "unknown"
    # the extraction gives every device its drawn areas and pre_layout=0
    return "extracted" if "pre_layout=0" in match.group(0) else "schematic"


def one(bench, row, unit, corner, out):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = out / f"{bench}_{corner}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    entry = {"bench": bench, "corner": corner, "seconds": seconds, "folder": folder, "log": log,
             "code": result.returncode, "value": None, "error": None, "core": core_source(folder)}
    try:
        entry["value"] = read_figure(folder / "spec/values.csv", row, corner, unit)
    except FigureError as error:
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        # signoff's own verdict on the row says why it holds no figure
        said = [line for line in lines if line.startswith(f"row {row},")] or lines[-2:]
        text = str(error).replace(f"{ROOT}/", "")
        entry["error"] = f"{text}; signoff sim exit {result.returncode}: {' / '.join(said) or 'no output'}"
    return entry


def cell(entry, unit):
    if entry is None:
        return "not run"
    if entry["value"] is None:
        return "FAIL"
    return f"{entry['value']:.3g} {unit}" if unit != "pJ" else f"{entry['value']:.3f} {unit}"


def record(results, entries, path):
    by = {(entry["bench"], entry["corner"]): entry for entry in results}
    lines = [
        "# Energy, standby and access per corner",
        "",
        f"Generated by `{' '.join(['python3', 'benches/corners.py'] + sys.argv[1:])}` on {datetime.date.today().isoformat()}, on {provenance.code_state()}; do not edit. "
        "Each figure is signoff's own, read from `spec/values.csv` of the run's folder "
        "`build/corners/BENCH_CORNER`, made by `signoff sim signoff/aarom.toml BENCH --corner CORNER`. "
        "The core column says which aarom_core the run simulated (from its cells.spice); "
        "the other blocks are schematics with estimated wire loads, and the core's extracted wires "
        "are plain capacitors that do not follow the capacitance corner.",
        "",
    ]
    notes = []
    for bench, row, unit in BENCHES:
        bound, only = limit(row)
        where = f"at {', '.join(only)} in CI" if only else "at every corner in CI"
        notes.append(f"{row} at most {bound} {unit} {where}")
    lines += ["Limits: " + "; ".join(notes) + ". Elsewhere the limit is shown for reference only.", ""]
    lines += [
        "| corner | process | vdd | temp | energy per read | standby current | access time |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in entries:
        name = corner["name"]
        figures = [cell(by.get((bench, name)), unit) for bench, _, unit in BENCHES]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} V | {corner['temp']} C | " + " | ".join(figures) + " |")
    lines += ["", "## Runs", "", "| bench | corner | figure | core | run time | folder |", "|---|---|---|---|---|---|"]
    for entry in results:
        unit = {bench: unit for bench, _, unit in BENCHES}[entry["bench"]]
        figure = cell(entry, unit)
        folder = entry["folder"].relative_to(ROOT) if entry["folder"].is_relative_to(ROOT) else entry["folder"]
        lines.append(f"| {entry['bench']} | {entry['corner']} | {figure} | {entry['core']} | {entry['seconds']:.0f} s | `{folder}` |")
    lines += ["", "Run time is the wall time of the whole `signoff sim` command (the core's extraction and the "
              "simulation), with up to four runs side by side on a machine shared with other work.", ""]
    lines += ["## Failures", ""]
    failures = [entry for entry in results if entry["value"] is None or entry["core"] != "extracted"]
    if not failures:
        lines.append("None: every run finished and printed its figure at the corner asked, on the extracted core.")
    for entry in failures:
        why = entry["error"] if entry["value"] is None else f"core was {entry['core']}, not extracted"
        lines.append(f"- {entry['bench']} at {entry['corner']}: {why}")
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record")
    parser.add_argument("--out", default=str(ROOT / "build/corners"))
    parser.add_argument("--bench", action="append", choices=[bench for bench, _, _ in BENCHES],
                        help="only these benches (default: all)")
    parser.add_argument("--corner", action="append", help="only these corners (default: all five)")
    args = parser.parse_args()
    if args.jobs < 1 or args.jobs > 4:
        sys.exit("corners.py: --jobs must be 1 to 4")
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    entries = corners()
    if args.corner:
        unknown = set(args.corner) - {entry["name"] for entry in entries}
        if unknown:
            sys.exit(f"corners.py: no corner {', '.join(sorted(unknown))} in {LIMITS.name}")
        entries = [entry for entry in entries if entry["name"] in args.corner]
    benches = [b for b in BENCHES if not args.bench or b[0] in args.bench]
    # the longest bench first, so that the short ones fill in at the end
    jobs = [(bench, row, unit, entry["name"]) for bench, row, unit in benches for entry in entries]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one, *job, out) for job in jobs]
        for future in futures:
            entry = future.result()
            results.append(entry)
            unit = {bench: unit for bench, _, unit in BENCHES}[entry["bench"]]
            text = cell(entry, unit) if entry["value"] is not None else entry["error"]
            print(f"{entry['bench']:8s} {entry['corner']:8s} {text}  core {entry['core']}  ({entry['seconds']:.0f} s)", flush=True)
    if args.record:
        record(results, entries, args.record)
        print(f"wrote {args.record}")
    failed = [entry for entry in results if entry["value"] is None or entry["core"] != "extracted"]
    print(f"corners: {len(results) - len(failed)} runs with a figure on the extracted core, {len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
