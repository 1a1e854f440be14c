import json
import math
import pathlib

import pytest

from benches import stimulus
from benches.timing import timing
from benches.waveform import WaveformError
from tests import synthetic

CASES = pathlib.Path(__file__).parent / "cases/timing"
NANO = 1e-9


def rc_edges(r, c, vdd, rise, fall, stop, step=1e-12):
    """A pin of capacitance c driven through r by an ideal source stepping up at rise and down at fall.

    Returns time, pin voltage and the source's current with ngspice's sign
    (negative while the source delivers charge).
    """
    tau = r * c
    time = synthetic.grid(stop, step)
    volts, current = [], []
    for t in time:
        if t < rise:
            v = 0.0
        elif t < fall:
            v = vdd * (1 - math.exp(-(t - rise) / tau))
        else:
            top = vdd * (1 - math.exp(-(fall - rise) / tau))
            v = top * math.exp(-(t - fall) / tau)
        source = vdd if rise <= t < fall else 0.0
        volts.append(v)
        current.append(-(source - v) / r)
    return time, volts, current


@pytest.fixture
def rc():
    case = json.loads((CASES / "rc.json").read_text())
    time, volts, current = rc_edges(case["r_ohm"], case["c_farad"], case["vdd"], case["rise_ns"] * NANO,
                                    case["fall_ns"] * NANO, 15 * NANO)
    return case, time, volts, current


def test_pin_capacitance_of_a_known_capacitor_on_both_edges(rc):
    case, time, volts, current = rc
    rise = timing.pin_capacitance(time, volts, current, 4.9 * NANO, 9.9 * NANO, case["vdd"])
    fall = timing.pin_capacitance(time, volts, current, 9.9 * NANO, 14.9 * NANO, case["vdd"])
    assert rise == pytest.approx(case["c_farad"], rel=0.01)
    assert fall == pytest.approx(case["c_farad"], rel=0.01)


def test_pin_charge_is_the_charge_of_one_edge_not_two(rc):
    case, time, volts, current = rc
    charge, swing = timing.pin_charge(time, volts, current, 4.9 * NANO, 9.9 * NANO)
    assert swing == pytest.approx(case["vdd"], rel=1e-3)
    assert charge == pytest.approx(case["c_farad"] * case["vdd"], rel=0.01)
    charge, swing = timing.pin_charge(time, volts, current, 9.9 * NANO, 14.9 * NANO)
    assert swing == pytest.approx(-case["vdd"], rel=1e-3)
    assert charge == pytest.approx(-case["c_farad"] * case["vdd"], rel=0.01)


def test_pin_current_of_the_wrong_sign_fails(rc):
    case, time, volts, current = rc
    with pytest.raises(WaveformError):
        timing.pin_capacitance(time, volts, [-i for i in current], 4.9 * NANO, 9.9 * NANO, case["vdd"])


def test_an_edge_that_does_not_complete_fails(rc):
    case, time, volts, current = rc
    with pytest.raises(WaveformError):
        timing.pin_capacitance(time, volts, current, 4.9 * NANO, 5.0 * NANO, case["vdd"])


def pins_record(path, capacitances, vdd=1.2, r=1500.0):
    """A pins.sp record with each pin's known capacitance at its edge times."""
    columns, names = [], []
    time = None
    currents = []
    for pin in timing.PINS:
        rise = timing.PIN_EDGES_NS[pin] * NANO
        time, volts, current = rc_edges(r, capacitances[pin], vdd, rise, rise + timing.PIN_WIDTH_NS * NANO,
                                        80 * NANO, step=2e-12)
        columns.append(volts)
        currents.append(current)
        names.append(f"v({pin.lower()})")
    names += [f"i(v{pin.lower()}_source)" for pin in timing.PINS]
    synthetic.write(path, names, time, columns + currents)


def test_pins_outcome_keeps_each_pin_apart(tmp_path):
    capacitances = {pin: (index + 1) * 1e-15 for index, pin in enumerate(timing.PINS)}
    pins_record(tmp_path / "pins.txt", capacitances)
    result = timing.pins_outcome(tmp_path / "pins.txt", 1.2)
    for pin, (rise, fall) in result.items():
        assert rise == pytest.approx(capacitances[pin], rel=0.02)
        assert fall == pytest.approx(capacitances[pin], rel=0.02)


@pytest.mark.parametrize("case", json.loads((CASES / "bisect.json").read_text()), ids=lambda case: case["about"])
def test_bisection_finds_a_known_threshold(case):
    calls = []

    def evaluate(point):
        calls.append(point)
        return point >= case["threshold"] if case["pass_above"] else point <= case["threshold"]

    last_pass, last_fail, trail = timing.bisect(evaluate, case["passing"], case["failing"], case["steps"], case["geometric"])
    assert len(calls) == case["steps"] == len(trail)
    assert evaluate(last_pass) and last_fail is not None and not evaluate(last_fail)
    if case["geometric"]:
        assert last_pass / last_fail == pytest.approx((case["passing"] / case["failing"]) ** (0.5 ** case["steps"]))
    else:
        assert abs(last_pass - last_fail) == pytest.approx(abs(case["passing"] - case["failing"]) / 2 ** case["steps"])
    low, high = sorted([last_pass, last_fail])
    assert low <= case["threshold"] <= high


def test_bisection_in_which_nothing_fails_reports_no_failing_point():
    last_pass, last_fail, trail = timing.bisect(lambda point: True, 5.0, 0.1, 6, geometric=True)
    assert last_fail is None
    assert all(passed for _, passed in trail)
    assert last_pass < 0.2


def test_geometric_bisection_needs_positive_ends():
    with pytest.raises(ValueError):
        timing.bisect(lambda point: True, 5.0, 0.0, 6, geometric=True)


def read_record(path, words, contents, vdd=1.2, period=10 * NANO, first=5 * NANO, q_delay=0.8 * NANO,
                q_start=None, address_after=-5 * NANO):
    """A read record: CLK at 50% duty, A0 arriving address_after each read's rise, Q edges of 0.1 ns."""
    edge = 0.05 * NANO
    stop = first + len(words) * period + NANO
    clock, address = [(0.0, 0.0)], [(0.0, 0.0)]
    for index in range(len(words)):
        rise = first + index * period
        clock += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
        if index:
            level = vdd * (words[index] & 1)
            arrive = rise + address_after
            address += [(arrive, address[-1][1]), (arrive + edge, level)]
    outputs = []
    for bit in range(4):
        points = [(0.0, vdd if not (contents[words[0]] >> bit) & 1 else 0.0)]
        for index, word in enumerate(words):
            rise = first + index * period
            delay = q_start if q_start is not None and index == 2 and bit == 1 else q_delay
            level = vdd * ((contents[word] >> bit) & 1)
            points += [(rise + delay, points[-1][1]), (rise + delay + 0.1 * NANO, level)]
        outputs.append(points)
    time = synthetic.grid(stop, 5e-12)
    columns = [synthetic.piecewise(clock, time), synthetic.piecewise(address, time)]
    columns += [synthetic.piecewise(points, time) for points in outputs]
    synthetic.write(path, ["v(clk)", "v(a0)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"], time, columns)


def test_q_start_is_the_earliest_bit_leaving_its_rail(tmp_path):
    contents = stimulus.load_contents()
    words = [timing.WORDS[index % 2] for index in range(5)]
    read_record(tmp_path / "reads.txt", words, contents, q_start=0.6 * NANO)
    right, reason, time, clock, outputs, _ = timing.reads_outcome(tmp_path / "reads.txt", 1.2, 10 * NANO, 5, contents)
    assert right, reason
    rises = [5 * NANO + index * 10 * NANO for index in range(5)]
    # the 0.1 ns Q edge leaves 10% of its swing after 10 ps; the clock's 50% point is 25 ps into its edge
    assert timing.q_start(time, outputs, rises, 1.2) == pytest.approx(0.6 * NANO + 10e-12, abs=2e-12)


def test_wrong_word_is_named(tmp_path):
    contents = stimulus.load_contents()
    words = [timing.WORDS[index % 2] for index in range(5)]
    words[3] = timing.WORDS[0]
    read_record(tmp_path / "reads.txt", words, contents)
    right, reason, *_ = timing.reads_outcome(tmp_path / "reads.txt", 1.2, 10 * NANO, 5, contents)
    assert not right and "read 3" in reason


def test_address_offsets_at_the_pins_in_both_directions(tmp_path):
    contents = stimulus.load_contents()
    words = [timing.WORDS[index % 2] for index in range(5)]
    for after in (-0.7 * NANO, 0.3 * NANO):
        read_record(tmp_path / "reads.txt", words, contents, address_after=after)
        time, columns = timing.waveform.load(tmp_path / "reads.txt", ["v(clk)", "v(a0)"])
        offsets = timing.address_offsets(time, columns["v(clk)"], columns["v(a0)"], 1.2, after)
        assert len(offsets) == 4
        for offset in offsets:
            assert offset == pytest.approx(after, abs=2e-12)


def test_phase_widths_of_a_known_clock(tmp_path):
    contents = stimulus.load_contents()
    words = [timing.WORDS[index % 2] for index in range(5)]
    read_record(tmp_path / "reads.txt", words, contents)
    time, columns = timing.waveform.load(tmp_path / "reads.txt", ["v(clk)"])
    high, low = timing.phase_widths(time, columns["v(clk)"], 1.2)
    assert high == pytest.approx(5 * NANO, abs=2e-12)
    assert low == pytest.approx(5 * NANO, abs=2e-12)


@pytest.mark.parametrize("name", ["garbled.txt", "short.txt", "missing.txt"])
def test_missing_or_garbled_record_fails(name):
    with pytest.raises(WaveformError):
        timing.reads_outcome(CASES / name, 1.2, 10 * NANO, 5, stimulus.load_contents())


@pytest.mark.parametrize("name", ["pins_no_current.txt", "garbled.txt", "missing.txt"])
def test_missing_or_garbled_pins_record_fails(name):
    with pytest.raises(WaveformError):
        timing.pins_outcome(CASES / name, 1.2)


def test_a_figure_that_cannot_run_is_a_failure(tmp_path):
    def broken():
        raise timing.RunFailure("ngspice stopped")

    figure = timing.guarded(broken, "address setup", "tt")
    assert figure.error == "ngspice stopped"
    assert timing.failures_of([figure]) == ["address setup at tt: ngspice stopped"]


def test_parameters_are_set_once_or_not_at_all():
    deck = "title\n.param edge=0.08n t_change=-5n\n.param t_stop={t_first+1n}\n"
    assert ".param edge=0.08n t_change=-1.2500n\n" in timing.set_parameters(deck, {"t_change": "-1.2500n"})
    with pytest.raises(timing.run.RunError):
        timing.set_parameters(deck, {"t_after": "1n"})


def test_rail_departure_through_a_stop_takes_each_bit_from_its_own_rail():
    time = [0.0, 5 * NANO, 10 * NANO, 20 * NANO, 30 * NANO]
    # bit 0 stored 1 sags 40 mV, bit 1 stored 0 rises 25 mV, both inside the stop
    outputs = [[1.2, 1.2, 1.16, 1.2, 1.2], [0.0, 0.0, 0.0, 0.025, 0.0], [1.2] * 5, [0.0] * 5]
    results = [(29, 0b0101, 0b0101, True, 0.0), (0, 0b0000, 0b0000, True, 25 * NANO)]
    assert timing.rail_departure(time, outputs, results, 0, 1.2) == pytest.approx(0.04)
    outputs[1][3] = 0.05
    assert timing.rail_departure(time, outputs, results, 0, 1.2) == pytest.approx(0.05)
