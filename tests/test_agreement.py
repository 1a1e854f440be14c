import pytest

from benches.model import agreement


def rows(errors_mv):
    """Rows of (bit, state, instant, macro, model) whose model errs by the given mV."""
    out = []
    for k, (at, error) in enumerate(errors_mv):
        out.append((k % 4, k % 2, at, 0.5, 0.5 + error / 1e3))
    return out


def test_the_largest_error_of_each_kind_in_either_order():
    table = rows([("SAE", 2.0), ("SAE", -12.0), ("RWL + 80 ps", 40.0), ("RWL + 120 ps", -55.0)])
    assert agreement.errors(table) == pytest.approx((0.012, 0.055))
    assert agreement.errors(list(reversed(table))) == pytest.approx((0.012, 0.055))


def test_no_earlier_instant_leaves_the_swing_error_at_zero_and_no_sae_fails():
    assert agreement.errors(rows([("SAE", 3.0)])) == pytest.approx((0.003, 0.0))
    with pytest.raises(ValueError):
        agreement.errors(rows([("RWL + 80 ps", 3.0)]))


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
