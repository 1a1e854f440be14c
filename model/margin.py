#!/usr/bin/env python3
"""Read margin of the macro from the margin bench's waveforms.

usage: model/margin.py [--dir DIR] [--vdd V] [--show]

The margin deck wrote margin.txt: SAE, the forcing control, DL0..DL3 and the
sense nodes SN0..SN3, first over the reads of benches/stimulus.py's margin
sequence, then with SAE forced high while every data line is swept slowly from
0 to vdd. Per bit:

    trip     = DL where SN = DL on the sweep (the enabled sense inverter's trip point)
    margin_0 = trip - max(DL over the sense window), for a stored 0
    margin_1 = min(DL over the sense window) - trip, for a stored 1

The sense window runs from SAE rising through vdd/2 to SAE falling through
vdd/2. Prints the worst of each state over every read and bit, in mV.
"""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import stimulus  # noqa: E402
from model import waveform  # noqa: E402
from model.waveform import WaveformError  # noqa: E402

BITS = 4
SAE = "v(xdut.sae)"
FORCE = "v(force)"


def data_line(bit):
    return f"v(xdut.dl{bit})"


def sense_node(bit):
    return f"v(xdut.xsense.sn{bit})"


def columns():
    return [SAE, FORCE] + [data_line(b) for b in range(BITS)] + [sense_node(b) for b in range(BITS)]


def sense_windows(time, sae, force, vdd):
    """(rise, fall) of every SAE pulse before the forcing starts."""
    forcing = waveform.crossings(time, force, vdd / 2, rising=True)
    end = forcing[0] if forcing else time[-1]
    rises = [t for t in waveform.crossings(time, sae, vdd / 2, rising=True) if t < end]
    falls = [t for t in waveform.crossings(time, sae, vdd / 2, rising=False) if t < end]
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise WaveformError(f"SAE rises at {rise:.4g} s and never falls before the trip sweep")
        windows.append((rise, later[0]))
    return windows


def trip_point(time, data, sense, force, vdd):
    """DL at the one place on the forced sweep where SN falls through DL."""
    forcing = waveform.crossings(time, force, vdd / 2, rising=True)
    if not forcing:
        raise WaveformError("the trip sweep is missing: the forcing control never rises")
    start = forcing[0]
    difference = [s - d for s, d in zip(sense, data)]
    falls = [t for t in waveform.crossings(time, difference, 0.0, rising=False) if t > start]
    if len(falls) != 1:
        raise WaveformError(f"{len(falls)} places where SN falls through DL on the sweep, 1 expected")
    return waveform.value_at(time, data, falls[0])


def margins(time, wave, words, contents, vdd):
    """Worst margin of each state, and where it was found, in volts."""
    windows = sense_windows(time, wave[SAE], wave[FORCE], vdd)
    if len(windows) != len(words):
        raise WaveformError(f"{len(windows)} sense windows found, the sequence has {len(words)} reads")
    trips = [trip_point(time, wave[data_line(b)], wave[sense_node(b)], wave[FORCE], vdd) for b in range(BITS)]
    worst = {0: None, 1: None}
    for read, ((rise, fall), address) in enumerate(zip(windows, words)):
        for bit in range(BITS):
            low, high = waveform.extremes(time, wave[data_line(bit)], rise, fall)
            state = (contents[address] >> bit) & 1
            value = low - trips[bit] if state else trips[bit] - high
            if worst[state] is None or value < worst[state][0]:
                worst[state] = (value, read, address, bit)
    for state in (0, 1):
        if worst[state] is None:
            raise WaveformError(f"no stored {state} among the reads")
    return worst, trips


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--contents", default=str(stimulus.CONTENTS))
    parser.add_argument("--show", action="store_true")
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        contents = stimulus.load_contents(args.contents)
        time, wave = waveform.load(pathlib.Path(args.dir) / "margin.txt", columns())
        worst, trips = margins(time, wave, stimulus.margin_sequence(), contents, args.vdd)
    except (WaveformError, ValueError) as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1
    if args.show:
        print("trip points: " + " ".join(f"{trip * 1e3:.1f}" for trip in trips) + " mV")
        for state in (0, 1):
            value, read, address, bit = worst[state]
            print(f"worst {state}: {value * 1e3:.1f} mV, read {read} (word {address}), bit {bit}")
    print(f"margin0_mv = {worst[0][0] * 1e3:.2f}")
    print(f"margin1_mv = {worst[1][0] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
