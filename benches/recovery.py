"""Plate recovery: how long the period stays long after a code step that clears bank bits."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, CORE_FILES, core_lines, core_period, initial_state, running_state  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings  # noqa: E402

# the worst clears: every bit at once, and the major carry
STEPS = {"63_to_0": (63, 0), "31_to_32": (31, 32)}
STEP_TIME = 6e-9
RECORD = 120e-9
EDGE = 20e-12
TOLERANCE = 0.0005
SETTLED_PERIODS = 30
TAIL_START = 20e-9
REF_CLK = 25e-9
MARGIN = 2.0


def step_sources(before, after, vdd, at=STEP_TIME):
    sources = {}
    for bit in range(CODE_BITS):
        first, last = (vdd * ((code >> bit) & 1) for code in (before, after))
        sources[bit] = f"pwl(0 {first:.4g} {at:.6g} {first:.4g} {at + EDGE:.6g} {last:.4g})"
    return sources


def recovery_time(edges, step, tolerance=TOLERANCE, settled_periods=SETTLED_PERIODS):
    """Time from the step to the end of the last period that is more than tolerance above the settled one.

    The settled period is the mean of the last settled_periods periods. Returns (time, settled
    period, largest excess as a fraction).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a finite one-dimensional array")
    if not (math.isfinite(step) and 0 < tolerance < 1):
        raise MeasureError(f"bad step time {step!r} or tolerance {tolerance!r}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not strictly increasing")
    after = edges[edges >= step]
    periods = np.diff(after)
    if len(periods) < 2 * settled_periods:
        raise MeasureError(f"{len(periods)} periods after the step, need {2 * settled_periods} to judge settling")
    settled = float(periods[-settled_periods:].mean())
    excess = periods / settled - 1
    if np.any(excess[-settled_periods:] > tolerance):
        raise MeasureError("the period has not settled by the end of the record")
    long = np.flatnonzero(excess > tolerance)
    end = after[long[-1] + 1] - step if long.size else 0.0
    return float(end), settled, float(excess.max())


def tail_slope(edges, step, start=TAIL_START):
    """Slope of the period against log10 of the time since the step, in parts per decade, from start on.

    Floating plates charge back through their off switches in subthreshold, so the last of the
    recovery follows the logarithm of time rather than an exponential.
    """
    edges = np.asarray(edges, dtype=float)
    after = edges[edges >= step]
    ends = after[1:] - step
    periods = np.diff(after)
    used = ends >= start
    if used.sum() < 10 or ends[-1] < 4 * start:
        raise MeasureError(f"{used.sum()} periods after {start:.3g} s, too few for the tail fit")
    slope, offset = np.polyfit(np.log10(ends[used]), periods[used], 1)
    return float(slope / np.mean(periods[used]))


def wait_cycles(time, margin=MARGIN, ref_period=REF_CLK):
    if not (math.isfinite(time) and time >= 0):
        raise MeasureError(f"recovery time must be a non-negative number, got {time!r}")
    return max(1, math.ceil(time * margin / ref_period))


def main():
    corner = sim.Corner()
    worst = 0.0
    for name, (before, after) in STEPS.items():
        body = core_lines(corner.vdd, step_sources(before, after, corner.vdd)) + [initial_state(running_state(corner.vdd))]
        waves = sim.run(corner, f"recovery_{name}", "\n".join(body), CORE_FILES, ["v(ph0)"],
                        tstop=f"{STEP_TIME + RECORD:.6g}")
        edges = crossings(waves["time"], waves["v(ph0)"], corner.vdd / 2, "rise")
        after_step = edges[edges >= STEP_TIME]
        trace = np.column_stack([after_step[1:] - STEP_TIME, np.diff(after_step)]) * 1e12
        np.savetxt(corner.folder / f"recovery_{name}_periods.txt", trace, fmt="%.4f",
                   header="ps after the step, period ending there in ps")
        time, settled, peak = recovery_time(edges, STEP_TIME)
        tail = tail_slope(edges, STEP_TIME)
        static = core_period(corner, after, f"recovery_static_{after}")
        worst = max(worst, time)
        figures = {
            f"{name}_ns": time * 1e9,
            f"{name}_peak_pct": peak * 100,
            f"{name}_tail_pct_per_decade": tail * 100,
            f"{name}_settled_ps": settled * 1e12,
            f"{name}_static_ps": static * 1e12,
        }
        sim.report(figures)
    sim.report({"worst_ns": worst * 1e9, "wait_cycles": wait_cycles(worst), "cpu_s": sim.cpu_seconds()})


if __name__ == "__main__":
    main()
