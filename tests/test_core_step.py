import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import core_step  # noqa: E402
from rebtick.measure import MeasureError  # noqa: E402

PS = 1e-12


def periods(first, low, carry):
    return {0: first * PS, 1: first * 1.02 * PS, 31: low * PS, 32: low * (1 + carry / 100) * PS}


def test_steps_known_answer():
    figures = core_step.step_figures(periods(400.0, 600.0, 1.5))
    assert figures["step_first_pct"] == pytest.approx(2.0)
    assert figures["step_carry_pct"] == pytest.approx(1.5)
    assert figures["period_code31_ps"] == pytest.approx(600.0)


@pytest.mark.parametrize("carry, worst", [(1.5, 2.0), (3.1, 3.1)])
def test_largest_step_either_order(carry, worst):
    assert core_step.step_figures(periods(400.0, 600.0, carry))["max_step_pct"] == pytest.approx(worst)


def test_falling_period_is_a_negative_step():
    steps = core_step.steps_pct({0: 400 * PS, 1: 392 * PS, 31: 600 * PS, 32: 590 * PS})
    assert steps["first"] == pytest.approx(-2.0)
    assert steps["carry"] < 0


@pytest.mark.parametrize("broken", [{0: 400 * PS, 1: 408 * PS, 31: 600 * PS}, {0: 0.0, 1: 408 * PS, 31: 600 * PS, 32: 612 * PS}])
def test_missing_or_zero_period_fails(broken):
    with pytest.raises(MeasureError):
        core_step.steps_pct(broken)
