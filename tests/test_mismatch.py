import math

from benches import mismatch


def test_summary_of_known_values():
    stats, missing = mismatch.summary({1: 500.0, 2: 520.0, 3: 540.0}, 3)
    assert missing == []
    assert stats["mean"] == 520.0
    assert math.isclose(stats["sigma"], 20.0)
    assert stats["worst"] == 500.0 and stats["worst_sample"] == 1


def test_worst_is_found_in_either_order():
    stats, _ = mismatch.summary({1: 540.0, 2: 520.0, 3: 500.0}, 3)
    assert stats["worst"] == 500.0 and stats["worst_sample"] == 3
    stats, _ = mismatch.summary({1: 500.0, 2: 520.0, 3: 540.0}, 3)
    assert stats["worst_sample"] == 1


def test_a_sample_with_no_figure_is_listed():
    stats, missing = mismatch.summary({1: 500.0, 3: 540.0}, 4)
    assert missing == [2, 4]
    assert stats["count"] == 2


def test_no_figure_at_all_gives_no_statistics():
    stats, missing = mismatch.summary({}, 2)
    assert stats is None and missing == [1, 2]
