"""Energy per read, and peak and rms supply current, from the supply source's current in a wrdata file.

ngspice gives a source's current into its positive terminal, so a supply that
feeds the circuit reads negative; the current drawn is its negative.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import waveform  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

CURRENT = "i(vsupply)"
VOLTAGE = "v(vdd_source)"


def clipped(time, wave, start, stop):
    """The piecewise-linear wave over [start, stop], ends interpolated."""
    if not start < stop:
        raise WaveformError(f"empty window {start:.4g} to {stop:.4g} s")
    inner = [(t, v) for t, v in zip(time, wave) if start < t < stop]
    return ([start] + [t for t, _ in inner] + [stop],
            [waveform.value_at(time, wave, start)] + [v for _, v in inner] + [waveform.value_at(time, wave, stop)])


def integral(time, wave):
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(time, time[1:], wave, wave[1:]))


def integral_of_square(time, wave):
    """Exact for the linear interpolant between points."""
    return sum((t1 - t0) * (v0 * v0 + v0 * v1 + v1 * v1) / 3 for t0, t1, v0, v1 in zip(time, time[1:], wave, wave[1:]))


def figures(time, source_current, voltage, start, stop, reads):
    """Energy per read (J), and mean, peak and rms current drawn (A), over [start, stop]."""
    if reads < 1:
        raise WaveformError(f"{reads} reads in the window")
    t, current = clipped(time, [-value for value in source_current], start, stop)
    tv, volts = clipped(time, voltage, start, stop)
    span = stop - start
    charge = integral(t, current)
    return {
        "energy_j": charge * integral(tv, volts) / span / reads,
        "mean_a": charge / span,
        "peak_a": max(current),
        "rms_a": math.sqrt(integral_of_square(t, current) / span),
    }


def load(path):
    time, columns = waveform.load(path, [CURRENT, VOLTAGE])
    return time, columns[CURRENT], columns[VOLTAGE]
