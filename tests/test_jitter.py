import math

import numpy as np
import pytest

import jitter
from rebtick.measure import MeasureError


def test_cycle_jitter_known_answer():
    # 1e-22 A2/Hz over 62.5 ps into 2 mA: sqrt(3.125e-33) / 2e-3 = 27.95 fs a crossing
    period, crossing = jitter.cycle_jitter(1e-22, 2e-3, 62.5e-12)
    assert crossing == pytest.approx(27.95e-15, rel=1e-3)
    assert period == pytest.approx(math.sqrt(8) * 27.95e-15, rel=1e-3)


def test_cycle_jitter_scales_with_current_and_density():
    base, _ = jitter.cycle_jitter(1e-22, 2e-3, 62.5e-12)
    assert jitter.cycle_jitter(4e-22, 2e-3, 62.5e-12)[0] == pytest.approx(2 * base)
    assert jitter.cycle_jitter(1e-22, 4e-3, 62.5e-12)[0] == pytest.approx(base / 2)


@pytest.mark.parametrize("args", [(1e-22, 0.0, 62.5e-12), (1e-22, 2e-3, 0.0), (-1e-22, 2e-3, 62.5e-12)])
def test_cycle_jitter_refuses_nonsense(args):
    with pytest.raises(MeasureError):
        jitter.cycle_jitter(*args)


def test_noise_density_reads_the_one_line():
    assert jitter.noise_density("x\nonoise_spectrum = 1.155449e-11\nngspice-45 done\n") == pytest.approx(1.155449e-11)


@pytest.mark.parametrize("text", ["no noise here\n", "onoise_spectrum = 1e-11\nonoise_spectrum = 2e-11\n"])
def test_noise_density_fails_without_exactly_one_line(text):
    with pytest.raises(MeasureError):
        jitter.noise_density(text)


def test_crossing_state_reads_gates_slope_and_period():
    period, vdd = 500e-12, 1.2
    time = np.arange(0, 8e-9, 0.5e-12)

    def phase(k):
        return vdd / 2 * (1 + np.sin(2 * np.pi * (time / period - k / 8)))

    waves = {"time": time, "v(ph0)": phase(0), "v(ph3)": phase(3), "v(ph4)": phase(4)}
    state = jitter.crossing_state(waves, vdd)
    assert state["period"] == pytest.approx(period, rel=1e-4)
    # ph0 falls through mid-rail with slope vdd/2 * 2 pi / T
    assert state["slope"] == pytest.approx(vdd / 2 * 2 * np.pi / period, rel=1e-3)
    assert state["keeper"] == pytest.approx(vdd / 2, abs=1e-3)
    # ph3 rose a stage delay earlier, so the forward gate is already high
    assert state["forward"] == pytest.approx(vdd / 2 * (1 + np.sin(np.pi / 4)), abs=1e-3)


def test_crossing_state_fails_on_a_flat_node():
    time = np.linspace(0, 8e-9, 100)
    flat = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        jitter.crossing_state({"time": time, "v(ph0)": flat, "v(ph3)": flat, "v(ph4)": flat}, 1.2)
