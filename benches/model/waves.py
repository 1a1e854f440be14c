"""Tables written by ngspice's wrdata, and the crossings the block runs are measured by."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import waveform  # noqa: E402


class WaveError(Exception):
    pass


class Columns(dict):
    """Vectors by name; a missing one is an error."""

    def __init__(self, path, *args):
        super().__init__(*args)
        self.path = path

    def __missing__(self, name):
        raise WaveError(f"{self.path}: no vector {name!r} (vectors: {' '.join(self)})")


def tables(path):
    """Every block of a wrdata file (wr_vecnames, wr_singlescale; appendwrite repeats the
    header), as (names, rows). Complex vectors take two columns under one name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            if any(_is_number(f) for f in fields):
                raise WaveError(f"{path}:{number}: garbled line {line.strip()!r}") from None
            blocks.append(([f.lower() for f in fields], []))
            continue
        if not blocks:
            raise WaveError(f"{path}:{number}: numbers before any header")
        names, rows = blocks[-1]
        if len(values) != len(names):
            raise WaveError(f"{path}:{number}: {len(values)} fields, {len(names)} expected")
        if not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not blocks or not any(rows for _, rows in blocks):
        raise WaveError(f"{path}: no data")
    for names, rows in blocks:
        if not rows:
            raise WaveError(f"{path}: a header without data")
    return blocks


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def table(path):
    """The one block of a wrdata file, as {name: column}; the scale is the first column."""
    blocks = tables(path)
    if len(blocks) != 1:
        raise WaveError(f"{path}: {len(blocks)} blocks, 1 expected")
    names, rows = blocks[0]
    return columns(path, names, rows)


def columns(path, names, rows):
    result = Columns(path, {"scale": [row[0] for row in rows]})
    for index, name in enumerate(names[1:], start=1):
        if name in result:
            continue
        result[name] = [row[index] for row in rows]
    return result


def complex_columns(path, names, rows):
    """{name: [(re, im)]} of an ac block: each vector name stands over its two columns."""
    result = Columns(path)
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 >= len(names) or names[index + 1] != name:
            raise WaveError(f"{path}: vector {name} is not complex")
        result[name] = [(row[index], row[index + 1]) for row in rows]
        index += 2
    return result


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in the given direction (the benches' own measure)."""
    if len(time) != len(wave) or len(time) < 2:
        raise WaveError("a wave needs as many points as its scale, and two at least")
    return waveform.crossings(time, wave, level, rising)


def first_crossing(time, wave, level, rising, after, what):
    """The first crossing after time `after`."""
    later = [t for t in crossings(time, wave, level, rising) if t > after]
    if not later:
        edge = "rise" if rising else "fall"
        raise WaveError(f"{what} does not {edge} through {level:.4g} V after {after:.4g} s")
    return later[0]


def value_at(time, wave, at):
    try:
        return waveform.value_at(time, wave, at)
    except waveform.WaveformError as error:
        raise WaveError(str(error)) from None


def trip_point(sweep, output):
    """The input at which the output equals the input, on a DC sweep (one crossing only)."""
    difference = [o - i for o, i in zip(output, sweep)]
    places = crossings(sweep, difference, 0.0, True) + crossings(sweep, difference, 0.0, False)
    if len(places) != 1:
        raise WaveError(f"{len(places)} places where the output crosses the input, 1 expected")
    return places[0]


def sense_timing(time, wave, rail):
    """Timing of one read from the port nets: CLK rise to RWL rise, RWL rise to SAE rise,
    CLK rise to PDB rise (all at half the rail), the SAE pulse width at half the rail, and each
    data line's kick: its least value over the pulse (SAE above half the rail) less its value at
    SAE's start (10 % of the rail); and its change from the CLK rise to RWL's rise (the precharge's release, before
    the replica's data line falls beside any of them)."""
    half, start = rail / 2, rail / 10
    clk = first_crossing(time, wave["clk"], half, True, time[0], "CLK")
    for net in ("rwl", "sae", "pdb"):
        if value_at(time, wave[net], clk) > half:
            raise WaveError(f"{net.upper()} is high at the CLK rise: the read did not start from idle")
    rwl = first_crossing(time, wave["rwl"], half, True, clk, "RWL")
    sae = first_crossing(time, wave["sae"], half, True, rwl, "SAE")
    sae_start = first_crossing(time, wave["sae"], start, True, rwl, "SAE")
    sae_end = first_crossing(time, wave["sae"], half, False, sae, "SAE")
    pdb = first_crossing(time, wave["pdb"], half, True, clk, "PDB")
    if len([t for t in crossings(time, wave["sae"], half, True) if t > clk]) != 1:
        raise WaveError("SAE rises more than once after CLK")
    kicks, releases = {}, {}
    for net in sorted(n for n in wave if n.startswith("dl")):
        # the least over the sense window (SAE above half the rail), as benches/margin.py takes a
        # stored 1 on the macro, less the line at SAE's start
        inside = [v for t, v in zip(time, wave[net]) if sae < t < sae_end]
        least = min([value_at(time, wave[net], sae), value_at(time, wave[net], sae_end)] + inside)
        kicks[net] = least - value_at(time, wave[net], sae_start)
        releases[net] = value_at(time, wave[net], rwl) - value_at(time, wave[net], clk)
    return {
        "clk": clk,
        "t_rwl": rwl - clk,
        "t_sae": sae - rwl,
        "t_pdb": pdb - clk,
        "width": sae_end - sae,
        "kicks": kicks,
        "releases": releases,
    }
