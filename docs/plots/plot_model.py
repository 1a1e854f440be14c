#!/usr/bin/env python3
"""Plots the model's 4.5-sigma margin of each state against ripple frequency, one line per corner.

usage: docs/plots/plot_model.py SPEC_DIR OUT.png

Reads SPEC_DIR/model/CORNER/sweep.json, which the command bench model writes in each
corner's run folder (for CI's run: build/signoff/aarom/spec). Each point is the worst
over the ripple's phase at that frequency and over the four bits (sweep.json holds one entry a bit
and state).
"""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
LIMIT_MV = 60


def main(spec, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=110, sharey=True)
    found = 0
    for corner in CORNERS:
        path = pathlib.Path(spec) / "model" / corner / "sweep.json"
        if not path.is_file():
            raise SystemExit(f"plot_model.py: {path}: no such file")
        sweep = json.loads(path.read_text())
        for state, axis in zip((0, 1), axes):
            # the least over the four bits at each frequency
            keys = [key for key in sweep if key.endswith(f"_state{state}")]
            if not keys:
                raise SystemExit(f"plot_model.py: {path}: no read of a stored {state}")
            least = {}
            for key in keys:
                for value, frequency, *_ in sweep[key]["by_frequency"]:
                    least[frequency] = min(value, least.get(frequency, value))
            freqs = sorted(least)
            axis.semilogx([f / 1e6 for f in freqs], [least[f] * 1e3 for f in freqs], marker=".", label=corner)
        found += 1
    for state, axis in zip((0, 1), axes):
        axis.axhline(LIMIT_MV, color="k", linewidth=0.8, linestyle="--")
        axis.set_title(f"stored {state}", fontsize=9)
        axis.set_xlabel("ripple frequency (MHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("margin at 4.5 sigma (mV)", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.suptitle("model: worst over the ripple's phase, 100 mV on each rail in antiphase", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out} from {found} corners")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
