#!/usr/bin/env python3
"""The read-path model at one corner: block runs for its parameters, then the ripple sweep.

Run by signoff as the command bench `model` (cell: aarom_core, aarom_ctrl, aarom_sense),
once per corner, with SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Writes
params.json and sweep.json in SIGNOFF_DIR and prints

    margin_4p5sigma_mv   the least of every bit and state over 10 MHz to 1 GHz and every phase
    margin0_4p5sigma_mv, margin1_4p5sigma_mv, with the bit, frequency and phase of each worst
    bitK_marginS_4p5sigma_mv  each bit's and state's least, with its bitline, frequency and direction
    margin0_nominal_mv, margin1_nominal_mv   no ripple, no mismatch, the least over the bits

Exits non-zero when a block run or the model fails.
"""
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.model import params as block_runs  # noqa: E402
from model import readpath  # noqa: E402


def nominal(params, cases):
    """Each case's margin at the still supply with no mismatch, in one batch."""
    keys = list(cases)
    still = readpath.Ripple(0.0, 1e8, np.zeros(len(keys)))
    margins = readpath.read_many(params, [cases[key] for key in keys], np.arange(len(keys)), still)["margin"]
    return {key: float(m) for key, m in zip(keys, margins)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = block_runs.measure(folder)
        (folder / "params.json").write_text(json.dumps(data))
        params = readpath.Params(data)
        cases = readpath.swept_cases(params)
        still = nominal(params, cases)
        result = readpath.sweep(params, cases=cases)
        if 0 not in result or 1 not in result:
            raise readpath.ModelError("the sweep holds no stored 0 or no stored 1")
    except (readpath.ModelError, block_runs.ParamsError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    swept = {f"bit{bit}_state{state}": dict(value, nominal=still[(bit, state)])
             for (bit, state), value in result["cases"].items()}
    (folder / "sweep.json").write_text(json.dumps(swept, indent=1))
    for (bit, state), value in sorted(result["cases"].items()):
        direction = " ".join(f"{u:+.2f}" for u in value["direction"])
        print(f"bit{bit}_margin{state}_4p5sigma_mv = {value['margin'] * 1e3:.2f}")
        print(f"# bit {bit} stored {state}: {value['bitline']}, {value['frequency'] / 1e6:.1f} MHz, "
              f"phase {value['phase']:.4f}, direction (cell, sense NMOS, sense PMOS) {direction}, "
              f"nominal {still[(bit, state)] * 1e3:.2f} mV")
    for state in (0, 1):
        least = min(m for (bit, s), m in still.items() if s == state)
        print(f"margin{state}_nominal_mv = {least * 1e3:.2f}")
        print(f"margin{state}_4p5sigma_mv = {result[state]['margin'] * 1e3:.2f}")
        print(f"margin{state}_worst_bit = {result[state]['bit']}")
        print(f"margin{state}_worst_frequency_mhz = {result[state]['frequency'] / 1e6:.1f}")
    print(f"margin_4p5sigma_mv = {min(result[0]['margin'], result[1]['margin']) * 1e3:.2f}")
    # the chosen data wordline's half-rail rise less RWL's, at each rail of the sae runs; the most
    lags = data["sae"]["wl_lag"]
    print(f"# wordline lag behind RWL at each rail of the sae runs: "
          + ", ".join(f"{rail:.3f} V {lag * 1e12:.1f} ps" for rail, lag in zip(data["rails"], lags)))
    print(f"wordline_lag_ps = {max(lags) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
