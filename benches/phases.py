#!/usr/bin/env python3
"""The ripple and powerup benches beyond CI's runs, as the proof of their step control.

usage: benches/phases.py [--jobs 8] [--core extracted] [--record docs/records/phases.md]

- the ripple bench at ss_cold and ff_hot with the ripple delayed by 0, 1/4, 1/2
  and 3/4 of its period (0 is CI's deck, 1/2 is review case R5);
- the powerup bench at all five corners (CI runs ss_cold and ff_hot).

The decks are the committed ones, prepared as benches/blocks/run.py prepares
them, on the extracted core. Every run must finish and read every word right:
a run that stops, or a figure that is missing or short, fails the target.
Exits non-zero on any failure.
"""
import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import provenance  # noqa: E402
from benches.blocks import run  # noqa: E402

RIPPLE_CORNERS = ("ss_cold", "ff_hot")
QUARTERS = (0, 1, 2, 3)
POWERUP_CORNERS = ("ss_cold", "ff_hot", "tt", "sf_hot", "fs_cold")
# the least figure that passes, as the specification's rows ripple_read and powerup hold them
WANTED = {"ripple": ("words_ok", 64), "powerup": ("reads_ok", 25)}


def ripple_delay(supplies, quarter):
    """The ripple's delay for a shift of quarter/4 of its period, from benches/supplies.inc."""
    period = re.search(r"ripple_period=([0-9.]+)n", supplies)
    delay = re.search(r"ripple_delay=([0-9.]+)n", supplies)
    if not period or not delay:
        raise run.RunError("benches/supplies.inc: no ripple_delay or ripple_period")
    return delay.group(1), float(delay.group(1)) + float(period.group(1)) * quarter / 4


def one(bench, corner, quarter, out, core):
    entry = run.corner(corner)
    folder = run.prepare(ROOT / f"benches/{bench}.sp", entry, out / f"{bench}_{corner}_{quarter}", core)
    delay = None
    if bench == "ripple":
        supplies = (ROOT / "benches/supplies.inc").read_text()
        old, delay = ripple_delay(supplies, quarter)
        (folder / "supplies_shifted.inc").write_text(supplies.replace(f"ripple_delay={old}n", f"ripple_delay={delay:.4f}n"))
        deck = (folder / "run.sp").read_text()
        deck, count = re.subn(r"(?m)^\.include \S*/benches/supplies\.inc$", f".include {folder / 'supplies_shifted.inc'}", deck)
        if count != 1:
            raise run.RunError(f"{folder / 'run.sp'}: no supplies include to shift")
        (folder / "run.sp").write_text(deck)
    start = time.monotonic()
    _, finished = run.simulate(folder)
    seconds = time.monotonic() - start
    if not finished:
        stop = re.search(r"(?i)timestep too small.*", (folder / "run.log").read_text())
        return bench, corner, quarter, delay, None, seconds, stop.group(0) if stop else "ngspice stopped"
    name, _ = WANTED[bench]
    result = subprocess.run([sys.executable, "benches/reads.py", bench, "--dir", str(folder), "--vdd", str(entry["vdd"])],
                            cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"{name} = (\d+)", result.stdout)
    if result.returncode != 0 or not match:
        return bench, corner, quarter, delay, None, seconds, result.stderr.strip() or f"no {name}"
    return bench, corner, quarter, delay, int(match.group(1)), seconds, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--core", choices=["schematic", "extracted"], default="extracted")
    parser.add_argument("--out", default=str(ROOT / "build/phases"))
    parser.add_argument("--record")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cases = [("ripple", corner, quarter) for corner in RIPPLE_CORNERS for quarter in QUARTERS]
    cases += [("powerup", corner, 0) for corner in POWERUP_CORNERS]
    results = {}
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one, bench, corner, quarter, out, args.core): (bench, corner, quarter)
                   for bench, corner, quarter in cases}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            try:
                results[case] = future.result()
            except Exception as error:  # a run that cannot be prepared is a failure, never a skip
                results[case] = (*case, None, None, 0.0, str(error))
            bench, corner, quarter, delay, value, seconds, error = results[case]
            print(f"{bench} {corner} shift {quarter}/4: {value if not error else error} ({seconds:.0f} s)", flush=True)
    wall = time.monotonic() - start

    failures = []
    lines = ["## Ripple at four phases", "",
             "| corner | shift | ripple delay | words right | run time |", "|---|---|---|---|---|"]
    for bench, corner, quarter in cases:
        _, _, _, delay, value, seconds, error = results[(bench, corner, quarter)]
        name, least = WANTED[bench]
        if error or value is None or value < least:
            failures.append(f"{bench} at {corner}, shift {quarter}/4: {error or f'{value} below {least}'}")
        figure = f"{value} of 64" if value is not None else error
        if bench == "ripple":
            label = {0: "0 (CI)", 2: "1/2 (R5)"}.get(quarter, f"{quarter}/4")
            delay_text = f"{delay:.2f} ns" if delay is not None else ""
            lines.append(f"| {corner} | {label} | {delay_text} | {figure} | {seconds:.0f} s |")
    lines += ["", "## Powerup at every corner", "",
              "| corner | reads right (at least 25) | run time |", "|---|---|---|"]
    for corner in POWERUP_CORNERS:
        _, _, _, _, value, seconds, error = results[("powerup", corner, 0)]
        lines.append(f"| {corner}{' (CI)' if corner in ('ss_cold', 'ff_hot') else ''} | {value if value is not None else error} | {seconds:.0f} s |")
    lines.append(f"\nThe {len(cases)} runs took {wall:.0f} s on {args.jobs} cores.")

    if args.record:
        head = ["# Ripple phases and powerup corners", "",
                f"Written by `benches/phases.py --core {args.core}` on {datetime.date.today().isoformat()}, on {provenance.code_state()}. "
                f"The decks are the committed `benches/ripple.sp` and `benches/powerup.sp`, prepared outside signoff "
                f"(benches/blocks/run.py) on the {'extracted' if args.core == 'extracted' else 'schematic'} core, "
                f"with the ripple's delay shifted; the figures are those of `benches/reads.py`, as in CI.", ""]
        tail = ["", "## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None: every run finished and met its limit."])
        pathlib.Path(args.record).write_text("\n".join(head + lines + tail) + "\n")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"phases: {'fail' if failures else 'pass'}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
