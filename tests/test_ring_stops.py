import re

import numpy as np
import pytest

from ring_stops import MIN_DELAY, ring_stop_lines, trigger_delay
from rebtick.measure import crossings
from waves import square

PS = 1e-12
VDD = 1.08
RING = 600 * PS
HOLD = 450 * PS


def pwl_value(text, time):
    values = [float(token) for token in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    return np.interp(time, values[0::2], values[1::2])


def stop_wave(lines, time, reference):
    """The stop source of the deck lines, worked out for a reference waveform (ideal lines, matched)."""
    delays, gates, widths = {}, {}, {}
    hold = None
    for line in lines:
        name = line.split()[0]
        if name.startswith("tline"):
            delays[name[5:]] = float(re.search(r"td=(\S+)", line).group(1))
        elif name.startswith("vgate"):
            gates[name[5:]] = pwl_value(line, time)
        elif name == "vhold":
            hold = pwl_value(line, time)
        elif name.startswith("bfire"):
            level, width = re.search(r"\(v\(fired\d+\)-([\d.e-]+)\)/([\d.e-]+)\)", line).groups()
            widths[re.search(r"v\(gate(\d+)\)", line).group(1)] = (float(level), float(width))
    assert lines[0].split()[3] == "xmacro.ph0" and hold is not None
    total = np.zeros_like(time)
    for index, delay in delays.items():
        fired = np.interp(time - delay, time, reference, left=reference[0])
        level, width = widths[index]
        total += np.minimum(gates[index], 0.5 * (1 + np.tanh((fired - level) / width)))
    return VDD * np.maximum(np.minimum(total, 1.0), hold)


@pytest.mark.parametrize("phase, delay, earlier", [
    (150 * PS, 150 * PS, 0), (-150 * PS, 450 * PS, 1), (20 * PS, 620 * PS, 1), (-700 * PS, 500 * PS, 2),
])
def test_trigger_delay(phase, delay, earlier):
    found, back = trigger_delay(phase, RING)
    assert found == pytest.approx(delay, abs=1e-18) and back == earlier
    assert found >= MIN_DELAY


def test_stops_land_at_their_phase_of_the_ring():
    # the ring runs 40 ps late against the expected edges, and the stops follow it
    time = np.arange(0, 12e-9, 0.25 * PS)
    first = 300 * PS
    late = 40 * PS
    reference = square(time, first + late, RING, VDD, edge=60 * PS)
    stops = [(first + 4 * RING, 140 * PS), (first + 6 * RING, -170 * PS), (first + 9 * RING, 260 * PS)]
    timed = [150 * PS]
    lines = ring_stop_lines("xmacro.ph0", stops, RING, VDD, HOLD, timed=timed)
    wave = stop_wave(lines, time, reference)
    expected = [timed[0]] + [edge + late + phase for edge, phase in stops]
    assert crossings(time, wave, VDD / 2, "rise") == pytest.approx(expected, abs=0.3 * PS)
    assert crossings(time, wave, VDD / 2, "fall") == pytest.approx(
        [timed[0] + HOLD] + [edge + phase + HOLD for edge, phase in stops], abs=25 * PS)


def test_stop_lines_name_their_node_and_reference():
    lines = ring_stop_lines("xfix.ph0", [(2e-9, 100 * PS)], RING, VDD, HOLD, node="stop_in")
    assert lines[0] == "etrigger trigger_ref 0 xfix.ph0 0 1"
    assert lines[-1].startswith("bstop stop_in 0 ")


@pytest.mark.parametrize("stops, timed", [
    ([], ()),
    ([(2e-9, 100 * PS), (2e-9 + RING, 100 * PS)], ()),
    ([(3e-9, 100 * PS)], (2.9e-9,)),
    ([(3e-9, 100 * PS)], (10 * PS,)),
])
def test_stop_lines_reject_crowded_or_missing_stops(stops, timed):
    with pytest.raises(ValueError):
        ring_stop_lines("xmacro.ph0", stops, RING, VDD, HOLD, timed=timed)


def test_stop_lines_reject_a_short_hold():
    with pytest.raises(ValueError):
        ring_stop_lines("xmacro.ph0", [(2e-9, 100 * PS)], RING, VDD, RING / 4)
