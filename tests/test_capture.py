import math

import numpy as np
import pytest

import capture
from core_deck import STOP_HIGH, stop_pwl, trim_code
from rebtick.measure import MeasureError, crossings, decode_fields, decode_fine
from waves import pwl_points, square

PS = 1e-12
VDD = 1.2
RING = 500 * PS
LSB = RING / 8
FIRST = 130 * PS
GRAY = {0: (0, 0), 1: (1, 0), 2: (1, 1), 3: (0, 1)}




def ring_waves(period=RING, stop=20e-9):
    time = np.arange(0, stop, 1 * PS)
    waves = {"time": time}
    for k in range(8):
        waves[f"v(xmacro.bp{k})"] = square(time, FIRST + k * period / 8, period, VDD)
    return waves


def add_pair(waves, name, shift, length):
    waves[f"v(xmacro.{name})"] = square(waves["time"], shift, length, VDD)
    waves[f"v(xmacro.{name}b)"] = square(waves["time"], shift + length / 2, length, VDD)


def sampled(stop, delay, period=RING):
    """Fine code of an ideal capture whose phase flip-flops decide delay after the stop."""
    return int(((stop + delay - FIRST) % period) // (period / 8))


def run(start, length):
    return [1 if (k - start) % 8 < length else 0 for k in range(8)]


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
    time, level = pwl_points(stop_pwl(times, VDD))
    assert np.all(np.diff(time) > 0)
    assert level.max() == pytest.approx(VDD)
    assert crossings(time, level, VDD / 2, "rise") == pytest.approx(times, abs=1e-16)
    assert crossings(time, level, VDD / 2, "fall") == pytest.approx(np.array(times) + STOP_HIGH, abs=1e-16)
    assert stop_pwl([], VDD) == "dc 0"


def test_stop_pwl_rejects_overlapping_stops():
    with pytest.raises(ValueError):
        stop_pwl([1e-9, 1.1e-9], VDD)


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


# capture: slots, sampling delay and schedules

def test_slot_starts_follow_the_phases():
    starts = capture.slot_starts(ring_waves())
    for k in range(8):
        found = starts[k][starts[k] > 0.1e-9][:3]
        assert found == pytest.approx(FIRST + k * LSB + RING * np.arange(3), abs=0.01 * PS)
    assert capture.ring_period(starts) == pytest.approx(RING, rel=1e-6)


def test_slot_starts_need_a_running_ring():
    waves = ring_waves()
    waves["v(xmacro.bp6)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        capture.slot_starts(waves)


def test_sweep_phases_cover_one_period_on_a_vernier():
    phases = np.array(capture.sweep_phases())
    assert len(phases) == 16 and phases.min() == 0 and phases.max() < 8
    assert np.all(np.diff(phases) > 0.45) and np.all(np.diff(phases) < 0.6)
    assert sorted(np.round(phases % 1 * 16).astype(int)) == list(range(16))


@pytest.mark.parametrize("period", [400 * PS, 560 * PS])
def test_sweep_schedule_spacing(period):
    stops = capture.sweep_schedule(FIRST, period)
    assert stops[0][0] == "warm_up" and len(stops) == 17
    times = np.array([at for _, at in stops])
    assert np.diff(times).min() >= capture.SPACING_LSB * period / 8 - 1e-18
    phases = sorted(((at - FIRST) / (period / 8)) % 8 for name, at in stops[1:])
    assert phases == pytest.approx(capture.sweep_phases(), abs=1e-9)


def test_sweep_schedule_leaves_the_power_window_free():
    origin = 0.5625 * RING
    stops = capture.sweep_schedule(origin, RING)
    assert stops[0][1] + STOP_HIGH + 0.3e-9 < capture.POWER_FROM
    assert min(at for _, at in stops[1:]) > capture.POWER_FROM + capture.POWER_PERIODS * RING


def test_idle_power_over_whole_periods():
    waves = ring_waves()
    waves["i(vsupply)"] = np.where(waves["time"] < 1e-9, -20e-3, -5e-3)
    starts = capture.slot_starts(waves)
    assert capture.idle_power(waves, starts, [("warm_up", 0.2e-9), ("s", 4e-9)], VDD) == pytest.approx(6e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        capture.idle_power(waves, starts, [("warm_up", 0.2e-9), ("s", 2e-9)], VDD)


def sweep_records(delay, period=RING):
    records = []
    for name, at in capture.sweep_schedule(FIRST, period)[1:]:
        fine = sampled(at, delay, period)
        records.append({"name": name, "stop": at, "q": run(fine - 3, 4)})
    return records


@pytest.mark.parametrize("delay_lsb", [0.3, 2.3, 6.9])
def test_sampling_delay_brackets_a_known_delay(delay_lsb):
    starts = capture.slot_starts(ring_waves())
    low, high = capture.sampling_delay(sweep_records(delay_lsb * LSB), starts)
    assert low <= delay_lsb * LSB < high
    assert high - low <= LSB / 16 + 0.02 * PS


def test_sampling_delay_skips_bubbles_and_rejects_a_wrong_slot():
    starts = capture.slot_starts(ring_waves())
    records = sweep_records(2.3 * LSB)
    records[3]["q"] = [1, 0, 1, 1, 0, 0, 0, 0]
    assert capture.sampling_delay(records, starts)[0] <= 2.3 * LSB
    records[5]["q"] = run(sampled(records[5]["stop"], 2.3 * LSB) - 1, 4)
    with pytest.raises(MeasureError):
        capture.sampling_delay(records, starts)


def test_sampling_delay_needs_a_capture():
    starts = capture.slot_starts(ring_waves())
    with pytest.raises(MeasureError):
        capture.sampling_delay([{"name": "x", "stop": 2e-9, "q": [0] * 8}], starts)


# capture: ring-fired placement

PH0_LEAD = 25 * PS
# phase from ph0 at which the flip-flops decide on each switch: unequal, so a swapped slot or count shows
THRESHOLDS = {(slot, count): (-170 + 310 * (slot == 4) + 1.5 * count) * PS for slot in (0, 4) for count in range(4)}


def ph0_waves(period=RING, stop=20e-9):
    waves = ring_waves(period, stop)
    waves["v(xmacro.ph0)"] = square(waves["time"], FIRST - PH0_LEAD, period, VDD)
    return waves


def ph0_edges(period=RING, count=40):
    return FIRST - PH0_LEAD + period * np.arange(count)


def test_ring_edges_are_the_rises_of_ph0():
    edges = capture.ring_edges(ph0_waves(), VDD)
    assert edges[:3] == pytest.approx(FIRST - PH0_LEAD + RING * np.arange(3), abs=0.01 * PS)
    waves = ph0_waves()
    waves["v(xmacro.ph0)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        capture.ring_edges(waves, VDD)


def test_period_edge_nearest_and_past_the_record():
    edges = ph0_edges(count=10)
    assert capture.period_edge(edges, RING, edges[4] + 0.2 * RING) == edges[4]
    assert capture.period_edge(edges, RING, edges[4] - 0.2 * RING) == edges[4]
    assert capture.period_edge(edges, RING, edges[-1] + 3.1 * RING) == pytest.approx(edges[-1] + 3 * RING)
    with pytest.raises(MeasureError):
        capture.period_edge(edges, RING, edges[4] + 0.4 * RING)


def test_slot_phase_from_ph0():
    waves = ph0_waves()
    starts, edges = capture.slot_starts(waves), capture.ring_edges(waves, VDD)
    assert capture.slot_phase(starts, edges, 0, 1e-9) == pytest.approx(PH0_LEAD, abs=0.01 * PS)
    assert capture.slot_phase(starts, edges, 4, 1e-9) == pytest.approx(PH0_LEAD + 4 * LSB, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        capture.slot_phase(starts, edges, 4, 30e-9)


def test_placement_schedule_alternates_slots_and_meets_every_count():
    edges = ph0_edges()
    opening = edges[12]
    phases = {slot: [THRESHOLDS[(slot, 0)] + k * PS for k in range(8)] for slot in (0, 4)}
    stops = capture.placement_schedule(edges, opening, phases, RING, 0.17e-9)
    assert stops[0] == ("warm_up", 0.17e-9) and len(stops) == 17
    positions = capture.SWITCHES[0][1] + capture.PLACEMENT_STEP * np.arange(16)
    for (name, edge, phase), position in zip(stops[1:], positions):
        slot = position % 8
        assert name.startswith(f"slot{slot}_")
        assert edge == pytest.approx(opening + (position // 8) * RING, abs=0.01 * PS)
        assert phase == phases[slot][int(name.rpartition("_")[2])]
    for slot in (0, 4):
        counts = [(position // 8) % 4 for position in positions[:8] if position % 8 == slot]
        assert sorted(counts) == [0, 1, 2, 3]
    times = [capture.stop_time(stop) for stop in stops]
    assert np.diff(times).min() > 11 * LSB


@pytest.mark.parametrize("side, shift", [("before", -0.1), ("after", 0.1)])
def test_boundary_schedule_sits_on_each_switch(side, shift):
    edges = ph0_edges()
    opening = edges[12]
    stops = capture.boundary_schedule(edges, opening, THRESHOLDS, RING, side, 0.17e-9)
    assert stops[0] == ("warm_up", 0.17e-9)
    assert [name for name, *_ in stops[1:]] == [f"{name}_{side}" for name, _ in capture.SWITCHES]
    for (name, edge, phase), (_, position) in zip(stops[1:], capture.SWITCHES):
        assert edge == pytest.approx(opening + (position // 8) * RING, abs=0.01 * PS)
        count = (position // 8) % 4
        assert name[:2] != "L" or name[1] == str(count)
        assert phase == pytest.approx(THRESHOLDS[(position % 8, count)] + shift * LSB, abs=1e-18)


def test_boundary_schedule_rejects_crowded_stops():
    edges = ph0_edges()
    crowded = {(slot, count): -170 * PS + 30 * PS * (slot == 4) for slot, count in THRESHOLDS}
    with pytest.raises(MeasureError):
        capture.boundary_schedule(edges, edges[12], crowded, RING, "after", 0.17e-9)


def test_stop_deck_timed_or_fired():
    timed = capture.stop_deck([("warm_up", 0.2e-9), ("sweep00", 2e-9)], None, VDD)
    assert [line.split()[0] for line in timed] == ["bterm0", "bterm1", "bstop", "rstop"]
    assert timed[-1] == "rstop stopsrc stop 100"
    edges = ph0_edges()
    fired = capture.stop_deck([("warm_up", 0.2e-9), ("p0_before", edges[8], 140 * PS)], RING, VDD, lag=0.75 * PS)
    assert fired[0] == f"etrigger0 trigger_ref0 0 {capture.REFERENCE} 0 1" and fired[-1] == "rstop stopsrc stop 100"
    delay = float(next(line for line in fired if line.startswith("tline0")).split("td=")[1].split()[0])
    assert delay == pytest.approx(139.25 * PS, abs=1e-18)


def fired_records(stops, edges, lag=0.75 * PS, shift=0.0):
    """Stop pin times of ring-fired stops on a ring shift later than the edges they were placed on."""
    records = []
    for name, edge, phase in stops:
        records.append({"name": name, "stop": edge + shift + phase + lag, "q": None})
    return records


def test_fired_phases_and_lag():
    edges = ph0_edges()
    stops = [("a", edges[5], 140 * PS), ("b", edges[8], -170 * PS), ("c", edges[11], 150 * PS)]
    records = fired_records(stops, edges + 3 * PS, shift=3 * PS)
    records[1]["stop"] += 0.4 * PS
    capture.fired_phases(records, stops, edges + 3 * PS, RING)
    assert [record["ring_phase"] for record in records] == pytest.approx(
        [140.75 * PS, -168.85 * PS, 150.75 * PS], abs=1e-17)
    lag, spread = capture.firing_lag(records)
    assert lag == pytest.approx(0.75 * PS, abs=1e-17) and spread == pytest.approx(0.4 * PS, abs=1e-17)


def test_fired_phases_reject_garbled():
    edges = ph0_edges()
    stops = [("warm_up", 0.17e-9), ("a", edges[5], 140 * PS)]
    with pytest.raises(MeasureError):
        capture.fired_phases(fired_records(stops[1:], edges), stops, edges, RING)
    with pytest.raises(MeasureError):
        capture.firing_lag([{"name": "warm_up", "stop": 0.17e-9, "q": None}])


# each slot's start comes later by this much in every count L, as the dividers load bp0 and bp4
COUNT_SHIFT = 1.5 * PS
DELAYS = {0: 2.9 * LSB, 4: 2.75 * LSB}


def placement_setup(step=4 * PS):
    """Slot starts that move with L, and placement stops across each slot's ideal decision."""
    waves = ph0_waves()
    starts, edges = capture.slot_starts(waves), capture.ring_edges(waves, VDD)
    opening = edges[12]
    for slot in (0, 4):
        counts = np.round((starts[slot] - opening) / RING - slot / 8) % 4
        starts[slot] = starts[slot] + COUNT_SHIFT * counts
    base = {slot: PH0_LEAD + slot * LSB - DELAYS[slot] for slot in (0, 4)}
    phases = {slot: [base[slot] + (k - 3.6) * step for k in range(8)] for slot in (0, 4)}
    stops = capture.placement_schedule(edges, opening, phases, RING, 0.17e-9)
    records = []
    for name, edge, phase in stops[1:]:
        slot = int(name[4])
        record = {"name": name, "stop": edge + phase, "edge": edge, "ring_phase": phase}
        entered = capture.own_slot_start(record, starts, slot, RING)
        fine = slot if record["stop"] + DELAYS[slot] >= entered else (slot - 1) % 8
        record["q"] = run(fine - 3, 4)
        records.append(record)
    return starts, opening, records


def test_switch_delays_bracket_each_slot_and_count():
    starts, opening, records = placement_setup()
    delays, entered = capture.switch_delays(records, starts, opening, RING)
    for slot in (0, 4):
        low, high = delays[slot]
        assert low <= DELAYS[slot] < high and high - low < 4 * PS + 2 * COUNT_SHIFT
        for count in range(4):
            assert entered[(slot, count)] == pytest.approx(PH0_LEAD + slot * LSB + count * COUNT_SHIFT, abs=0.05 * PS)


def test_switch_delays_skip_undecided_pairs():
    starts, opening, records = placement_setup()
    reference, _ = capture.switch_delays(records, starts, opening, RING)
    # the earliest slot 4 stop, far before its switch, made to read five ones that decode to slot 4
    earliest = min((r for r in records if r["name"].startswith("slot4")), key=lambda r: r["ring_phase"])
    earliest["q"] = [0, 1, 1, 1, 1, 1, 0, 0]
    assert decode_fine(earliest["q"]) == 4
    assert capture.switch_delays(records, starts, opening, RING)[0] == reference
    earliest["q"] = run(1, 4)
    low, high = capture.switch_delays(records, starts, opening, RING)[0][4]
    assert low > high
    earliest["q"] = None
    assert capture.switch_delays(records, starts, opening, RING)[0] == reference


@pytest.mark.parametrize("case", ["one_side", "far_slot", "no_switch", "no_count"])
def test_switch_delays_reject_garbled(case):
    starts, opening, records = placement_setup()
    if case == "one_side":
        for record in records:
            if record["name"].startswith("slot0"):
                record["q"] = run(-3, 4)
    elif case == "far_slot":
        records[2]["q"] = run(2 - 3, 4)
    elif case == "no_switch":
        records[2]["name"] = "slot2_2"
    else:
        records = records[:6]
    with pytest.raises(MeasureError):
        capture.switch_delays(records, starts, opening, RING)


def test_placement_offsets_and_wrong_sides():
    records = []
    for name, position in capture.SWITCHES:
        key = capture.switch_key(position)
        for side, shift in (("before", -0.1), ("after", 0.1)):
            wanted = (position - (side == "before")) % 8
            records.append({"name": f"{name}_{side}", "ring_phase": THRESHOLDS[key] + shift * LSB,
                            "q": run(wanted - 3, 4)})
    records.append({"name": "sweep03", "q": run(0, 4)})
    offsets, misses = capture.placement(records, THRESHOLDS, LSB)
    assert offsets == pytest.approx([-0.1, 0.1] * len(capture.SWITCHES), abs=1e-9) and misses == []
    records[0]["q"] = run((capture.SWITCHES[0][1] % 8) - 3, 4)
    records[3]["q"] = None
    later = {key: value + 3 * PS for key, value in THRESHOLDS.items()}
    offsets, misses = capture.placement(records, later, LSB)
    assert misses == [records[0]["name"], records[3]["name"]]
    assert offsets[0] == pytest.approx(-0.1 - 3 * PS / LSB, abs=1e-9)


def test_transitions_skip_a_kick():
    time = np.arange(0, 2e-9, 1 * PS)
    value = np.where(time < 0.5e-9, -0.5, 0.5) + np.where(np.abs(time - 1.2e-9) < 15 * PS, -0.8, 0.0)
    assert capture.transitions(time, value, 0.0, LSB) == pytest.approx([0.5e-9], abs=1 * PS)
    assert len(crossings(time, value, 0.0, "both")) == 3


# capture: margins

def divider_waves(c0, c1, c4, c5):
    """Gray pairs crossing at the given LSB after slot 0 (c0, c1) or slot 4 (c4, c5) starts."""
    waves = ring_waves()
    add_pair(waves, "c0", FIRST + c0 * LSB, 4 * RING)
    add_pair(waves, "c1", FIRST + RING + c1 * LSB, 4 * RING)
    add_pair(waves, "c4", FIRST + (4 + c4) * LSB, 4 * RING)
    add_pair(waves, "c5", FIRST + RING + (4 + c5) * LSB, 4 * RING)
    return waves


@pytest.mark.parametrize("late", ["c0", "c1"])
def test_divider_margins_from_the_slot_switches(late):
    c0, c1 = (3.1, 1.2) if late == "c0" else (1.2, 3.1)
    waves = divider_waves(c0, c1, 1.0, 3.4)
    margins = capture.divider_margins(waves, capture.slot_starts(waves), LSB, 1e-9)
    assert margins[late] == pytest.approx(0.9, abs=0.01)
    assert margins["c1" if late == "c0" else "c0"] == pytest.approx(1.2, abs=0.01)
    assert margins["c4"] == pytest.approx(1.0, abs=0.01)
    assert margins["c5"] == pytest.approx(0.6, abs=0.01)


def test_divider_margin_goes_negative_inside_the_read_slots():
    waves = divider_waves(4.3, 1.5, 1.0, 1.0)
    margins = capture.divider_margins(waves, capture.slot_starts(waves), LSB, 1e-9)
    assert margins["c0"] == pytest.approx(-0.3, abs=0.01)


def test_divider_margins_need_crossings():
    waves = divider_waves(1.5, 1.5, 1.0, 1.0)
    waves["v(xmacro.c5)"] = np.zeros_like(waves["time"])
    waves["v(xmacro.c5b)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        capture.divider_margins(waves, capture.slot_starts(waves), LSB, 1e-9)


def counter_waves(a_window, b_window):
    """c1 falling 2 LSB into every fourth period; A's bits change across a_window LSB from that
    period's start and B's across b_window LSB from the start of the period where c1 rises."""
    waves = ring_waves()
    add_pair(waves, "c1", FIRST + 2 * RING + 2 * LSB, 4 * RING)
    for bank, (first, last), offset in (("a", a_window, 0), ("b", b_window, 2 * RING)):
        for k in range(capture.COUNT_BITS):
            delay = (first + (last - first) * k / (capture.COUNT_BITS - 1)) * LSB
            waves[f"v(xmacro.xcount.{bank}{k})"] = square(waves["time"], FIRST + offset + delay, 8 * RING, VDD)
    return waves


@pytest.mark.parametrize("a_window, b_window, a_margin, b_margin", [
    ((6.0, 12.0), (7.0, 13.5), 2.5, 1.0),
    ((7.0, 13.5), (6.0, 12.0), 1.0, 2.5),
    ((1.0, 9.0), (6.0, 12.0), 1.0, 2.5),
])
def test_counter_margins(a_window, b_window, a_margin, b_margin):
    waves = counter_waves(a_window, b_window)
    starts = capture.slot_starts(waves)
    margins = capture.counter_margins(waves, starts, LSB, 0.5 * LSB, 2 * LSB, -0.5 * LSB, VDD, 1e-9)
    assert margins["A"] == pytest.approx(a_margin, abs=0.01)
    assert margins["B"] == pytest.approx(b_margin, abs=0.01)


def test_counter_margins_need_a_change():
    waves = counter_waves((6.0, 12.0), (7.0, 13.5))
    for k in range(capture.COUNT_BITS):
        waves[f"v(xmacro.xcount.a{k})"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        capture.counter_margins(waves, capture.slot_starts(waves), LSB, 0.5 * LSB, 2 * LSB, 0.0, VDD, 1e-9)


def test_settled_after_the_second_rise_of_c1():
    waves = counter_waves((6.0, 12.0), (7.0, 13.5))
    rises = crossings(waves["time"], waves["v(xmacro.c1)"] - waves["v(xmacro.c1b)"], 0.0, "rise")
    assert capture.settled_after(waves) == pytest.approx(rises[rises > capture.POWER_FROM][1])
    waves["v(xmacro.c1)"] = np.zeros_like(waves["time"])
    waves["v(xmacro.c1b)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        capture.settled_after(waves)


def test_latch_clearance_signs():
    waves = divider_waves(1.5, 2.5, 1.0, 1.0)
    # bp4 rises 4 LSB into each period, c0b and c1b 1.5 and 2.5 LSB into theirs
    assert capture.latch_clearance(waves, VDD, LSB, 1e-9) == pytest.approx(1.5, abs=0.05)
    waves = divider_waves(5.0, 2.5, 1.0, 1.0)
    assert capture.latch_clearance(waves, VDD, LSB, 1e-9) < 0


# capture: carry and wrap

def wrap_waves():
    waves = ring_waves()
    add_pair(waves, "c1", FIRST + 2 * RING + 2 * LSB, 4 * RING)
    waves["v(wrap)"] = np.where(waves["time"] < FIRST + 8 * RING + 14 * LSB, VDD, 0.0)
    return waves


def test_carry_start_is_the_period_of_the_wrap():
    start, fall = capture.carry_start(wrap_waves(), capture.slot_starts(wrap_waves()))
    assert start == pytest.approx(FIRST + 8 * RING, abs=0.01 * PS)
    assert fall == pytest.approx(FIRST + 8 * RING + 14 * LSB, abs=1 * PS)


def test_carry_start_needs_one_fall():
    waves = wrap_waves()
    waves["v(wrap)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        capture.carry_start(waves, capture.slot_starts(waves))


def test_wrap_extension_steps_up_across_the_wrap():
    waves = wrap_waves()
    fall = FIRST + 8 * RING + 14 * LSB
    before = capture.wrap_extension(waves, {"name": "p0_before", "stop": fall - 16 * LSB, "timestamp": 16383}, VDD)
    after = capture.wrap_extension(waves, {"name": "p0_after", "stop": fall - 15 * LSB, "timestamp": 0}, VDD)
    assert (before, after) == (16383, 16384)


def test_wrap_extension_needs_the_read_inside_the_record():
    with pytest.raises(MeasureError):
        capture.wrap_extension(wrap_waves(), {"name": "late", "stop": 17e-9, "timestamp": 0}, VDD)


# capture: capture_figures

OFFSET = 16384 - 100
BUBBLE = [1, 0, 1, 1, 0, 0, 0, 0]


def capture_record(name, index, phase, stop, code, origin=0.0):
    """Bits of a capture whose timestamp is code; the pair the decoder must skip holds a wrong count."""
    code %= 16384
    fine, low, upper = code % 8, (code // 8) % 4, code // 32
    q = [1 if (k - fine + 3) % 8 < 4 else 0 for k in range(8)]
    wrong = (low + 2) % 4
    now, last = GRAY[low], GRAY[(low - 1) % 4]
    d = list(now) + list(GRAY[(wrong - 1) % 4]) if fine >= 4 else list(GRAY[wrong]) + list(last)
    if low >= 2:
        a, b = upper, (upper + 200) % 512
    else:
        a, b = (upper + 300) % 512, (upper - 1) % 512
    return {"name": name, "index": index, "phase": phase, "stop": stop, "origin": origin, "q": q, "d": d, "a": a, "b": b}


def perfect_records(start, period, stops, errors=None):
    errors = errors or {}
    lsb = period / 8
    records = []
    for name, index, phase, at in stops:
        code = math.floor((at - start) / lsb) + OFFSET + errors.get(name, 0)
        records.append(capture_record(name, index, phase, at, code, start))
    return records


def test_capture_record_encodes_code():
    for code in [16284, 16383, 0, 3, 4, 5, 10, 17, 26, 42, 16300]:
        record = capture_record("x", 0, 0.0, 0.0, code)
        assert decode_fields(record["q"], record["d"], record["a"], record["b"])["timestamp"] == code


def mid_slot_stops(start=1.7e-9, period=RING):
    # sweep indices fall as the phase rises, so a missing 8 * index term shows up as reversals
    stops = [(f"carry{k}", k, 2.5, 0) for k in range(4)]
    stops += [(f"sweep{k:02d}", 31 - 2 * k, k + 0.5, 0) for k in range(8)]
    stops += [("p16_before", 40, 7.5, 0), ("p16_after", 41, 0.5, 0)]
    return [(name, index, phase, start + (index + phase / 8) * period) for name, index, phase, _ in stops]


def test_capture_figures_ideal_mid_slot():
    stops = mid_slot_stops()
    figures = capture.capture_figures(perfect_records(1.7e-9, RING, stops[::-1]), LSB)
    assert figures == {"bubbles": 0, "reversals": 0, "boundary_bubbles": 0, "boundary_reversals": 0,
                       "error_lsb": pytest.approx(0.0, abs=1e-9)}


def test_capture_figures_take_each_run_from_its_own_origin():
    # the second run's ring, and so its stops, run 0.4 LSB later than the first run's
    stops = mid_slot_stops()
    drift = 0.4 * LSB
    first = perfect_records(1.7e-9, RING, stops[:8])
    second = perfect_records(1.7e-9 + drift, RING, [(name, index, phase, at + drift) for name, index, phase, at in stops[8:]])
    assert capture.capture_figures(first + second, LSB)["error_lsb"] == pytest.approx(0.0, abs=1e-9)
    for record in second:
        record["origin"] = 1.7e-9
    assert capture.capture_figures(first + second, LSB)["error_lsb"] == pytest.approx(0.4, abs=1e-9)
    del second[0]["origin"]
    with pytest.raises(KeyError):
        capture.capture_figures(first + second, LSB)


@pytest.mark.parametrize("errors", [{"carry1": 2, "carry3": -3}, {"carry1": -3, "carry3": 2}])
def test_capture_figures_worst_error(errors):
    records = perfect_records(1.7e-9, RING, mid_slot_stops(), errors)
    figures = capture.capture_figures(records, LSB)
    assert figures["error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert figures["reversals"] == 0


@pytest.mark.parametrize("errors, reversals, boundary", [
    ({"sweep03": -2}, 1, 0),
    ({"sweep03": -2, "sweep06": -3}, 2, 0),
    ({"sweep00": 3}, 1, 0),
    ({"p16_after": -8}, 0, 1),
])
def test_capture_figures_counts_reversals(errors, reversals, boundary):
    records = perfect_records(1.7e-9, RING, mid_slot_stops(), errors)
    figures = capture.capture_figures(records[::-1], LSB)
    assert (figures["reversals"], figures["boundary_reversals"]) == (reversals, boundary)


@pytest.mark.parametrize("name, bubbles, reversals, boundary", [("carry2", 0, 0, 1), ("sweep05", 1, 1, 0)])
def test_capture_figures_counts_bubbles(name, bubbles, reversals, boundary):
    records = perfect_records(1.7e-9, RING, mid_slot_stops())
    next(r for r in records if r["name"] == name)["q"] = list(BUBBLE)
    figures = capture.capture_figures(records, LSB)
    assert figures == {"bubbles": bubbles, "reversals": reversals, "boundary_bubbles": boundary,
                       "boundary_reversals": 0, "error_lsb": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("index, sweep", [(2, False), (5, True)])
def test_capture_figures_count_an_undecided_capture_as_a_bubble(index, sweep):
    records = perfect_records(1.7e-9, RING, mid_slot_stops())
    assert records[index]["name"].startswith("sweep") == sweep
    records[index].update({"q": None, "d": None, "a": None, "b": None})
    figures = capture.capture_figures(records, LSB)
    assert (figures["bubbles"], figures["boundary_bubbles"]) == ((1, 0) if sweep else (0, 1))


def test_read_captures_marks_an_output_between_the_rails():
    time = np.linspace(0, 4e-9, 4001)
    waves = {"time": time, "v(stop)": np.where((time > 1e-9) & (time < 1.4e-9), VDD, 0.0)}
    for name in capture.OUTPUTS:
        waves[f"v({name})"] = np.zeros_like(time)
    waves["v(q3)"] = np.full_like(time, 0.5 * VDD)
    records = capture.read_captures(waves, [("one", 1e-9)], VDD)
    assert records[0]["q"] is None and records[0]["stop"] == pytest.approx(1e-9, abs=2 * PS)


@pytest.mark.parametrize("case", ["empty", "all_bubbles", "one_sweep", "short_d", "one_side"])
def test_capture_figures_rejects_garbled(case):
    records = perfect_records(1.7e-9, RING, mid_slot_stops())
    if case == "empty":
        records = []
    elif case == "all_bubbles":
        for record in records:
            record["q"] = list(BUBBLE)
    elif case == "one_sweep":
        records = [r for r in records if not r["name"].startswith("sweep")] + records[4:5]
    elif case == "short_d":
        records[0]["d"] = [0, 0, 0]
    else:
        records = [r for r in records if r["name"] != "p16_after"]
    with pytest.raises(MeasureError):
        capture.capture_figures(records, LSB)


def trim_with(period_ps):
    calls = []

    def period_of(code, label):
        calls.append(code)
        return period_ps(code) * 1e-12

    return trim_code(None, period_of=period_of), calls


def test_trim_code_takes_the_nearer_code_and_simulates_each_once():
    (code, period), calls = trim_with(lambda code: 400 + 2.2 * code)
    # 45 gives 499.0 ps and 46 gives 501.2 ps
    assert code == 45 and period == pytest.approx(499.0e-12)
    assert sorted(calls) == sorted(set(calls))
    # 44 gives 498.3 ps, the last at or under the target, and 45 gives 500.5 ps, the nearer
    (code, _), _ = trim_with(lambda code: 401.5 + 2.2 * code)
    assert code == 45


def test_trim_code_stays_at_zero_for_a_ring_slow_at_every_code():
    (code, period), calls = trim_with(lambda code: 540 + code)
    assert code == 0 and period == pytest.approx(540e-12)
    assert sorted(calls) == [0, 1, 2, 4, 8, 16, 32]


# phase_macro

def macro_source():
    from rebtick import sim
    return sim.source_path("cells/rebtick.sp").read_text()


def test_phase_macro_drops_the_counter_lines_only():
    source = macro_source()
    text = capture.phase_macro(source)
    lines = text.splitlines()
    assert ".subckt rebtick_phases " in text and not any(line.startswith("xcount") for line in lines)
    assert not any("coarse_counter" in line for line in lines)
    assert "xcapture " in text and "xdiv " in text and text.count(" tspc_load\n") == 12
    # only the counter's instance and its continuation line are gone
    assert len(lines) == len(source.rstrip("\n").splitlines()) - 2


# the split run: replay, merge, split macro

def test_replay_keeps_an_edge_and_drops_the_flat():
    time = np.arange(0, 2001) * PS
    value = np.clip((time - 1000 * PS) / (40 * PS), 0, 1) * VDD
    expression, kept = capture.replay_pwl(time, value, 2e-3)
    assert expression.startswith("pwl(time, ") and 4 <= kept <= 6
    numbers = [float(word) for word in expression[len("pwl(time, "):-1].split(",")]
    points = np.array(numbers).reshape(-1, 2)
    assert np.max(np.abs(np.interp(time, points[:, 0], points[:, 1]) - value)) <= 2e-3
    # a swapped edge is not a flat line: the rise stays where it was
    assert np.interp(1020 * PS, points[:, 0], points[:, 1]) == pytest.approx(VDD / 2, abs=2e-3)


def test_replay_follows_a_wiggle_beyond_tolerance():
    time = np.arange(0, 1001) * PS
    value = VDD + 0.01 * np.sin(2 * np.pi * time / (200 * PS))
    _, loose = capture.replay_pwl(time, value, 0.02)
    _, tight = capture.replay_pwl(time, value, 1e-3)
    assert loose == 2 and tight > 10


@pytest.mark.parametrize("case", ["short", "backwards", "nan", "lengths"])
def test_replay_rejects_garbled_records(case):
    time, value = np.arange(0, 100) * PS, np.zeros(100)
    if case == "short":
        time, value = time[:1], value[:1]
    elif case == "backwards":
        time = time[::-1]
    elif case == "nan":
        value[5] = np.nan
    else:
        value = value[:-1]
    with pytest.raises(MeasureError):
        capture.replay_pwl(time, value)


def test_merge_puts_both_records_on_one_axis_and_sums_the_supply():
    macro = {"time": np.array([0.0, 2.0, 4.0]) * PS, "v(q0)": np.array([0.0, 1.0, 2.0]),
             "i(vsupply)": np.array([-1.0, -1.0, -1.0])}
    counter = {"time": np.array([0.0, 1.0, 4.0]) * PS, "v(a_cap0)": np.array([0.0, 3.0, 3.0]),
               "i(vcount)": np.array([0.0, -2.0, 0.0])}
    merged = capture.merge_records(macro, counter)
    assert list(merged["time"] / PS) == pytest.approx([0, 1, 2, 4])
    assert list(merged["v(q0)"]) == pytest.approx([0, 0.5, 1, 2])
    assert list(merged["v(a_cap0)"]) == pytest.approx([0, 3, 3, 3])
    assert list(merged["i(vsupply)"]) == pytest.approx([-1, -3, -1 - 4 / 3, -1])
    assert "i(vcount)" not in merged


def test_merge_refuses_records_of_other_spans_or_shared_names():
    macro = {"time": np.array([0.0, 2.0]) * PS, "v(x)": np.zeros(2), "i(vsupply)": np.zeros(2)}
    with pytest.raises(MeasureError):
        capture.merge_records(macro, {"time": np.array([0.0, 3.0]) * PS, "i(vcount)": np.zeros(2)})
    with pytest.raises(MeasureError):
        capture.merge_records(macro, {"time": np.array([1.5, 2.0]) * PS, "i(vcount)": np.zeros(2)})
    # records that start and end a hair apart merge over the span they share
    close = capture.merge_records(macro, {"time": np.array([0.2, 1.0, 2.1]) * PS, "v(y)": np.ones(3), "i(vcount)": np.zeros(3)})
    assert close["time"][0] == pytest.approx(0.2 * PS) and close["time"][-1] == pytest.approx(2.0 * PS)
    with pytest.raises(MeasureError):
        capture.merge_records(macro, {"time": np.array([0.0, 2.0]) * PS, "v(x)": np.zeros(2), "i(vcount)": np.zeros(2)})


def test_split_macro_puts_the_counter_inputs_in_its_place():
    text = capture.split_macro(macro_source(), {"c1b": 4.5e-15, "cclk": 67e-15})
    lines = text.splitlines()
    assert ".subckt rebtick_split " in text and text.rstrip().endswith(".ends rebtick_split")
    assert not any(line.startswith("xcount") for line in lines)
    assert "ccount_c1b c1b vss 4.5e-15" in lines and "ccount_cclk cclk vss 6.7e-14" in lines
    assert all(f"rcount_{pin} {pin} vss 1g" in lines for pin in capture.COUNTER_OUTPUTS)
