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


def reads_file(path, sequence, words, vdd, delay_ns=0.7, delays=None, wrong=(), step_ns=0.05):
    """CLK and Q0..Q3 over `sequence` as the read decks write them (benches/stimulus.py's clock); each Q takes
    its stored bit delays[index] ns (delay_ns unless given) after its read's CLK rise, with 0.1 ns edges,
    flipped where (read, bit) is in `wrong`. Every corner lies on the step_ns grid, so the samples hold it."""
    from benches import stimulus
    nano = 1e-9
    delays = delays or {}
    time = grid(stimulus.stop_ns(len(sequence)) * nano, step_ns * nano)
    ns = [t / nano for t in time]
    clock = [(0, 0)]
    for edge, level in stimulus.clock_edges(len(sequence)):
        clock += [(edge, clock[-1][1]), (edge + 0.05, vdd * level)]
    columns = [piecewise(clock, ns)]
    for bit in range(4):
        points, level = [(0, 0.0)], 0.0
        for index, address in enumerate(sequence):
            value = (words[address] >> bit) & 1 ^ ((index, bit) in wrong)
            at = stimulus.START_NS + stimulus.PERIOD_NS * index + delays.get(index, delay_ns)
            points += [(at - 0.05, level), (at + 0.05, vdd * value)]
            level = vdd * value
        columns.append(piecewise(points, ns))
    write(path, ["v(clk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"], time, columns)
