import math

import numpy as np
import pytest

import trim
from rebtick.measure import MeasureError

PS = 1e-12
WEIGHTS = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32]


def single_bit_periods(t0=400.0, weights=WEIGHTS):
    periods = {0: t0}
    for bit, weight in enumerate(weights):
        periods[1 << bit] = t0 * (1 + weight)
    return periods


def params(**changes):
    values = {key: 0.0 for key in trim.KEYS}
    values.update({"t0_ps": 400.0, "v0_v": 1.2, "vdd_v": 1.2, "temp0_c": 27.0, "temp_c": 27.0})
    values.update({f"w{k}": weight for k, weight in enumerate(WEIGHTS)})
    values.update(changes)
    return values


# bit weights and sensitivities

def test_fit_weights_gives_each_bit_its_own_weight():
    t0, weights = trim.fit_weights(single_bit_periods())
    assert t0 == pytest.approx(400.0)
    assert weights == pytest.approx(WEIGHTS)


@pytest.mark.parametrize("change", [lambda p: p.pop(8), lambda p: p.update({4: float("nan")}),
                                    lambda p: p.update({0: -400.0})])
def test_fit_weights_rejects_missing_or_bad_periods(change):
    periods = single_bit_periods()
    change(periods)
    with pytest.raises(MeasureError):
        trim.fit_weights(periods)


def test_sensitivity_keeps_its_sign_whichever_way_it_steps():
    # a period that shortens by 2% for +0.06 V is -1/3 per volt
    assert trim.sensitivity(500.0, 490.0, 0.06) == pytest.approx(-1 / 3)
    assert trim.sensitivity(500.0, 510.0, -0.06) == pytest.approx(-1 / 3)
    assert trim.sensitivity(500.0, 505.0, 20.0) == pytest.approx(0.0005)


@pytest.mark.parametrize("args", [(500.0, 490.0, 0.0), (0.0, 490.0, 0.06), (500.0, float("inf"), 0.06)])
def test_sensitivity_rejects_bad_inputs(args):
    with pytest.raises(MeasureError):
        trim.sensitivity(*args)


def test_inward_step_stays_in_range():
    assert trim.inward(1.08, 0.06, trim.SUPPLY_RANGE) == 0.06
    assert trim.inward(1.32, 0.06, trim.SUPPLY_RANGE) == -0.06
    assert trim.inward(-40.0, 20.0, trim.TEMP_RANGE) == 20.0
    assert trim.inward(85.0, 20.0, trim.TEMP_RANGE) == -20.0


def test_model_period_matches_the_model_equation():
    values = params(kv_per_v=-0.5, vdd_v=1.1, kt_per_c=0.001, temp_c=47.0)
    assert trim.model_period(values, 0) == pytest.approx(400.0 * 1.05 * 1.02)
    assert trim.model_period(values, 33) == pytest.approx(400.0 * 1.33 * 1.05 * 1.02)


# periods and phase skews

def ring(period, skews, time_end=6e-9, vdd=1.2):
    time = np.arange(0, time_end, 0.5 * PS)
    phases = []
    for k in range(8):
        shift = k * period / 8 + skews[k]
        phases.append(vdd / 2 + vdd / 2 * np.tanh(5 * np.sin(2 * np.pi * (time - shift) / period)))
    return time, phases


def test_ring_period_from_rising_edges():
    time, phases = ring(500 * PS, [0.0] * 8)
    assert trim.ring_period(time, phases[0], 0.6) == pytest.approx(500 * PS, rel=1e-5)


def test_phase_skews_known_answer():
    # with edges of equal slope, bp(k) rising meets bp(k+4) falling halfway between their shifts
    shifts = [0.0, 2.0, -1.5, 3.0, -4.0, 0.5, 1.0, -2.5]
    crossings = [(shifts[k] + shifts[(k + 4) % 8]) / 2 for k in range(8)]
    expected = [value - crossings[0] for value in crossings]
    time, phases = ring(500 * PS, [value * PS for value in shifts])
    measured, period = trim.phase_skews(time, phases)
    assert period == pytest.approx(500 * PS, rel=1e-5)
    assert [value / PS for value in measured] == pytest.approx(expected, abs=0.05)


def test_phase_skews_needs_eight_phases_in_order():
    time, phases = ring(500 * PS, [0.0] * 8)
    with pytest.raises(MeasureError):
        trim.phase_skews(time, phases[:7])
    swapped = list(phases)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasureError):
        trim.phase_skews(time, swapped)


def test_phase_skews_needs_a_running_ring():
    time = np.arange(0, 6e-9, PS)
    with pytest.raises(MeasureError):
        trim.phase_skews(time, [np.full_like(time, 0.6 + 0.01 * k) for k in range(8)])


# parameter file

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    trim.write_params(path, params(kv_per_v=-0.31), "corner tt\nsecond line")
    text = path.read_text()
    assert text.startswith("# corner tt\n# second line\n")
    assert trim.read_params(path) == pytest.approx(params(kv_per_v=-0.31))


@pytest.mark.parametrize("change", [lambda p: p.pop("recovery_ns"), lambda p: p.update({"w6": 0.1}),
                                    lambda p: p.update({"t0_ps": float("nan")})])
def test_write_params_rejects_incomplete_sets(tmp_path, change):
    values = params()
    change(values)
    with pytest.raises(MeasureError):
        trim.write_params(tmp_path / "params.txt", values, "x")


@pytest.mark.parametrize("edit", [lambda text: text.replace("w3 ", "w9 "), lambda text: text.replace("t0_ps 400", "t0_ps four"),
                                  lambda text: text + "w0 0.5\n", lambda text: text.replace("b_switch_lsb 0\n", ""),
                                  lambda text: text.replace("w1 0.02", "w1 0.02 0.03")])
def test_read_params_rejects_garbled_files(tmp_path, edit):
    path = tmp_path / "params.txt"
    trim.write_params(path, params(), "x")
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError):
        trim.read_params(path)


def test_read_params_needs_the_file(tmp_path):
    with pytest.raises(OSError):
        trim.read_params(tmp_path / "absent.txt")


# search draws and results

def test_seed_draws_are_fixed_and_about_the_fitted_ring():
    rows = trim.seed_draws(params(), 50)
    assert rows == trim.seed_draws(params(), 50)
    assert len(rows) == 50 and len({row[0] for row in rows}) == 50
    for row in rows:
        assert row[1] == 400.0
        assert np.array(row[2:8]) == pytest.approx(WEIGHTS, rel=0.05)
        assert 0 <= row[8] < 2048 and 0 <= row[9] < 25000
    spread = np.std([row[7] for row in rows]) / WEIGHTS[5]
    assert 0.3 * trim.UNIT_SIGMA / math.sqrt(32) < spread < 3 * trim.UNIT_SIGMA / math.sqrt(32)


def test_seed_draws_follow_a_ring_out_of_the_banks_reach():
    # a ring slower than the target at code 0 stays so in every draw
    rows = trim.seed_draws(params(t0_ps=606.5), 20)
    assert all(row[1] == 606.5 for row in rows)


def test_bank_draws_are_fixed_and_inside_the_tunable_range():
    rows = trim.bank_draws(params(t0_ps=606.5), 50)
    assert rows == trim.bank_draws(params(t0_ps=606.5), 50)
    assert len(rows) == 50 and len({row[0] for row in rows}) == 50
    assert not {row[0] for row in rows} & {row[0] for row in trim.seed_draws(params(), 50)}
    for row in rows:
        weights = np.array(row[2:8])
        assert trim.TARGET_PS / (1 + weights.sum()) <= row[1] <= trim.TARGET_PS
        assert weights == pytest.approx(WEIGHTS, rel=0.05)
        assert 0 <= row[8] < 2048 and 0 <= row[9] < 25000
    spread = np.std([row[7] for row in rows]) / WEIGHTS[5]
    assert 0.3 * trim.UNIT_SIGMA / math.sqrt(32) < spread < 3 * trim.UNIT_SIGMA / math.sqrt(32)


def test_parse_results_reads_every_label():
    text = "noise\nresult fit 12 3201 499.8\nresult seed0 63 3190 501.5\n"
    assert trim.parse_results(text, ["fit", "seed0"]) == {"fit": (12, 3201, 499.8), "seed0": (63, 3190, 501.5)}


@pytest.mark.parametrize("text", [
    "result fit 12 3201 499.8\n",
    "result fit 12 3201 499.8\nresult seed0 63 3190\n",
    "result fit 12 3201 499.8\nresult seed0 63 many 501.5\n",
    "result fit 12 3201 499.8\nresult fit 12 3201 499.8\nresult seed0 63 3190 501.5\n",
    "result fit 12 3201 499.8\nresult seed7 63 3190 501.5\n",
    "result fit 64 3201 499.8\nresult seed0 63 3190 501.5\n",
])
def test_parse_results_rejects_missing_or_garbled_lines(text):
    with pytest.raises(MeasureError):
        trim.parse_results(text, ["fit", "seed0"])


@pytest.mark.parametrize("periods, worst, index", [([499.0, 506.0, 497.0], 1.2, 1), ([506.0, 499.0, 497.0], 1.2, 0),
                                                    ([501.0, 493.0], 1.4, 1), ([493.0, 501.0], 1.4, 0)])
def test_worst_landing_in_either_order(periods, worst, index):
    assert trim.worst_landing(periods) == (pytest.approx(worst), index)


@pytest.mark.parametrize("periods", [[], [500.0, -1.0], [500.0, float("nan")]])
def test_worst_landing_rejects_bad_lists(periods):
    with pytest.raises(MeasureError):
        trim.worst_landing(periods)


@pytest.mark.parametrize("seed_period, bank_period", [(606.5, 505.0), (505.0, 606.5)])
def test_search_figures_keep_the_seeds_and_the_bank_apart(seed_period, bank_period):
    seeds = [["seed0"], ["seed1"]]
    bank = [["bank0"], ["bank1"]]
    results = {"seed0": (13, 3206, 499.0), "seed1": (0, 2638, seed_period),
               "bank0": (40, 3200, 500.0), "bank1": (63, 3190, bank_period)}
    figures = trim.search_figures(results, seeds, bank)
    assert figures["search_error_pct"] == pytest.approx(abs(seed_period / 500 - 1) * 100)
    assert figures["bank_search_error_pct"] == pytest.approx(abs(bank_period / 500 - 1) * 100)
    assert (figures["search_worst_seed"], figures["bank_search_worst_seed"]) == (1, 1)
    assert (figures["search_code_min"], figures["search_code_max"]) == (0, 13)


def test_search_figures_need_every_result():
    with pytest.raises(KeyError):
        trim.search_figures({"seed0": (13, 3206, 499.0)}, [["seed0"]], [["bank0"]])
