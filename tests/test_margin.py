import subprocess
import sys

import pytest

from benches import stimulus
from benches import margin
from tests import synthetic

NS = 1e-9
VDD = 1.2
TRIPS = [0.60, 0.62, 0.58, 0.61]


def margin_file(path, zero=None, one=None, reads=None, trips=TRIPS):
    """margin.txt for the margin sequence: a stored 0's DL is zero[(read, bit)] at SAE rise
    (falling through the window), a stored 1's DL is one[(read, bit)] at SAE fall (drooping);
    and trip.txt, a DC sweep whose sense nodes cross their data lines at `trips`."""
    zero, one = zero or {}, one or {}
    contents = stimulus.load_contents()
    words = stimulus.margin_sequence()
    reads = len(words) if reads is None else reads
    stop = 10 + 10 * len(words)
    time = synthetic.grid(stop * NS, 0.01 * NS)
    ns = [t / NS for t in time]
    sae = [(0, 0)]
    for k in range(reads):
        start = 10 + 10 * k
        sae += [(start + 0.975, 0), (start + 1.025, VDD), (start + 1.475, VDD), (start + 1.525, 0)]
    lines = []
    for bit in range(4):
        points = [(0, VDD)]
        for k, address in enumerate(words):
            start = 10 + 10 * k
            if (contents[address] >> bit) & 1:
                low = one.get((k, bit), 1.15)
                points += [(start + 0.5, VDD), (start + 1.5, low), (start + 2.0, low), (start + 4.0, VDD)]
            else:
                high = zero.get((k, bit), 0.20)
                points += [(start + 0.5, VDD), (start + 1.0, high), (start + 1.5, high - 0.1),
                           (start + 2.0, high - 0.1), (start + 4.0, VDD)]
        lines.append(synthetic.piecewise(points, ns))
    synthetic.write(path / "margin.txt", margin.read_columns(), time, [synthetic.piecewise(sae, ns)] + lines)

    sweep = [0.002 * step for step in range(int(VDD / 0.002) + 1)]
    data = [[v for v in sweep] for _ in range(4)]
    sense = [[min(VDD, max(0.0, trip + 5 * (trip - v))) for v in sweep] for trip in trips]
    synthetic.write(path / "trip.txt", margin.trip_columns(), sweep, data + sense)


def run(path, *extra):
    return subprocess.run([sys.executable, "benches/margin.py", "--dir", str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_known_margins_of_both_states(tmp_path):
    # worst 0: read 11, bit 2: 0.58 - 0.31; worst 1: read 19 (the lone 1's second read), bit 0: 0.95 - 0.60
    margin_file(tmp_path, zero={(11, 2): 0.31}, one={(19, 0): 0.95})
    result = figures(run(tmp_path))
    assert result["margin0_mv"] == pytest.approx(270.0, abs=1.0)
    assert result["margin1_mv"] == pytest.approx(350.0, abs=1.0)


def test_the_stored_ones_beside_the_replica_are_judged(tmp_path):
    # reads 16 and 17 are words 3 and 59, each with a stored 1 on bl15 (bit 3, column 3)
    words = stimulus.margin_sequence()
    assert [words[16] % 4, words[17] % 4] == [3, 3]
    margin_file(tmp_path, one={(17, 3): 0.90})
    assert figures(run(tmp_path))["margin1_mv"] == pytest.approx(290.0, abs=1.0)   # 0.90 - 0.61
    margin_file(tmp_path, one={(16, 3): 0.85})
    assert figures(run(tmp_path))["margin1_mv"] == pytest.approx(240.0, abs=1.0)   # 0.85 - 0.61


def test_worst_zero_is_the_last_row_read(tmp_path):
    margin_file(tmp_path, zero={(15, 1): 0.40})
    assert figures(run(tmp_path))["margin0_mv"] == pytest.approx(220.0, abs=1.0)


def test_worst_is_found_in_either_order(tmp_path):
    margin_file(tmp_path, zero={(2, 0): 0.35, (11, 3): 0.33}, one={(16, 1): 0.90, (17, 3): 0.95})
    first = figures(run(tmp_path))
    margin_file(tmp_path, zero={(2, 0): 0.33, (11, 3): 0.36}, one={(16, 1): 0.97, (17, 3): 0.88})
    second = figures(run(tmp_path))
    assert first["margin0_mv"] == pytest.approx(250.0, abs=1.0)
    assert second["margin0_mv"] == pytest.approx(250.0, abs=1.0)
    assert first["margin1_mv"] == pytest.approx(280.0, abs=1.0)
    assert second["margin1_mv"] == pytest.approx(270.0, abs=1.0)


def test_a_data_line_past_the_trip_gives_a_negative_margin(tmp_path):
    margin_file(tmp_path, zero={(4, 0): 0.70})
    assert figures(run(tmp_path))["margin0_mv"] == pytest.approx(-100.0, abs=1.0)


def test_trip_points_come_from_the_sweep(tmp_path):
    margin_file(tmp_path)
    result = run(tmp_path, "--show")
    assert "trip points: 600.0 620.0 580.0 610.0 mV" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "margin.txt").write_text("")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "empty waveform file" in result.stderr


def test_garbled_file_fails(tmp_path):
    margin_file(tmp_path)
    lines = (tmp_path / "margin.txt").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "0.5x", 1)
    (tmp_path / "margin.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_truncated_row_fails(tmp_path):
    margin_file(tmp_path)
    lines = (tmp_path / "margin.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:4])
    (tmp_path / "margin.txt").write_text("\n".join(lines) + "\n")
    assert "fields" in run(tmp_path).stderr


def test_missing_column_fails(tmp_path):
    margin_file(tmp_path)
    text = (tmp_path / "trip.txt").read_text().replace("v(xdut.xsense.sn2)", "v(xdut.xsense.snx)")
    (tmp_path / "trip.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no column" in result.stderr


def test_a_missing_read_fails(tmp_path):
    margin_file(tmp_path, reads=17)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "17 sense windows" in result.stderr


def test_a_missing_trip_sweep_fails(tmp_path):
    margin_file(tmp_path)
    (tmp_path / "trip.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip.txt: no such waveform file" in result.stderr


def test_a_sweep_that_never_crosses_fails(tmp_path):
    # a sense node stuck low never meets its data line
    margin_file(tmp_path, trips=[0.60, 0.62, -0.3, 0.61])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "0 places where SN crosses DL" in result.stderr


def test_each_read_and_bit_is_listed_on_request(tmp_path):
    margin_file(tmp_path, one={(17, 3): 0.90})
    result = run(tmp_path, "--each")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("read ")]
    assert len(lines) == 4 * len(stimulus.margin_sequence())
    assert "read 17 word 59 bit 3 stored 1:   290.0 mV" in lines
