#!/usr/bin/env python3
"""Clock and address sequences of the benches, and the PWL sources that play them.

`python3 benches/stimulus.py` writes build/stim/BENCH.inc for every bench. The
decks include these files; benches/reads.py and benches/margin.py take the same
sequences from here to know which word each read should return.
"""
import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTENTS = ROOT / "rom/contents.hex"

PERIOD_NS = 10.0
START_NS = 5.0          # first CLK rise; CLK low before it, so the first cycle precharges
EDGE_NS = 0.08          # source edge; the bench's kit buffers shape it further
ADDRESS_AFTER_NS = 2.5  # addresses move this long after CLK rises, while the latches are closed

ALL_ZERO_WORD = 0       # row 0, column 0: every bit on its all-0 column
LONE_ONE_ROW = 7
ALL_ONE_WORD = 4 * LONE_ONE_ROW + 1


def load_contents(path=CONTENTS):
    words = [int(line, 16) for line in pathlib.Path(path).read_text().split()]
    if len(words) != 64:
        raise ValueError(f"{path}: {len(words)} words, 64 needed")
    return words


def access_sequence():
    # toggles every Q both ways on the slowest cells: the lone 1 after its
    # column sat discharged, and stored 0s of the all-0 column at both ends.
    # The first read is not timed, since the idle state leaves Q at 1111 at some
    # corners and 0000 at others: word 3 (A) first, so that word 63 (5) after it
    # moves every Q and is timed with every read after it
    return [3, 63, ALL_ONE_WORD, 60, ALL_ONE_WORD, 0, 31, 30, 3, 7, 1, 61, ALL_ONE_WORD, 4]


def readall_sequence():
    return list(range(64))


BESIDE_REPLICA = (3, 59)   # stored 1s on bl15 (bit 3, column 3), the bitline next to the replica


def margin_sequence():
    # every row of the all-0 column; then stored 1s on bl15, the bitline beside the
    # replica's, first after a read of another column and then again in the same
    # column; then the lone 1 twice: first after its column sat discharged through
    # eighteen reads elsewhere, then again
    return [4 * row for row in range(16)] + list(BESIDE_REPLICA) + [ALL_ONE_WORD, ALL_ONE_WORD]


def ripple_sequence(alternating=100):
    words = list(range(64))
    for index in range(alternating):
        words.append(ALL_ZERO_WORD if index % 2 == 0 else ALL_ONE_WORD)
    return words


def energy_sequence(seed=20261224, reads=32, warmup=2):
    generator = random.Random(seed)
    return [generator.randrange(64) for _ in range(warmup + reads)]


def runt_sequence():
    return [ALL_ONE_WORD, 0, ALL_ONE_WORD, 0, ALL_ONE_WORD, 3, 7, 0, ALL_ONE_WORD, 0]


def narrow_sequence():
    return [ALL_ONE_WORD, 0, ALL_ONE_WORD, 60, 31, 30, 3, 0, ALL_ONE_WORD, 4]


def powerup_sequence():
    return [ALL_ONE_WORD, 0, ALL_ONE_WORD, 0, 3, 7]


SEQUENCES = {
    "access": access_sequence,
    "readall": readall_sequence,
    "margin": margin_sequence,
    "ripple": ripple_sequence,
    "energy": energy_sequence,
    "runt": runt_sequence,
    "narrow": narrow_sequence,
    "powerup": powerup_sequence,
}

POWERUP_CASES = 5

# the narrow bench's CLK high time: nothing may depend on how long CLK stays high
NARROW_HIGH_NS = 1.5

# the one CLK-low runt: this long after the named read's CLK rise, this wide
RUNT_AFTER_READ = 3
RUNT_AT_NS = 2.0
RUNT_WIDTH_NS = 0.15


def clock_edges(reads, runt=False, high=PERIOD_NS / 2):
    """Times (ns) and levels (0 or 1) of the CLK source's edges."""
    edges = []
    for index in range(reads):
        rise = START_NS + index * PERIOD_NS
        edges.append((rise, 1))
        if runt and index == RUNT_AFTER_READ:
            edges.append((rise + RUNT_AT_NS, 0))
            edges.append((rise + RUNT_AT_NS + RUNT_WIDTH_NS, 1))
        edges.append((rise + high, 0))
    return edges


def address_edges(words, bit):
    """Times (ns) and levels of address bit `bit` over the sequence."""
    edges = [(0.0, (words[0] >> bit) & 1)]
    for index in range(1, len(words)):
        level = (words[index] >> bit) & 1
        if level != edges[-1][1]:
            edges.append((START_NS + (index - 1) * PERIOD_NS + ADDRESS_AFTER_NS, level))
    return edges


def pwl(name, node, edges, start_level, start_volts=None, delay=None):
    """A PWL source through the levels of `edges`, each edge EDGE_NS long."""
    volts = {0: "0", 1: "{vdd}"}
    present = start_volts or volts[start_level]
    points = [f"0 {present}"]
    level = start_level
    for time, new in edges:
        if new == level:
            continue
        points += [f"{time:.3f}n {present}", f"{time + EDGE_NS:.3f}n {volts[new]}"]
        level, present = new, volts[new]
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    tail = f" td={delay}" if delay else ""
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")" + tail + "\n"


def stop_ns(reads):
    return START_NS + reads * PERIOD_NS + 1.0


def include_text(bench):
    words = SEQUENCES[bench]()
    lines = [f"* {bench}: {len(words)} reads, written by benches/stimulus.py\n"]
    high = NARROW_HIGH_NS if bench == "narrow" else PERIOD_NS / 2
    clock = clock_edges(len(words), runt=bench == "runt", high=high)
    if bench == "powerup":
        # the clock is held at clk_hold until t_wait, then falls and runs
        lines.append(pwl("vclk_source", "CLK_SOURCE", [(1.0, 0)] + clock, 1, "{clk_hold*vdd}", "{t_wait}"))
    else:
        lines.append(pwl("vclk_source", "CLK_SOURCE", clock, 0))
    delay = "{t_wait}" if bench == "powerup" else None
    for bit in range(6):
        edges = address_edges(words, bit)
        lines.append(pwl(f"va{bit}_source", f"A{bit}_SOURCE", edges[1:], edges[0][1], delay=delay))
    lines.append(f".param t_stop={stop_ns(len(words)):.3f}n reads={len(words)}\n")
    return "".join(lines)


def main(argv):
    out = ROOT / "build/stim"
    out.mkdir(parents=True, exist_ok=True)
    for bench in argv or SEQUENCES:
        (out / f"{bench}.inc").write_text(include_text(bench))


if __name__ == "__main__":
    main(sys.argv[1:])
