import re

import pytest

import ring_stops

PS = 1e-12
RING = 600 * PS
REFERENCES = {"ph0": (0.0, -600 * PS), "ph1": (74 * PS, -526 * PS), "ph7": (531 * PS, -77.7 * PS)}


@pytest.mark.parametrize("phase, expected", [
    (100, ("ph1", "after", 26)),
    (80, ("ph0", "after", 80)),
    (-10, ("ph7", "before", 67.7)),
    (540, ("ph1", "after", 466)),
], ids=["latest edge", "too close to the latest", "before ph0", "beyond the last after-edge"])
def test_trigger_takes_the_latest_edge_far_enough_before(phase, expected):
    node, kind, delay = ring_stops.trigger(phase * PS, RING, REFERENCES)
    assert (node, kind) == expected[:2]
    assert delay == pytest.approx(expected[2] * PS, abs=1e-18)


def test_trigger_from_ph0_alone_wraps_by_the_period():
    assert ring_stops.trigger(-10 * PS, RING, {"ph0": (0.0, None)}) == ("ph0", "after", pytest.approx(590 * PS))
    assert ring_stops.trigger(200 * PS, RING, {"ph0": (0.0, None)}) == ("ph0", "after", pytest.approx(200 * PS))


def delays(lines):
    return [float(match.group(1)) for line in lines for match in [re.search(r"^tline\d+ \S+ 0 fired\d+ 0 .*td=(\S+)", line)] if match]


def test_lines_fire_each_stop_from_its_own_line():
    stops = [(2 * RING, 100 * PS), (5 * RING, -10 * PS), (8 * RING, 300 * PS)]
    lines = ring_stops.ring_stop_lines(REFERENCES, stops, RING, 1.2, 800 * PS)
    assert delays(lines) == pytest.approx([26 * PS, 67.7 * PS, 226 * PS], abs=1e-18)
    assert sum(line.startswith("etrigger") for line in lines) == len(REFERENCES)
    assert sum(line.startswith("bfire") for line in lines) == len(stops)
    # each gate opens a quarter period before its stop
    gates = [line for line in lines if line.startswith("vgate")]
    opening = float(gates[1].split("pwl(")[1].split()[2])
    assert opening == pytest.approx(5 * RING - 10 * PS - RING / 4, abs=1e-18)
    assert lines[-1].startswith("bstop stopsrc 0 v=1.2*max(")


@pytest.mark.parametrize("stops, hold, match", [
    ([], 800 * PS, "no stops"),
    ([(2 * RING, 0.0), (3 * RING, 0.0)], 800 * PS, "closer"),
    ([(2 * RING, 0.0)], 150 * PS, "quarter period"),
    ([(0.0, 100 * PS)], 800 * PS, "gate"),
], ids=["none", "too close", "short hold", "gate before line"])
def test_lines_reject(stops, hold, match):
    with pytest.raises(ValueError, match=match):
        ring_stops.ring_stop_lines(REFERENCES, stops, RING, 1.2, hold)
