#!/usr/bin/env python3
"""Judges the words a bench read against rom/contents.hex.

usage: benches/reads.py BENCH [--dir DIR] [--vdd V] [--show]

BENCH is one of access, readall, ripple, runt, narrow, powerup. The bench's deck wrote
reads.txt (powerup: powerup_1.txt ...) with CLK and Q0..Q3; the sequence of
addresses comes from benches/stimulus.py. A read starts at a CLK rise through
vdd/2 and a Q bit is 1 above vdd/2 (the middle of the rails also under
antiphase ripple).

- readall, runt, narrow, powerup: a read is right if Q holds the stored word at the
  next CLK rise, where the flip-flop behind Q samples it.
- ripple: a read is right only if Q holds the stored word from ACCESS_LIMIT_NS
  after its CLK rise until the next rise.
- access: CLK to the last Q crossing of each bit that the read changes, worst
  over bits and reads from the second on; a wrong word counts as half a period.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import stimulus  # noqa: E402
from benches import waveform  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

ACCESS_LIMIT_NS = 4.0
NANO = 1e-9


def read_rises(time, clock, vdd, period):
    """CLK rises that start reads; a rise within half a period of the last kept one is a runt."""
    kept = []
    for rise in waveform.crossings(time, clock, vdd / 2, rising=True):
        if kept and rise - kept[-1] < period / 2:
            continue
        kept.append(rise)
    return kept


def word_at(time, outputs, at, vdd):
    return sum((waveform.value_at(time, wave, at) > vdd / 2) << bit for bit, wave in enumerate(outputs))


def word_held(time, outputs, start, stop, expected, vdd):
    """True if every Q bit stays on its stored side of vdd/2 over [start, stop]."""
    for bit, wave in enumerate(outputs):
        low, high = waveform.extremes(time, wave, start, stop)
        if (expected >> bit) & 1 and low <= vdd / 2 or not (expected >> bit) & 1 and high >= vdd / 2:
            return False
    return True


def judge(time, clock, outputs, words, contents, vdd, period, window=False, last=False):
    """Per read: (address, stored, read, right, clk rise) for the sequence `words`.

    With `last`, only the last rises start reads: a clock held high rises with
    the supply ramp before the sequence starts.
    """
    rises = read_rises(time, clock, vdd, period)
    if last and len(rises) > len(words):
        rises = rises[-len(words):]
    if len(rises) != len(words):
        raise WaveformError(f"{len(rises)} CLK rises found, the sequence has {len(words)} reads")
    results = []
    for index, (address, rise) in enumerate(zip(words, rises)):
        stop = rises[index + 1] if index + 1 < len(rises) else rise + period
        stored = contents[address]
        got = word_at(time, outputs, stop, vdd)
        right = got == stored
        if window:
            right = right and word_held(time, outputs, rise + ACCESS_LIMIT_NS * NANO, stop, stored, vdd)
        results.append((address, stored, got, right, rise))
    return results


def words_ok(results):
    """Words whose every read was right."""
    addresses = {result[0] for result in results}
    wrong = {result[0] for result in results if not result[3]}
    return len(addresses - wrong)


def access_time(time, outputs, results, vdd, period):
    """Worst CLK rise to last Q crossing over toggled bits, in seconds."""
    worst = 0.0
    for index in range(1, len(results)):
        _, stored, _, right, rise = results[index]
        stop = results[index + 1][4] if index + 1 < len(results) else rise + period
        if not right:
            worst = max(worst, period / 2)
            continue
        previous = word_at(time, outputs, rise, vdd)
        for bit, wave in enumerate(outputs):
            if not ((stored ^ previous) >> bit) & 1:
                continue
            edges = [t for t in waveform.crossings(time, wave, vdd / 2, rising=bool((stored >> bit) & 1)) if rise < t <= stop]
            worst = max(worst, edges[-1] - rise if edges else period / 2)
    return worst


def show(results, label=""):
    for address, stored, got, right, rise in results:
        mark = "ok" if right else "WRONG"
        print(f"{label}read at {rise / NANO:8.2f} ns: word {address:2d} stored {stored:X} read {got:X} {mark}")


def load_reads(path):
    time, columns = waveform.load(path, ["v(clk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"])
    return time, columns["v(clk)"], [columns[f"v(q{bit})"] for bit in range(4)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["access", "readall", "ripple", "runt", "narrow", "powerup"])
    args = waveform.parse_run_arguments(parser, argv, stimulus.CONTENTS)
    folder = pathlib.Path(args.dir)
    period = stimulus.PERIOD_NS * NANO
    contents = stimulus.load_contents(args.contents)
    words = stimulus.SEQUENCES[args.bench]()

    try:
        if args.bench == "powerup":
            judged = []
            for case in range(1, stimulus.POWERUP_CASES + 1):
                time, clock, outputs = load_reads(folder / f"powerup_{case}.txt")
                results = judge(time, clock, outputs, words, contents, args.vdd, period, last=True)
                if args.show:
                    show(results, f"case {case} ")
                judged += results[1:]
            print(f"reads_ok = {sum(result[3] for result in judged)}")
            return 0
        time, clock, outputs = load_reads(folder / "reads.txt")
        results = judge(time, clock, outputs, words, contents, args.vdd, period, window=args.bench == "ripple")
    except (WaveformError, ValueError) as error:
        print(f"reads.py: {error}", file=sys.stderr)
        return 1
    if args.show:
        show(results)
    if args.bench == "access":
        print(f"t_access_ns = {access_time(time, outputs, results, args.vdd, period) / NANO:.4f}")
    elif args.bench == "runt":
        lost = {stimulus.RUNT_AFTER_READ, stimulus.RUNT_AFTER_READ + 1}
        print(f"reads_ok = {sum(r[3] for i, r in enumerate(results) if i not in lost)}")
    elif args.bench == "narrow":
        print(f"reads_ok = {sum(result[3] for result in results)}")
    else:
        print(f"words_ok = {words_ok(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
