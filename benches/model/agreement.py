#!/usr/bin/env python3
"""The read-path model against the extracted macro at one corner (the row model_agreement, at tt).

Run by signoff as the command bench `agreement` (cell: every block of the macro) with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. It

1. runs the model's block runs (benches/model/params.py) and writes params.json;
2. runs the macro, extracted core, through the margin bench's sequence (benches/margin.sp,
   the same reads and DC trip sweep, no mismatch), saving RWL too;
3. compares, for every bit, the model's margin with the macro's: at SAE (the worst over
   the reads of each state, as benches' margin measurement takes it) and at earlier sense
   instants across the stored 0's data-line swing (where the macro's line has fallen to
   0.9, 0.7, 0.5 and 0.3 of the rail), for both states.

Prints margin_error_mv, the largest error of all those comparisons, with the parts.
`--compare-only DIR` redoes step 3 on a finished run folder; `--no-junctions` there
replaces every bitline's and data line's capacitance by its wires alone (extracted and
top-cell loads), the optimistic model that the comparison must be able to fail.
"""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import stimulus  # noqa: E402
from benches.blocks import run  # noqa: E402
from benches.model import params as block_runs  # noqa: E402
from benches import margin as macro_margin  # noqa: E402
from model import readpath  # noqa: E402
from benches import waveform  # noqa: E402
from rom import program  # noqa: E402

BITS = 4
COLUMNS = 4
LEVELS = (0.9, 0.7, 0.5, 0.3)
GRID = 5e-12
RWL = "v(xdut.rwl)"


def macro_deck(folder):
    """The margin deck at the corner, through signoff's header and netlist, saving RWL as well."""
    text = (ROOT / "benches/margin.sp").read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body, saves = re.subn(r"(?m)^\.save v\(xdut\.sae\)", f".save {RWL} v(xdut.sae)", body)
    body, writes = re.subn(r"(?m)^wrdata margin\.txt v\(xdut\.sae\)", f"wrdata margin.txt {RWL} v(xdut.sae)", body)
    if saves != 1 or writes != 1:
        raise readpath.ModelError("benches/margin.sp: no .save or wrdata of SAE to add RWL to")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise readpath.ModelError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    if not run.STDCELL.is_file():
        raise readpath.ModelError(f"{run.STDCELL}: no such file")
    # the bench's own driving and capturing cells are the kit's standard cells
    deck = (f"{lines[0]} (agreement)\n.include {header}\n.include {run.STDCELL}\n.include {netlist}\n"
            f".options num_threads=1\n{timepoints(compared_reads(stimulus.margin_sequence(), stimulus.load_contents()))}{body}\n")
    (folder / "macro.sp").write_text(deck)
    (folder / ".spiceinit").write_text((run.KIT / "libs.tech/ngspice/.spiceinit").read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(run.KIT.parent), ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "macro.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "macro.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?i)timestep too small|^\s*error", result.stdout + result.stderr, re.M):
        raise readpath.ModelError(f"the macro's margin run failed: see {folder / 'macro.log'}")


def compared_reads(words, contents):
    """The reads compared across the swing: each bit's middle stored 0 (as macro_figures picks
    it) and every stored 1."""
    chosen = set()
    for bit in range(BITS):
        states = [program.stored(contents, word // COLUMNS, bit * COLUMNS + word % COLUMNS) for word in words]
        zeros = [k for k, s in enumerate(states) if s == 0]
        if zeros:
            chosen.add(zeros[len(zeros) // 2])
        chosen.update(k for k, s in enumerate(states) if s == 1)
    return sorted(chosen)


def timepoints(reads, start=0.25e-9, stop=1.0e-9, step=GRID):
    """A source on a node of its own whose corners put a timepoint every `step` over the sense
    of each read in `reads` (indices), from `start` to `stop` after its CLK edge: the comparison
    across a data line's fall needs the fall resolved. At its default the step control took
    steps of 30 to 45 ps over a fall (15 to 30 ps at trtol 1), and against 5 ps steps the data
    line's crossings came up to 10 ps early (docs/notes/model-agreement.md)."""
    corners = []
    for read in reads:
        edge = (stimulus.START_NS + read * stimulus.PERIOD_NS) * 1e-9
        count = int(round((stop - start) / step))
        corners += [(edge + start + k * step, 1e-3 * (k % 2)) for k in range(count + 1)]
    pairs = [f"{t * 1e12:.1f}p {v:g}" for t, v in corners]
    body = "\n".join("+ " + " ".join(pairs[k:k + 12]) for k in range(0, len(pairs), 12))
    return ("* timepoints over each read's sense, on a node of its own\n"
            f"vgrid grid 0 pwl(0 0\n{body})\nrgrid grid 0 1meg\n")


def macro_figures(folder, vdd, contents):
    """Per bit and state: the worst margin at SAE, and the data line's gap to the trip point
    at each instant (s after RWL's rise) where a stored 0's line crosses LEVELS of the rail."""
    time, wave, trips = macro_margin.load_run(folder)
    _, extra = waveform.load(folder / "margin.txt", [RWL])
    words = stimulus.margin_sequence()
    values = macro_margin.read_margins(time, wave, trips, words, contents, vdd)
    rises = waveform.crossings(time, extra[RWL], vdd / 2, rising=True)
    if len(rises) != len(words):
        raise waveform.WaveformError(f"{len(rises)} RWL rises, the sequence has {len(words)} reads")
    windows = macro_margin.sense_windows(time, wave[macro_margin.SAE], vdd)
    figures = {}
    for bit in range(BITS):
        line = wave[macro_margin.data_line(bit)]
        for state in (0, 1):
            reads = [(value, read) for value, read, address, b, s in values if b == bit and s == state]
            if not reads:
                continue
            worst, read = min(reads)
            figures[(bit, state)] = {"sae": worst, "read": read}
        if (bit, 0) not in figures:
            continue
        # the stored 0 read in the middle of the sequence sets the instants
        zero_reads = [read for value, read, address, b, s in values if b == bit and s == 0]
        middle = zero_reads[len(zero_reads) // 2]
        figures[(bit, 0)]["swing_read"] = middle
        start, (rise, _) = rises[middle], windows[middle]
        instants = []
        for level in LEVELS:
            crossings = [t for t in waveform.crossings(time, line, level * vdd, rising=False) if start < t < rise]
            if crossings:
                instants.append(crossings[0] - start)
        figures[(bit, 0)]["instants"] = instants
        figures[(bit, 0)]["at"] = [trips[bit] - waveform.value_at(time, line, rises[middle] + s) for s in instants]
        if (bit, 1) in figures:
            one = figures[(bit, 1)]["read"]
            figures[(bit, 1)]["instants"] = instants
            figures[(bit, 1)]["at"] = [waveform.value_at(time, line, rises[one] + s) - trips[bit] for s in instants]
    return figures


def aggressors(words, contents, k, bit):
    """The bitlines that fall beside bit's bitline in read k of the sequence, from the stored words:
    the same column's bitlines of the other bits that hold a 0 in the row read, and, when the
    column changed, the previous column's bitlines that hold a 0 there. The latter were left at
    the rail: as the address latches open, the old column stays selected until the column
    decoder follows, and its bitlines precharge again (docs/notes/model-agreement.md)."""
    row, column = divmod(words[k], COLUMNS)
    found = [b * COLUMNS + column for b in range(BITS)
             if b != bit and program.stored(contents, row, b * COLUMNS + column) == 0]
    if k > 0:
        before = words[k - 1] % COLUMNS
        if before != column:
            found += [b * COLUMNS + before for b in range(BITS)
                      if program.stored(contents, row, b * COLUMNS + before) == 0]
    return [f"BL{index}" for index in found]


def without_junctions(data):
    """The optimistic model: bitlines and data lines with their wires alone."""
    data = json.loads(json.dumps(data))
    for line in data["bitline"]:
        line["c"] = [line["c_wire"]] * len(line["c"])
    for name, entry in data["dataline"].items():
        wire = entry["c_wire"] + entry.get("c_top", 0.0)
        entry["c"] = [wire] * len(entry["c"])
        if "c_idle" in entry:
            entry["c_idle"] = [wire] * len(entry["c_idle"])
    return data


def compare(folder, data, contents, vdd):
    params = readpath.Params(data)
    macro = macro_figures(folder, vdd, contents)
    still = readpath.Ripple(0.0, 1e8, [0.0])
    rows = []
    words = stimulus.margin_sequence()
    for (bit, state), figure in sorted(macro.items()):
        # the model reads the bitline of the read compared, beside the bitlines that fall with it
        k = figure.get("swing_read", figure["read"])
        bitline = f"BL{bit * COLUMNS + words[k] % COLUMNS}"
        instants = figure.get("instants", [])
        model = readpath.read(params, bitline, state, still, sense_times=instants or None,
                              aggressors=aggressors(words, contents, k, bit))
        rows.append((bit, state, "SAE", figure["sae"], float(model["margin"][0])))
        for k, s in enumerate(instants):
            rows.append((bit, state, f"RWL + {s * 1e12:.0f} ps", figure["at"][k], float(model["at"][k][0])))
    if not rows:
        raise readpath.ModelError("nothing to compare")
    return rows


def errors(rows):
    sae = max(abs(model - macro) for _, _, at, macro, model in rows if at == "SAE")
    swing = max((abs(model - macro) for _, _, at, macro, model in rows if at != "SAE"), default=0.0)
    return sae, swing


def report(rows):
    sae, swing = errors(rows)
    for bit, state, at, macro, model in rows:
        print(f"bit {bit} stored {state} at {at}: macro {macro * 1e3:.1f} mV, model {model * 1e3:.1f} mV, "
              f"error {(model - macro) * 1e3:+.1f} mV")
    print(f"margin_error_sae_mv = {sae * 1e3:.2f}")
    print(f"margin_error_swing_mv = {swing * 1e3:.2f}")
    print(f"margin_error_mv = {max(sae, swing) * 1e3:.2f}")


def record(path, folder, full, optimistic):
    """The agreement of the model and of the model without junction capacitance, as a markdown record."""
    lines = ["# The model against the extracted macro", "",
             f"Written by `benches/model/agreement.py --compare-only {folder} --record {path}` from the agreement "
             "run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the "
             "extracted core through the margin sequence, no mismatch, and the model on the block runs of the same "
             "run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 "
             "and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants.", ""]
    for title, rows in (("The model", full), ("The model with its bitlines and data lines as wires alone "
                                               "(no junction or gate capacitance)", optimistic)):
        sae, swing = errors(rows)
        lines += [f"## {title}", "", "| bit | state | instant | macro | model | error |", "|---|---|---|---|---|---|"]
        lines += [f"| {bit} | {state} | {at} | {macro * 1e3:.1f} | {model * 1e3:.1f} | {(model - macro) * 1e3:+.1f} |"
                  for bit, state, at, macro, model in rows]
        lines += ["", f"Largest error at SAE {sae * 1e3:.1f} mV, across the swing {swing * 1e3:.1f} mV: "
                      f"margin_error_mv {max(sae, swing) * 1e3:.1f} (at most 30).", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare-only", help="a finished agreement run folder")
    parser.add_argument("--no-junctions", action="store_true")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--record", help="with --compare-only: write both comparisons to this markdown file")
    args = parser.parse_args(argv)
    try:
        contents = stimulus.load_contents()
        if args.compare_only:
            folder = pathlib.Path(args.compare_only)
            data = json.loads((folder / "params.json").read_text())
        else:
            folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
            data = block_runs.measure(folder)
            (folder / "params.json").write_text(json.dumps(data))
            macro_deck(folder)
        vdd = args.vdd or float(os.environ.get("SIGNOFF_VDD", data["vdd"]))
        if args.record:
            if not args.compare_only:
                raise ValueError("--record needs --compare-only")
            record(args.record, args.compare_only, compare(folder, data, contents, vdd),
                   compare(folder, without_junctions(data), contents, vdd))
        if args.no_junctions:
            data = without_junctions(data)
        rows = compare(folder, data, contents, vdd)
    except (readpath.ModelError, block_runs.ParamsError, waveform.WaveformError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    report(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
