#!/usr/bin/env python3
"""Plots the data lines and SAE of two reads from a margin bench run.

usage: docs/plots/plot_read.py RUN_DIR OUT.png TITLE

Reads RUN_DIR/margin.txt and trip.txt (the margin deck's output): bit 0 in the read of row 15
of the all-0 column and in the first read of the lone 1 after it (found in the margin sequence), with the trip
point of bit 0's sense inverter.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import stimulus  # noqa: E402
from benches import margin, waveform  # noqa: E402


def main(folder, out, title):
    time, wave = waveform.load(pathlib.Path(folder) / "margin.txt", margin.read_columns())
    sweep, sweep_wave = waveform.load(pathlib.Path(folder) / "trip.txt", margin.trip_columns())
    trip = margin.trip_point(sweep, sweep_wave[margin.data_line(0)], sweep_wave[margin.sense_node(0)])
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=110, sharey=True)
    words = stimulus.margin_sequence()
    zero = max(k for k, word in enumerate(words) if word == 4 * 15)           # row 15 of the all-0 column
    one = words.index(stimulus.ALL_ONE_WORD)                                  # the lone 1's first read
    contents = stimulus.load_contents()
    if (contents[words[zero]] & 1, contents[words[one]] & 1) != (0, 1):
        raise SystemExit(f"plot_read.py: reads {zero} and {one} of the margin sequence do not hold a 0 and a 1 on bit 0")
    for axis, read, label in zip(axes, (zero, one), ("stored 0 (row 15, all-0 column)", "stored 1 (lone 1, first read)")):
        rise = (stimulus.START_NS + read * stimulus.PERIOD_NS) * 1e-9
        keep = [i for i, t in enumerate(time) if rise - 0.2e-9 <= t <= rise + 2.3e-9]
        ns = [(time[i] - rise) * 1e9 for i in keep]
        axis.plot(ns, [wave[margin.SAE][i] for i in keep], label="SAE", color="tab:gray")
        axis.plot(ns, [wave[margin.data_line(0)][i] for i in keep], label="DL0", color="tab:blue")
        axis.axhline(trip, color="tab:red", linestyle="--", label=f"trip point, {trip * 1e3:.0f} mV")
        axis.set_xlabel("time after the CLK source edge (ns)")
        axis.set_title(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
