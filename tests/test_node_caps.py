
import pytest

import node_caps

LINES = [
    ".subckt core ph0 ph1 vss",
    "Cw0 ph0 vss 2e-15",
    "Cw1 vss ph0 1e-15",
    "Cw2 ph0 ph1 0.5e-15",
    "Cw3 xbank1_plate5 ph1 4e-15",
    "X0 xbank0_plate0 ph0 cap_cmim w=1.15u l=1.15u",
    ".ends core",
]


def test_each_node_sums_both_ways_round():
    result = node_caps.summary(LINES, phases=2)
    assert result["ph0"]["vss"] == pytest.approx(3e-15)
    assert result["ph0"]["other phases"] == pytest.approx(0.5e-15)
    assert result["ph0"]["total"] == pytest.approx(3.5e-15)
    assert result["ph1"]["bank plates"] == pytest.approx(4e-15)
    assert result["ph1"]["total"] == pytest.approx(4.5e-15)


def test_a_missing_phase_fails():
    with pytest.raises(ValueError):
        node_caps.summary(LINES, phases=3)


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        node_caps.summary(LINES[:1] + ["Cw9 ph0 vss 2fF?"] + LINES[1:], phases=2)
