"""Waveforms with known answers for the bench tests."""
import numpy as np

PS = 1e-12


def pwl_points(text):
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(token) for token in text[4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def square(time, shift, length, vdd, edge=30 * PS):
    """High for the first half of each length from shift, with linear edges centred on the switch times."""
    phase = (time - shift) % length
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - length / 2) / edge + 0.5, 0, 1)
    late = np.clip((phase - length) / edge + 0.5, 0, 1)
    return vdd * (rise - fall + late)
