import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import capture  # noqa: E402
import dnl  # noqa: E402
import tune  # noqa: E402
from core_deck import STOP_HIGH  # noqa: E402
from rebtick.measure import MeasureError, crossings, decode_fields, step_errors  # noqa: E402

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


# capture: wrapped, average_power, stop_pwl, bit

@pytest.mark.parametrize("value, expected", [
    (0.5, 0.5), (-0.5, -0.5), (16383, -1), (8191, 8191), (8192, -8192), (-8193, 8191), (16384 + 3.25, 3.25),
])
def test_wrapped(value, expected):
    assert capture.wrapped(value) == expected


def test_wrapped_rejects_garbled():
    with pytest.raises(TypeError):
        capture.wrapped(None)


def test_average_power_integrates_after_start():
    # the grid is denser at the start of the window, so a plain mean would be wrong
    before = np.linspace(0, 2e-9, 40, endpoint=False)
    after = 2e-9 + 8e-9 * np.linspace(0, 1, 200) ** 2
    time = np.concatenate([before, after])
    current = np.where(time < 2e-9, -10e-3, -1e-3 - 2e-3 * (time - 2e-9) / 8e-9)
    assert capture.average_power(time, current, VDD, 2e-9) == pytest.approx(2.4e-3, rel=1e-9)


@pytest.mark.parametrize("case", ["late_start", "one_sample", "length"])
def test_average_power_rejects_garbled(case):
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    start = 2e-9
    if case == "late_start":
        start = 12e-9
    elif case == "one_sample":
        start = 10e-9
    else:
        current = current[:-10]
    with pytest.raises((MeasureError, IndexError)):
        capture.average_power(time, current, VDD, start)


def test_stop_pwl_edges_at_stop_times():
    assert 300 * PS < STOP_HIGH < 600 * PS
    times = [1e-9, 1.6e-9, 3.05e-9]
    time, level = pwl_points(capture.stop_pwl(times, VDD))
    assert np.all(np.diff(time) > 0)
    assert level.max() == pytest.approx(VDD)
    assert crossings(time, level, VDD / 2, "rise") == pytest.approx(times, abs=1e-16)
    assert crossings(time, level, VDD / 2, "fall") == pytest.approx(np.array(times) + STOP_HIGH, abs=1e-16)
    assert capture.stop_pwl([], VDD) == "dc 0"


def test_stop_pwl_rejects_overlapping_stops():
    with pytest.raises(ValueError):
        capture.stop_pwl([1e-9, 1.1e-9], VDD)


def ramp_waves():
    return {"time": np.array([0.0, 1e-9, 2e-9]), "v(q3)": np.array([0.0, VDD, VDD])}


@pytest.mark.parametrize("at, expected", [(0.14e-9, 0), (0.86e-9, 1), (1.5e-9, 1), (0.0, 0)])
def test_bit_reads_logic_levels(at, expected):
    assert capture.bit(ramp_waves(), "q3", at, VDD) == expected


@pytest.mark.parametrize("name, at", [("q3", 0.16e-9), ("q3", 0.5e-9), ("q3", 0.84e-9), ("q4", 1.5e-9)])
def test_bit_rejects_undecided_or_missing(name, at):
    with pytest.raises((MeasureError, KeyError)):
        capture.bit(ramp_waves(), name, at, VDD)


def test_bit_rejects_time_after_record():
    with pytest.raises(MeasureError):
        capture.bit(ramp_waves(), "q3", 5e-9, VDD)


# capture: sweep, calibration and boundary schedule

DELAY_LSB = 2.3


def perfect_sweep(start, period, delay=DELAY_LSB):
    """Sweep records of an ideal macro whose sampling instant trails the stop by delay LSB."""
    stops = [stop for stop in capture.sweep_schedule(start, period) if stop[0] != "warm_up"]
    records = []
    for name, index, phase, at in stops:
        record = capture_record(name, index, phase, at, math.floor(8 * index + phase + delay))
        record["timestamp"] = decode_fields(record["q"], record["d"], record["a"], record["b"])["timestamp"]
        records.append(record)
    return records


@pytest.mark.parametrize("period", [400 * PS, 600 * PS])
def test_sweep_schedule_spacing(period):
    stops = capture.sweep_schedule(1.7e-9, period)
    assert stops[0][0] == "warm_up"
    times = np.array([stop[3] for stop in stops])
    assert np.diff(times).min() >= 0.6 * period
    phases = sorted(phase for name, _, phase, _ in stops if name.startswith("sweep"))
    assert phases == pytest.approx(0.125 + 0.5 * np.arange(16))
    for name, index, phase, at in stops:
        assert at == pytest.approx(1.7e-9 + (index + phase / 8) * period, abs=1e-18)


@pytest.mark.parametrize("delay", [0.4, DELAY_LSB, 5.9])
def test_straddle_gives_both_codes(delay):
    points = capture.calibration(perfect_sweep(1.7e-9, RING, delay))
    for code in (2, 15, 31, 42):
        before, after = capture.straddle(points, code)
        assert math.floor(8 * before[0] + before[1] + delay) == code
        assert math.floor(8 * after[0] + after[1] + delay) == code + 1
        assert 0 < 8 * (after[0] - before[0]) + after[1] - before[1] <= 0.5 + 1e-9


def test_straddle_rejects_a_missing_code():
    points = [(phase, level) for phase, level in capture.calibration(perfect_sweep(1.7e-9, RING)) if level % 8 != 3]
    with pytest.raises(MeasureError):
        capture.straddle(points, 2)


def test_calibration_rejects_bubble_or_short_sweep():
    records = perfect_sweep(1.7e-9, RING)
    with pytest.raises(MeasureError):
        capture.calibration(records[:-1])
    records[4]["timestamp"] = None
    with pytest.raises(MeasureError):
        capture.calibration(records)


@pytest.mark.parametrize("period", [400 * PS, 600 * PS])
def test_boundary_schedule_spacing_and_sides(period):
    runs = capture.boundary_schedule(capture.calibration(perfect_sweep(1.7e-9, period)), 1.7e-9, period)
    assert set(runs) == {"before", "after"}
    for side, stops in runs.items():
        assert stops[0][0] == "warm_up"
        times = np.array([stop[3] for stop in stops])
        assert np.diff(times).min() >= 0.6 * period
        for name, index, phase, _ in stops[1:]:
            code = math.floor(8 * index + phase + DELAY_LSB)
            assert name.endswith("_" + side)
            if name.startswith("p"):
                assert code == int(name[1:name.index("_")]) + (side == "after")
            else:
                assert code % 8 == (3 if side == "after" else 2) and (code // 8) % 4 == int(name[8])


# capture: capture_figures

OFFSET = 16384 - 100
BUBBLE = [1, 0, 1, 1, 0, 0, 0, 0]


def capture_record(name, index, phase, stop, code):
    """Bits of a capture whose timestamp is code; the field the decoder must skip holds a wrong value."""
    code %= 16384
    fine, low, upper = code % 8, (code // 8) % 4, code // 32
    q = [1 if (k - fine + 3) % 8 < 4 else 0 for k in range(8)]
    wrong = (low + 2) % 4
    late = [low & 1, low >> 1]
    early = [(low - 1) % 4 & 1, (low - 1) % 4 >> 1]
    late_wrong = [wrong & 1, wrong >> 1]
    early_wrong = [(wrong - 1) % 4 & 1, (wrong - 1) % 4 >> 1]
    d = late + early_wrong if fine >= 3 else late_wrong + early
    if low >= 2:
        a, b = upper, (upper + 200) % 512
    else:
        a, b = (upper + 300) % 512, (upper - 1) % 512
    return {"name": name, "index": index, "phase": phase, "stop": stop, "q": q, "d": d, "a": a, "b": b}


def perfect_records(start, period, stops, errors=None):
    errors = errors or {}
    lsb = period / 8
    records = []
    for name, index, phase, at in stops:
        code = math.floor((at - start) / lsb) + OFFSET + errors.get(name, 0)
        records.append(capture_record(name, index, phase, at, code))
    return records


def test_capture_record_encodes_code():
    for code in [16284, 16383, 0, 5, 10, 17, 26, 42, 16300]:
        record = capture_record("x", 0, 0.0, 0.0, code)
        assert decode_fields(record["q"], record["d"], record["a"], record["b"])["timestamp"] == code


@pytest.mark.parametrize("period", [RING, 400 * PS])
def test_capture_figures_perfect_on_schedule(period):
    start = 1.7e-9
    sweep = perfect_sweep(start, period)
    runs = capture.boundary_schedule(capture.calibration(sweep), start, period)
    stops = [stop for run in runs.values() for stop in run if stop[0] != "warm_up"]
    records = sweep + [capture_record(name, index, phase, at, math.floor(8 * index + phase + DELAY_LSB))
                       for name, index, phase, at in stops]
    figures = capture.capture_figures(records, start, period / 8)
    assert figures["bubbles"] == 0
    assert figures["reversals"] == 0
    assert figures["error_lsb"] <= 0.5 + 1e-9


def test_capture_figures_counts_a_falling_boundary_pair():
    start = 1.7e-9
    sweep = perfect_sweep(start, RING)
    runs = capture.boundary_schedule(capture.calibration(sweep), start, RING)
    stops = [stop for run in runs.values() for stop in run if stop[0] != "warm_up"]
    # the slot 3 side of one pair reads the old L, 8 LSB low
    records = sweep + [capture_record(name, index, phase, at, math.floor(8 * index + phase + DELAY_LSB)
                                      - (8 if name == "slot23_L1_after" else 0))
                       for name, index, phase, at in stops]
    assert capture.capture_figures(records, start, RING / 8)["reversals"] == 1


def mid_slot_stops(start=1.7e-9, period=RING):
    # sweep indices fall as the phase rises, so a missing 8 * index term shows up as reversals
    stops = [(f"carry{k}", k, 2.5, 0) for k in range(4)]
    stops += [(f"sweep{k:02d}", 31 - 2 * k, k + 0.5, 0) for k in range(8)]
    return [(name, index, phase, start + (index + phase / 8) * period) for name, index, phase, _ in stops]


def test_capture_figures_ideal_mid_slot():
    stops = mid_slot_stops()
    figures = capture.capture_figures(perfect_records(1.7e-9, RING, stops[::-1]), 1.7e-9, LSB)
    assert figures == {"bubbles": 0, "reversals": 0, "error_lsb": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("errors", [{"carry1": 2, "carry3": -3}, {"carry1": -3, "carry3": 2}])
def test_capture_figures_worst_error(errors):
    records = perfect_records(1.7e-9, RING, mid_slot_stops(), errors)
    figures = capture.capture_figures(records, 1.7e-9, LSB)
    assert figures["error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert figures["reversals"] == 0


@pytest.mark.parametrize("errors, reversals", [
    ({"sweep03": -2}, 1),
    ({"sweep03": -2, "sweep06": -3}, 2),
    ({"sweep00": 3}, 1),
])
def test_capture_figures_counts_reversals(errors, reversals):
    records = perfect_records(1.7e-9, RING, mid_slot_stops(), errors)
    assert capture.capture_figures(records[::-1], 1.7e-9, LSB)["reversals"] == reversals


@pytest.mark.parametrize("name, reversals", [("carry2", 0), ("sweep05", 1)])
def test_capture_figures_counts_bubbles(name, reversals):
    records = perfect_records(1.7e-9, RING, mid_slot_stops())
    next(r for r in records if r["name"] == name)["q"] = list(BUBBLE)
    figures = capture.capture_figures(records, 1.7e-9, LSB)
    assert figures == {"bubbles": 1, "reversals": reversals, "error_lsb": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("case", ["empty", "all_bubbles", "one_sweep", "short_d"])
def test_capture_figures_rejects_garbled(case):
    records = perfect_records(1.7e-9, RING, mid_slot_stops())
    if case == "empty":
        records = []
    elif case == "all_bubbles":
        for record in records:
            record["q"] = list(BUBBLE)
    elif case == "one_sweep":
        records = records[:5]
    else:
        records[2]["d"] = records[2]["d"][:3]
    with pytest.raises(MeasureError):
        capture.capture_figures(records, 1.7e-9, LSB)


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


# capture: A's change window

def counter_waves(delays_ps, wrap_ps=100.0, period=RING):
    """ph0, c1 one divider delay after the period start, and A's bits changing delays_ps after that period start."""
    time = np.linspace(0, 8 * period, 16001)
    waves = {"time": time, "v(xmacro.ph0)": np.where((time % period) < period / 2, VDD, 0.0)}
    waves["v(xmacro.c1)"] = np.where(((time - wrap_ps * PS) % (4 * period)) < 2 * period, VDD, 0.0)
    for bit in range(capture.COUNT_BITS):
        delay = delays_ps[bit % len(delays_ps)] * PS
        waves[f"v(xmacro.xcount.a{bit})"] = np.where(((time - 2 * period - delay) % (4 * period)) < 2 * period, VDD, 0.0)
    return waves


@pytest.mark.parametrize("delays", [[250.0, 400.0], [400.0, 250.0]])
def test_a_window_in_lsb(delays):
    first, last = capture.a_window_lsb(counter_waves(delays), VDD, RING)
    assert first == pytest.approx(250 / 62.5, abs=0.05)
    assert last == pytest.approx(400 / 62.5, abs=0.05)


def test_a_window_needs_a_change():
    waves = counter_waves([250.0])
    for bit in range(capture.COUNT_BITS):
        waves[f"v(xmacro.xcount.a{bit})"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        capture.a_window_lsb(waves, VDD, RING)


# capture: divider settling

def divider_waves(delay_ps, skew_ps=20.0, period=RING):
    time = np.linspace(0, 8 * period, 16001)
    def square(shift, length):
        # 40 ps linear edges, so each pair crosses midway between its single-ended edges
        phase = (time - shift) % length
        rise = np.clip(phase / (40 * PS) + 0.5, 0, 1)
        fall = np.clip((phase - length / 2) / (40 * PS) + 0.5, 0, 1)
        late = np.clip((phase - length) / (40 * PS) + 0.5, 0, 1)
        return VDD * (rise - fall + late)
    waves = {"time": time, "v(xmacro.bp0)": square(0.0, period), "v(xmacro.bp4)": square(period / 2, period)}
    for name, length, delay in (("c0", 2 * period, delay_ps[0]), ("c1", 4 * period, delay_ps[1])):
        waves[f"v(xmacro.{name})"] = square(delay * PS + skew_ps * PS, length)
        waves[f"v(xmacro.{name}b)"] = square(delay * PS - skew_ps * PS + length / 2, length)
    return waves


@pytest.mark.parametrize("delays", [(150.0, 190.0), (190.0, 150.0)])
def test_settle_is_latest_differential_crossing(delays):
    # each pair crosses midway between its two single-ended edges
    assert capture.settle_lsb(divider_waves(delays), VDD, RING) == pytest.approx(190 / 62.5, abs=0.03)


def test_settle_needs_divider_activity():
    waves = divider_waves((150.0, 190.0))
    for name in ("c0", "c0b", "c1", "c1b"):
        waves[f"v(xmacro.{name})"] = np.full_like(waves["time"], VDD if name.endswith("b") else 0.0)
    with pytest.raises(MeasureError):
        capture.settle_lsb(waves, VDD, RING)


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
