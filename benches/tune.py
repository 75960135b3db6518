"""Tuning bench: period of the loaded core at every code, swept up and then down."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, CORE_FILES, PHASES, core_lines, initial_state, running_state, static_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings  # noqa: E402

TARGET_PS = 500.0
CODES = 2 ** CODE_BITS
SETTLE_PERIODS = 1.5
MEASURE_PERIODS = 3.2
EDGE = 20e-12


def period_between(times, start, stop):
    inside = times[(times >= start) & (times <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} ph0 edges between {start:.4g} and {stop:.4g} s")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def end_periods(corner):
    """Short runs at codes 0 and 63, so the sweep can size its windows."""
    periods = {}
    for code in (0, CODES - 1):
        body = core_lines(corner.vdd, static_code(code, corner.vdd)) + [initial_state(running_state(corner.vdd))]
        waves = sim.run(corner, f"tune_end{code}", "\n".join(body), CORE_FILES, ["v(ph0)"], tstop="8n")
        edges = crossings(waves["time"], waves["v(ph0)"], corner.vdd / 2, "rise")
        periods[code] = period_between(edges, 2e-9, 8e-9)
    return periods


def sweep_schedule(periods):
    """Codes up then down, each held for a window sized from its expected period."""
    sequence = list(range(CODES)) + list(range(CODES - 2, -1, -1))
    low, high = periods[0], periods[CODES - 1]
    windows, start = [], 2e-9
    for code in sequence:
        expected = low + (high - low) * code / (CODES - 1)
        length = (SETTLE_PERIODS + MEASURE_PERIODS) * expected
        windows.append((code, start, start + length, expected))
        start += length
    return windows


def code_pwl(windows, bit, vdd):
    points = [(0.0, vdd * ((windows[0][0] >> bit) & 1))]
    for code, start, _, _ in windows[1:]:
        level = vdd * ((code >> bit) & 1)
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + EDGE, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def code_margin(periods):
    """Codes from the target to the nearer end, extrapolated by the end step past either end."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (CODES,) or not np.all(np.isfinite(periods)):
        raise MeasureError(f"expected {CODES} finite periods, got shape {periods.shape}")
    target = TARGET_PS * 1e-12
    if target < periods[0]:
        position = (target - periods[0]) / (periods[1] - periods[0])
    elif target > periods[-1]:
        position = CODES - 1 + (target - periods[-1]) / (periods[-1] - periods[-2])
    else:
        upper = int(np.argmax(periods >= target))
        position = upper - 1 + (target - periods[upper - 1]) / (periods[upper] - periods[upper - 1])
    return float(min(position, CODES - 1 - position)), float(position)


def skew_ps(waves, window, vdd):
    """Worst deviation of the eight rising edges from k T/8 within one window."""
    _, start, stop, _ = window
    first = crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    first = first[(first > start + SETTLE_PERIODS * window[3]) & (first < stop)]
    if len(first) < 2:
        raise MeasureError("no full period for the skew measurement")
    reference, period = first[0], first[1] - first[0]
    worst = 0.0
    for k in range(1, PHASES):
        edges = crossings(waves["time"], waves[f"v(ph{k})"], vdd / 2, "rise")
        edge = edges[(edges > reference) & (edges < reference + period)]
        if len(edge) != 1:
            raise MeasureError(f"ph{k} has {len(edge)} rising edges in one period")
        worst = max(worst, abs(edge[0] - reference - k * period / PHASES))
    return worst * 1e12


def main():
    corner = sim.Corner()
    ends = end_periods(corner)
    windows = sweep_schedule(ends)
    sources = {bit: code_pwl(windows, bit, corner.vdd) for bit in range(CODE_BITS)}
    body = core_lines(corner.vdd, sources) + [initial_state(running_state(corner.vdd))]
    signals = [f"v(ph{k})" for k in range(PHASES)]
    waves = sim.run(corner, "tune_sweep", "\n".join(body), CORE_FILES, signals, tstop=f"{windows[-1][2]:.6g}")
    edges = crossings(waves["time"], waves["v(ph0)"], corner.vdd / 2, "rise")

    up, down = np.zeros(CODES), np.zeros(CODES)
    for index, (code, start, stop, expected) in enumerate(windows):
        period = period_between(edges, start + SETTLE_PERIODS * expected, stop)
        (up if index < CODES else down)[code] = period
    down[CODES - 1] = up[CODES - 1]
    for code in range(CODES):
        print(f"# code {code:2d} up {up[code] * 1e12:8.2f} ps down {down[code] * 1e12:8.2f} ps")

    figures = {}
    worst_margin, worst_steps, worst_reversals = None, 0.0, 0
    for name, periods in (("up", up), ("down", down)):
        steps = np.diff(periods) / periods[:-1] * 100
        margin, position = code_margin(periods)
        figures[f"target_code_{name}"] = position
        worst_margin = margin if worst_margin is None else min(worst_margin, margin)
        worst_steps = max(worst_steps, float(steps.max()))
        worst_reversals = max(worst_reversals, int((steps < 0).sum()))
    mid = next(w for i, w in enumerate(windows) if i < CODES and w[0] == CODES // 2)
    figures.update({
        "code_margin": worst_margin,
        "reversals": worst_reversals,
        "max_step_pct": worst_steps,
        "step_code0_pct": float((up[1] - up[0]) / up[0] * 100),
        "period_code0_ps": up[0] * 1e12,
        "period_code2_ps": up[2] * 1e12,
        "period_code61_ps": up[-3] * 1e12,
        "period_code63_ps": up[-1] * 1e12,
        "skew_code32_ps": skew_ps(waves, mid, corner.vdd),
        "cpu_s": sim.cpu_seconds(),
    })
    sim.report(figures)


if __name__ == "__main__":
    main()
