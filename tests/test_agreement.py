import pytest

from benches.model import agreement


def rows(errors_mv):
    """A whole comparison, every bit and state at SAE and four instants, erring by 1 mV but
    where errors_mv, {(bit, state, instant): mV}, says."""
    out = []
    for bit in range(4):
        for state in (0, 1):
            for at in ["SAE"] + [f"RWL + {80 + 20 * k} ps" for k in range(4)]:
                error = errors_mv.get((bit, state, at), 1.0)
                out.append((bit, state, at, 0.5, 0.5 + error / 1e3))
    return out


def test_the_largest_error_of_each_kind_in_either_order():
    table = rows({(0, 0, "SAE"): 2.0, (1, 1, "SAE"): -12.0, (2, 0, "RWL + 80 ps"): 40.0, (3, 1, "RWL + 120 ps"): -55.0})
    assert agreement.errors(table) == pytest.approx((0.012, 0.055))
    assert agreement.errors(list(reversed(table))) == pytest.approx((0.012, 0.055))


def test_a_missing_instant_bit_or_state_fails():
    table = rows({})
    assert agreement.errors(table) == pytest.approx((0.001, 0.001))
    for dropped in [(2, 1, "RWL + 140 ps"), (3, 0, "SAE")]:
        with pytest.raises(ValueError):
            agreement.errors([row for row in table if row[:3] != dropped])
    with pytest.raises(ValueError):
        agreement.errors([row for row in table if row[0] != 1])
    with pytest.raises(ValueError):
        agreement.errors([row for row in table if row[2] == "SAE"])


def falling(levels, stop_at=None):
    """A data line falling from 1.2 V at 1 V/ns from t = 1 ns, flat below stop_at."""
    time = [k * 1e-12 for k in range(3001)]
    line = [1.2 - max(0.0, (t - 1e-9) * 1e9) for t in time]
    if stop_at is not None:
        line = [max(v, stop_at) for v in line]
    return time, line


def test_every_level_of_the_swing_is_found_and_a_truncated_swing_fails():
    time, line = falling(agreement.LEVELS)
    instants = agreement.level_instants(time, line, 0.5e-9, 2.5e-9, 1.2, "test")
    # 0.9, 0.7, 0.5, 0.3 of 1.2 V: 0.12, 0.36, 0.60, 0.84 V below the rail, from 0.5 ns
    assert instants == pytest.approx([0.5e-9 + d * 1e-9 for d in (0.12, 0.36, 0.60, 0.84)], abs=1e-12)
    # a line that stops at 0.45 V never crosses 0.3 of the rail (0.36 V): an error, not three instants
    time, line = falling(agreement.LEVELS, stop_at=0.45)
    with pytest.raises(agreement.waveform.WaveformError):
        agreement.level_instants(time, line, 0.5e-9, 2.5e-9, 1.2, "test")
    # nor may SAE come before the line crosses the last level
    time, line = falling(agreement.LEVELS)
    with pytest.raises(agreement.waveform.WaveformError):
        agreement.level_instants(time, line, 0.5e-9, 1.7e-9, 1.2, "test")


def test_a_bit_with_no_stored_one_in_the_sequence_fails():
    time, line = falling(agreement.LEVELS)
    values = [(0.6, 0, 0, bit, 0) for bit in range(4)] + [(0.5, 1, 1, bit, 1) for bit in range(3)]
    with pytest.raises(agreement.waveform.WaveformError):
        agreement.figures_of(time, [line] * 4, lambda *a: 0.0, values, [0.5e-9, 0.5e-9], [(2.5e-9, 3e-9)] * 2, 1.2)
    values.append((0.4, 1, 1, 3, 1))
    figures = agreement.figures_of(time, [line] * 4, lambda *a: 0.0, values, [0.5e-9, 0.5e-9],
                                   [(2.5e-9, 3e-9)] * 2, 1.2)
    assert figures[(3, 1)]["sae"] == 0.4 and len(figures[(3, 1)]["instants"]) == 4


def test_the_rippled_deck_places_a_rising_edge_in_the_read_compared():
    body = (agreement.ROOT / "benches/margin.sp").read_text().replace("$ROOT", str(agreement.ROOT))
    body = body.replace(".save v(xdut.sae)", ".save v(xdut.rwl) v(xdut.sae)")
    body = body.replace("wrdata margin.txt v(xdut.sae)", "wrdata margin.txt v(xdut.rwl) v(xdut.sae)")
    deck = agreement.rippled(body)
    assert ".param ripple=0.1" in deck and "benches/supplies.inc" not in deck and ".dc vsweep" not in deck
    delay = float(deck.split(".param ripple_delay=")[1].split("n")[0])
    # read 17's CLK rises at 5 + 170 ns; an edge starts 0.1 ns later, a whole number of periods after the first
    edge = agreement.stimulus.START_NS + 17 * agreement.stimulus.PERIOD_NS + 0.1
    periods = (edge - delay) / 43.478
    assert periods == pytest.approx(round(periods), abs=1e-6) and 0 <= delay < 43.478
    assert ".save v(vdd) v(vss) v(xdut.rwl)" in deck
    with pytest.raises(agreement.readpath.ModelError):
        agreement.rippled(body.replace(".param ripple=0", ".param ripple=0.05"))


def test_the_models_phase_puts_the_edge_where_the_macros_was():
    class Flat:
        def t_rwl(self, rail):
            return 0.25e-9
    # RWL rises 0.25 ns after a CLK rise that is 0.1 ns before the supplies' edge: the edge
    # starts at t = 0.1 ns in the model, so (0.1 ns / period + phase) is a whole number
    edge = agreement.ripple_delay_ns() * 1e-9 + 3 * 43.478e-9
    phase = agreement.read_phase(edge - 0.1e-9 + 0.25e-9, 1.2, Flat())
    ripple = agreement.readpath.Ripple(0.1, 1 / 43.478e-9, [phase])
    assert ripple.r(0.1e-9)[0] == pytest.approx(-0.1, abs=1e-6)
    assert ripple.r(1.1e-9)[0] == pytest.approx(0.1, abs=1e-6)
    assert ripple.slope(0.5e-9)[0] > 0


def test_without_junctions_keeps_only_the_wires():
    data = {"bitline": [{"name": "BL0", "c_wire": 2e-15, "c": [9e-15, 8e-15]}],
            "dataline": {"DL0": {"c_wire": 1e-15, "c_top": 1.5e-15, "c": [7e-15, 6e-15], "c_idle": [6e-15, 5e-15]}}}
    bare = agreement.without_junctions(data)
    assert bare["bitline"][0]["c"] == [2e-15, 2e-15]
    assert bare["dataline"]["DL0"]["c"] == [2.5e-15, 2.5e-15]
    assert bare["dataline"]["DL0"]["c_idle"] == [2.5e-15, 2.5e-15]
    assert data["bitline"][0]["c"] == [9e-15, 8e-15]


def words_with(zero_column, row_of_ones):
    """64 words: column zero_column stores 0 in every bit, row row_of_ones of column 1 stores 0xF,
    the rest 0x5 (bits 0 and 2 set)."""
    words = [0x5] * 64
    for row in range(16):
        words[4 * row + zero_column] = 0
    words[4 * row_of_ones + 1] = 0xF
    return words


def test_the_bitlines_that_fall_beside_a_read_come_from_the_sequence():
    contents = words_with(0, 7)
    sequence = [0, 4, 29, 29, 6]
    # read 1 (row 1, column 0, no column change): bits 1 to 3 of column 0 fall beside bit 0
    assert agreement.aggressors(sequence, contents, 1, 0) == ["BL4", "BL8", "BL12"]
    # read 2 (word 29, column 1, all 1s) after column 0: column 0's bitlines, all holding 0
    assert agreement.aggressors(sequence, contents, 2, 0) == ["BL0", "BL4", "BL8", "BL12"]
    # read 3, the same word again: nothing falls
    assert agreement.aggressors(sequence, contents, 3, 0) == []
    # read 4 (word 6: row 1, column 2, 0x5) after column 1: bits 1 and 3 of column 2 fall, and
    # of column 1 (0x5 in row 1) bits 1 and 3
    assert agreement.aggressors(sequence, contents, 4, 0) == ["BL6", "BL14", "BL5", "BL13"]


def test_timepoints_fall_every_step_over_each_read_and_nowhere_else():
    text = agreement.timepoints([0, 1], start=0.25e-9, stop=0.30e-9, step=5e-12)
    times = [float(item[:-1]) for item in text.replace("\n+", " ").split("pwl(0 0", 1)[1].split(")")[0].split()[::2]]
    first = agreement.stimulus.START_NS * 1e3 + 250
    second = first + agreement.stimulus.PERIOD_NS * 1e3
    assert times == pytest.approx([first + 5 * k for k in range(11)] + [second + 5 * k for k in range(11)])


def test_the_reads_resolved_are_each_bits_middle_zero_and_every_one():
    contents = words_with(0, 7)
    # sixteen reads of column 0 (all 0s), then word 29 (all 1s) twice
    sequence = [4 * row for row in range(16)] + [29, 29]
    assert agreement.compared_reads(sequence, contents) == [8, 16, 17]
