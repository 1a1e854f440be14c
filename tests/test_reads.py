import subprocess
import sys

import pytest

from benches import stimulus
from tests import synthetic

NS = 1e-9
VDD = 1.2


def reads_file(path, words, delay=None, wrong=None, runt=False, name="reads.txt", step=0.02, high=5.0):
    """CLK rising at 5 + 10k ns; each Q moves to the stored bit delay[(read, bit)] ns
    (default 1.5) after its read's rise, or to the opposite of it where wrong[(read, bit)]."""
    delay, wrong = delay or {}, wrong or set()
    contents = stimulus.load_contents()
    stop = stimulus.stop_ns(len(words))
    time = synthetic.grid(stop * NS, step * NS)
    ns = [t / NS for t in time]
    clock = [(0, 0)]
    for time_edge, level in stimulus.clock_edges(len(words), runt=runt, high=high):
        clock += [(time_edge, clock[-1][1]), (time_edge + 0.05, VDD * level)]
    columns = [synthetic.piecewise(clock, ns)]
    for bit in range(4):
        points, level = [(0, 0.0)], 0.0
        for k, address in enumerate(words):
            value = (contents[address] >> bit) & 1
            if (k, bit) in wrong:
                value = 1 - value
            at = stimulus.START_NS + 10 * k + delay.get((k, bit), 1.5)
            points += [(at - 0.05, level), (at + 0.05, VDD * value)]
            level = VDD * value
        columns.append(synthetic.piecewise(points, ns))
    synthetic.write(path / name, ["v(clk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"], time, columns)


def run(path, bench, *extra):
    return subprocess.run([sys.executable, "benches/reads.py", bench, "--dir", str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} not printed: {result.stdout}")


def test_all_words_right(tmp_path):
    reads_file(tmp_path, stimulus.readall_sequence())
    assert figure(run(tmp_path, "readall"), "words_ok") == 64


def test_one_wrong_bit_loses_its_word(tmp_path):
    reads_file(tmp_path, stimulus.readall_sequence(), wrong={(37, 2)})
    result = run(tmp_path, "readall", "--show")
    assert figure(result, "words_ok") == 63
    assert "word 37 stored" in result.stdout and "WRONG" in result.stdout


def test_readall_samples_at_the_next_rise(tmp_path):
    # 9.0 ns is late but before the next rise, so the flip-flop still takes it
    reads_file(tmp_path, stimulus.readall_sequence(), delay={(20, b): 9.0 for b in range(4)})
    assert figure(run(tmp_path, "readall"), "words_ok") == 64


def test_access_time_is_the_slowest_toggling_bit(tmp_path):
    # CLK crosses vdd/2 25 ps after its edge starts; each Q crosses at its delay
    words = stimulus.access_sequence()
    reads_file(tmp_path, words, delay={(3, 1): 2.7, (8, 0): 2.2})
    assert figure(run(tmp_path, "access"), "t_access_ns") == pytest.approx(2.7 - 0.025, abs=0.005)


def test_access_worst_in_either_order(tmp_path):
    words = stimulus.access_sequence()
    reads_file(tmp_path, words, delay={(3, 1): 2.2, (8, 0): 3.1})
    assert figure(run(tmp_path, "access"), "t_access_ns") == pytest.approx(3.1 - 0.025, abs=0.005)


def test_access_ignores_bits_that_do_not_toggle(tmp_path):
    # word 60 after 29 toggles every bit; word 29 after 60 too; a late non-toggling bit is no access
    words = stimulus.access_sequence()
    steady = next(k for k in range(1, len(words))
                  if stimulus.load_contents()[words[k]] == stimulus.load_contents()[words[k - 1]])
    reads_file(tmp_path, words, delay={(steady, 0): 3.5})
    assert figure(run(tmp_path, "access"), "t_access_ns") == pytest.approx(1.5 - 0.025, abs=0.005)


def test_a_wrong_word_counts_half_a_period(tmp_path):
    reads_file(tmp_path, stimulus.access_sequence(), wrong={(5, 3)})
    assert figure(run(tmp_path, "access"), "t_access_ns") == pytest.approx(5.0, abs=0.01)


def test_ripple_needs_the_word_from_the_access_limit_on(tmp_path):
    words = stimulus.ripple_sequence()
    reads_file(tmp_path, words, delay={(70, 0): 4.5}, step=0.05)
    assert figure(run(tmp_path, "ripple"), "words_ok") == 63
    reads_file(tmp_path, words, delay={(70, 0): 3.8}, step=0.05)
    assert figure(run(tmp_path, "ripple"), "words_ok") == 64


def test_runt_ignores_the_read_it_hits_and_the_next(tmp_path):
    words = stimulus.runt_sequence()
    hit = stimulus.RUNT_AFTER_READ
    reads_file(tmp_path, words, runt=True, wrong={(hit, 0), (hit + 1, 1)})
    assert figure(run(tmp_path, "runt"), "reads_ok") == len(words) - 2
    reads_file(tmp_path, words, runt=True, wrong={(hit + 2, 1)})
    assert figure(run(tmp_path, "runt"), "reads_ok") == len(words) - 3


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, "readall")
    assert result.returncode != 0 and "no such waveform file" in result.stderr


def test_garbled_file_fails(tmp_path):
    reads_file(tmp_path, stimulus.readall_sequence())
    text = (tmp_path / "reads.txt").read_text().splitlines()
    text[10] = "0.1 0.2 abc 0.3 0.4 0.5"
    (tmp_path / "reads.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path, "readall")
    assert result.returncode != 0 and "not a number" in result.stderr


def test_too_few_clock_rises_fails(tmp_path):
    reads_file(tmp_path, stimulus.readall_sequence()[:40])
    result = run(tmp_path, "readall")
    assert result.returncode != 0 and "40 CLK rises" in result.stderr


def test_powerup_judges_every_case_from_the_second_read(tmp_path):
    words = stimulus.powerup_sequence()
    for case in range(1, stimulus.POWERUP_CASES + 1):
        wrong = {(0, 0)} if case == 2 else {(4, 3)} if case == 4 else set()
        reads_file(tmp_path, words, wrong=wrong, name=f"powerup_{case}.txt")
    assert figure(run(tmp_path, "powerup"), "reads_ok") == stimulus.POWERUP_CASES * (len(words) - 1) - 1


def test_powerup_fails_on_a_missing_case(tmp_path):
    reads_file(tmp_path, stimulus.powerup_sequence(), name="powerup_1.txt")
    assert run(tmp_path, "powerup").returncode != 0


def test_access_times_bits_against_what_q_showed_before(tmp_path):
    # the first read is not timed; when it leaves Q wrong, the second read's
    # changed bits are those Q really changes
    reads_file(tmp_path, stimulus.access_sequence(), wrong={(0, b) for b in range(4)}, delay={(1, 1): 2.9})
    assert figure(run(tmp_path, "access"), "t_access_ns") == pytest.approx(1.5 - 0.025, abs=0.005)


def test_narrow_counts_every_read(tmp_path):
    words = stimulus.narrow_sequence()
    reads_file(tmp_path, words, wrong={(6, 2)}, high=stimulus.NARROW_HIGH_NS)
    assert figure(run(tmp_path, "narrow"), "reads_ok") == len(words) - 1


def test_the_second_read_moves_every_q_and_is_timed(tmp_path):
    # the idle state leaves Q at 1111 or 0000 by corner: the untimed first read sets every Q
    # to the opposite of the second's, so word 63's every bit is timed
    words = stimulus.access_sequence()
    contents = stimulus.load_contents()
    assert words[1] == 63 and contents[words[0]] ^ contents[words[1]] == 0xF
    for bit in range(4):
        reads_file(tmp_path, words, delay={(1, bit): 3.3})
        assert figure(run(tmp_path, "access"), "t_access_ns") == pytest.approx(3.3 - 0.025, abs=0.005)
