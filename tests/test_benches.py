import math

import numpy as np
import pytest

import dnl
import tune
from rebtick.measure import MeasureError, step_errors
from waves import pwl_points

PS = 1e-12
VDD = 1.2
RING = 500 * PS
LSB = RING / 8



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


# dnl: crossings, probes, rounds

def test_crossing_phase_a_period_after_its_edge():
    # bp6 against bp2 crosses 1.02 periods after the ph0 edge that opens its window
    openings = np.arange(10) * RING
    edges = np.arange(-1, 11) * RING + 0.02 * RING
    assert dnl.crossing_phase(edges, openings, RING, 1.0 * RING) == pytest.approx(1.02 * RING)
    assert dnl.crossing_phase(edges, openings, RING, 0.1 * RING) == pytest.approx(0.02 * RING)


def test_crossing_phase_rejects_a_double_crossing():
    openings = np.arange(4) * RING
    edges = np.sort(np.append(np.arange(-1, 6) * RING + 0.3 * RING, 2.35 * RING))
    with pytest.raises(MeasureError, match="2 crossings"):
        dnl.crossing_phase(edges, openings, RING, 0.3 * RING)


def ring_differences(time, sites_ps):
    """bp(k) - bp(k+4) as clipped triangles rising through zero at sites_ps[k] in every period."""
    return [np.clip(np.sin(2 * np.pi * (time - site * PS) / RING) * 8, -1, 1) for site in sites_ps]


@pytest.mark.parametrize("delay_ps", [180.0, 40.0])
def test_decision_delay_from_probes(delay_ps):
    time = np.arange(0, 8e-9, 0.5 * PS)
    sites = [30 + k * 62.5 for k in range(8)]
    differences = ring_differences(time, sites)
    stops = [0.8e-9 + index * (1.4 + 1 / 64) * RING for index in range(8)]
    probes = [(stop, [int(np.interp(stop + delay_ps * PS, time, wave) > 0) for wave in differences]) for stop in stops]
    delay, misses = dnl.decision_delay(probes, time, differences, RING)
    assert misses == 0
    assert delay == pytest.approx(delay_ps * PS, abs=RING / 64)


def test_decision_delay_needs_decided_probes():
    time = np.arange(0, 4e-9, 1 * PS)
    differences = ring_differences(time, [30 + k * 62.5 for k in range(8)])
    with pytest.raises(MeasureError, match="sampling instant"):
        dnl.decision_delay([(1e-9, [None] * 8)], time, differences, RING)


@pytest.mark.parametrize("flags, expected", [
    ([1, 1, 0, 0, 1, 1, 1, 0], (4, 3)),
    ([1, 0, 0, 1, 1], (3, 3)),
    ([0, 1, 1, 0, 1], (1, 2)),
], ids=["middle", "round the end", "first"])
def test_longest_run(flags, expected):
    assert dnl.longest_run(flags) == expected


def strongarm_waves(resolve_ps, stops_ns=(1.0, 2.0), fall_ps=800.0):
    """Clock and regeneration nodes of the eight flip-flops for stops at stops_ns; flip-flop k
    resolves resolve_ps[k] after each clock edge (None: never), oa falling for odd k.
    """
    time = np.arange(0, 3e-9, 1 * PS)
    clock = np.zeros_like(time)
    for stop in stops_ns:
        clock[(time >= stop * 1e-9 + 200 * PS) & (time < stop * 1e-9 + fall_ps * PS)] = VDD
    waves = {"time": time, dnl.CLOCK: clock}
    for k in range(8):
        oa, ob = np.full_like(time, VDD), np.full_like(time, VDD)
        for stop in stops_ns:
            if resolve_ps[k] is not None:
                window = (time >= stop * 1e-9 + 200 * PS + resolve_ps[k] * PS) & (time < stop * 1e-9 + fall_ps * PS)
                (oa if k % 2 else ob)[window] = 0.0
            else:
                window = (time >= stop * 1e-9 + 200 * PS) & (time < stop * 1e-9 + fall_ps * PS)
                oa[window], ob[window] = 0.5, 0.45
        waves[f"v(xfix.xcapture.xff{k}.oa)"], waves[f"v(xfix.xcapture.xff{k}.ob)"] = oa, ob
    return waves


def test_decisions_read_the_strongarm_before_the_clock_falls():
    # flip-flop 2 resolves only after its clock has fallen, flip-flop 5 never
    waves = strongarm_waves([100, 150, 650, 300, 100, None, 100, 100])
    found = dnl.decisions(waves, [1e-9, 2e-9], VDD)
    assert found == [[0, 1, None, 1, 0, None, 0, 1]] * 2


def test_decisions_take_a_regenerating_flip_flop_short_of_half_the_supply():
    # flip-flop 3 is 60 mV apart at the read and 20 mV apart 200 ps before, still moving apart;
    # flip-flop 4 is as far apart at the read but no longer moving apart, so it has not decided
    waves = strongarm_waves([100, 100, 100, None, None, 100, 100, 100], fall_ps=800.0)
    time = waves["time"]
    for stop in (1e-9, 2e-9):
        read = stop + 800 * PS - dnl.READ_BEFORE_FALL
        early = (time >= stop + 200 * PS) & (time < read - 100 * PS)
        late = (time >= read - 100 * PS) & (time < stop + 800 * PS)
        for k, (before, after) in ((3, (0.02, 0.06)), (4, (0.06, 0.06))):
            waves[f"v(xfix.xcapture.xff{k}.oa)"][early] = 0.5
            waves[f"v(xfix.xcapture.xff{k}.ob)"][early] = 0.5 + before
            waves[f"v(xfix.xcapture.xff{k}.oa)"][late] = 0.5
            waves[f"v(xfix.xcapture.xff{k}.ob)"][late] = 0.5 + after
    assert dnl.decisions(waves, [1e-9, 2e-9], VDD) == [[0, 1, 0, 1, None, 1, 0, 1]] * 2


def test_decisions_wait_for_their_own_clock():
    # the first clock is still high when the second stop reaches the pin; flip-flop 0 decides
    # only on the second clock
    waves = strongarm_waves([100] * 8, stops_ns=(1.0, 1.7), fall_ps=750.0)
    waves["v(xfix.xcapture.xff0.ob)"][waves["time"] < 1.8e-9] = VDD
    assert dnl.decisions(waves, [1.0e-9, 1.7e-9], VDD) == [[None, 1, 0, 1, 0, 1, 0, 1], [0, 1, 0, 1, 0, 1, 0, 1]]


def test_decisions_need_a_clock_fall():
    waves = strongarm_waves([100] * 8)
    with pytest.raises(MeasureError, match="clock pulse"):
        dnl.decisions(waves, [2.9e-9], VDD)


def test_longest_run_rejects_uniform_flags():
    with pytest.raises(MeasureError):
        dnl.longest_run([1, 1, 1])


def test_leans_read_after_the_clock_edge():
    # flip-flop k leans toward 1 (ob above oa) by k mV at the lean read and toward 0 for odd k
    waves = strongarm_waves([600] * 8)
    time = waves["time"]
    for k in range(8):
        sign = -1 if k % 2 else 1
        late = time >= 1e-9 + 200 * PS + dnl.LEAN_DELAY - 50 * PS
        waves[f"v(xfix.xcapture.xff{k}.ob)"][late & (time < 1.8e-9)] = VDD / 2 + sign * k * 1e-3
        waves[f"v(xfix.xcapture.xff{k}.oa)"][late & (time < 1.8e-9)] = VDD / 2
    found = dnl.leans(waves, [1e-9], VDD)[0]
    assert found == pytest.approx([(-1 if k % 2 else 1) * k * 1e-3 for k in range(8)], abs=1e-9)


def test_schedule_keeps_the_gap_and_every_phase():
    phases = [0.0, 10 * PS, 60 * PS, 300 * PS, 305 * PS, -40 * PS]
    stops = dnl.schedule(phases, RING, 0.5e-9)
    times = [edge + phase for edge, phase in stops]
    assert sorted(phase for _, phase in stops) == sorted(phases)
    assert 0.5e-9 <= times[0] < 0.5e-9 + RING
    assert np.all(np.diff(times) >= dnl.MIN_GAP - 1e-18)
    assert np.diff(times).max() < dnl.MIN_GAP + RING
    for edge, _ in stops:
        assert edge / RING == pytest.approx(round(edge / RING), abs=1e-9)


def lean_points(pairs):
    return [(phase * PS, side, lean) for phase, side, lean in pairs]


def test_points_split_by_decision_and_reach():
    leans = [0.01 * k for k in range(8)]
    observations = [(10 * PS, [1, 0, None, 1, 0, 0, 0, 0], leans), (20 * PS, [1, 1, 0, 1, 0, 0, 0, 1], leans),
                    (20 * PS + RING / 2, [0, 0, 0, 0, 0, 0, 0, 0], leans), (15 * PS - RING, [1, 0, 0, 0, 0, 0, 0, 1], leans)]
    # flip-flop 1 rising: read 1 only at 20 ps; falling (event 9): the sides swap and the lean turns over
    expected = {1: [(10, -1, 0.01), (15, -1, 0.01), (20, 1, 0.01)], 9: [(10, 1, -0.01), (15, 1, -0.01), (20, -1, -0.01)],
                2: [(10, 0, 0.02), (15, -1, 0.02), (20, -1, 0.02)]}
    for event, want in expected.items():
        found = dnl.points(observations, event, 12 * PS, RING)
        assert [side for _, side, _ in found] == [side for _, side, _ in want]
        assert [phase for phase, _, _ in found] == pytest.approx([phase * PS for phase, _, _ in want], abs=1e-18)
        assert [lean for _, _, lean in found] == pytest.approx([lean for _, _, lean in want])
    before, after = dnl.sides(dnl.points(observations, 15, 12 * PS, RING))
    assert before == pytest.approx([15 * PS, 20 * PS], abs=1e-18) and after == pytest.approx([10 * PS], abs=1e-18)


def test_points_reject_nan():
    with pytest.raises(MeasureError):
        dnl.points([(float("nan"), [0] * 8, [0.0] * 8)], 0, 0.0, RING)


@pytest.mark.parametrize("before, after, expected", [
    ([60, 95, 98], [102, 110], (98, 102)),
    ([98, 104, 90], [110, 102], (102, 104)),
], ids=["nearest", "disagreeing"])
def test_bracket(before, after, expected):
    found = dnl.bracket([v * PS for v in before], [v * PS for v in after])
    assert found == pytest.approx((expected[0] * PS, expected[1] * PS), abs=1e-18)


@pytest.mark.parametrize("before, after", [([98], []), ([], [102])])
def test_bracket_missing_side(before, after):
    assert dnl.bracket([v * PS for v in before], [v * PS for v in after]) is None


SLOPE = 0.04 / PS


@pytest.mark.parametrize("found, expected", [
    # 6 mV short of the -24 mV at the decision from before it: 0.15 ps on, a tenth and 1 ps beyond
    ([(50, -1, -0.030)], [51.165]),
    ([(50, -1, -0.084)], [52.65]),
    ([(50, 1, 0.176)], [43.5]),
    # a far stop steps at most STEP_MAX, a near one at least STEP_MIN
    ([(50, -1, -1.0)], [66.0]),
    ([(50, 1, -0.04)], [49.0]),
], ids=["close", "step on", "step back", "far", "near"])
def test_next_stops_from_one_side(found, expected):
    phases = dnl.next_stops(lean_points(found), SLOPE)
    assert phases == pytest.approx([value * PS for value in expected], abs=0.001 * PS)


@pytest.mark.parametrize("found, expected", [
    ([(90, -1, -0.03), (91.6, 1, 0.03)], [90.8]),
    ([(90, -1, -0.4), (90, -1, -0.03), (92.4, 1, 0.0), (99, 1, 0.2)], [90.8, 91.6]),
], ids=["halve", "thirds"])
def test_next_stops_split_a_narrow_bracket_whatever_the_leans(found, expected):
    phases = dnl.next_stops(lean_points(found), SLOPE)
    assert phases == pytest.approx([value * PS for value in expected], abs=1e-18)


def test_next_stops_cut_a_wide_bracket_where_the_leans_say():
    # -400 mV at 80 ps and +76 mV at 94 ps pass through -24 mV at 91.06 ps
    phases = dnl.next_stops(lean_points([(80, -1, -0.4), (94, 1, 0.076)]), SLOPE)
    assert phases == pytest.approx([80 * PS + 14 * PS * 0.376 / 0.476], abs=1e-16)
    # never closer than a third of WIDE to an end
    phases = dnl.next_stops(lean_points([(80, -1, -0.03), (94, 1, 0.4)]), SLOPE)
    assert phases == pytest.approx([80 * PS + dnl.WIDE / 3], abs=1e-18)


def test_next_stops_step_from_the_near_end_of_a_bracket_closed_by_a_far_stop():
    # the stop 70 ps away leans all the way to the rail; the decision is looked for from the near end
    phases = dnl.next_stops(lean_points([(20, -1, -0.76), (90, 1, 0.184)]), SLOPE)
    assert phases == pytest.approx([90 * PS - (1.1 * 0.208 / 0.04 + 1) * PS], abs=0.001 * PS)


def test_next_stops_step_from_the_nearer_end_where_the_leans_disagree():
    # both ends lean before a decision; the after end is the nearer, and steps back the least step
    phases = dnl.next_stops(lean_points([(80, -1, -0.4), (94, 1, -0.03)]), SLOPE)
    assert phases == pytest.approx([94 * PS - dnl.STEP_MIN], abs=1e-18)


def test_next_stops_straddle_an_unresolved_stop():
    phases = dnl.next_stops(lean_points([(90, -1, -0.1), (91.2, 0, 0.0), (93, 1, 0.1), (80, 0, 0.0)]), SLOPE)
    assert phases == pytest.approx([91.2 * PS - dnl.QUIET, 91.2 * PS + dnl.QUIET], abs=1e-18)
    # a straddling stop beyond the bracket is not needed
    phases = dnl.next_stops(lean_points([(90, -1, -0.1), (91.8, 0, 0.0), (92, 1, 0.1)]), SLOPE)
    assert phases == pytest.approx([91.8 * PS - dnl.QUIET], abs=1e-18)


def test_next_stops_straddle_a_stubborn_unresolved_stop_more_widely():
    # two stops have landed unresolved near 91 ps: the next pair goes a little wider
    found = lean_points([(90, -1, -0.1), (90.95, 0, 0.0), (91.05, 0, 0.0), (92, 1, 0.1)])
    reach = dnl.QUIET + dnl.QUIET_STEP
    assert dnl.next_stops(found, SLOPE) == pytest.approx([91 * PS - reach, 91 * PS + reach], abs=1e-18)
    # never so wide that the two cannot close the bracket
    many = lean_points([(90, -1, -0.1), (92, 1, 0.1)] + [(91 + 0.01 * k, 0, 0.0) for k in range(10)])
    low, high = dnl.next_stops(many, SLOPE)
    assert high - low == pytest.approx(dnl.GOAL - 2 * dnl.LANDING, abs=1e-18)


@pytest.mark.parametrize("found, expected", [
    ([(50, -1, -0.3)], True),
    ([(50, -1, -0.3), (126, 1, 0.8)], True),
    ([(50, -1, -0.3), (56, 1, 0.2)], False),
    ([(40, -1, -0.3), (53, 0, 0.0), (60, 1, 0.2)], False),
], ids=["one side", "neighbour's stop", "bracketed", "unresolved inside"])
def test_exploring_until_bracketed_close_or_unresolved(found, expected):
    assert dnl.exploring(lean_points(found)) is expected


@pytest.mark.parametrize("found", [[(99.5, -1, -0.01), (100.4, 1, 0.01)], [(99, -1, -0.1), (104, -1, 0.1), (102, 1, 0.0)]],
                         ids=["narrow", "disagreeing"])
def test_next_stops_end(found):
    assert dnl.next_stops(lean_points(found), SLOPE) is None


def test_slope_of_takes_the_median_of_good_pairs():
    pairs = [((0.0, -0.02), (1 * PS, 0.02)), ((0.0, -0.1), (2 * PS, 0.1)), ((0.0, -0.03), (1 * PS, 0.03)),
             ((0.0, 0.02), (1 * PS, 0.5))]
    assert dnl.slope_of(pairs) == pytest.approx(0.06 / PS)
    assert dnl.slope_of([]) == dnl.LEAN_SLOPE


def test_plan_round_shares_only_a_close_stop():
    wanted = {1: [100 * PS], 13: [100.02 * PS], 2: [170 * PS], 14: [160 * PS], 6: [200 * PS, 200.1 * PS]}
    assert dnl.plan_round(wanted) == pytest.approx([100.01 * PS, 160 * PS, 170 * PS, 200 * PS, 200.1 * PS], abs=1e-18)


def test_plan_round_shares_stops_that_look_for_a_decision_more_widely():
    wanted = {1: [100 * PS], 13: [100.4 * PS], 2: [101 * PS], 3: [200 * PS], 14: [200.2 * PS]}
    # 1, 13 and 3 are still looked for; 2 and 14 are being closed in on
    chosen = dnl.plan_round(wanted, steps={1, 13, 3})
    assert chosen == pytest.approx([100.2 * PS, 101 * PS, 200 * PS, 200.2 * PS], abs=1e-18)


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


def test_pair_gaps_compare_the_two_judges_of_each_crossing():
    rise = {j: j * LSB for j in range(8)}
    fall = {j: ((j + 4) % 8) * LSB for j in range(8)}
    # flip-flop 1 rises 3 ps after flip-flop 5 falls; flip-flop 6 rises 2 ps before flip-flop 2
    # falls; crossing 0 straddles phase zero
    rise[1] += 3 * PS
    fall[2] += 2 * PS
    rise[0], fall[4] = 0.5 * PS, RING - 1 * PS
    gaps = dnl.pair_gaps(decision_brackets(rise, fall), RING)
    expected = [1.5, 3, 0, 0, 0, 0, -2, 0]
    assert gaps == pytest.approx([value * PS for value in expected], abs=1e-18)
    brackets = decision_brackets(rise, fall)
    brackets[9] = None
    with pytest.raises(MeasureError):
        dnl.pair_gaps(brackets, RING)


def test_step_boundaries_need_every_decision():
    rise = {j: j * LSB for j in range(8)}
    fall = {j: ((j + 4) % 8) * LSB for j in range(8)}
    brackets = decision_brackets(rise, fall)
    brackets[13] = None
    with pytest.raises(MeasureError):
        dnl.step_boundaries(brackets, RING)


def decisions_with_wide_step(offset_ps=20.0):
    """Rise and fall instants of the eight flip-flops with one step 0.30 LSB wide; each step's later
    decision sits on the boundary, and flip-flop 1 rises 9 ps ahead of flip-flop 5 falling.
    """
    boundary = (offset_ps * PS + np.arange(1, 9) * LSB) % RING
    rise, fall = np.zeros(8), np.zeros(8)
    for step in range(8):
        up, down = (step + 1) % 8, (step + 5) % 8
        if step % 2 == 0:
            rise[up], fall[down] = boundary[step], boundary[step] - 1.3 * PS
        else:
            rise[up], fall[down] = boundary[step] - 0.7 * PS, boundary[step]
    fall[5] = rise[1] + 9 * PS
    rise[3] += 0.30 * LSB
    fall[7] += 0.30 * LSB
    return rise, fall


class FakeBank:
    """Flip-flops with known decisions that lean linearly toward the side they will take, except
    within 0.05 ps of a decision, where they stay unresolved; every stop lands a little off its
    wanted phase.
    """

    def __init__(self, rise, fall, miss_ps=0.05, slope=0.03 / PS):
        self.rise, self.fall, self.miss, self.slope, self.calls, self.stops = rise, fall, miss_ps * PS, slope, 0, 0

    def __call__(self, round_index, phases, period):
        assert round_index == self.calls
        self.calls += 1
        observations = []
        for index, wanted in enumerate(phases):
            phase = wanted + self.miss * (-1) ** index
            high = (phase - self.rise) % RING < (self.fall - self.rise) % RING
            bits = [int(value) for value in high]
            lean = []
            for flop in range(8):
                into_rise = (phase - self.rise[flop] + RING / 2) % RING - RING / 2
                into_fall = (self.fall[flop] - phase + RING / 2) % RING - RING / 2
                lean.append(float(np.clip(self.slope * min((into_rise, into_fall), key=abs), -VDD, VDD)))
                if min(abs(into_rise), abs(into_fall)) < 0.05 * PS:
                    bits[flop] = None
            observations.append((phase % RING - (RING if phase % RING > 0.75 * RING else 0), bits, lean))
        self.stops += len(phases)
        return observations, period


@pytest.mark.parametrize("error_ps", [0.0, 7.0, -7.0])
def test_narrow_brackets_every_decision_within_goal(error_ps):
    rise, fall = decisions_with_wide_step()
    bank = FakeBank(rise, fall)
    # predictions from the crossings, off by the sample's own error
    centres = np.concatenate([rise, fall]) + error_ps * PS
    centres[1] -= 9 * PS
    brackets, period, stops = dnl.narrow(bank, centres, RING)
    assert period == RING
    assert stops == bank.stops < 66
    truth = np.concatenate([rise, fall])
    for event, (low, high) in brackets.items():
        assert high - low <= 1.0 * PS
        shift = RING * round((truth[event] - low) / RING)
        assert low + shift <= truth[event] <= high + shift


def test_narrow_then_step_error_reads_the_wide_step():
    rise, fall = decisions_with_wide_step()
    brackets, period, _ = dnl.narrow(FakeBank(rise, fall), np.concatenate([rise, fall]) + 3 * PS, RING)
    low, high = dnl.step_boundaries(brackets, RING)
    result = step_errors(low, high, RING)
    exact = dnl.step_boundaries({event: (value, value) for event, value in enumerate(np.concatenate([rise, fall]))}, RING)
    truth = step_errors(*exact, RING)
    assert truth["worst_lsb"] == pytest.approx(0.30, abs=1e-9)
    assert 0.30 <= result["worst_lsb"] <= 0.30 + 2 * PS / LSB
    assert np.sort(truth["steps_lsb"]) == pytest.approx([-0.30, -9 * PS / LSB, 0, 0, 0, 0, 9 * PS / LSB, 0.30], abs=1e-9)
    assert result["steps_lsb"] == pytest.approx(truth["steps_lsb"], abs=1 * PS / LSB)


def test_narrow_with_one_round_still_bounds_the_wide_step():
    # after the first round the brackets are wide, and the bound may only read high
    rise, fall = decisions_with_wide_step()
    brackets, _, _ = dnl.narrow(FakeBank(rise, fall), np.concatenate([rise, fall]) + 7 * PS, RING, rounds=1)
    assert max(high - low for low, high in brackets.values()) > 5 * PS
    low, high = dnl.step_boundaries(brackets, RING)
    assert step_errors(low, high, RING)["worst_lsb"] >= 0.30


def test_narrow_fails_without_decisions():
    def silent(round_index, phases, period):
        return [(phase, [None] * 8, [0.0] * 8) for phase in phases], period

    with pytest.raises(MeasureError, match="not bracketed"):
        dnl.narrow(silent, np.arange(16) * LSB, RING)

