import pytest

from benches import crossings

CTRL = """start: sae pulses 1, sequence faults 0, wlen high at first clock 0, ok 1
cycle clk(ns) clk-wlen wlen-rwl rwl-sae det-sae sae-width clk-preoff (ps) sae ok
cycles right: {right} of 21
"""

CORE = """trip_v 0.556
margin0_mv {zero}
margin1_mv {one}
rwl_to_sae_ns slowest 0.689 fastest 0.678
reads_right {reads} of 12
"""


def test_control_may_lose_the_runt_cycle_only():
    assert crossings.judge_ctrl(CTRL.format(right=20))[0]
    assert crossings.judge_ctrl(CTRL.format(right=21))[0]
    assert not crossings.judge_ctrl(CTRL.format(right=19))[0]


def test_control_with_a_wrong_start_fails():
    assert not crossings.judge_ctrl(CTRL.format(right=21).replace("ok 1", "ok 0"))[0]


def test_core_margins_are_held_to_250_mv_in_each_state():
    assert crossings.judge_core(CORE.format(zero=549.2, one=425.7, reads=12))[0]
    assert not crossings.judge_core(CORE.format(zero=249.0, one=425.7, reads=12))[0]
    assert not crossings.judge_core(CORE.format(zero=549.2, one=249.0, reads=12))[0]
    assert not crossings.judge_core(CORE.format(zero=549.2, one=425.7, reads=11))[0]


def test_decoder_codes():
    good = "coldec_codes_ok = 26\ncoldec_address_to_y_ns = 0.146\n"
    assert crossings.judge_coldec(good)[0]
    assert not crossings.judge_coldec(good.replace("= 26", "= 25"))[0]


def test_missing_or_garbled_output_fails():
    with pytest.raises(ValueError):
        crossings.judge_alatch("alatch_codes_ok = 64\n")
    with pytest.raises(ValueError):
        crossings.judge_core(CORE.format(zero="nan?", one=425.7, reads=12).replace("margin0_mv nan?", "margin0_mv"))
    with pytest.raises(ValueError):
        crossings.judge_rowdec("")
