#!/usr/bin/env python3
"""The datasheet's timing figures, measured on the macro by bisection.

usage: benches/timing/timing.py [--jobs 3] [--core extracted] [--record docs/records/timing.md]

At tt, ss_cold and ff_hot: address setup and hold to the CLK rise (address.sp),
the least CLK high and low times and the highest clock frequency at 50% duty
(clock.sp), and Q hold after the CLK rise; at ff_hot a read after CLK held low
and after CLK held high for 10 us (stop.sp); at tt the capacitance of each
input pin (pins.sp). The reads alternate word 0 and word 29, which differ in
every bit. The decks are prepared as benches/blocks/run.py prepares them, their
parameters set in the prepared deck. Each bisection starts from a passing run
of the same deck with ample timing and runs a fixed number of steps toward a
point that should fail; the point itself is not run, so a bisection in which
no step failed has found no figure. A run that stops, a record that is missing
or garbled, or a bisection without a failing step is a failure. Exits non-zero
on any failure.
"""
import argparse
import bisect as sorted_search
import concurrent.futures
import datetime
import math
import pathlib
import re
import sys
import threading
import time as clock_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import provenance  # noqa: E402
from benches import reads, stimulus, waveform  # noqa: E402
from benches.blocks import run  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
PIN_CORNER = "tt"
STOP_CORNER = "ff_hot"
NANO = 1e-9
FEMTO = 1e-15

# the decks alternate these two words, written into their address sources
WORDS = (stimulus.ALL_ZERO_WORD, stimulus.ALL_ONE_WORD)
DECK_WORDS = (0, 29)

PERIOD_NS = stimulus.PERIOD_NS
ACCESS_SLACK = 0.10     # a read with the address near its window may be this much slower than with ample timing
Q_START = 0.10          # Q has started to change once it has left its old rail by this share of the supply
STOP_NS = 10000.0
CLOCK_READS = 5
FREQUENCY_READS = 9
STOP_READS = 7
PINS = ("CLK", "A0", "A1", "A2", "A3", "A4", "A5")
PIN_WIDTH_NS = 5.0
PIN_EDGES_NS = {"A0": 5.0, "A1": 15.0, "A2": 25.0, "A3": 35.0, "A4": 45.0, "A5": 55.0, "CLK": 65.0}
MATCH_NS = 1.0          # buffer skews move an address change at the pins this far at most
PIN_LEAD_NS = 0.1       # each edge's charge is taken from this long before the source edge

# bisection steps: the address ranges are a few ns wide and signed, the clock ranges span 20 to 250 times
ADDRESS_STEPS = 7
CLOCK_STEPS = 6

# (passing end, failing end, geometric): the passing end is the run with ample timing
SETUP_RANGE = (-PERIOD_NS / 2, 1.0, False)    # address arrival after its read's CLK rise, ns
HOLD_RANGE = (PERIOD_NS / 2, -2.0, False)     # next address arrival after the read's CLK rise, ns
HIGH_RANGE = (PERIOD_NS / 2, 0.02, True)      # CLK high, ns, low held at half a period, 20 ps source edges
HIGH_EDGE_NS = 0.02
LOW_RANGE = (PERIOD_NS / 2, 0.1, True)        # CLK low, ns, high held at half a period
PERIOD_RANGE = (PERIOD_NS, 0.5, True)         # CLK period at 50% duty, ns


class RunFailure(Exception):
    pass


def bisect(evaluate, passing, failing, steps, geometric=False):
    """Narrows [passing, failing] by `steps` calls of evaluate(point) -> bool.

    Returns the last passing point, the last failing point (None if no step
    failed, since the failing end itself is never evaluated) and each step as
    (point, passed). With `geometric` the middle is the geometric mean.
    """
    if geometric and (passing <= 0 or failing <= 0):
        raise ValueError("a geometric bisection needs positive ends")
    trail = []
    last_fail = None
    for _ in range(steps):
        middle = math.sqrt(passing * failing) if geometric else (passing + failing) / 2
        passed = bool(evaluate(middle))
        trail.append((middle, passed))
        if passed:
            passing = middle
        else:
            failing = last_fail = middle
    return passing, last_fail, trail


def window_samples(time, wave, start, stop):
    """Times and values of wave over [start, stop], ends interpolated."""
    first, last = sorted_search.bisect_right(time, start), sorted_search.bisect_left(time, stop)
    times = [start] + time[first:last] + [stop]
    values = [waveform.value_at(time, wave, start)] + wave[first:last] + [waveform.value_at(time, wave, stop)]
    return times, values


def pin_charge(time, volts, current, start, stop):
    """Charge into a pin over [start, stop] and the pin's swing.

    `current` is the current of the pin's source as ngspice reports it,
    negative while the source delivers charge.
    """
    times, values = window_samples(time, current, start, stop)
    integral = sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(times, times[1:], values, values[1:]))
    swing = waveform.value_at(time, volts, stop) - waveform.value_at(time, volts, start)
    return -integral, swing


def pin_capacitance(time, volts, current, start, stop, vdd):
    """The charge over one full edge divided by the pin's swing, in farads."""
    charge, swing = pin_charge(time, volts, current, start, stop)
    if abs(swing) < 0.9 * vdd:
        raise WaveformError(f"the pin swung {swing:.3f} V over its edge, not a full edge")
    capacitance = charge / swing
    if capacitance <= 0:
        raise WaveformError(f"the pin drew {charge:.3e} C over a swing of {swing:.3f} V")
    return capacitance


def pins_outcome(path, vdd):
    """Per pin: capacitance of its rising and of its falling edge, in farads."""
    names = [f"v({pin.lower()})" for pin in PINS] + [f"i(v{pin.lower()}_source)" for pin in PINS]
    time, columns = waveform.load(path, names)
    result = {}
    for pin in PINS:
        rise = (PIN_EDGES_NS[pin] - PIN_LEAD_NS) * NANO
        fall = rise + PIN_WIDTH_NS * NANO
        volts, current = columns[f"v({pin.lower()})"], columns[f"i(v{pin.lower()}_source)"]
        result[pin] = (pin_capacitance(time, volts, current, rise, fall, vdd),
                       pin_capacitance(time, volts, current, fall, fall + PIN_WIDTH_NS * NANO, vdd))
    return result


def q_start(time, outputs, rises, vdd):
    """Least time from a CLK rise (from the second on) until a Q bit leaves its old rail by Q_START of vdd."""
    least = None
    for index in range(1, len(rises)):
        rise = rises[index]
        stop = rises[index + 1] if index + 1 < len(rises) else time[-1]
        for wave in outputs:
            high = waveform.value_at(time, wave, rise) > vdd / 2
            level = (1 - Q_START) * vdd if high else Q_START * vdd
            edges = [t for t in waveform.crossings(time, wave, level, rising=not high) if rise < t <= stop]
            if edges and (least is None or edges[0] - rise < least):
                least = edges[0] - rise
    if least is None:
        raise WaveformError("no Q bit changed after any CLK rise")
    return least


def address_offsets(time, clock, address, vdd, intended):
    """Each address pin crossing less the CLK rise it was sent `intended` seconds after, both through vdd/2."""
    rises = waveform.crossings(time, clock, vdd / 2, rising=True)
    changes = sorted(waveform.crossings(time, address, vdd / 2, rising=True)
                     + waveform.crossings(time, address, vdd / 2, rising=False))
    if not rises or not changes:
        raise WaveformError("no CLK rise or no address change in the record")
    offsets = []
    for change in changes:
        rise = min(rises, key=lambda rise: abs(rise + intended - change))
        # a change sent for a read beyond the record's last rise has no rise of its own
        if abs(rise + intended - change) < MATCH_NS * NANO:
            offsets.append(change - rise)
    if not offsets:
        raise WaveformError("no address change lies near the time it was sent for")
    return offsets


def phase_widths(time, clock, vdd):
    """Least CLK high and least CLK low time at the pin, through vdd/2, over whole phases."""
    rises = waveform.crossings(time, clock, vdd / 2, rising=True)
    falls = waveform.crossings(time, clock, vdd / 2, rising=False)
    highs = [min((f for f in falls if f > r), default=None) for r in rises]
    highs = [f - r for r, f in zip(rises, highs) if f is not None]
    lows = [min((r for r in rises if r > f), default=None) for f in falls]
    lows = [r - f for f, r in zip(falls, lows) if r is not None]
    if not highs or not lows:
        raise WaveformError("no whole CLK phase in the record")
    return min(highs), min(lows)


def rail_departure(time, outputs, results, index, vdd):
    """Largest distance of a Q bit from the rail of its stored value, from 4 ns after read `index`'s rise to the next rise."""
    start = results[index][4] + reads.ACCESS_LIMIT_NS * NANO
    stop = results[index + 1][4]
    worst = 0.0
    for bit, wave in enumerate(outputs):
        low, high = waveform.extremes(time, wave, start, stop)
        worst = max(worst, vdd - low if (results[index][1] >> bit) & 1 else high)
    return worst


def reads_outcome(path, vdd, period, count, contents, window=False):
    """Judges a read record: (right, reason, time, clock, outputs, results).

    A CLK pulse that never reached the macro's pin leaves fewer rises than
    reads, which is a wrong read, not a garbled record.
    """
    time, clock, outputs = reads.load_reads(path)
    words = [WORDS[index % 2] for index in range(count)]
    rises = reads.read_rises(time, clock, vdd, period)
    if len(rises) != count:
        return False, f"{len(rises)} CLK rises at the pin for {count} reads", time, clock, outputs, None
    results = reads.judge(time, clock, outputs, words, contents, vdd, period, window=window)
    wrong = [index for index, result in enumerate(results) if index and not result[3]]
    reason = "" if not wrong else "wrong " + ", ".join(f"read {index} ({results[index][2]:X} for {results[index][1]:X})" for index in wrong)
    return not wrong, reason, time, clock, outputs, results


def set_parameters(text, values):
    """The deck with each named .param set to its value; each name must appear exactly once."""
    for name, value in values.items():
        text, count = re.subn(rf"(?im)^(\.param\b[^\n]*?\s){name}=\S+", rf"\g<1>{name}={value}", text)
        if count != 1:
            raise run.RunError(f"parameter {name} appears {count} times in the deck")
    return text


def nanoseconds(value):
    return f"{value:.4f}n"


class Runs:
    """Runs of the decks, each at most once, and the core-seconds they took."""

    def __init__(self, out, core):
        self.out, self.core = pathlib.Path(out), core
        self.done, self.locks, self.guard = {}, {}, threading.Lock()

    def get(self, deck, corner, values):
        key = (deck, corner, tuple(sorted(values.items())))
        with self.guard:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.done:
                self.done[key] = self.simulate(deck, corner, values)
        return self.done[key]

    def simulate(self, deck, corner, values):
        label = "_".join(f"{name}{value}" for name, value in sorted(values.items()))
        folder = self.out / corner / f"{deck}_{label}"
        entry = run.corner(corner)
        run.prepare(HERE / f"{deck}.sp", entry, folder, self.core)
        (folder / "run.sp").write_text(set_parameters((folder / "run.sp").read_text(), values))
        start = clock_time.monotonic()
        _, finished = run.simulate(folder)
        seconds = clock_time.monotonic() - start
        if not finished:
            stop = re.search(r"(?i)timestep too small.*|^\s*error.*", (folder / "run.log").read_text(), re.M)
            raise RunFailure(f"{folder.relative_to(ROOT)}: {stop.group(0).strip() if stop else 'ngspice stopped'}")
        return folder, seconds, float(entry["vdd"])


class Figure:
    def __init__(self, name, corner, unit):
        self.name, self.corner, self.unit = name, corner, unit
        self.value = self.last_pass = self.last_fail = None
        self.runs, self.error, self.note, self.trail = [], "", "", None

    def use(self, result):
        if result not in self.runs:
            self.runs.append(result)
        return result


def address_reference(runs, corner, contents, figure):
    folder, _, vdd = figure.use(runs.get("address", corner, {"t_change": nanoseconds(SETUP_RANGE[0])}))
    right, reason, time, _, outputs, results = reads_outcome(folder / "reads.txt", vdd, PERIOD_NS * NANO, 5, contents)
    if not right:
        raise RunFailure(f"the run with ample address timing read wrong: {reason}")
    return reads.access_time(time, outputs, results, vdd, PERIOD_NS * NANO), vdd


def address_window(runs, corner, contents, hold, steps=ADDRESS_STEPS):
    figure = Figure("address hold" if hold else "address setup", corner, "ns")
    access, vdd = address_reference(runs, corner, contents, figure)
    passing, failing, _ = HOLD_RANGE if hold else SETUP_RANGE
    outcomes = {}

    def change(point):
        return point - PERIOD_NS if hold else point

    def evaluate(point):
        folder, _, _ = figure.use(runs.get("address", corner, {"t_change": nanoseconds(change(point))}))
        right, reason, time, clock, outputs, results = reads_outcome(folder / "reads.txt", vdd, PERIOD_NS * NANO, 5, contents)
        timed = reads.access_time(time, outputs, results, vdd, PERIOD_NS * NANO) if right else None
        _, columns = waveform.load(folder / "reads.txt", ["v(a0)"])
        offsets = address_offsets(time, clock, columns["v(a0)"], vdd, change(point) * NANO)
        pin = min(offsets) + PERIOD_NS * NANO if hold else -max(offsets)
        passed = right and timed <= (1 + ACCESS_SLACK) * access
        outcomes[point] = (pin, reason or (f"access {timed / NANO:.3f} ns" if not passed else ""))
        return passed

    if not evaluate(passing):
        raise RunFailure(f"the run with ample address timing failed: {outcomes[passing][1]}")
    figure.last_pass, figure.last_fail, figure.trail = bisect(evaluate, passing, failing, steps)
    figure.value = outcomes[figure.last_pass][0] / NANO
    figure.note = f"access with ample timing {access / NANO:.3f} ns"
    if figure.last_fail is not None:
        pin, reason = outcomes[figure.last_fail]
        figure.note += f"; at the last fail {pin / NANO:.3f} ns at the pins: {reason}"
    return figure


def q_hold(runs, corner, contents):
    figure = Figure("Q hold after CLK rise", corner, "ns")
    folder, _, vdd = figure.use(runs.get("address", corner, {"t_change": nanoseconds(SETUP_RANGE[0])}))
    right, reason, time, clock, outputs, _ = reads_outcome(folder / "reads.txt", vdd, PERIOD_NS * NANO, 5, contents)
    if not right:
        raise RunFailure(f"the run with ample address timing read wrong: {reason}")
    rises = reads.read_rises(time, clock, vdd, PERIOD_NS * NANO)
    figure.value = q_start(time, outputs, rises, vdd) / NANO
    figure.note = f"earliest Q bit {Q_START:.0%} of the supply off its old rail, reads 1 to 4 of the ample run"
    return figure


def clock_shape(kind, point):
    """clock.sp's parameters and read count for a point of the high, low or frequency bisection (ns)."""
    half = PERIOD_NS / 2
    if kind == "high":
        return {"t_high": nanoseconds(point), "t_low": nanoseconds(half), "t_after": nanoseconds(point + half / 2),
                "clk_edge": nanoseconds(HIGH_EDGE_NS), "reads": CLOCK_READS}
    if kind == "low":
        return {"t_high": nanoseconds(half), "t_low": nanoseconds(point), "t_after": nanoseconds(half / 2),
                "reads": CLOCK_READS}
    return {"t_high": nanoseconds(point / 2), "t_low": nanoseconds(point / 2), "t_after": nanoseconds(point / 4),
            "reads": FREQUENCY_READS}


def clock_figure(runs, corner, contents, kind, steps=CLOCK_STEPS):
    names = {"high": ("least CLK high", "ns"), "low": ("least CLK low", "ns"), "period": ("highest clock frequency", "MHz")}
    name, unit = names[kind]
    figure = Figure(name, corner, unit)
    passing, failing, geometric = {"high": HIGH_RANGE, "low": LOW_RANGE, "period": PERIOD_RANGE}[kind]
    outcomes = {}

    def evaluate(point):
        values = clock_shape(kind, point)
        folder, _, vdd = figure.use(runs.get("clock", corner, {k: str(v) for k, v in values.items()}))
        period = (point + PERIOD_NS / 2 if kind in ("high", "low") else point) * NANO
        right, reason, time, clock, _, _ = reads_outcome(folder / "reads.txt", vdd, period, values["reads"], contents)
        # a pulse swallowed by the input buffers leaves no whole phase to measure
        high, low = phase_widths(time, clock, vdd) if right else (None, None)
        outcomes[point] = (high, low, reason)
        return right

    if not evaluate(passing):
        raise RunFailure(f"the run with ample clock timing read wrong: {outcomes[passing][2]}")
    figure.last_pass, figure.last_fail, figure.trail = bisect(evaluate, passing, failing, steps, geometric)
    high, low, _ = outcomes[figure.last_pass]
    if kind == "high":
        figure.value = high / NANO
    elif kind == "low":
        figure.value = low / NANO
    else:
        figure.value = 1e3 / figure.last_pass
        figure.note = f"{figure.last_pass:.3f} ns period; at the pin high {high / NANO:.3f} ns, low {low / NANO:.3f} ns"
    if figure.last_fail is not None:
        figure.note += ("; " if figure.note else "") + f"at the last fail: {outcomes[figure.last_fail][2]}"
    return figure


def stop_figure(runs, contents, low):
    figure = Figure(f"read after CLK held {'low' if low else 'high'} {STOP_NS / 1e3:.0f} us", STOP_CORNER, "")
    values = {"hold_low": nanoseconds(STOP_NS), "hold_high": nanoseconds(PERIOD_NS / 2)}
    if not low:
        values = {"hold_low": nanoseconds(PERIOD_NS / 2), "hold_high": nanoseconds(STOP_NS)}
    folder, _, vdd = figure.use(runs.get("stop", STOP_CORNER, values))
    right, reason, time, _, outputs, results = reads_outcome(folder / "reads.txt", vdd, PERIOD_NS * NANO, STOP_READS,
                                                              contents, window=True)
    figure.value = "right" if right else f"wrong: {reason}"
    figure.note = "reads 1 to 6 right, Q held from 4 ns after each rise to the next"
    if results:
        stopped = 3 if low else 4
        figure.note += f"; Q at most {rail_departure(time, outputs, results, stopped, vdd) * 1e3:.1f} mV off its rail through the stop"
    if not right:
        figure.error = reason
    return figure


def pin_figures(runs):
    figure = Figure("pin capacitance", PIN_CORNER, "fF")
    folder, _, vdd = figure.use(runs.get("pins", PIN_CORNER, {}))
    figure.value = pins_outcome(folder / "pins.txt", vdd)
    return figure


def guarded(task, name, corner):
    """Runs one figure's task; anything that stops it makes the figure a failure, never a pass."""
    try:
        return task()
    except Exception as error:  # noqa: BLE001 - a figure that cannot be measured is a failure, never a skip
        figure = Figure(name, corner, "")
        figure.error = f"{type(error).__name__}: {error}" if not isinstance(error, (RunFailure, WaveformError)) else str(error)
        return figure


def table(figures):
    lines = ["| figure | corner | value | last pass | last fail | runs | run time | note |",
             "|---|---|---|---|---|---|---|---|"]
    for figure in figures:
        if figure.name == "pin capacitance" and not figure.error:
            continue
        value = figure.value
        if isinstance(value, float):
            value = f"{value:.1f} MHz" if figure.unit == "MHz" else f"{value:.3f} {figure.unit}"
        elif value is None:
            value = "not found"
        unit = "ns" if figure.unit in ("ns", "MHz") else ""
        last_pass = f"{figure.last_pass:.3f} {unit}" if figure.last_pass is not None else ""
        last_fail = f"{figure.last_fail:.3f} {unit}" if figure.last_fail is not None else ("none failed" if figure.last_pass is not None else "")
        seconds = sum(seconds for _, seconds, _ in figure.runs)
        note = figure.error or figure.note
        lines.append(f"| {figure.name} | {figure.corner} | {value} | {last_pass} | {last_fail} | {len(figure.runs)} | {seconds:.0f} s | {note} |")
    return lines


def pin_table(figure):
    lines = ["| pin | rising edge | falling edge | pin capacitance |", "|---|---|---|---|"]
    for pin in PINS:
        rise, fall = figure.value[pin]
        worst = "rising" if rise >= fall else "falling"
        lines.append(f"| {pin} | {rise / FEMTO:.2f} fF | {fall / FEMTO:.2f} fF | {max(rise, fall) / FEMTO:.2f} fF ({worst}) |")
    return lines


def failures_of(figures):
    found = []
    for figure in figures:
        if figure.error:
            found.append(f"{figure.name} at {figure.corner}: {figure.error}")
        elif figure.trail is not None and figure.last_fail is None:
            found.append(f"{figure.name} at {figure.corner}: no step of the bisection failed, so the figure is only a bound")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--core", choices=["schematic", "extracted"], default="extracted")
    parser.add_argument("--out", default=str(ROOT / "build/timing"))
    parser.add_argument("--record")
    args = parser.parse_args()
    contents = stimulus.load_contents()
    if tuple(WORDS) != DECK_WORDS or contents[WORDS[0]] ^ contents[WORDS[1]] != 0xF:
        sys.exit(f"timing.py: the decks alternate words {DECK_WORDS}, which must differ in every bit")
    runs = Runs(args.out, args.core)

    tasks = [(lambda low=low: stop_figure(runs, contents, low), f"read after CLK held {'low' if low else 'high'}", STOP_CORNER)
             for low in (True, False)]
    tasks.append((lambda: pin_figures(runs), "pin capacitance", PIN_CORNER))
    # figure by figure across the corners, so that two figures of one corner seldom wait on one shared run
    for make, name in [(lambda c: address_window(runs, c, contents, hold=False), "address setup"),
                       (lambda c: clock_figure(runs, c, contents, "high"), "least CLK high"),
                       (lambda c: address_window(runs, c, contents, hold=True), "address hold"),
                       (lambda c: clock_figure(runs, c, contents, "low"), "least CLK low"),
                       (lambda c: clock_figure(runs, c, contents, "period"), "highest clock frequency"),
                       (lambda c: q_hold(runs, c, contents), "Q hold after CLK rise")]:
        tasks += [(lambda c=corner, make=make: make(c), name, corner) for corner in CORNERS]
    start = clock_time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(guarded, *task) for task in tasks]
        for future in concurrent.futures.as_completed(futures):
            figure = future.result()
            shown = figure.error or (figure.value if not isinstance(figure.value, dict) else "done")
            print(f"{figure.name} at {figure.corner}: {shown}", flush=True)
        figures = [future.result() for future in futures]
    wall = clock_time.monotonic() - start
    core_seconds = sum(seconds for _, seconds, _ in runs.done.values())
    failures = failures_of(figures)

    order = {name: index for index, name in enumerate(["address setup", "address hold", "least CLK high", "least CLK low",
                                                       "highest clock frequency", "Q hold after CLK rise"])}
    ordered = sorted(figures, key=lambda f: (order.get(f.name, len(order)), CORNERS.index(f.corner) if f.corner in CORNERS else 0))
    lines = table(ordered)
    pins = next(figure for figure in figures if figure.name == "pin capacitance")
    if not pins.error:
        lines += ["", f"Pin capacitance at {PIN_CORNER}, from `pins.sp`, {pins.runs[0][1]:.0f} s:", ""] + pin_table(pins)
    lines.append(f"\nThe {len(runs.done)} runs took {core_seconds:.0f} core-seconds, {wall:.0f} s on {args.jobs} cores.")
    print("\n".join(lines))
    if args.record:
        write_record(args, lines, failures)
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"timing: {'fail' if failures else 'pass'}")
    sys.exit(1 if failures else 0)


def write_record(args, lines, failures):
    core = "extracted core (the other blocks schematics with estimated wire loads)" if args.core == "extracted" else "schematic core"
    head = [
        "# Timing figures", "",
        f"Generated by `python3 benches/timing/timing.py --jobs {args.jobs} --record {args.record}` "
        f"on {datetime.date.today().isoformat()}, on {provenance.code_state()}; do not edit. Every figure is from transistor runs of the macro "
        f"with its {core}, driven and loaded as in the read benches (`benches/macro.inc`), no ripple.", "",
        "The reads alternate word 0 and word 29, which differ in every bit, and the first read of each run is not judged. "
        "A read is right when Q holds its word at the next CLK rise, where the bench's flip-flop samples it. "
        "Times are at the macro's pins, through half the supply.", "",
        f"- Address setup: the least time the new address must arrive before CLK rises for every read to give the new word "
        f"with its access time within {ACCESS_SLACK:.0%} of the run with the address half a period from the rise "
        f"(`address.sp`). Address hold: the least time the old address must stay after CLK rises for the read to give the "
        f"old word under the same access criterion; negative means it may leave before the rise. "
        f"The bisection's points are the source's arrival after (setup) or before (hold, negative) the rise.",
        f"- Least CLK high time: CLK low held at 5 ns, the next address arriving in the middle of the low phase, CLK's "
        f"source edges {HIGH_EDGE_NS * 1e3:.0f} ps (80 ps elsewhere) so that the pulse can be narrower than two edges. "
        "Least CLK low time: CLK high held at 5 ns, the next address arriving in the middle of the high phase. "
        f"Highest clock frequency: 50% duty at the source, the address arriving a quarter period after each rise, "
        f"{FREQUENCY_READS} reads. Every judged read must be right (`clock.sp`). The points are source times and periods; "
        "the values are the least phase at the pin and the frequency of the last passing period.",
        f"- Q hold: the least time from a CLK rise until a Q bit has left its old rail by {Q_START:.0%} of the supply, "
        "in the run with ample address timing.",
        f"- Clock stop, at {STOP_CORNER}: reads at 100 MHz with either CLK held low for {STOP_NS / 1e3:.0f} us after "
        f"read 3 (Q holding word 29, the next address waiting at the open latches) or CLK held high for "
        f"{STOP_NS / 1e3:.0f} us from read 4's rise (Q holding word 0, the next address waiting at the closed latches), "
        "then more reads (`stop.sp`). Read 5 is word 29, whose column was last precharged for read 3 and floats through "
        "the stop. Q must hold each word from 4 ns after its rise to the next rise.",
        "- Pin capacitance: each input pin alone driven through 1.5 kohm by an 80 ps source edge, the macro idle with CLK "
        "low (address latches open); the charge over each full edge (5 ns) divided by the pin's swing (`pins.sp`). "
        "The CLK rise starts a read.", "",
        f"The address bisections ran {ADDRESS_STEPS} steps and the clock bisections {CLOCK_STEPS} from the passing run; "
        "the failing end of a range is not run. A figure's runs and run time include the passing run, which setup, "
        "hold and Q hold share at each corner, so the column adds up to more than the total below.", ""]
    tail = ["", "## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None: every run finished and every figure was found."])
    pathlib.Path(args.record).write_text("\n".join(head + lines + tail) + "\n")


if __name__ == "__main__":
    main()
