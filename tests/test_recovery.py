import numpy as np
import pytest

import recovery
from rebtick.measure import MeasureError

PS = 1e-12
STEP = 6e-9


def edges(periods, start=STEP - 100 * PS):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_recovery_ends_with_the_last_long_period():
    periods = [600 * PS * 1.004] * 10 + [600 * PS] * 100
    time, settled, peak = recovery.recovery_time(edges(periods), STEP - 200 * PS)
    assert settled == pytest.approx(600 * PS)
    assert peak == pytest.approx(0.004)
    assert time == pytest.approx(100 * PS + 10 * 600 * PS * 1.004)


def test_excess_below_tolerance_is_no_recovery():
    periods = [600 * PS * 1.0004] * 10 + [600 * PS] * 100
    time, _, peak = recovery.recovery_time(edges(periods), STEP - 200 * PS)
    assert time == 0.0
    assert peak == pytest.approx(0.0004)


def test_short_periods_after_the_step_do_not_count():
    periods = [600 * PS * 0.99] * 10 + [600 * PS] * 100
    assert recovery.recovery_time(edges(periods), STEP - 200 * PS)[0] == 0.0


@pytest.mark.parametrize("series", [
    [600 * PS] * 40,
    [600 * PS] * 60 + [610 * PS, 590 * PS] * 20,
])
def test_recovery_needs_a_settled_record(series):
    with pytest.raises(MeasureError):
        recovery.recovery_time(edges(series), STEP - 200 * PS)


def test_recovery_rejects_unordered_edges():
    times = edges([600 * PS] * 100)
    times[50], times[51] = times[51], times[50]
    with pytest.raises(MeasureError):
        recovery.recovery_time(times, STEP - 200 * PS)


def test_tail_slope_known_answer():
    # 600 ps less 0.3 ps for every decade of time after the step
    times, period = [STEP], None
    while times[-1] < STEP + 200e-9:
        since = max(times[-1] - STEP, 1e-12)
        period = 600 * PS - 0.3 * PS * np.log10(since / 1e-9)
        times.append(times[-1] + period)
    slope = recovery.tail_slope(np.array(times), STEP)
    assert slope == pytest.approx(-0.3 / 600, rel=0.02)


def test_tail_slope_needs_a_long_record():
    with pytest.raises(MeasureError):
        recovery.tail_slope(edges([600 * PS] * 60), STEP - 200 * PS)


def test_wait_cycles_rounds_up_with_margin():
    assert recovery.wait_cycles(11.9e-9) == 1
    assert recovery.wait_cycles(37.3e-9) == 3
    assert recovery.wait_cycles(0.0) == 1
    with pytest.raises(MeasureError):
        recovery.wait_cycles(-1e-9)


def test_step_sources_clear_and_set_the_right_bits():
    sources = recovery.step_sources(31, 32, 1.2, at=6e-9)
    for bit in range(5):
        assert sources[bit].startswith("pwl(0 1.2 6e-09 1.2") and sources[bit].endswith(" 0)")
    assert sources[5].startswith("pwl(0 0 6e-09 0") and sources[5].endswith(" 1.2)")
