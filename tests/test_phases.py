import pytest

from benches import phases
from benches.blocks import run

SUPPLIES = ".param ripple_delay=3.7n ripple_period=40n\n"


def test_quarter_shifts_of_a_known_period():
    assert phases.ripple_delay(SUPPLIES, 0) == ("3.7", 3.7)
    assert phases.ripple_delay(SUPPLIES, 1)[1] == pytest.approx(13.7)
    assert phases.ripple_delay(SUPPLIES, 2)[1] == pytest.approx(23.7)
    assert phases.ripple_delay(SUPPLIES, 3)[1] == pytest.approx(33.7)


def test_supplies_without_the_ripple_fail():
    with pytest.raises(run.RunError):
        phases.ripple_delay(".param ripple_period=40n\n", 1)
    with pytest.raises(run.RunError):
        phases.ripple_delay(".param ripple_delay=3.7n\n", 1)
