#!/usr/bin/env python3
"""Margin under mismatch beyond CI's ten samples, and the two recorded review runs.

usage: benches/mismatch.py --zero CORNER --one CORNER [--samples 100] [--jobs 8]
                           [--chosen-samples 20] [--record docs/records/mismatch.md]

- margin_0 at --zero and margin_1 at --one, each over --samples fixed-seed
  samples of the margin bench (signoff sim, seeds 1 to N);
- the chosen reads against the whole column at ss_cold: the least margin_0 of
  rows 0 and 15 of the all-0 column alone, against all sixteen rows, per sample;
- the ripple bench at ss_cold and ff_hot with the ripple half a period later.

Every run must finish: a sample with no figure, or a ripple run that stops,
fails the target. Exits non-zero on any failure.
"""
import argparse
import csv
import datetime
import pathlib
import re
import statistics
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import provenance  # noqa: E402
from benches import stimulus  # noqa: E402
from benches.blocks import run  # noqa: E402
from benches import margin, reads  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

CONFIG = "signoff/aarom.toml"
CHOSEN_ROWS = (0, 15)
RIPPLE_CORNERS = ("ss_cold", "ff_hot")


def margin_runs(corner, samples, jobs, out):
    start = time.monotonic()
    command = ["signoff", "sim", CONFIG, "margin", "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    values = {0: {}, 1: {}}
    table = out / "spec/values.csv"
    if table.is_file():
        with table.open() as handle:
            for row in csv.DictReader(handle):
                match = re.fullmatch(rf"{corner} sample (\d+)", row["where"])
                state = {"margin_0": 0, "margin_1": 1}.get(row["row"])
                if match and state is not None:
                    values[state][int(match.group(1))] = float(row["value"])
    return values, time.monotonic() - start, out / "spec/margin"


def stopped(folder, corner, sample):
    log = folder / f"{corner}_sample_{sample}/run.log"
    if not log.is_file():
        return "no run folder"
    match = re.search(r"(?im)^.*timestep too small.*$", log.read_text())
    return match.group(0).strip() if match else "no figure"


def summary(values, samples):
    found = [values[k] for k in sorted(values)]
    missing = [k for k in range(1, samples + 1) if k not in values]
    if not found:
        return None, missing
    worst = min(values, key=values.get)
    return {
        "mean": statistics.fmean(found),
        "sigma": statistics.stdev(found) if len(found) > 1 else 0.0,
        "worst": values[worst],
        "worst_sample": worst,
        "count": len(found),
    }, missing


def chosen_against_column(folder, corner, samples, vdd):
    """Per sample: least margin_0 over the chosen rows and over the whole column, in mV."""
    contents = stimulus.load_contents()
    words = stimulus.margin_sequence()
    chosen_reads = {index for index, address in enumerate(words) if address in {4 * row for row in CHOSEN_ROWS}}
    rows = []
    for sample in range(1, samples + 1):
        try:
            values = margin.read_margins(*margin.load_run(folder / f"{corner}_sample_{sample}"), words, contents, vdd)
        except (WaveformError, ValueError) as error:
            rows.append((sample, None, None, str(error)))
            continue
        zeros = [value for value in values if value[4] == 0]
        whole = min(zeros)[0]
        chosen = min(value for value in zeros if value[1] in chosen_reads)[0]
        rows.append((sample, chosen * 1e3, whole * 1e3, ""))
    return rows


def late_ripple(corner, out, core):
    entry = run.corner(corner)
    folder = run.prepare(ROOT / "benches/ripple.sp", entry, out / corner, core)
    supplies = (ROOT / "benches/supplies.inc").read_text()
    period = re.search(r"ripple_period=(\S+)n", supplies)
    delay = re.search(r"ripple_delay=(\S+)n", supplies)
    if not period or not delay:
        raise RuntimeError("benches/supplies.inc: no ripple_delay or ripple_period")
    later = float(delay.group(1)) + float(period.group(1)) / 2
    (folder / "supplies_late.inc").write_text(supplies.replace(f"ripple_delay={delay.group(1)}n", f"ripple_delay={later:.4f}n"))
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"(?m)^\.include \S*/benches/supplies\.inc$", f".include {folder / 'supplies_late.inc'}", deck)
    (folder / "run.sp").write_text(deck)
    start = time.monotonic()
    _, finished = run.simulate(folder)
    seconds = time.monotonic() - start
    if not finished:
        return None, later, seconds, "ngspice stopped"
    result = subprocess.run([sys.executable, "benches/reads.py", "ripple", "--dir", str(folder), "--vdd", str(entry["vdd"])],
                            cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"words_ok = (\d+)", result.stdout)
    if result.returncode != 0 or not match:
        return None, later, seconds, result.stderr.strip() or "no words_ok"
    return int(match.group(1)), later, seconds, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--zero", required=True, help="corner of the least margin_0 in CI")
    parser.add_argument("--one", required=True, help="corner of the least margin_1 in CI")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--chosen-samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--core", choices=["schematic", "extracted"], default="extracted")
    parser.add_argument("--out", default=str(ROOT / "build/mismatch"))
    parser.add_argument("--record")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    lines = []

    runs = {}
    wanted = {args.zero: args.samples, args.one: args.samples}
    wanted["ss_cold"] = max(wanted.get("ss_cold", 0), args.chosen_samples)
    for corner, samples in wanted.items():
        values, seconds, folder = margin_runs(corner, samples, args.jobs, out / f"margin_{corner}")
        runs[corner] = (values, seconds, folder, samples)
        print(f"margin at {corner}: {len(values[0])} and {len(values[1])} of {samples} samples in {seconds:.0f} s", flush=True)

    lines += ["## Margin over more samples", "",
              "| state | corner | samples finished | mean | sigma | worst | worst sample | limit |",
              "|---|---|---|---|---|---|---|---|"]
    for state, corner in ((0, args.zero), (1, args.one)):
        values, seconds, folder, samples = runs[corner]
        stats, missing = summary(values[state], args.samples)
        for sample in missing:
            failures.append(f"margin_{state} {corner} sample {sample}: {stopped(folder, corner, sample)}")
        if stats is None:
            lines.append(f"| margin_{state} | {corner} | 0 of {args.samples} | | | | | 250 mV |")
            continue
        if stats["worst"] < 250:
            failures.append(f"margin_{state} {corner}: worst {stats['worst']:.1f} mV below 250 mV")
        lines.append(f"| margin_{state} | {corner} | {stats['count']} of {args.samples} | {stats['mean']:.1f} mV | "
                     f"{stats['sigma']:.1f} mV | {stats['worst']:.1f} mV | {stats['worst_sample']} | at least 250 mV |")
    for corner, (values, seconds, folder, samples) in runs.items():
        lines.append(f"\nThe {samples} samples at {corner} took {seconds:.0f} s on {args.jobs} cores.")

    values, seconds, folder, samples = runs["ss_cold"]
    chosen = chosen_against_column(folder, "ss_cold", args.chosen_samples, run.corner("ss_cold")["vdd"])
    lines += ["", "## Chosen reads against the whole column (ss_cold)", "",
              f"Least margin_0 of rows {CHOSEN_ROWS[0]} and {CHOSEN_ROWS[1]} of the all-0 column alone, against all sixteen rows, "
              f"from the same runs (samples 1 to {args.chosen_samples} at ss_cold).", "",
              "| sample | chosen rows | whole column | difference |", "|---|---|---|---|"]
    differences = []
    for sample, part, whole, error in chosen:
        if error:
            failures.append(f"chosen reads, ss_cold sample {sample}: {error}")
            lines.append(f"| {sample} | | | {error} |")
            continue
        differences.append(part - whole)
        lines.append(f"| {sample} | {part:.1f} mV | {whole:.1f} mV | {part - whole:.1f} mV |")
    if differences:
        lines.append(f"\nThe whole column's least margin_0 lies {statistics.fmean(differences):.1f} mV below the chosen rows' on average, "
                     f"and at most {max(differences):.1f} mV; the weakest cell was among the chosen rows in "
                     f"{sum(1 for d in differences if d == 0)} of {len(differences)} samples.")

    lines += ["", "## Ripple half a period later", "",
              "| corner | ripple delay | words right | run time |", "|---|---|---|---|"]
    for corner in RIPPLE_CORNERS:
        words, delay, seconds, error = late_ripple(corner, out / "ripple_late", args.core)
        print(f"ripple half a period later at {corner}: {words if error == '' else error} ({seconds:.0f} s)", flush=True)
        if error or words != 64:
            failures.append(f"ripple half a period later at {corner}: {error or f'{words} of 64 words'}")
        lines.append(f"| {corner} | {delay:.2f} ns | {'' if words is None else words} of 64 {error} | {seconds:.0f} s |")

    if args.record:
        head = ["# Mismatch and the recorded review runs", "",
                f"Written by `benches/mismatch.py --zero {args.zero} --one {args.one} --samples {args.samples} "
                f"--chosen-samples {args.chosen_samples} --core {args.core}` on {datetime.date.today().isoformat()}, on {provenance.code_state()}. "
                f"The margin runs are the margin bench with the kit's mismatch models and seeds 1 to N (signoff sim), "
                f"on the {'extracted' if args.core == 'extracted' else 'schematic'} core; the ripple runs are outside signoff "
                f"(benches/blocks/run.py) with the same decks.", ""]
        tail = ["", "## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None: every run finished and met its limit."])
        pathlib.Path(args.record).write_text("\n".join(head + lines + tail) + "\n")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"mismatch: {'fail' if failures else 'pass'}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
