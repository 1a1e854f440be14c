#!/usr/bin/env python3
"""The read-path model at one corner: block runs for its parameters, then the ripple sweep.

Run by signoff as the command bench `model` (cell: aarom_core, aarom_ctrl, aarom_sense),
once per corner, with SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Writes
params.json and sweep.json in SIGNOFF_DIR and prints

    margin_4p5sigma_mv   the least of both states over 10 MHz to 1 GHz and every phase
    margin0_4p5sigma_mv, margin1_4p5sigma_mv, with the frequency of each worst
    margin0_nominal_mv, margin1_nominal_mv   no ripple, no mismatch

Exits non-zero when a block run or the model fails.
"""
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.model import params as block_runs  # noqa: E402
from model import readpath  # noqa: E402


def nominal(params):
    still = readpath.Ripple(0.0, 1e8, [0.0])
    picked = readpath.columns(params)
    return {state: float(readpath.read(params, picked[state], state, still)["margin"][0]) for state in (0, 1)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = block_runs.measure(folder)
        (folder / "params.json").write_text(json.dumps(data))
        params = readpath.Params(data)
        still = nominal(params)
        result = readpath.sweep(params)
    except (readpath.ModelError, block_runs.ParamsError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "sweep.json").write_text(json.dumps({str(state): result[state] for state in (0, 1)}))
    for state in (0, 1):
        print(f"margin{state}_nominal_mv = {still[state] * 1e3:.2f}")
        print(f"margin{state}_4p5sigma_mv = {result[state]['margin'] * 1e3:.2f}")
        print(f"margin{state}_worst_frequency_mhz = {result[state]['frequency'] / 1e6:.1f}")
    print(f"margin_4p5sigma_mv = {min(result[0]['margin'], result[1]['margin']) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
