#!/usr/bin/env python3
"""Plots a read on the extracted core: CLK, the wordlines, a selected and an unselected bitline, DL0, SAE and Q0.

usage: docs/plots/plot_waves.py RUN_DIR OUT.png TITLE

Reads RUN_DIR/waves.txt, written by benches/waves.sp (make waves): reads 3 and 4 of
the access sequence, word 60 on BL0 and then word 29 on BL1, both for bit 0.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import stimulus, waveform  # noqa: E402

COLUMNS = ["v(clk)", "v(xdut.wl15)", "v(xdut.wl7)", "v(xdut.xcore.bl0)", "v(xdut.xcore.bl1)",
           "v(xdut.dl0)", "v(xdut.sae)", "v(q0)"]
PANELS = [
    [("v(clk)", "CLK", "black")],
    [("v(xdut.wl15)", "WL15 (word 60)", "tab:purple"), ("v(xdut.wl7)", "WL7 (word 29)", "tab:olive")],
    [("v(xdut.xcore.bl0)", "BL0 (column 0)", "tab:blue"), ("v(xdut.xcore.bl1)", "BL1 (column 1)", "tab:orange")],
    [("v(xdut.dl0)", "DL0", "tab:green"), ("v(xdut.sae)", "SAE", "tab:gray")],
    [("v(q0)", "Q0", "tab:red")],
]
FIRST_READ = 3
READS = 2
# the words that the saved nets belong to: WL15 and BL0 for word 60, WL7 and BL1 for word 29
WORDS = (60, 29)


def main(folder, out, title):
    time, wave = waveform.load(pathlib.Path(folder) / "waves.txt", COLUMNS)
    words = stimulus.access_sequence()
    if tuple(words[FIRST_READ:FIRST_READ + READS]) != WORDS:
        raise SystemExit(f"the access sequence reads {words[FIRST_READ:FIRST_READ + READS]} at reads "
                         f"{FIRST_READ} and {FIRST_READ + 1}, not the words {WORDS} whose nets benches/waves.sp saves")
    start = (stimulus.START_NS + FIRST_READ * stimulus.PERIOD_NS - 1.0) * 1e-9
    stop = (stimulus.START_NS + (FIRST_READ + READS) * stimulus.PERIOD_NS - 0.5) * 1e-9
    if time[-1] < stop:
        raise SystemExit(f"{folder}: the run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    keep = [i for i, t in enumerate(time) if start <= t <= stop]
    ns = [time[i] * 1e9 for i in keep]
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(7.5, 6.0), dpi=110, sharex=True)
    for axis, panel in zip(axes, PANELS):
        for column, label, color in panel:
            axis.plot(ns, [wave[column][i] for i in keep], label=label, color=color, linewidth=1.2)
        axis.set_ylim(-0.1, 1.35)
        axis.set_yticks([0, 0.6, 1.2])
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    for read in range(FIRST_READ, FIRST_READ + READS):
        rise = stimulus.START_NS + read * stimulus.PERIOD_NS
        axes[0].annotate(f"read of word {words[read]}", (rise + 0.2, 0.7), fontsize=7)
    axes[len(PANELS) // 2].set_ylabel("V")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
