import pytest

import saff_check

PS = 1e-12


def sample(delta_ps, q, held=None, mirror=None):
    held = q if held is None else held
    return {"delta": delta_ps * PS, "q": q, "held": held, "mirror": (1 - q) if mirror is None and q is not None else mirror}


def test_flip_point_brackets_a_clean_step():
    group = [sample(-90, 0), sample(-80, 0), sample(-60, 1), sample(-50, 1)]
    low, high, unresolved = saff_check.flip_point(group, "up")
    assert (low, high, unresolved) == (pytest.approx(-80 * PS), pytest.approx(-60 * PS), 0)


def test_flip_point_allows_a_turning_decision_on_the_flip():
    # read 1 at the read time, turned to 0 before the next clock, between the clean brackets
    group = [sample(-85, 0), sample(-72, 1, held=0), sample(-60, 1), sample(-50, 1)]
    low, high, unresolved = saff_check.flip_point(group, "up")
    assert (low, high, unresolved) == (pytest.approx(-85 * PS), pytest.approx(-60 * PS), 1)


def test_flip_point_rejects_a_lost_value_away_from_the_flip():
    group = [sample(-90, 0), sample(-80, 0), sample(-60, 1), sample(-50, 1, held=0)]
    with pytest.raises(saff_check.BenchError, match="lost its value"):
        saff_check.flip_point(group, "up")


def test_flip_point_rejects_two_flips():
    group = [sample(-90, 0), sample(-80, 1), sample(-60, 0), sample(-50, 1)]
    with pytest.raises(saff_check.BenchError, match="one clean step"):
        saff_check.flip_point(group, "up")
