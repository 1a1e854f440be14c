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
