"""Waveform files written by ngspice's wrdata, and the few operations the checks need."""
import bisect
import math
import os
import pathlib


class WaveformError(Exception):
    pass


def load(path, names):
    """Read a wrdata file (wr_singlescale, wr_vecnames) and return time and the named columns.

    Names are matched without case. Raises WaveformError on a missing, empty or
    garbled file, a missing column, or time that runs backwards.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: empty waveform file ({len(lines)} lines)")
    header = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() for name in names]
    for name in wanted:
        if name not in header:
            raise WaveformError(f"{path}: no column {name!r} (columns: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    columns = list(zip(*rows))
    time = list(columns[0])
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: list(columns[header.index(name)]) for name in wanted}


def value_at(time, wave, at):
    """Linear interpolation of wave at time `at`, which must lie inside the record."""
    if at < time[0] or at > time[-1]:
        raise WaveformError(f"time {at:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    high = min(max(bisect.bisect_right(time, at), 1), len(time) - 1)
    low = high - 1
    if time[high] == time[low]:
        return wave[high]
    share = (at - time[low]) / (time[high] - time[low])
    return wave[low] + share * (wave[high] - wave[low])


def crossings(time, wave, level, rising):
    """Times at which wave crosses level, upward if rising, else downward."""
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1] - level, wave[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def extremes(time, wave, start, stop):
    """Lowest and highest value of wave over [start, stop], ends interpolated."""
    values = [value_at(time, wave, start), value_at(time, wave, stop)]
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    values += wave[first:last]
    return min(values), max(values)


def parse_run_arguments(parser, argv, contents):
    """Adds the options every post script shares (run folder, supply, stored
    pattern, --show) and parses argv; the supply defaults to SIGNOFF_VDD."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--contents", default=str(contents))
    parser.add_argument("--show", action="store_true")
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("no supply: give --vdd or set SIGNOFF_VDD")
    return args
