import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dnl  # noqa: E402
import tune  # noqa: E402
from rebtick.measure import MeasureError, step_errors  # noqa: E402

PS = 1e-12
VDD = 1.2
RING = 500 * PS
LSB = RING / 8


def pwl_points(text):
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(token) for token in text[4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


# tune: period_between

def test_period_between_uses_edges_inside_window():
    edges = np.concatenate([np.arange(0, 1.9e-9, 300 * PS), 2e-9 + 400 * PS * np.arange(21)])
    assert tune.period_between(edges, 1.95e-9, 9e-9) == pytest.approx(400 * PS, rel=1e-9)
    assert tune.period_between(edges, 0, 1.85e-9) == pytest.approx(300 * PS, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2.1e-9, 2.5e-9), (9e-9, 2e-9), (20e-9, 30e-9)])
def test_period_between_needs_three_edges(start, stop):
    edges = 2e-9 + 400 * PS * np.arange(21)
    with pytest.raises(MeasureError):
        tune.period_between(edges, start, stop)


# tune: code_margin

def bank(step_ps, first_ps=400.0, first_step_ps=None, last_step_ps=None):
    periods = first_ps + step_ps * np.arange(tune.CODES, dtype=float)
    if first_step_ps is not None:
        periods[0] = periods[1] - first_step_ps
    if last_step_ps is not None:
        periods[-1] = periods[-2] + last_step_ps
    return periods * PS


@pytest.mark.parametrize("periods, margin, position", [
    (bank(4.0), 25.0, 25.0),
    (bank(3.0), 63 - 100 / 3, 100 / 3),
    (bank(2.0, first_ps=376.0), 1.0, 62.0),
    (bank(2.0, first_ps=510.0, first_step_ps=4.0), -2.0, -2.0),
    (bank(2.0, first_ps=300.0, last_step_ps=5.0), 63 - 77.2, 77.2),
], ids=["low_end", "high_end", "exact_code", "below_range", "above_range"])
def test_code_margin(periods, margin, position):
    found = tune.code_margin(periods)
    assert found == pytest.approx((margin, position), abs=1e-6)


def test_code_margin_rejects_empty_bank():
    with pytest.raises((ValueError, IndexError)):
        tune.code_margin([])


def test_code_margin_rejects_wrong_length():
    with pytest.raises(ValueError):
        tune.code_margin(bank(4.0)[:32])


# tune: skew_ps

def ring_waves(skews=None, period=RING, stop=6e-9, step=1 * PS):
    skews = skews or {}
    time = np.arange(0, stop, step)
    waves = {"time": time}
    for k in range(8):
        delay = k * period / 8 + skews.get(k, 0.0)
        waves[f"v(ph{k})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (time - delay) / period))
    return waves


@pytest.mark.parametrize("skews", [{3: 6 * PS, 6: -9 * PS}, {3: -9 * PS, 6: 6 * PS}, {1: 9 * PS, 7: -6 * PS}])
def test_skew_is_worst_deviation(skews):
    waves = ring_waves(skews)
    assert tune.skew_ps(waves, (32, 0.0, 6e-9, RING), VDD) == pytest.approx(9.0, abs=0.05)


def test_skew_of_clean_ring_is_zero():
    waves = ring_waves(period=420 * PS)
    assert tune.skew_ps(waves, (32, 0.0, 6e-9, 420 * PS), VDD) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("case", ["short", "stuck", "double", "missing"])
def test_skew_rejects_garbled(case):
    waves = ring_waves()
    window = (32, 0.0, 6e-9, RING)
    if case == "short":
        window = (32, 0.0, 1.2e-9, RING)
    elif case == "stuck":
        waves["v(ph5)"] = np.zeros_like(waves["time"])
    elif case == "double":
        waves["v(ph2)"] = ring_waves(period=RING / 2)["v(ph2)"]
    else:
        del waves["v(ph4)"]
    with pytest.raises((MeasureError, KeyError)):
        tune.skew_ps(waves, window, VDD)


# tune: sweep_schedule and code_pwl

def test_sweep_schedule():
    windows = tune.sweep_schedule({0: 400 * PS, 63: 526 * PS})
    assert [w[0] for w in windows] == list(range(64)) + list(range(62, -1, -1))
    assert windows[0][1] == pytest.approx(2e-9)
    for (_, _, stop, _), (_, start, _, _) in zip(windows, windows[1:]):
        assert start == stop
    for code, start, stop, expected in windows:
        assert expected == pytest.approx((400 + 2 * code) * PS)
        assert stop - start == pytest.approx(4.7 * expected)


def test_sweep_schedule_needs_both_ends():
    with pytest.raises(KeyError):
        tune.sweep_schedule({0: 400 * PS})


@pytest.mark.parametrize("bit, points", [
    (0, [(0, 1.2), (4e-9, 1.2), (4.02e-9, 0), (6e-9, 0), (6.02e-9, 1.2), (8e-9, 1.2), (8.02e-9, 0)]),
    (1, [(0, 0), (4e-9, 0), (4.02e-9, 1.2), (8e-9, 1.2), (8.02e-9, 0)]),
    (2, [(0, 1.2), (8e-9, 1.2), (8.02e-9, 0)]),
])
def test_code_pwl_points(bit, points):
    windows = [(5, 2e-9, 4e-9, 0), (6, 4e-9, 6e-9, 0), (7, 6e-9, 8e-9, 0), (0, 8e-9, 10e-9, 0)]
    time, level = pwl_points(tune.code_pwl(windows, bit, VDD))
    assert time == pytest.approx([p[0] for p in points], abs=1e-15)
    assert level == pytest.approx([p[1] for p in points])


def test_code_pwl_follows_sweep():
    windows = tune.sweep_schedule({0: 400 * PS, 63: 650 * PS})
    for bit in range(tune.CODE_BITS):
        time, level = pwl_points(tune.code_pwl(windows, bit, VDD))
        assert np.all(np.diff(time) > 0)
        for previous, (code, start, stop, _) in zip([windows[0]] + windows, windows):
            assert np.interp(start - 5 * PS, time, level) == VDD * ((previous[0] >> bit) & 1)
            assert np.interp(start + tune.EDGE + 5 * PS, time, level) == VDD * ((code >> bit) & 1)
            assert np.interp(stop - 5 * PS, time, level) == VDD * ((code >> bit) & 1)


@pytest.mark.parametrize("windows, bit", [([], 0), ([(3, 2e-9, 4e-9, 0)], -1)])
def test_code_pwl_rejects_garbled(windows, bit):
    with pytest.raises((ValueError, IndexError)):
        tune.code_pwl(windows, bit, VDD)


# dnl: events, bracket, step_boundaries

def test_events_split_by_decision():
    observations = [(10 * PS, [1, 0, None, 1, 0, 0, 0, 0]), (20 * PS, [1, 1, 0, 1, 0, 0, 0, 1])]
    found = dnl.events(observations, RING)
    assert len(found) == 16
    assert found[0] == ([], [10 * PS, 20 * PS])
    assert found[1] == ([10 * PS], [20 * PS])
    assert found[2] == ([20 * PS], [])
    assert found[8] == ([10 * PS, 20 * PS], [])
    assert found[9] == ([20 * PS], [10 * PS])
    assert found[15] == ([20 * PS], [10 * PS])


def test_events_rejects_short_capture():
    with pytest.raises(IndexError):
        dnl.events([(10 * PS, [1, 0, 1, 1, 0, 0, 0])], RING)


@pytest.mark.parametrize("before, after, centre, expected", [
    ([60, 598, 95, 300, 98], [110, -395, 102, -50], 100, (98, 102)),
    ([497], [506, 7], 5, (-3, 6)),
    ([98, 104, 90], [110, 102], 100, (102, 104)),
], ids=["nearest", "wrap", "conflict"])
def test_bracket(before, after, centre, expected):
    found = dnl.bracket([v * PS for v in before], [v * PS for v in after], centre * PS, RING)
    assert found == pytest.approx((expected[0] * PS, expected[1] * PS), abs=1e-18)


@pytest.mark.parametrize("before, after", [([98], []), ([], [102]), ([98], [300, -100])])
def test_bracket_missing_side(before, after):
    assert dnl.bracket([v * PS for v in before], [v * PS for v in after], 100 * PS, RING) is None


def test_bracket_rejects_nan():
    with pytest.raises(ValueError):
        dnl.bracket([float("nan")], [102 * PS], 100 * PS, RING)


def decision_brackets(rise, fall, below=0.25 * PS, above=0.75 * PS):
    brackets = {j: (rise[j] - below, rise[j] + above) for j in range(8)}
    brackets.update({8 + j: (fall[j] - below, fall[j] + above) for j in range(8)})
    return brackets


def test_step_boundaries_take_later_decision():
    rise = {j: j * LSB for j in range(8)}
    fall = {j: ((j + 4) % 8) * LSB for j in range(8)}
    rise[3], fall[7] = 3 * LSB + 5 * PS, 3 * LSB - 3 * PS
    rise[4], fall[0] = 4 * LSB - 2 * PS, 4 * LSB + 4 * PS
    # step 7 straddles phase zero, with flop 4 falling a cycle later
    rise[0], fall[4] = 1 * PS, RING - 1 * PS
    low, high = dnl.step_boundaries(decision_brackets(rise, fall), RING)

    expected = np.array([(step + 1) * LSB for step in range(8)])
    expected[2] += 5 * PS
    expected[3] += 4 * PS
    expected[7] = 1 * PS
    assert low == pytest.approx(expected - 0.25 * PS, abs=1e-18)
    assert high == pytest.approx(expected + 0.75 * PS, abs=1e-18)


def test_step_boundaries_need_every_decision():
    rise = {j: j * LSB for j in range(8)}
    fall = {j: ((j + 4) % 8) * LSB for j in range(8)}
    brackets = decision_brackets(rise, fall)
    brackets[13] = None
    with pytest.raises(MeasureError):
        dnl.step_boundaries(brackets, RING)


def test_dnl_chain_finds_wide_step():
    # the later decision of each step sits on the ideal boundary, the other one well ahead of it
    boundary = (20 * PS + np.arange(1, 9) * LSB) % RING
    rise, fall = np.zeros(8), np.zeros(8)
    for step in range(8):
        up, down = (step + 1) % 8, (step + 5) % 8
        if step % 2 == 0:
            rise[up], fall[down] = boundary[step], boundary[step] - 12 * PS
        else:
            rise[up], fall[down] = boundary[step] - 4 * PS, boundary[step]
    rise[3] += 0.30 * LSB

    observations = []
    for phase in np.arange(0, RING, 0.5 * PS) + 0.13 * PS:
        high = (phase - rise) % RING < (fall - rise) % RING
        bits = [int(value) for value in high]
        for flop in range(8):
            for edge in (rise[flop], fall[flop]):
                if abs((phase - edge + RING / 2) % RING - RING / 2) < 0.2 * PS:
                    bits[flop] = None
        observations.append((phase, bits))

    centres = [(20 * PS + (j if j < 8 else j + 4) * LSB) % RING for j in range(16)]
    brackets = {event: dnl.bracket(before, after, centres[event], RING)
                for event, (before, after) in dnl.events(observations, RING).items()}
    low, high = dnl.step_boundaries(brackets, RING)
    result = step_errors(low, high, RING)

    assert 0.30 <= result["worst_lsb"] < 0.34
    steps = np.sort(result["steps_lsb"])
    assert steps == pytest.approx([-0.30] + [0.0] * 6 + [0.30], abs=0.02)


# dnl: slip of the stops against the ring

@pytest.mark.parametrize("slip_ps", [0.2, -0.35])
def test_slip_per_period_recovers_a_known_slip(slip_ps):
    indices = np.array([3, 5, 8, 13, 21, 34, 55])
    wanted = np.linspace(-200, 250, len(indices)) * PS
    measured = wanted + indices * slip_ps * PS + 1.5 * PS
    # one stop lands a period away, as the phase of a stop near the period edge can
    measured[2] -= RING
    assert dnl.slip_per_period(indices, wanted, measured, RING) == pytest.approx(slip_ps * PS, rel=1e-6)


def test_slip_per_period_needs_three_stops():
    assert dnl.slip_per_period([1, 2], [0.0, 1e-12], [0.0, 1e-12], RING) == 0.0
