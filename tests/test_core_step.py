
import pytest

import core_step
from rebtick.measure import MeasureError

PS = 1e-12


def periods(first_pct, carry_pct):
    """Periods 1% apart per code, with the step from 0 and the step from 31 set."""
    table = {code: (400 + 4 * code) * PS for low, high in core_step.PAIRS.values() for code in (low, high)}
    table[1] = table[0] * (1 + first_pct / 100)
    table[32] = table[31] * (1 + carry_pct / 100)
    return table


def test_pairs_are_the_first_code_and_every_carry():
    assert sorted(core_step.PAIRS.values()) == [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]


def test_steps_known_answer():
    figures = core_step.step_figures(periods(2.0, 1.5))
    assert figures["step_from0_pct"] == pytest.approx(2.0)
    assert figures["step_from31_pct"] == pytest.approx(1.5)
    assert figures["step_from7_pct"] == pytest.approx(4 / 428 * 100)
    assert figures["period_code31_ps"] == pytest.approx(524.0)


@pytest.mark.parametrize("carry, worst", [(1.5, 2.0), (3.1, 3.1)])
def test_largest_step_either_order(carry, worst):
    assert core_step.step_figures(periods(2.0, carry))["max_step_pct"] == pytest.approx(worst)


def test_falling_period_is_a_negative_step():
    steps = core_step.steps_pct(periods(-2.0, -1.0))
    assert steps["from0"] == pytest.approx(-2.0)
    assert steps["from31"] == pytest.approx(-1.0)


@pytest.mark.parametrize("code, value", [(32, None), (0, 0.0)])
def test_missing_or_zero_period_fails(code, value):
    broken = periods(2.0, 1.5)
    if value is None:
        del broken[code]
    else:
        broken[code] = value
    with pytest.raises(MeasureError):
        core_step.steps_pct(broken)
