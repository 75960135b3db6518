import re

import numpy as np
import pytest

from ring_stops import MIN_DELAY, ring_stop_lines, trigger
from rebtick.measure import crossings
from waves import square

PS = 1e-12
VDD = 1.08
RING = 600 * PS
HOLD = 450 * PS


def expression(text, time, nodes):
    """Value of a B source expression over time, with v(name) taken from nodes."""
    python = re.sub(r"v\((\w+)\)", r"nodes['\1']", text)
    python = re.sub(r"\b(min|max|tanh|u)\(", r"\1_(", python)
    scope = {"nodes": nodes, "time": time, "min_": np.minimum, "max_": np.maximum, "tanh_": np.tanh,
             "u_": lambda value: np.heaviside(value, 1.0)}
    return eval(python, scope) * np.ones_like(time)


def stop_wave(lines, time, reference):
    """The stop source of the deck lines, worked out for a reference waveform (ideal lines, matched)."""
    nodes, total = {}, np.zeros_like(time)
    for line in lines:
        name = line.split()[0]
        if name.startswith("tline"):
            delay = float(re.search(r"td=(\S+)", line).group(1))
            nodes[line.split()[3]] = np.interp(time - delay, time, reference, left=reference[0])
        elif name.startswith("bterm"):
            total += expression(line.split("v=", 1)[1], time, nodes)
    nodes["stop_terms"] = total
    return expression(lines[-1].split("v=", 1)[1], time, nodes)


@pytest.mark.parametrize("phase, delay", [
    (150 * PS, 150 * PS), (-150 * PS, 450 * PS), (10 * PS, 610 * PS), (-700 * PS, 500 * PS),
])
def test_trigger_from_ph0_alone_wraps_by_the_period(phase, delay):
    node, kind, found = trigger(phase, RING, {"ph0": (0.0, None)})
    assert (node, kind) == ("ph0", "after")
    assert found == pytest.approx(delay, abs=1e-18)
    assert found >= MIN_DELAY


REFERENCES = {"ph0": (0.0, -600 * PS), "ph1": (74 * PS, -526 * PS), "ph7": (531 * PS, -77.7 * PS)}


@pytest.mark.parametrize("phase, expected", [
    (100, ("ph1", "after", 26)),
    (80, ("ph0", "after", 80)),
    (-10, ("ph7", "before", 67.7)),
    (540, ("ph1", "after", 466)),
], ids=["latest edge", "too close to the latest", "before ph0", "beyond the last after-edge"])
def test_trigger_takes_the_latest_edge_far_enough_before(phase, expected):
    node, kind, delay = trigger(phase * PS, RING, REFERENCES)
    assert (node, kind) == expected[:2]
    assert delay == pytest.approx(expected[2] * PS, abs=1e-18)


def test_lines_fire_each_stop_from_its_own_reference():
    stops = [(2 * RING, 100 * PS), (5 * RING, -10 * PS), (8 * RING, 300 * PS)]
    lines = ring_stop_lines(REFERENCES, stops, RING, 1.2, 800 * PS)
    delays = [float(re.search(r"td=(\S+)", line).group(1)) for line in lines if line.startswith("tline")]
    assert delays == pytest.approx([26 * PS, 67.7 * PS, 226 * PS], abs=1e-18)
    assert [line.split()[1] for line in lines if line.startswith("tline")] == ["trigger_ref1", "trigger_ref2", "trigger_ref1"]
    assert sum(line.startswith("etrigger") for line in lines) == len(REFERENCES)
    assert sum(line.startswith("bterm") for line in lines) == len(stops)


def test_lines_reject_a_gate_before_its_line_carries_the_ring():
    with pytest.raises(ValueError, match="gate"):
        ring_stop_lines(REFERENCES, [(0.0, 300 * PS)], RING, 1.2, 800 * PS)


def test_stops_land_at_their_phase_of_the_ring():
    # the ring runs 40 ps late against the expected edges, and the stops follow it
    time = np.arange(0, 12e-9, 0.25 * PS)
    first = 300 * PS
    late = 40 * PS
    reference = square(time, first + late, RING, VDD, edge=60 * PS)
    stops = [(first + 4 * RING, 140 * PS), (first + 6 * RING, -170 * PS), (first + 9 * RING, 260 * PS)]
    timed = [150 * PS]
    lines = ring_stop_lines("xmacro.ph0", stops, RING, VDD, HOLD, timed=timed)
    assert lines[0] == "etrigger0 trigger_ref0 0 xmacro.ph0 0 1"
    wave = stop_wave(lines, time, reference)
    expected = [timed[0]] + [edge + late + phase for edge, phase in stops]
    assert crossings(time, wave, VDD / 2, "rise") == pytest.approx(expected, abs=0.3 * PS)
    # the fall is timed from the expected edge, not from the ring
    falls = [timed[0] + HOLD] + [edge + phase + HOLD for edge, phase in stops]
    assert crossings(time, wave, VDD / 2, "fall") == pytest.approx(falls, abs=0.3 * PS)
    assert wave.min() >= 0 and wave.max() == pytest.approx(VDD)


def test_timed_stops_alone_need_no_ring():
    time = np.arange(0, 3e-9, 0.25 * PS)
    timed = [0.2e-9, 0.2e-9 + HOLD + 100 * PS, 2e-9]
    lines = ring_stop_lines("xmacro.ph0", [], None, VDD, HOLD, timed=timed)
    assert not any(line.startswith(("etrigger", "tline")) for line in lines)
    wave = stop_wave(lines, time, np.zeros_like(time))
    assert crossings(time, wave, VDD / 2, "rise") == pytest.approx(timed, abs=0.3 * PS)
    assert crossings(time, wave, VDD / 2, "fall") == pytest.approx(np.array(timed) + HOLD, abs=0.3 * PS)
    edge = wave[(time > timed[0] - 30 * PS) & (time < timed[0] + 30 * PS)]
    assert np.sum((edge > 0.1 * VDD) & (edge < 0.9 * VDD)) * 0.25 * PS == pytest.approx(27 * PS, abs=3 * PS)


def test_stop_lines_name_their_node_and_reference():
    lines = ring_stop_lines("xfix.ph0", [(2e-9, 100 * PS)], RING, VDD, HOLD, node="stop_in")
    assert lines[0] == "etrigger0 trigger_ref0 0 xfix.ph0 0 1"
    assert lines[-1].startswith("bstop stop_in 0 ")
    assert not any(line.startswith(("vgate", "vhold")) for line in lines)


@pytest.mark.parametrize("stops, timed", [
    ([], ()),
    ([(2e-9, 100 * PS), (2e-9 + RING, 100 * PS)], ()),
    ([(3e-9, 100 * PS)], (2.9e-9,)),
    ([(3e-9, 100 * PS)], (10 * PS,)),
    ([], (1e-9, 1e-9 + HOLD)),
])
def test_stop_lines_reject_crowded_or_missing_stops(stops, timed):
    with pytest.raises(ValueError):
        ring_stop_lines("xmacro.ph0", stops, RING, VDD, HOLD, timed=timed)


def test_stop_lines_reject_a_short_hold():
    with pytest.raises(ValueError):
        ring_stop_lines("xmacro.ph0", [(2e-9, 100 * PS)], RING, VDD, 3 * RING / 8)
