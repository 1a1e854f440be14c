#!/usr/bin/env python3
"""Each block's shortest bench and the macro's access bench at the crossings.

usage: benches/crossings.py [--core schematic|extracted] [--jobs N] [--record FILE]

The crossings are the corners that the locked limits leave out: process against
supply and temperature, and typical transistors with the passives at either end.
Each run is judged by what its bench prints; a run that stops, or prints no
figure, is a failure. Exits non-zero if any run fails.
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

CROSSINGS = [
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"},
    {"name": "ss_hot_low", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"},
    {"name": "ff_cold_high", "process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "tt_passives_wcs", "process": "tt", "vdd": 1.20, "temp": 27, "res": "wcs", "cap": "wcs"},
    {"name": "tt_passives_bcs", "process": "tt", "vdd": 1.20, "temp": 27, "res": "bcs", "cap": "bcs"},
]


def figure(output, pattern):
    match = re.search(pattern, output, re.M)
    if not match:
        raise ValueError(f"no match for {pattern!r}")
    return float(match.group(1))


def judge_alatch(output):
    codes = figure(output, r"^alatch_codes_ok = (\S+)")
    hold = figure(output, r"^alatch_hold_ok = (\S+)")
    delay = figure(output, r"^alatch_a_to_q_ns = (\S+)")
    return codes == 64 and hold == 64, f"codes {codes:.0f}/64, held {hold:.0f}/64, A to Q {delay:.3f} ns"


def judge_coldec(output):
    codes = figure(output, r"^coldec_codes_ok = (\S+)")
    delay = figure(output, r"^coldec_address_to_y_ns = (\S+)")
    return codes == 26, f"codes {codes:.0f}/26, address to Y {delay:.3f} ns"


def judge_rowdec(output):
    codes = figure(output, r"^rowdec_codes_ok = (\S+)")
    low = figure(output, r"^rowdec_unselected_max_v = (\S+)")
    delay = figure(output, r"^rowdec_wlen_to_wl_rise_ns = (\S+)")
    return codes == 16, f"codes {codes:.0f}/16, unselected at most {low * 1e3:.1f} mV, WLEN to WL {delay:.3f} ns"


def judge_ctrl(output):
    start = figure(output, r"^start: .*ok (\S+)$")
    right = figure(output, r"^cycles right: (\S+) of")
    cycles = figure(output, r"^cycles right: \S+ of (\S+)$")
    # a 150 ps clock-low runt may lose the one cycle it starts, and no other
    ok = start == 1 and right >= cycles - 1
    return ok, f"start {'ok' if start == 1 else 'wrong'}, {right:.0f} of {cycles:.0f} cycles right (one starts at the runt)"


def judge_core(output):
    right = figure(output, r"^reads_right (\S+) of 12")
    margin0 = figure(output, r"^margin0_mv (\S+)")
    margin1 = figure(output, r"^margin1_mv (\S+)")
    sae = figure(output, r"^rwl_to_sae_ns slowest (\S+)")
    ok = right == 12 and margin0 >= 250 and margin1 >= 250
    return ok, f"{right:.0f}/12 reads, margin0 {margin0:.0f} mV, margin1 {margin1:.0f} mV, RWL to SAE {sae:.3f} ns"


BENCHES = [
    ("aarom_alatch", "benches/blocks/aarom_alatch_bench.sp", judge_alatch),
    ("aarom_coldec", "benches/blocks/aarom_coldec_bench.sp", judge_coldec),
    ("aarom_rowdec", "benches/blocks/aarom_rowdec_bench.sp", judge_rowdec),
    ("aarom_ctrl", "benches/blocks/aarom_ctrl_cycle.sp", judge_ctrl),
    ("aarom_core with aarom_sense", "benches/blocks/aarom_core_read.sp", judge_core),
    ("aarom (access)", "benches/access.sp", None),
]


def judge_access(out, entry):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches/reads.py"), "access", "--dir", str(out), "--vdd", str(entry["vdd"])],
        capture_output=True, text=True, cwd=ROOT,
    )
    if result.returncode != 0:
        raise ValueError(result.stderr.strip() or "benches/reads.py failed")
    access = figure(result.stdout, r"t_access_ns\s*=\s*(\S+)")
    return access <= 4.0, f"access {access:.2f} ns (at most 4.0)"


def one(block, deck, judge, entry, core, folder):
    out = run.prepare(ROOT / deck, entry, folder / entry["name"] / pathlib.Path(deck).stem, core)
    start = time.monotonic()
    output, finished = run.simulate(out)
    seconds = time.monotonic() - start
    if not finished:
        return block, entry["name"], False, f"ngspice stopped, see {out / 'run.log'}", seconds
    try:
        ok, text = judge_access(out, entry) if judge is None else judge(output)
    except ValueError as error:
        return block, entry["name"], False, f"unreadable output: {error}", seconds
    return block, entry["name"], ok, text, seconds


def record(results, core, path):
    source = "the extracted core (build/extracted/aarom_core.spice)" if core == "extracted" else "the schematic core"
    lines = [
        "# Crossings",
        "",
        f"Written by `benches/crossings.py --core {core}` on {datetime.date.today().isoformat()}, on {provenance.code_state()}, on {source}. "
        "Each block's shortest bench and the macro's access bench ran once at each crossing, outside CI.",
        "",
    ]
    if core == "extracted":
        lines += [
            "The core's wires are the extraction's plain capacitors, which do not follow the capacitance corner: "
            "only the wire loads between blocks (the kit's cparasitic) and the devices move with it.",
            "",
        ]
    lines += [
        "| crossing | process | vdd | temp | passives |",
        "|---|---|---|---|---|",
    ]
    for entry in CROSSINGS:
        lines.append(f"| {entry['name']} | {entry['process']} | {entry['vdd']:.2f} V | {entry['temp']} C | res and cap {entry['res']} |")
    lines += ["", "| bench | crossing | result | figures | run time |", "|---|---|---|---|---|"]
    for block, name, ok, text, seconds in results:
        lines.append(f"| {block} | {name} | {'pass' if ok else 'FAIL'} | {text} | {seconds:.0f} s |")
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", choices=["schematic", "extracted"], default="extracted")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record")
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    if args.core == "extracted" and not run.EXTRACTED_CORE.is_file():
        sys.exit(f"crossings.py: {run.EXTRACTED_CORE} is missing")
    jobs = [(block, deck, judge, entry) for entry in CROSSINGS for block, deck, judge in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one, *job, args.core, folder) for job in jobs]
        results = []
        for future in futures:
            result = future.result()
            results.append(result)
            block, name, ok, text, seconds = result
            print(f"{block:28s} {name:16s} {'pass' if ok else 'FAIL'}  {text}  ({seconds:.0f} s)", flush=True)
    if args.record:
        record(results, args.core, args.record)
    failed = [result for result in results if not result[2]]
    print(f"crossings: {len(results) - len(failed)} passed, {len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
