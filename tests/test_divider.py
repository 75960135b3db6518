
import numpy as np
import pytest

import div_counter_check as divider
from rebtick.measure import MeasureError
from waves import square

PS = 1e-12
VDD = 1.08
CLOCK = 460 * PS
LSB = CLOCK / 8
FIRST = 100 * PS
GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}



def step_wave(time, changes, start_level):
    """Rail levels that flip at each time in changes, with 30 ps edges."""
    level = np.full_like(time, float(start_level))
    for at in changes:
        level = np.where(time < at - 15 * PS, level,
                         np.where(time > at + 15 * PS, 1.0 - level, level + (1 - 2 * level) * (time - at + 15 * PS) / (30 * PS)))
    return VDD * level


def counter_waves(counts, delay_lsb=3.0, copy_lsb=6.5):
    """Gray pairs holding counts[n] in period n, switching delay_lsb after its bp0 edge; the copy
    follows copy_lsb after it."""
    periods = len(counts)
    time = np.arange(0, FIRST + periods * CLOCK, 1 * PS)
    waves = {"time": time, "vdd": VDD,
             "v(bp0)": square(time, FIRST, CLOCK, VDD), "v(bp4)": square(time, FIRST + CLOCK / 2, CLOCK, VDD)}
    for pair, shift in ((("c1", "c0"), delay_lsb), (("c5", "c4"), copy_lsb)):
        for bit, name in enumerate(pair):
            levels = [GRAY[count][bit] for count in counts]
            changes = [FIRST + n * CLOCK + shift * LSB for n in range(1, periods) if levels[n] != levels[n - 1]]
            waves[f"v({name})"] = step_wave(time, changes, levels[0])
            waves[f"v({name}b)"] = VDD - waves[f"v({name})"]
    return waves


def test_clean_count_has_no_errors():
    counts = [n % 4 for n in range(2, 14)]
    assert divider.count_errors(counter_waves(counts)) == ([], [])


def test_stalled_count_is_caught():
    counts = [n % 4 for n in range(2, 14)]
    counts[6:] = [(count - 1) % 4 for count in counts[6:]]
    failures, _ = divider.count_errors(counter_waves(counts))
    assert len(failures) == 1 and "count" in failures[0]


def test_count_running_backwards_is_caught():
    counts = [(-n) % 4 for n in range(2, 14)]
    failures, _ = divider.count_errors(counter_waves(counts))
    assert len(failures) == len(counts) - 3


def test_copy_crossing_the_next_bp0_is_caught():
    counts = [n % 4 for n in range(2, 14)]
    failures, copies = divider.count_errors(counter_waves(counts, copy_lsb=8.3))
    assert failures == [] and len(copies) >= 8


def test_copy_moving_before_bp4_is_caught():
    counts = [n % 4 for n in range(2, 14)]
    failures, copies = divider.count_errors(counter_waves(counts, copy_lsb=3.5))
    assert failures == [] and len(copies) >= 8


def test_count_needs_the_clock():
    waves = counter_waves([n % 4 for n in range(2, 14)])
    waves["v(bp0)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        divider.count_errors(waves)


@pytest.mark.parametrize("delays", [(2.1, 3.4), (3.4, 2.1)])
def test_crossing_is_the_latest_pair(delays):
    waves = counter_waves([n % 4 for n in range(2, 14)], delay_lsb=delays[0])
    late = counter_waves([n % 4 for n in range(2, 14)], delay_lsb=delays[1])
    waves["v(c1)"], waves["v(c1b)"] = late["v(c1)"], late["v(c1b)"]
    assert divider.crossing_lsb(waves, CLOCK) == pytest.approx(max(delays), abs=0.02)


def test_level_is_none_mid_swing():
    waves = counter_waves([0, 1, 2, 3])
    at = FIRST + CLOCK + 3.0 * LSB
    assert divider.level(waves, ("c1", "c0"), at) is None
    assert divider.level(waves, ("c1", "c0"), at + 1 * LSB) == 1
