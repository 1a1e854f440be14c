"""Synthetic waveform files in ngspice's wrdata layout, with answers known by construction."""
import pathlib


def write(path, names, time, columns):
    lines = [" ".join(["time"] + names)]
    for index, t in enumerate(time):
        lines.append(" ".join(f"{value:.9e}" for value in [t] + [column[index] for column in columns]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def piecewise(points, time):
    """Linear interpolation through (t, v) points, flat outside them."""
    values = []
    for t in time:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]
