#!/usr/bin/env python3
"""Read margin of the macro from the margin bench's waveforms.

usage: benches/margin.py [--dir DIR] [--vdd V] [--show]

The margin deck wrote margin.txt, SAE and DL0..DL3 over the reads of
benches/stimulus.py's margin sequence, and trip.txt, a DC sweep of the same
sense inverters with SAE forced high and every data line driven from 0 to vdd,
with DL0..DL3 and the sense nodes SN0..SN3. Per bit:

    trip     = DL where SN = DL on the sweep (the enabled sense inverter's trip point)
    margin_0 = trip - max(DL over the sense window), for a stored 0
    margin_1 = min(DL over the sense window) - trip, for a stored 1

The sense window runs from SAE rising through vdd/2 to SAE falling through
vdd/2. Prints the worst of each state over every read and bit, in mV.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import stimulus  # noqa: E402
from benches import waveform  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

BITS = 4
SAE = "v(xdut.sae)"


def data_line(bit):
    return f"v(xdut.dl{bit})"


def sense_node(bit):
    return f"v(xdut.xsense.sn{bit})"


def read_columns():
    return [SAE] + [data_line(b) for b in range(BITS)]


def trip_columns():
    return [data_line(b) for b in range(BITS)] + [sense_node(b) for b in range(BITS)]


def sense_windows(time, sae, vdd):
    """(rise, fall) of every SAE pulse."""
    falls = waveform.crossings(time, sae, vdd / 2, rising=False)
    windows = []
    for rise in waveform.crossings(time, sae, vdd / 2, rising=True):
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise WaveformError(f"SAE rises at {rise:.4g} s and never falls")
        windows.append((rise, later[0]))
    return windows


def trip_point(sweep, data, sense):
    """DL at the one point of the sweep where SN crosses DL."""
    difference = [s - d for s, d in zip(sense, data)]
    places = [x for rising in (True, False) for x in waveform.crossings(sweep, difference, 0.0, rising)]
    if len(places) != 1:
        raise WaveformError(f"{len(places)} places where SN crosses DL on the trip sweep, 1 expected")
    return waveform.value_at(sweep, data, places[0])


def read_margins(time, wave, trips, words, contents, vdd):
    """Margin of every bit of every read, as (volts, read, address, bit, stored state)."""
    windows = sense_windows(time, wave[SAE], vdd)
    if len(windows) != len(words):
        raise WaveformError(f"{len(windows)} sense windows found, the sequence has {len(words)} reads")
    values = []
    for read, ((rise, fall), address) in enumerate(zip(windows, words)):
        for bit in range(BITS):
            low, high = waveform.extremes(time, wave[data_line(bit)], rise, fall)
            state = (contents[address] >> bit) & 1
            value = low - trips[bit] if state else trips[bit] - high
            values.append((value, read, address, bit, state))
    return values


def worst_margins(values):
    """Least margin of each state, as (volts, read, address, bit)."""
    worst = {0: None, 1: None}
    for value, read, address, bit, state in values:
        if worst[state] is None or value < worst[state][0]:
            worst[state] = (value, read, address, bit)
    for state in (0, 1):
        if worst[state] is None:
            raise WaveformError(f"no stored {state} among the reads")
    return worst


def margins(time, wave, trips, words, contents, vdd):
    """Worst margin of each state, and where it was found, in volts."""
    return worst_margins(read_margins(time, wave, trips, words, contents, vdd))


def load_run(folder):
    """The margin run's waveforms and the trip point of each bit."""
    folder = pathlib.Path(folder)
    time, wave = waveform.load(folder / "margin.txt", read_columns())
    sweep, trip = waveform.load(folder / "trip.txt", trip_columns())
    trips = [trip_point(sweep, trip[data_line(b)], trip[sense_node(b)]) for b in range(BITS)]
    return time, wave, trips


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--each", action="store_true", help="also print every read's margin of every bit")
    args = waveform.parse_run_arguments(parser, argv, stimulus.CONTENTS)
    folder = pathlib.Path(args.dir)
    try:
        contents = stimulus.load_contents(args.contents)
        time, wave, trips = load_run(folder)
        values = read_margins(time, wave, trips, stimulus.margin_sequence(), contents, args.vdd)
        worst = worst_margins(values)
    except (WaveformError, ValueError) as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1
    if args.each:
        for value, read, address, bit, state in values:
            print(f"read {read:2d} word {address:2d} bit {bit} stored {state}: {value * 1e3:7.1f} mV")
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
