#!/usr/bin/env python3
"""The read-path model against the extracted macro at one corner (the row model_agreement, at tt).

Run by signoff as the command bench `agreement` (cell: every block of the macro) with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. It

1. runs the model's block runs (benches/model/params.py) and writes params.json;
2. runs the macro, extracted core, through the margin bench's sequence (benches/margin.sp,
   the same reads and DC trip sweep, no mismatch), saving RWL too; and again, in ripple/,
   under the specification's ripple (100 mV on each rail in antiphase, 23 MHz, 1 ns edges,
   as benches/supplies.inc sets it) with a rising edge starting RIPPLE_AFTER past the CLK
   rise of read RIPPLE_READ, between PDB's rise and SAE, saving VDD and VSS too;
3. compares, for every bit, the model's margin with the macro's: at SAE (the worst over
   the reads of each state, as benches' margin measurement takes it) and at earlier sense
   instants across the stored 0's data-line swing (where the macro's line has fallen to
   0.9, 0.7, 0.5 and 0.3 of the rail), for both states; under ripple the same, with each
   read's model at that read's phase of the ripple, and every data line and trip point taken
   from VSS, the trip point of each bit at the rail of the instant from the block run.

Every bit's stored 0 and stored 1, every level and every instant must be there: a data line
that never crosses a level, or a bit with no read of a state, fails the bench.

Prints margin_error_mv, the largest error of all those comparisons (still and rippled),
margin_error_still_mv and margin_error_ripple_mv, with the parts.
`--compare-only DIR` redoes step 3 on a finished run folder; `--no-junctions` there
replaces every bitline's and data line's capacitance by its wires alone (extracted and
top-cell loads), the optimistic model that the comparison must be able to fail.
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import provenance  # noqa: E402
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
RAILS = ("v(vdd)", "v(vss)")
# the rippled run: the specification's ripple, a rising edge starting this long after the CLK
# rise of this read (word 59, stored 1s on bl15 beside the replica and on bit 1), after PDB's
# rise (70 ps at tt) and before SAE (670 ps)
RIPPLE = 0.1
RIPPLE_PERIOD_NS = 43.478
RIPPLE_READ = 17
RIPPLE_AFTER_NS = 0.1


def ripple_delay_ns():
    """The supplies' first rising edge, so that one starts RIPPLE_AFTER_NS past read RIPPLE_READ's CLK rise."""
    return (stimulus.START_NS + RIPPLE_READ * stimulus.PERIOD_NS + RIPPLE_AFTER_NS) % RIPPLE_PERIOD_NS


def rippled(body):
    """The margin deck's body under the ripple: supplies.inc inlined with its edge placed, VDD
    and VSS saved, and no DC trip sweep; the deck's own step control (the supplies' edges are
    breakpoints of their sources)."""
    supplies = (ROOT / "benches/supplies.inc").read_text()
    supplies, delays = re.subn(r"(?m)^\.param ripple_delay=\S+ ripple_period=(\S+)$",
                               lambda m: f".param ripple_delay={ripple_delay_ns():.4f}n ripple_period={m.group(1)}",
                               supplies)
    period = re.search(r"ripple_period=([0-9.]+)n", supplies)
    if delays != 1 or not period or abs(float(period.group(1)) - RIPPLE_PERIOD_NS) > 1e-6:
        raise readpath.ModelError("benches/supplies.inc: no ripple_delay and ripple_period of 43.478n to set")
    body, includes = re.subn(r"(?m)^\.include \S*benches/supplies\.inc$", lambda m: supplies, body)
    body, levels = re.subn(r"(?m)^\.param ripple=0$", f".param ripple={RIPPLE}", body)
    # the trip points come from the block run at the rail of each instant: no DC sweep here
    body, sweeps = re.subn(r"(?m)^\.dc vsweep .*$", "", body)
    body, plots = re.subn(r"(?m)^setplot dc1\nwrdata trip\.txt .*\n\+ .*$", "", body)
    body, saves = re.subn(r"(?m)^\.save v\(xdut\.rwl\)", ".save v(vdd) v(vss) v(xdut.rwl)", body)
    body, writes = re.subn(r"(?m)^wrdata margin\.txt v\(xdut\.rwl\)", "wrdata margin.txt v(vdd) v(vss) v(xdut.rwl)", body)
    if (includes, levels, sweeps, plots, saves, writes) != (1, 1, 1, 1, 1, 1):
        raise readpath.ModelError("benches/margin.sp: no supplies include, ripple=0, .tran or saves to set the ripple in")
    return body


def macro_deck(folder, ripple=False):
    """The margin deck at the corner, through signoff's header and netlist, saving RWL as well;
    with ripple, under the specification's ripple (rippled())."""
    text = (ROOT / "benches/margin.sp").read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body, saves = re.subn(r"(?m)^\.save v\(xdut\.sae\)", f".save {RWL} v(xdut.sae)", body)
    body, writes = re.subn(r"(?m)^wrdata margin\.txt v\(xdut\.sae\)", f"wrdata margin.txt {RWL} v(xdut.sae)", body)
    if saves != 1 or writes != 1:
        raise readpath.ModelError("benches/margin.sp: no .save or wrdata of SAE to add RWL to")
    if ripple:
        body = rippled(body)
        folder = folder / "ripple"
        folder.mkdir(parents=True, exist_ok=True)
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


def level_instants(time, line, start, stop, vdd, what):
    """The first instant, after start, at which the line falls through each of LEVELS of the
    rail before stop, in s after start; a level it never crosses there is an error."""
    instants = []
    for level in LEVELS:
        crossings = [t for t in waveform.crossings(time, line, level * vdd, rising=False) if start < t < stop]
        if not crossings:
            raise waveform.WaveformError(f"{what}: the data line never falls through {level} of the rail before SAE")
        instants.append(crossings[0] - start)
    return instants


def figures_of(time, lines, gap, values, rises, windows, vdd):
    """Per bit and state: the worst margin at SAE over the reads, and the gap to the trip point
    at each instant (s after RWL's rise) where the middle stored 0's line crosses LEVELS of the
    rail (vdd, or vdd(read) the rail of that read). values: (margin, read, address, bit, state)
    of every read; gap(bit, state, read, t) the margin of that read at time t. A bit with no
    stored 0 or no stored 1 is an error."""
    rail_of = vdd if callable(vdd) else (lambda read: vdd)
    figures = {}
    for bit in range(BITS):
        for state in (0, 1):
            reads = [(value, read) for value, read, address, b, s in values if b == bit and s == state]
            if not reads:
                raise waveform.WaveformError(f"bit {bit}: no read of a stored {state} in the sequence")
            worst, read = min(reads)
            figures[(bit, state)] = {"sae": worst, "read": read}
        # the stored 0 read in the middle of the sequence sets the instants
        zero_reads = [read for value, read, address, b, s in values if b == bit and s == 0]
        middle = zero_reads[len(zero_reads) // 2]
        figures[(bit, 0)]["swing_read"] = middle
        instants = level_instants(time, lines[bit], rises[middle], windows[middle][0], rail_of(middle),
                                  f"bit {bit}, read {middle}")
        for state in (0, 1):
            read = middle if state == 0 else figures[(bit, 1)]["read"]
            figures[(bit, state)]["instants"] = instants
            figures[(bit, state)]["at"] = [gap(bit, state, read, rises[read] + s) for s in instants]
    return figures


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
    lines = [wave[macro_margin.data_line(bit)] for bit in range(BITS)]

    def gap(bit, state, read, t):
        value = waveform.value_at(time, lines[bit], t)
        return trips[bit] - value if state == 0 else value - trips[bit]
    return figures_of(time, lines, gap, values, rises, windows, vdd)


def rippled_figures(folder, vdd, contents, params):
    """macro_figures of the rippled run: every line from VSS, each bit's trip point from the
    block run at the rail (VDD less VSS) of each instant, the sense window where SAE, from VSS,
    is above half the nominal rail. Also each read's RWL rise and the rail there."""
    names = macro_margin.read_columns() + [RWL, *RAILS]
    time, wave = waveform.load(folder / "margin.txt", names)
    time = np.asarray(time)
    vss = np.asarray(wave["v(vss)"])
    rail = np.asarray(wave["v(vdd)"]) - vss
    lines = [np.asarray(wave[macro_margin.data_line(bit)]) - vss for bit in range(BITS)]
    trips = [params.trip_point(rail, 0.0, 0.0, bit) for bit in range(BITS)]
    words = stimulus.margin_sequence()
    windows = macro_margin.sense_windows(list(time), list(np.asarray(wave[macro_margin.SAE]) - vss), vdd)
    # RWL's rise through half the rail of its instant, as the block runs time it and the model
    # starts its wordline's edge: at the nominal half, a read at a rail 0.2 V away would be
    # timed about 11 ps off, some 50 to 75 mV across a stored 0's fall
    rises = waveform.crossings(list(time), list(np.asarray(wave[RWL]) - vss - rail / 2), 0.0, rising=True)
    if len(rises) != len(words) or len(windows) != len(words):
        raise waveform.WaveformError(f"{len(rises)} RWL rises and {len(windows)} SAE pulses, "
                                     f"the sequence has {len(words)} reads")
    values = []
    for read, ((start, stop), address) in enumerate(zip(windows, words)):
        inside = (time > start) & (time < stop)
        for bit in range(BITS):
            state = (contents[address] >> bit) & 1
            ends = [float(np.interp(t, time, lines[bit] - trips[bit])) for t in (start, stop)]
            over = list(lines[bit][inside] - trips[bit][inside]) + ends
            value = min(over) if state else -max(over)
            values.append((value, read, address, bit, state))

    def gap(bit, state, read, t):
        value = float(np.interp(t, time, lines[bit] - trips[bit]))
        return -value if state == 0 else value
    # a read's levels are fractions of the rail at its RWL's rise
    rails = [float(np.interp(t, time, rail)) for t in rises]
    figures = figures_of(list(time), [list(line) for line in lines], gap, values, rises, windows, lambda k: rails[k])
    return figures, rises, rails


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


def read_phase(rise, rail, params):
    """The model's ripple phase for a read whose RWL rises at `rise` in the rippled macro run,
    the rail there `rail`: the model's CLK rise is t_rwl before it, and the supplies' rising
    edges start at ripple_delay and every period after."""
    clk = rise - float(params.t_rwl(rail))
    return ((clk - ripple_delay_ns() * 1e-9) / (RIPPLE_PERIOD_NS * 1e-9)) % 1.0


def model_rows(params, macro, words, contents, phase_of, amplitude=0.0, frequency=1e8):
    """The model against the macro's figures: each (bit, state) at SAE on its worst read, and
    across the swing on its middle read (a stored 0's; a stored 1's is its worst read), each
    read at its own phase_of(read) of the ripple; one batch."""
    columns, cases, phases = [], [], []
    for (bit, state), figure in sorted(macro.items()):
        for k, label in {(figure["read"], "SAE"), (figure.get("swing_read", figure["read"]), "swing")}:
            # the model reads the bitline of the read compared, beside the bitlines that fall with it
            bitline = f"BL{bit * COLUMNS + words[k] % COLUMNS}"
            columns.append((bit, state, label))
            cases.append(readpath.Case(bitline, state, aggressors(words, contents, k, bit)))
            phases.append(phase_of(k))
    instants = sorted({s for figure in macro.values() for s in figure["instants"]})
    ripple = readpath.Ripple(amplitude, frequency, phases)
    model = readpath.read_many(params, cases, np.arange(len(cases)), ripple, sense_times=instants)
    rows = []
    for j, (bit, state, label) in enumerate(columns):
        figure = macro[(bit, state)]
        if label == "SAE":
            rows.append((bit, state, "SAE", figure["sae"], float(model["margin"][j])))
        else:
            for n, s in enumerate(figure["instants"]):
                rows.append((bit, state, f"RWL + {s * 1e12:.0f} ps", figure["at"][n],
                             float(model["at"][instants.index(s)][j])))
    rows.sort(key=lambda row: (row[0], row[1], row[2] != "SAE"))
    check_rows(rows)
    return rows


def compare(folder, data, contents, vdd):
    params = readpath.Params(data)
    macro = macro_figures(folder, vdd, contents)
    return model_rows(params, macro, stimulus.margin_sequence(), contents, lambda k: 0.0)


def compare_rippled(folder, data, contents, vdd):
    """The rippled run against the model, each read at its own phase of the same ripple."""
    params = readpath.Params(data)
    macro, rises, rails = rippled_figures(folder / "ripple", vdd, contents, params)
    return model_rows(params, macro, stimulus.margin_sequence(), contents,
                      lambda k: read_phase(rises[k], rails[k], params), RIPPLE, 1 / (RIPPLE_PERIOD_NS * 1e-9))


def check_rows(rows):
    """Every bit and state compared at SAE and at every instant of the swing, once each."""
    for bit in range(BITS):
        for state in (0, 1):
            mine = [at for b, s, at, _, _ in rows if b == bit and s == state]
            if mine.count("SAE") != 1 or len([at for at in mine if at != "SAE"]) != len(LEVELS):
                raise ValueError(f"bit {bit} stored {state}: {mine.count('SAE')} comparisons at SAE and "
                                 f"{len(mine) - mine.count('SAE')} across the swing, 1 and {len(LEVELS)} expected")


def errors(rows):
    check_rows(rows)
    sae = max(abs(model - macro) for _, _, at, macro, model in rows if at == "SAE")
    swing = max(abs(model - macro) for _, _, at, macro, model in rows if at != "SAE")
    return sae, swing


def report(rows, rippled_rows):
    worst = 0.0
    for name, table in (("still", rows), ("ripple", rippled_rows)):
        sae, swing = errors(table)
        for bit, state, at, macro, model in table:
            print(f"{name}: bit {bit} stored {state} at {at}: macro {macro * 1e3:.1f} mV, model {model * 1e3:.1f} mV, "
                  f"error {(model - macro) * 1e3:+.1f} mV")
        print(f"margin_error_{name}_sae_mv = {sae * 1e3:.2f}")
        print(f"margin_error_{name}_swing_mv = {swing * 1e3:.2f}")
        print(f"margin_error_{name}_mv = {max(sae, swing) * 1e3:.2f}")
        worst = max(worst, sae, swing)
    print(f"margin_error_mv = {worst * 1e3:.2f}")


def record(path, folder, full, rippled_rows, optimistic):
    """The agreement of the model, still and under ripple, and of the model without junction
    capacitance, as a markdown record."""
    lines = ["# The model against the extracted macro", "",
             f"Written by `benches/model/agreement.py --compare-only {folder} --record {path}` from the agreement "
             "run of `signoff sim signoff/aarom.toml agreement --corner tt` (`make agreement`): the macro on the "
             "extracted core through the margin sequence, no mismatch, and the model on the block runs of the same "
             "run. Margins in mV; a stored 0's earlier instants are where the macro's data line crosses 0.9, 0.7, 0.5 "
             "and 0.3 of the rail, counted from RWL's rise, and a stored 1 is compared at the same instants. Under "
             f"ripple, the macro runs the same sequence with {RIPPLE * 1e3:.0f} mV on each rail in antiphase at 23 MHz, "
             f"a rising edge starting {RIPPLE_AFTER_NS:.1f} ns past the CLK rise of read {RIPPLE_READ}, and the model "
             "reads each read at its own phase; every line and trip point is taken from VSS, each bit's trip point at "
             f"the rail of the instant from the block run. It ran on {provenance.code_state()}.", ""]
    worst = []
    for title, rows in (("The model", full), ("The model under ripple", rippled_rows),
                        ("The model with its bitlines and data lines as wires alone "
                         "(no junction or gate capacitance), still", optimistic)):
        sae, swing = errors(rows)
        lines += [f"## {title}", "", "| bit | state | instant | macro | model | error |", "|---|---|---|---|---|---|"]
        lines += [f"| {bit} | {state} | {at} | {macro * 1e3:.1f} | {model * 1e3:.1f} | {(model - macro) * 1e3:+.1f} |"
                  for bit, state, at, macro, model in rows]
        lines += ["", f"Largest error at SAE {sae * 1e3:.1f} mV, across the swing {swing * 1e3:.1f} mV.", ""]
        worst.append(max(sae, swing))
    lines += [f"model_agreement, the worse of the model still and under ripple: {max(worst[:2]) * 1e3:.1f} mV "
              "(at most 30).", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def run_all(folder):
    """The block runs (one at a time) beside the still and the rippled macro runs: three threads."""
    block_runs.JOBS = 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(macro_deck, folder), pool.submit(macro_deck, folder, True)]
        data = block_runs.measure(folder)
        for job in runs:
            job.result()
    return data


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare-only", help="a finished agreement run folder")
    parser.add_argument("--no-junctions", action="store_true")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--record", help="with --compare-only: write the comparisons to this markdown file")
    args = parser.parse_args(argv)
    try:
        contents = stimulus.load_contents()
        if args.compare_only:
            folder = pathlib.Path(args.compare_only)
            data = json.loads((folder / "params.json").read_text())
        else:
            folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
            data = run_all(folder)
            (folder / "params.json").write_text(json.dumps(data))
        vdd = args.vdd or float(os.environ.get("SIGNOFF_VDD", data["vdd"]))
        if args.record:
            if not args.compare_only:
                raise ValueError("--record needs --compare-only")
            record(args.record, args.compare_only, compare(folder, data, contents, vdd),
                   compare_rippled(folder, data, contents, vdd),
                   compare(folder, without_junctions(data), contents, vdd))
        if args.no_junctions:
            data = without_junctions(data)
        rows = compare(folder, data, contents, vdd)
        rippled_rows = compare_rippled(folder, data, contents, vdd)
    except (readpath.ModelError, block_runs.ParamsError, waveform.WaveformError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    report(rows, rippled_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
