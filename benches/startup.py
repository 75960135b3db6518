"""Start-up bench: the loaded core from eight initial states, or three in a mismatch sample."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CORE_FILES, core_lines, initial_state, running_state, static_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, period, startup_time  # noqa: E402

CODE = 32
LIMIT = 20e-9
SETTLED_PERIODS = 10
NO_START_RECORD = 30e-9
SHORT_RECORD = 3e-9


def states(vdd):
    """Initial phase voltages, ph0..ph7."""
    # an exact mid-rail start never leaves its equilibrium in a noiseless simulator, so it gets a
    # seeded 5 mV spread standing in for device noise
    spread = np.random.default_rng(11).uniform(-0.005, 0.005, 8)
    random_a = np.random.default_rng(21).uniform(0, vdd, 8)
    random_b = np.random.default_rng(22).uniform(0, vdd, 8)
    high, low = vdd, 0.0
    return {
        "all_low": [low] * 8,
        "all_high": [high] * 8,
        "mid_rail": list(vdd / 2 + spread),
        "common_alternate": [low, high, low, high, low, high, low, high],
        "common_pairs": [high, high, low, low, high, high, low, low],
        "harmonic": [high, low, high, low, low, high, low, high],
        "random_a": list(random_a),
        "random_b": list(random_b),
    }


STICKY = ("common_alternate", "common_pairs", "harmonic")


def run_state(corner, name, levels, tstop):
    body = core_lines(corner.vdd, static_code(CODE, corner.vdd)) + [initial_state(levels)]
    return sim.run(corner, f"startup_{name}", "\n".join(body), CORE_FILES, ["v(ph0)", "v(ph4)"], tstop=f"{tstop:.4g}")


def main():
    corner = sim.Corner()
    try:
        clean = run_state(corner, "clean", running_state(corner.vdd), 8e-9)
        reference = period(clean["time"], clean["v(ph0)"] - clean["v(ph4)"], 0.0, skip=3)
    except MeasureError as error:
        # a ring that does not run even from a clean slot has not started by the end of a long record
        clean = run_state(corner, "clean_long", running_state(corner.vdd), NO_START_RECORD)
        try:
            reference = period(clean["time"], clean["v(ph0)"] - clean["v(ph4)"], 0.0, skip=3)
        except MeasureError:
            print(f"# no oscillation from a clean differential state within {NO_START_RECORD * 1e9:.0f} ns: {error}")
            sim.report({"startup_ns": NO_START_RECORD * 1e9, "cpu_s": sim.cpu_seconds()})
            return
    short = SHORT_RECORD + SETTLED_PERIODS * reference
    tstop = LIMIT + SETTLED_PERIODS * reference

    chosen = STICKY if corner.mismatch else tuple(states(corner.vdd))
    figures, worst = {}, 0.0
    for name in chosen:
        levels = states(corner.vdd)[name]

        # short record first, the full one only for a ring that has not settled in it
        try:
            waves = run_state(corner, name, levels, short)
            start = startup_time(waves["time"], waves["v(ph0)"], waves["v(ph4)"], corner.vdd, reference)
        except MeasureError:
            waves = run_state(corner, f"{name}_long", levels, tstop)
            try:
                start = startup_time(waves["time"], waves["v(ph0)"], waves["v(ph4)"], corner.vdd, reference)
            except MeasureError as error:
                # not started within the record, which is longer than the limit: the record length is printed
                print(f"# {name}: no clean differential oscillation within {tstop * 1e9:.1f} ns: {error}")
                start = tstop
        figures[f"start_{name}_ns"] = start * 1e9
        worst = max(worst, start)
    figures.update({"startup_ns": worst * 1e9, "period_ps": reference * 1e12, "cpu_s": sim.cpu_seconds()})
    sim.report(figures)


if __name__ == "__main__":
    main()
