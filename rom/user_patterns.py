#!/usr/bin/env python3
"""How far the sign-off pattern bounds a user's words: rom/read.py on a few patterns, recorded.

usage: rom/user_patterns.py cases
       rom/user_patterns.py record [--jobs 2] [--record docs/records/user-patterns.md]
       rom/user_patterns.py access [--jobs 2] [--record docs/records/user-patterns.md]
       rom/user_patterns.py write [--record docs/records/user-patterns.md]

cases writes the patterns into tests/cases/user/. record runs rom/read.py on
each pattern and on rom/contents.hex at every corner listed in RUNS, at most
--jobs at a time (the corners of one pattern one after the other, since they
share its build folder), then the access bench as access does. access runs the
access bench (benches/access.sp, judged by benches/reads.py access) on the
sign-off pattern's core that record extracted in build/user/contents/, at each
corner of RUNS["signoff"]. Outputs stay in build/user/patterns/; each action
writes the record from them, and write only rewrites it. Exits non-zero if a
run fails or a word is read wrong.
"""
import argparse
import concurrent.futures
import datetime
import pathlib
import random
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import provenance, stimulus  # noqa: E402
from benches.blocks import run  # noqa: E402
from benches import reads, waveform  # noqa: E402

CASES = ROOT / "tests/cases/user"
LOGS = ROOT / "build/user/patterns"
SIGNOFF = ROOT / "rom/contents.hex"
SEED = 20261225
WORDS = 64
NANO = 1e-9

PATTERNS = {
    "signoff": ("rom/contents.hex", "the sign-off pattern: in each bit an all-0 column, fifteen 0s with a lone 1 in row 7, a single 0, alternating"),
    "zeros": ("tests/cases/user/zeros.hex", "every word 0: every cell contacted, every bitline at its heaviest"),
    "ones": ("tests/cases/user/ones.hex", "every word F: no cell contacted, every bitline at its lightest"),
    "random": ("tests/cases/user/random.hex", f"64 words drawn with random.Random({SEED}).randrange(16)"),
    "inverted": ("tests/cases/user/inverted.hex", "the sign-off pattern with every bit inverted: an all-1 column, fifteen 1s with a lone 0 in row 7, a single 1, alternating"),
}

# build/user/NAME of each pattern, where it differs from the pattern's name
FOLDERS = {"signoff": "contents"}

RUNS = {
    "signoff": ["tt", "ss_cold"],
    "zeros": ["tt", "ss_cold"],
    "inverted": ["tt", "ss_cold"],
    "ones": ["tt"],
    "random": ["tt"],
}


def signoff_words():
    return [int(line, 16) for line in SIGNOFF.read_text().split()]


def case_words():
    generator = random.Random(SEED)
    return {
        "zeros": [0] * WORDS,
        "ones": [0xF] * WORDS,
        "random": [generator.randrange(16) for _ in range(WORDS)],
        "inverted": [0xF ^ word for word in signoff_words()],
    }


def write_cases():
    CASES.mkdir(parents=True, exist_ok=True)
    for name, words in case_words().items():
        (ROOT / PATTERNS[name][0]).write_text("".join(f"{word:X}\n" for word in words))


def log_path(name, corner):
    return LOGS / f"{name}_{corner}.log"


def run_pattern(name):
    """rom/read.py at each corner of the pattern, one after the other; the exit codes."""
    codes = []
    for corner in RUNS[name]:
        command = [sys.executable, "rom/read.py", "--contents", PATTERNS[name][0], "--corner", corner]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log_path(name, corner).write_text(" ".join(command[1:]) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n")
        codes.append(result.returncode)
        print(f"{name} {corner}: exit {result.returncode}", flush=True)
    return codes


def access_bench(corner):
    """The access bench on the sign-off pattern's extracted core from build/user/contents/."""
    entry = run.corner(corner)
    core = ROOT / "build/user/contents/extracted/aarom_core.spice"
    include = LOGS / "access.inc"
    include.write_text(stimulus.include_text("access"))
    deck = LOGS / "access.sp"
    deck.write_text((ROOT / "benches/access.sp").read_text().replace("$ROOT/build/stim/access.inc", str(include)))
    run.EXTRACTED_CORE = core
    out = run.prepare(deck, entry, LOGS / f"access_{corner}", core="extracted")
    _, ok = run.simulate(out)
    result = subprocess.run([sys.executable, "benches/reads.py", "access", "--dir", str(out), "--vdd", str(entry["vdd"])],
                            cwd=ROOT, capture_output=True, text=True)
    log_path("access", corner).write_text(f"access bench on {core.relative_to(ROOT)}\n" + ("" if ok else "ngspice failed\n")
                                          + result.stdout + result.stderr + f"exit {result.returncode}\n")
    print(f"access bench {corner}: {result.stdout.strip() or result.stderr.strip()}", flush=True)


def parse_access(corner):
    path = log_path("access", corner)
    text = path.read_text() if path.is_file() else ""
    match = re.search(r"^t_access_ns = (\S+)$", text, re.M)
    if not match or "ngspice failed" in text:
        return None
    return float(match.group(1))


def toggles(words):
    """Q bits that change between consecutive reads of the readall sequence, from the second read on."""
    return sum(bin(words[index] ^ words[index - 1]).count("1") for index in range(1, len(words)))


def parse(name, corner):
    path = log_path(name, corner)
    if not path.is_file():
        return {"state": "no run", "wrong": []}
    text = path.read_text()
    right = re.search(r"^words_ok = (\d+) of 64$", text, re.M)
    access = re.search(r"^t_access_ns = (\S+)$", text, re.M)
    seconds = re.search(r"ngspice finished after (\d+) s", text)
    wrong = [int(word) for word in re.findall(r"word\s+(\d+) stored \S read \S WRONG", text)]
    if not right or not access:
        error = [line for line in text.splitlines() if line.startswith("read.py:")]
        return {"state": "failed: " + (error[0] if error else "no figures printed"), "wrong": wrong}
    return {"state": "ran", "right": int(right.group(1)), "access": float(access.group(1)),
            "seconds": int(seconds.group(1)) if seconds else None, "wrong": wrong}


def edges(name, corner):
    """(delay ns, word) of every Q bit the readall reads change, from the second read on, as access_time takes them."""
    words = contents_of(name)
    vdd = run.corner(corner)["vdd"]
    period = stimulus.PERIOD_NS * NANO
    folder = ROOT / "build/user" / FOLDERS.get(name, name) / "readall" / corner
    time, clock, outputs = reads.load_reads(folder / "reads.txt")
    results = reads.judge(time, clock, outputs, stimulus.readall_sequence(), words, vdd, period)
    found = []
    for index in range(1, len(results)):
        address, stored, _, _, rise = results[index]
        stop = results[index + 1][4] if index + 1 < len(results) else rise + period
        previous = reads.word_at(time, outputs, rise, vdd)
        for bit, wave in enumerate(outputs):
            if (stored ^ previous) >> bit & 1:
                crossing = [t for t in waveform.crossings(time, wave, vdd / 2, rising=bool(stored >> bit & 1)) if rise < t <= stop]
                if crossing:
                    found.append(((crossing[-1] - rise) / NANO, address))
    return found


def contents_of(name):
    path = ROOT / PATTERNS[name][0]
    return [int(line, 16) for line in path.read_text().split()]


def access_cell(name, result):
    if result["state"] != "ran":
        return "none"
    if toggles(contents_of(name)) == 0:
        return "no Q edge"
    return f"{result['access']:.3f}"


def coverage(results):
    """Sentences comparing each pattern with the sign-off pattern at the same corner, from the runs."""
    lines = []
    for corner in RUNS["signoff"]:
        base = results.get(("signoff", corner))
        bench = parse_access(corner)
        if not base or base["state"] != "ran" or bench is None:
            lines.append(f"At {corner} the sign-off pattern has no finished readall or access bench run, so nothing is compared there.")
            continue
        lines.append(f"At {corner} the sign-off pattern's access bench gives {bench:.3f} ns and its readall {base['access']:.3f} ns "
                     f"({(base['access'] - bench) * 1e3:+.1f} ps).")
        for name in RUNS:
            if name == "signoff" or corner not in RUNS[name]:
                continue
            result = results[(name, corner)]
            if result["state"] != "ran":
                lines.append(f"{name.capitalize()} did not finish ({result['state']}), so these runs do not bound it.")
                continue
            words = f"{result['right']} of 64 words right"
            if toggles(contents_of(name)) == 0:
                lines.append(f"{name.capitalize()}: {words}; its Q never moves, so its read speed shows only as words right.")
                continue
            lines.append(f"{name.capitalize()}: {words}, access {result['access']:.3f} ns, "
                         f"{(result['access'] - base['access']) * 1e3:+.1f} ps from the sign-off readall and "
                         f"{(result['access'] - bench) * 1e3:+.1f} ps ({100 * (result['access'] - bench) / bench:+.1f}%) "
                         "from the sign-off access bench.")
    return lines


def summary(results):
    """The bound in a few sentences, computed from the runs."""
    ran = [result for result in results.values() if result["state"] == "ran"]
    right = [key for key, result in results.items() if result["state"] == "ran" and result["right"] == WORDS]
    lines = [f"Words right: {len(right)} of the {len(results)} readall runs here read 64 of 64 words "
             f"({len(results) - len(ran)} did not finish)."]
    for corner in RUNS["signoff"]:
        bench = parse_access(corner)
        moving = [name for name in RUNS if corner in RUNS[name] and results[(name, corner)]["state"] == "ran"
                  and toggles(contents_of(name))]
        if bench is None or "signoff" not in moving:
            continue
        found = {name: edges(name, corner) for name in moving}
        low = min(min(found[name])[0] for name in moving)
        worst = max(moving, key=lambda name: results[(name, corner)]["access"])
        high = results[(worst, corner)]["access"]
        lines.append(f"At {corner} every Q edge of these runs falls between {low:.3f} and {high:.3f} ns after its CLK rise, "
                     f"a band of {(high - low) * 1e3:.0f} ps; the slowest is {worst}'s, {(high - bench) * 1e3:+.1f} ps "
                     f"({100 * (high - bench) / bench:+.1f}%) from the sign-off access bench's {bench:.3f} ns, "
                     f"against the limit of {reads.ACCESS_LIMIT_NS:.1f} ns.")
        slowest = max(found["signoff"])[1]
        first = stimulus.access_sequence()[0]
        if slowest == first and first not in stimulus.access_sequence()[1:]:
            lines.append(f"The sign-off pattern's slowest read in readall order is word {slowest}, which the access bench "
                         "reads only first, and its first read is outside the access figure.")
    return lines


def record_text(results):
    date = datetime.date.today().isoformat()
    out = [
        "# User patterns",
        "",
        f"Generated by `rom/user_patterns.py` on {date}, on {provenance.code_state()}, from the runs it names; do not edit by hand. "
        "Each run is `rom/read.py --contents FILE --corner CORNER`: the core built for FILE by `rom/program.py` and "
        "`layout/core.py`, extracted by `signoff extract` in `build/user/NAME/`, and the readall deck (64 reads at 100 MHz, "
        "words 0 to 63 in order) on that extracted core, the other blocks as schematics with estimated wire loads. "
        "Figures are from the extracted core. The cases in `tests/cases/user/` were written by `rom/user_patterns.py cases`.",
        "",
        "| pattern | file | holds |",
        "|---|---|---|",
    ]
    for name, (path, about) in PATTERNS.items():
        out.append(f"| {name} | `{path}` | {about} |")
    out += [
        "",
        "Access is `access_time` of `benches/reads.py`, the function behind `benches/reads.py access`, on the readall reads: the worst "
        "CLK rise to the last Q crossing of each bit a read changes, from the second read on. It follows the readall order, not "
        "the access bench's sequence, so it is compared only between these runs. A pattern whose Q never changes has no such edge. "
        "Q edges from is the fastest of those crossings, so the access and it bound every Q edge of the run.",
        "",
        "| pattern | corner | words right | wrong words | access (ns) | Q edges from (ns) | slowest read | Q bits toggled | ngspice |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, corners in RUNS.items():
        for corner in corners:
            result = results[(name, corner)]
            if result["state"] != "ran":
                out.append(f"| {name} | {corner} | {result['state']} | | none | | | | |")
                continue
            wrong = ", ".join(str(word) for word in result["wrong"]) or "none"
            seconds = f"{result['seconds']} s" if result["seconds"] is not None else ""
            found = edges(name, corner) if toggles(contents_of(name)) else []
            fastest = f"{min(found)[0]:.3f}" if found else ""
            slowest = f"word {max(found)[1]} (row {max(found)[1] // 4}, column {max(found)[1] % 4})" if found else ""
            out.append(f"| {name} | {corner} | {result['right']} of 64 | {wrong} | {access_cell(name, result)} | {fastest} | "
                       f"{slowest} | {toggles(contents_of(name))} | {seconds} |")
    for corner in RUNS["signoff"]:
        bench = parse_access(corner)
        cell = f"{bench:.3f}" if bench is not None else "none"
        out.append(f"| signoff, access bench | {corner} | | | {cell} | | | | |")
    out += [
        "",
        "The access bench rows are `benches/access.sp` (13 reads on the sign-off pattern's slowest cells) on the same extracted "
        "core as the signoff rows, judged by `benches/reads.py access`, written by `rom/user_patterns.py access`.",
        "",
        "## What the sign-off pattern covers",
        "",
    ]
    out += [" ".join(summary(results)), "", " ".join(coverage(results)), ""]
    out += [COVERAGE, ""]
    return "\n".join(out)


COVERAGE = (
    "Not covered by these runs: the all-0 and all-F patterns give no access figure, since Q never changes; each pattern "
    "ran once, without mismatch samples, and only at the corners in the table; the readall order reads each column every "
    "fourth read, so no bitline here sits discharged through many reads before its lone 1 as in the margin bench; and the "
    "margin bench's DC trip and mismatch samples ran only on the sign-off pattern, so the sense margin of a user's words "
    "is not measured here."
)


def collect():
    return {(name, corner): parse(name, corner) for name, corners in RUNS.items() for corner in corners}


def failed(results):
    return [key for key, result in results.items() if result["state"] != "ran" or result["right"] != WORDS]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["cases", "record", "access", "write"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", default="docs/records/user-patterns.md")
    args = parser.parse_args()
    if args.action == "cases":
        write_cases()
        return 0
    LOGS.mkdir(parents=True, exist_ok=True)
    if args.action == "record":
        written = case_words()
        for name, words in written.items():
            if contents_of(name) != words:
                print(f"user_patterns.py: {PATTERNS[name][0]} differs from its definition: run rom/user_patterns.py cases", file=sys.stderr)
                return 1
        for name, corners in RUNS.items():
            for corner in corners:
                log_path(name, corner).unlink(missing_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(run_pattern, sorted(RUNS, key=lambda name: -len(RUNS[name]))))
    if args.action in ("record", "access"):
        for corner in RUNS["signoff"]:
            log_path("access", corner).unlink(missing_ok=True)
        # run.prepare reads the core's path from the module, so the corners share one setting
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(access_bench, RUNS["signoff"]))
    results = collect()
    (ROOT / args.record).write_text(record_text(results))
    bad = failed(results) + [("access bench", corner) for corner in RUNS["signoff"] if parse_access(corner) is None]
    for name, corner in bad:
        state = results[(name, corner)]["state"] if (name, corner) in results else "no access figure"
        print(f"user_patterns.py: {name} at {corner}: {state}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
