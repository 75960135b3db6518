"""Trim bench: fits the real-number model to the extracted core, then runs the trim search on it."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_deck  # noqa: E402
from core_deck import CODE_BITS, CORE_FILES, PHASES, core_lines, initial_state, running_state, static_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_PS = 500.0
SUPPLY_STEP = 0.06
TEMP_STEP = 20.0
SUPPLY_RANGE = (1.08, 1.32)
TEMP_RANGE = (-40.0, 85.0)
RECORD = 5.5e-9
SETTLE = 1.5e-9
SEEDS = 200
RING_PERIODS = 2048
REF_CLK_PS = 25000.0
CORNER_STREAM = 1

KEYS = (["t0_ps"] + [f"w{k}" for k in range(CODE_BITS)]
        + ["kv_per_v", "v0_v", "kt_per_c", "temp0_c", "vdd_v", "temp_c"]
        + [f"skew{k}_ps" for k in range(PHASES)]
        + ["sample_delay_ps", "out_delay_ps", "c_switch_lsb", "c45_switch_lsb", "a_switch_lsb", "b_switch_lsb",
           "recovery_pct", "recovery_ns"])

# One cap_cmim unit of 1.15 um has 0.87% sigma of its capacitance: the kit's mismatch model
# (capacitors_mod_mismatch.lib) draws 1% over the square root of the area in um2. The
# switch and wiring mismatch of a unit is left out.
UNIT_SIGMA = 0.0087

# Decode-source switches in LSB after the period start, from the capture bench's table of
# c0/c1 settling and A's change in the design notes (schematic, first circuit), taking A's
# latest change. B is loaded by kit flip-flops like A's, so it takes A's figure. c4/c5 cross
# 1.2 LSB after slot 4 at ff_cold and 6.9 LSB after bp0 at ss_cold (design notes, retime
# latches and the decode slots); tt takes the mean. The sampling instant is about 2 LSB after
# the stop at tt and ff and 300 ps at ss (design notes, narrowing every decision to a
# picosecond), and the outputs are clean 127 ps (tt, ff) and 240 ps (ss) after the flip-flop
# decides (flip-flop block bench).
SWITCHES = {
    "tt": {"c_switch_lsb": 2.03, "c45_switch_lsb": 6.05, "a_switch_lsb": 10.1, "b_switch_lsb": 10.1,
           "sample_delay_ps": 125.0, "out_delay_ps": 127.0},
    "ss_cold": {"c_switch_lsb": 3.07, "c45_switch_lsb": 6.9, "a_switch_lsb": 14.6, "b_switch_lsb": 14.6,
                "sample_delay_ps": 300.0, "out_delay_ps": 240.0},
    "ss_hot": {"c_switch_lsb": 2.77, "c45_switch_lsb": 6.9, "a_switch_lsb": 14.0, "b_switch_lsb": 14.0,
               "sample_delay_ps": 300.0, "out_delay_ps": 240.0},
    "ff_cold": {"c_switch_lsb": 1.39, "c45_switch_lsb": 5.2, "a_switch_lsb": 6.9, "b_switch_lsb": 6.9,
                "sample_delay_ps": 125.0, "out_delay_ps": 127.0},
    "ff_hot": {"c_switch_lsb": 1.47, "c45_switch_lsb": 5.2, "a_switch_lsb": 7.2, "b_switch_lsb": 7.2,
               "sample_delay_ps": 125.0, "out_delay_ps": 127.0},
}

# Plate recovery after a clear, from the recovery run at ss_cold (benches/recovery.py), used at every corner
RECOVERY = {"recovery_pct": 0.40, "recovery_ns": 12.0}


# fitting

def fit_weights(periods):
    """T0 and the six bit weights from the periods at code 0 and at each single bit."""
    codes = [0] + [1 << bit for bit in range(CODE_BITS)]
    missing = [code for code in codes if code not in periods]
    if missing:
        raise MeasureError(f"no period at codes {missing}")
    values = np.array([periods[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"periods must be positive and finite, got {values}")
    t0 = values[0]
    return float(t0), [float(value / t0 - 1) for value in values[1:]]


def sensitivity(nominal, shifted, step):
    """Relative slope of the period per unit of a quantity moved by step (either sign) from nominal."""
    values = np.array([nominal, shifted, step], dtype=float)
    if not np.all(np.isfinite(values)) or nominal <= 0 or shifted <= 0 or step == 0:
        raise MeasureError(f"bad sensitivity inputs {values}")
    return float((shifted - nominal) / (step * nominal))


def inward(value, step, limits):
    """step, or -step where that stays inside the specification's range."""
    return step if value + step <= limits[1] else -step


def ring_period(time, value, level, settle=SETTLE):
    edges = crossings(time, value, level, "rise")
    edges = edges[edges > settle]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after {settle:.3g} s")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def phase_skews(time, phases, settle=SETTLE):
    """Displacement of each boundary k (bp(k) rising through bp(k+4)) from k T/8, against boundary 0.

    phases holds the eight waveforms bp0..bp7. Returns (skews in s, period in s).
    """
    if len(phases) != PHASES:
        raise MeasureError(f"need {PHASES} phases, got {len(phases)}")
    boundaries = [crossings(time, np.asarray(phases[k]) - np.asarray(phases[(k + PHASES // 2) % PHASES]), 0.0, "rise")
                  for k in range(PHASES)]
    reference = boundaries[0][boundaries[0] > settle]
    if len(reference) < 3:
        raise MeasureError(f"only {len(reference)} boundary 0 crossings after {settle:.3g} s")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    skews = []
    for k in range(PHASES):
        if not len(boundaries[k]):
            raise MeasureError(f"boundary {k} never crosses")
        deviations = []
        for start in reference[:-1]:
            expected = start + k * period / PHASES
            nearest = boundaries[k][np.argmin(np.abs(boundaries[k] - expected))]
            if abs(nearest - expected) > period / (2 * PHASES):
                raise MeasureError(f"boundary {k} is {(nearest - expected) * 1e12:.1f} ps from k T/8")
            deviations.append(nearest - expected)
        skews.append(float(np.mean(deviations)))
    return skews, float(period)


def model_period(params, code):
    bits = sum(params[f"w{k}"] for k in range(CODE_BITS) if (code >> k) & 1)
    return (params["t0_ps"] * (1 + bits) * (1 + params["kv_per_v"] * (params["vdd_v"] - params["v0_v"]))
            * (1 + params["kt_per_c"] * (params["temp_c"] - params["temp0_c"])))


# parameter file

def write_params(path, params, comment):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasureError(f"parameters missing: {missing}")
    extra = sorted(set(params) - set(KEYS))
    if extra:
        raise MeasureError(f"unknown parameters: {extra}")
    if not all(math.isfinite(params[key]) for key in KEYS):
        raise MeasureError("a parameter is not a finite number")
    lines = [f"# {line}" for line in comment.splitlines()] + [f"{key} {params[key]:.9g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in KEYS or fields[0] in params:
            raise MeasureError(f"{path}:{number}: not a new known key and one value: {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return params


# search on the model

def mismatched_weights(params, rng):
    """The fitted bit weights, each with the mismatch of its 2^k units."""
    nominal = np.array([params[f"w{k}"] for k in range(CODE_BITS)])
    return nominal * (1 + UNIT_SIGMA * rng.standard_normal(CODE_BITS) / np.sqrt(2.0 ** np.arange(CODE_BITS)))


def seed_draws(params, seeds=SEEDS):
    """One row a seed about the corner's fitted ring: label, T0, w0..w5, ring phase in periods
    and ref_clk offset in ps. T0 is the fitted one, and each bit's weight gets its units' mismatch."""
    rows = []
    for seed in range(seeds):
        rng = np.random.default_rng([CORNER_STREAM, seed])
        weights = mismatched_weights(params, rng)
        rows.append([f"seed{seed}", params["t0_ps"], *weights, rng.uniform(0, RING_PERIODS), rng.uniform(0, REF_CLK_PS)])
    return rows


def bank_draws(params, seeds=SEEDS):
    """As seed_draws, but T0 is drawn so that the target lies between that seed's code 0 and code 63.

    These try the search logic across the whole bank, whatever the corner's ring reaches.
    """
    rows = []
    for seed in range(seeds):
        rng = np.random.default_rng(seed)
        weights = mismatched_weights(params, rng)
        t0 = rng.uniform(TARGET_PS / (1 + weights.sum()), TARGET_PS)
        rows.append([f"bank{seed}", t0, *weights, rng.uniform(0, RING_PERIODS), rng.uniform(0, REF_CLK_PS)])
    return rows


def parse_results(text, labels):
    """{label: (code, count, model period in ps)} from the harness's result lines."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MeasureError(f"garbled result line {line!r}")
        try:
            code, count, period = int(fields[2]), int(fields[3]), float(fields[4])
        except ValueError:
            raise MeasureError(f"garbled result line {line!r}") from None
        if fields[1] in results or fields[1] not in labels:
            raise MeasureError(f"unexpected or repeated result {fields[1]}")
        if not (0 <= code < 2 ** CODE_BITS and count > 0 and period > 0):
            raise MeasureError(f"impossible result {line!r}")
        results[fields[1]] = (code, count, period)
    missing = [label for label in labels if label not in results]
    if missing:
        raise MeasureError(f"no result for {len(missing)} draws, first {missing[0]}")
    return results


def worst_landing(periods, target=TARGET_PS):
    """Largest |T / target - 1| in percent, and its index."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or not len(periods) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasureError("need a list of positive periods")
    errors = np.abs(periods / target - 1) * 100
    index = int(np.argmax(errors))
    return float(errors[index]), index


def search_figures(results, seeds, bank):
    """trim_search's figures from the seeds about the fitted ring, trim_search_bank's from the bank draws."""
    search_error, worst = worst_landing([results[row[0]][2] for row in seeds])
    bank_error, bank_worst = worst_landing([results[row[0]][2] for row in bank])
    codes = [results[row[0]][0] for row in seeds]
    return {"search_error_pct": search_error, "search_worst_seed": worst,
            "search_code_min": min(codes), "search_code_max": max(codes),
            "bank_search_error_pct": bank_error, "bank_search_worst_seed": bank_worst}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise sim.SimulationError(f"{name} is not on the PATH")
    return path


def run_search(folder, params_path, rows):
    draws = folder / "draws.txt"
    draws.write_text("".join(f"{row[0]} " + " ".join(f"{value:.9g}" for value in row[1:]) + "\n" for row in rows))
    binary = folder / "trim_tb.vvp"
    sources = [sim.source_path(name) for name in ("rtl/rebtick_model.sv", "rtl/trim_search.sv", "benches/trim_tb.sv")]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise sim.SimulationError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(binary), f"+rebtick_params={params_path}", f"+draws={draws}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "trim_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise sim.SimulationError(f"the search harness failed (exit {result.returncode}); see trim_tb.log")
    return parse_results(result.stdout, [row[0] for row in rows])


# core runs

def core_run(corner, code, name, vdd=None, temp=None, signals=("v(ph0)",), record=RECORD):
    vdd = corner.vdd if vdd is None else vdd
    body = core_lines(vdd, static_code(code, vdd)) + [initial_state(running_state(vdd))]
    waves = sim.run(corner, name, "\n".join(body), CORE_FILES, list(signals), tstop=f"{record:.4g}", temp=temp)
    return waves, vdd


def core_period(corner, code, name, vdd=None, temp=None, record=RECORD):
    return core_deck.core_period(corner, code, name, temp=temp, tstop=record, settle=SETTLE, vdd=vdd)


def fit_corner(corner):
    if corner.name not in SWITCHES:
        raise MeasureError(f"no decode-source switch figures for corner {corner.name!r}")
    buffered = [f"v(bp{k})" for k in range(PHASES)]
    waves, _ = core_run(corner, 0, "trim_code0", signals=["v(ph0)"] + buffered)
    periods = {0: ring_period(waves["time"], waves["v(ph0)"], corner.vdd / 2)}
    skews, _ = phase_skews(waves["time"], [waves[name] for name in buffered])
    for bit in range(CODE_BITS):
        periods[1 << bit] = core_period(corner, 1 << bit, f"trim_code{1 << bit}")
    t0, weights = fit_weights(periods)

    # One step each for supply and temperature, toward the middle of the specification's
    # range, because a run at -60 C stalled ngspice for minutes.
    supply_step = inward(corner.vdd, SUPPLY_STEP, SUPPLY_RANGE)
    temp_step = inward(corner.temp, TEMP_STEP, TEMP_RANGE)
    supply = core_period(corner, 0, "trim_supply", vdd=corner.vdd + supply_step)
    heat = core_period(corner, 0, "trim_temp", temp=corner.temp + temp_step)

    params = {"t0_ps": t0 * 1e12, **{f"w{k}": weights[k] for k in range(CODE_BITS)},
              "kv_per_v": sensitivity(t0, supply, supply_step), "v0_v": corner.vdd,
              "kt_per_c": sensitivity(t0, heat, temp_step), "temp0_c": corner.temp,
              "vdd_v": corner.vdd, "temp_c": corner.temp,
              **{f"skew{k}_ps": skews[k] * 1e12 for k in range(PHASES)},
              **SWITCHES[corner.name], **RECOVERY}
    return params, periods


def main():
    corner = sim.Corner()
    params, periods = fit_corner(corner)
    params_path = corner.folder / "params.txt"
    write_params(params_path, params, f"Fitted by benches/trim.py at corner {corner.name} on the extracted core")

    nominal = ["fit", params["t0_ps"], *[params[f"w{k}"] for k in range(CODE_BITS)], 0.0, 0.0]
    seeds = seed_draws(params)
    bank = bank_draws(params)
    results = run_search(corner.folder, params_path, [nominal] + seeds + bank)

    code, count, _ = results["fit"]
    extracted = periods[code] if code in periods else core_period(corner, code, f"trim_kept{code}")
    model = model_period(params, code) * 1e-12

    # The kept code may be a fitted one (code 0 at ss), so the model is also held against
    # code 63, where all six weights add up. Its record holds at least four periods.
    top = 2 ** CODE_BITS - 1
    top_model = model_period(params, top) * 1e-12
    top_extracted = core_period(corner, top, "trim_code63", record=SETTLE + 5 * top_model)
    figures = {
        "lsb_ps": extracted / 8 * 1e12,
        **search_figures(results, seeds, bank),
        "model_error_pct": round(abs(model / extracted - 1) * 100, 6),
        "model_error_code63_pct": round(abs(top_model / top_extracted - 1) * 100, 6),
        "code": code,
        "count": count,
        "period_ps": extracted * 1e12,
        "model_period_ps": model * 1e12,
    }
    figures.update({key: params[key] for key in ["t0_ps", *[f"w{k}" for k in range(CODE_BITS)], "kv_per_v", "kt_per_c"]})
    figures["max_skew_ps"] = max(abs(params[f"skew{k}_ps"]) for k in range(PHASES))
    figures["cpu_s"] = sim.cpu_seconds()
    sim.report(figures)


if __name__ == "__main__":
    main()
