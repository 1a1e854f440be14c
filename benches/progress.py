#!/usr/bin/env python3
"""Runs a command that simulates, and prints how far the simulation has got while it runs.

usage: benches/progress.py --log RUN_LOG (--stop-ns NS | --stimulus build/stim/BENCH.inc) [--label TEXT] -- COMMAND ...

`make read` runs `signoff sim ... readall` through it: ngspice writes each timepoint it
reaches ("Reference value : T") to the run's log, which this reads every EVERY_S seconds
while the command runs. Exits with the command's own exit code; the command's output passes
through unchanged.
"""
import argparse
import pathlib
import re
import subprocess
import sys
import time

EVERY_S = 5.0
NANO = 1e-9
REACHED = re.compile(rb"Reference value :\s*([0-9.eE+-]+)")
T_STOP = re.compile(r"(?m)^\.param t_stop=([0-9.]+)n\b")


def stop_from(path):
    """The transient's end (ns) that benches/stimulus.py wrote into a bench's stimulus."""
    found = T_STOP.findall(pathlib.Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines '.param t_stop=...n', 1 expected")
    return float(found[0])


def reached_ns(path, tail_bytes=4096):
    """The last simulated time (ns) in the log, or None when the log is missing or holds none yet."""
    try:
        with open(path, "rb") as log:
            log.seek(0, 2)
            size = log.tell()
            log.seek(max(0, size - tail_bytes))
            tail = log.read()
    except OSError:
        return None
    found = REACHED.findall(tail)
    if not found:
        return None
    try:
        return float(found[-1]) / NANO
    except ValueError:
        return None


def line(label, ns, stop_ns, seconds):
    if ns is None:
        return f"{label}: setting up, {seconds:4.0f} s"
    return f"{label}: {ns:6.1f} of {stop_ns:.1f} ns simulated ({100 * ns / stop_ns:3.0f}%) after {seconds:4.0f} s"


def watch(command, log, stop_ns, label, every=EVERY_S):
    start = time.monotonic()
    process = subprocess.Popen(command)
    while True:
        try:
            code = process.wait(timeout=every)
            break
        except subprocess.TimeoutExpired:
            print(line(label, reached_ns(log), stop_ns, time.monotonic() - start), flush=True)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", required=True)
    stop = parser.add_mutually_exclusive_group(required=True)
    stop.add_argument("--stop-ns", type=float)
    stop.add_argument("--stimulus", help="a stimulus file of benches/stimulus.py, for its t_stop")
    parser.add_argument("--label", default="simulation")
    parser.add_argument("--every", type=float, default=EVERY_S)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    try:
        stop_ns = stop_from(args.stimulus) if args.stimulus else args.stop_ns
        if stop_ns <= 0:
            raise ValueError("the simulation's end must be positive")
        return watch(command, pathlib.Path(args.log), stop_ns, args.label, args.every)
    except (OSError, ValueError) as error:
        print(f"progress.py: {error}", file=sys.stderr)
        return 127


if __name__ == "__main__":
    sys.exit(main())
