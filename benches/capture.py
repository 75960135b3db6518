"""Capture bench: the whole macro in transistors, trimmed on the core, stopped across its decode boundaries."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from coarse_state import COUNT_BITS, preset_lines  # noqa: E402
from core_deck import CODE_BITS, code_lines, running_state, static_code, stop_lines, stop_pwl, trim_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings, decode_fields, decode_fine  # noqa: E402

MACRO_FILES = ("cells/saff_bank.sp", "cells/tspc_load.sp", "cells/wire_loads.sp", "cells/rebtick.sp")
WRAP = 2 ** 14
# outputs are read just after the next stop, before its own result can arrive
READ_AFTER_NEXT = 60e-12
LAST_READ = 1e-9
OUTPUT_LOAD = "5f"
TIMING_STOP = 7e-9
# A starts three counts before its major carry, and B far from A
A_PRESET = 2 ** COUNT_BITS - 3
B_PRESET = 300

PINS = (["stop"] + [f"code{k}" for k in range(CODE_BITS)] + [f"q{k}" for k in range(8)] + [f"d{k}" for k in range(4)]
        + [f"a_cap{k}" for k in range(COUNT_BITS)] + [f"b_cap{k}" for k in range(COUNT_BITS)] + ["cnt_clk"])
OUTPUTS = PINS[1 + CODE_BITS:]


# The operating point with the ring and counter held by .ic fails at ss_hot after minutes of
# gmin and source stepping, so the macro's transients start from .ic with uic: every other node
# starts at ground, as at power-up.


def macro_lines(corner, code, stop_source):
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd}", "xmacro vdd 0 " + " ".join(PINS) + " rebtick"]
    lines += code_lines(static_code(code, vdd)) + stop_lines(stop_source)
    lines += [f"cload_{name} {name} 0 {OUTPUT_LOAD}" for name in OUTPUTS]
    ring = running_state(vdd)
    lines.append(".ic " + " ".join(f"v(xmacro.ph{k})={level:.4g}" for k, level in enumerate(ring)))
    lines += preset_lines(A_PRESET, B_PRESET, vdd)
    return lines


def timing_pass(corner, code):
    """Ring phase and period, and the ph0 edge that opens the period of A's major carry."""
    body = macro_lines(corner, code, stop_pwl([], corner.vdd))
    waves = sim.run(corner, "capture_timing", "\n".join(body), MACRO_FILES,
                    ["v(xmacro.ph0)", "v(xmacro.c1)", "v(xmacro.xcount.a8)"], tstop=f"{TIMING_STOP:.4g}", tstep="10p", uic=True)
    half = corner.vdd / 2
    rises = crossings(waves["time"], waves["v(xmacro.ph0)"], half, "rise")
    steady = rises[rises > 1.5e-9]
    if len(steady) < 5:
        raise MeasureError(f"the macro's ring gave {len(steady)} edges after 1.5 ns")
    period = (steady[-1] - steady[0]) / (len(steady) - 1)
    carry = crossings(waves["time"], waves["v(xmacro.xcount.a8)"], half, "fall")
    wraps = crossings(waves["time"], waves["v(xmacro.c1)"], half, "fall")
    if len(carry) != 1 or not len(wraps):
        raise MeasureError(f"A's top bit fell {len(carry)} times in {TIMING_STOP:.3g} s: the counter did not carry once")
    wrap = wraps[wraps < carry[0]]
    opening = rises[rises < wrap[-1]] if len(wrap) else []
    if not len(opening) or opening[-1] < 1.5e-9 + 3 * period:
        raise MeasureError("the major carry comes too early for the first stops")
    return opening[-1], period


def sweep_schedule(start, period):
    """Sixteen stops half an LSB apart across one period, one every two periods after the carry."""
    stops = [("warm_up", -3, 4.0)]
    stops += [(f"sweep{step:02d}", 2 + 2 * step, (step + 0.25) / 2) for step in range(16)]
    return [(name, index, phase, start + (index + phase / 8) * period) for name, index, phase in stops]


def calibration(records):
    """Stop phase in LSB against the code it gives, as ts - 8 n from the sweep records."""
    sweep = sorted((r for r in records if r["name"].startswith("sweep")), key=lambda item: item["phase"])
    if len(sweep) != 16 or any(r["timestamp"] is None for r in sweep):
        raise MeasureError("the calibration sweep has bubbles or missing captures")
    return [(r["phase"], int(wrapped(r["timestamp"] - 8 * r["index"]))) for r in sweep]


def straddle(points, code):
    """Stops (period index, phase) seen to give code and code + 1, from adjacent sweep points."""
    extended = points + [(phase + 8, level + 8) for phase, level in points]
    for (phase, level), (next_phase, next_level) in zip(extended, extended[1:]):
        if level % 8 == code % 8 and next_level % 8 == (code + 1) % 8:
            return ((code - level) // 8, phase), ((code + 1 - next_level) // 8, next_phase)
    raise MeasureError(f"no pair of sweep stops straddles the step to code {code + 1}")


def boundary_schedule(points, start, period):
    """Stops on both sides of the A/B halves at the major carry and of the slot 2/3 switch in every L.

    Codes count LSB from the start of the major carry's period: p = 2|3, 15|16 and 31|32 there,
    then the 2|3 step in the periods with L = 1, 2 and 3.
    """
    runs = {"before": [("warm_up", -3, 4.0)], "after": [("warm_up", -3, 4.0)]}
    for code in (2, 15, 31, 8 * 5 + 2, 8 * 10 + 2, 8 * 15 + 2):
        before, after = straddle(points, code)
        label = f"p{code}" if code < 32 else f"slot23_L{(code // 8) % 4}"
        runs["before"].append((f"{label}_before", *before))
        runs["after"].append((f"{label}_after", *after))
    return {run: [(name, index, phase, start + (index + phase / 8) * period) for name, index, phase in stops]
            for run, stops in runs.items()}


def bit(waves, name, at, vdd):
    if not waves["time"][0] <= at <= waves["time"][-1]:
        raise MeasureError(f"{name} read at {at:.4g} s, outside the record")
    value = float(np.interp(at, waves["time"], waves[f"v({name})"]))
    if 0.15 * vdd < value < 0.85 * vdd:
        raise MeasureError(f"{name} is {value:.3f} V at {at:.4g} s, not a logic level")
    return int(value > vdd / 2)


def capture_run(corner, code, run, stops):
    times = [stop[3] for stop in stops]
    body = macro_lines(corner, code, stop_pwl(times, corner.vdd))
    signals = ["v(stop)", "v(xmacro.ph0)", "v(xmacro.bp0)", "v(xmacro.bp4)", "i(vsupply)"]
    signals += [f"v(xmacro.{name})" for name in ("c0", "c0b", "c1", "c1b")]
    signals += [f"v({name})" for name in OUTPUTS]
    signals += [f"v(xmacro.xcount.a{k})" for k in range(COUNT_BITS)]
    tstop = times[-1] + LAST_READ + 50e-12
    waves = sim.run(corner, f"capture_{run}", "\n".join(body), MACRO_FILES, signals, tstop=f"{tstop:.6g}", tstep="10p", uic=True)
    edges = crossings(waves["time"], waves["v(stop)"], corner.vdd / 2, "rise")
    if len(edges) != len(stops):
        raise MeasureError(f"run {run}: {len(edges)} stop edges for {len(stops)} stops")
    records = []
    reads = list(edges[1:] + READ_AFTER_NEXT) + [edges[-1] + LAST_READ]
    for (name, index, phase, _), edge, at in zip(stops, edges, reads):
        if name == "warm_up":
            continue
        q = [bit(waves, f"q{k}", at, corner.vdd) for k in range(8)]
        d = [bit(waves, f"d{k}", at, corner.vdd) for k in range(4)]
        a = sum(bit(waves, f"a_cap{k}", at, corner.vdd) << k for k in range(COUNT_BITS))
        b = sum(bit(waves, f"b_cap{k}", at, corner.vdd) << k for k in range(COUNT_BITS))
        records.append({"name": name, "index": index, "phase": phase, "stop": edge, "q": q, "d": d, "a": a, "b": b})
    return waves, records


def settle_lsb(waves, vdd, period):
    """Latest crossing of c0 or c1 with its complement after bp0 crosses bp4, in LSB.

    These are the crossings the divider flip-flops compare, against the one the phase flip-flops see.
    """
    clock = crossings(waves["time"], waves["v(xmacro.bp0)"] - waves["v(xmacro.bp4)"], 0.0, "rise")
    worst = None
    for name in ("c0", "c1"):
        difference = waves[f"v(xmacro.{name})"] - waves[f"v(xmacro.{name}b)"]
        for edge in crossings(waves["time"], difference, 0.0, "both"):
            before = clock[clock <= edge]
            if len(before):
                delay = edge - before[-1]
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("c0 and c1 never cross their complements after bp0")
    return worst / (period / 8)


def average_power(time, current, vdd, start):
    """Time-averaged supply power from start to the end of the record (ngspice's current is negative)."""
    time, current = np.asarray(time), np.asarray(current)
    window = time >= start
    if window.sum() < 2 or time[-1] - start <= 0:
        raise MeasureError(f"no supply record after {start:.4g} s")
    span = time[window][-1] - time[window][0]
    return -float(np.trapezoid(current[window], time[window])) / span * vdd


def a_window_lsb(waves, vdd, period):
    """Earliest and latest change of any bit of A after each wrap, in LSB from the ph0 edge opening the period."""
    opening = crossings(waves["time"], waves["v(xmacro.ph0)"], vdd / 2, "rise")
    wraps = crossings(waves["time"], waves["v(xmacro.c1)"], vdd / 2, "fall")
    changes = np.sort(np.concatenate([crossings(waves["time"], waves[f"v(xmacro.xcount.a{k})"], vdd / 2, "both")
                                      for k in range(COUNT_BITS)]))
    earliest, latest = [], []
    for wrap in wraps:
        start = opening[opening < wrap]
        after = changes[(changes > wrap) & (changes < wrap + 2 * period)]
        if len(start) and len(after):
            earliest.append((after[0] - start[-1]) / (period / 8))
            latest.append((after[-1] - start[-1]) / (period / 8))
    if not latest:
        raise MeasureError("no change of A after any wrap")
    return min(earliest), max(latest)


def wrapped(value):
    return (value + WRAP / 2) % WRAP - WRAP / 2


def capture_figures(records, start, lsb):
    """Bubbles, reversals, and the worst code error with its offset removed.

    Each record holds the captured bits, the stop time and the stop's scheduled period index and
    phase. Sweep records are named sweepNN and must rise with their phase once 8 LSB a period is
    taken out; boundary records come in NAME_before and NAME_after pairs that must step up.
    """
    bubbles, errors = 0, []
    for record in records:
        if decode_fine(record["q"]) is None:
            bubbles += 1
            record["timestamp"] = None
            continue
        record["timestamp"] = decode_fields(record["q"], record["d"], record["a"], record["b"])["timestamp"]
        errors.append(wrapped(record["timestamp"] - (record["stop"] - start) / lsb))
    if not errors:
        raise MeasureError("no capture decoded")

    sweep = sorted((r for r in records if r["name"].startswith("sweep")), key=lambda item: item["phase"])
    if len(sweep) < 2:
        raise MeasureError(f"{len(sweep)} sweep captures")
    if any(r["timestamp"] is None for r in sweep):
        reversals = sum(r["timestamp"] is None for r in sweep)
    else:
        unwrapped = [wrapped(r["timestamp"] - 8 * r["index"] - sweep[0]["timestamp"]) for r in sweep]
        reversals = sum(later < earlier for earlier, later in zip(unwrapped, unwrapped[1:]))
    # each boundary pair must step up, whatever the stop times between them
    pairs = {}
    for record in records:
        for side in ("_before", "_after"):
            if record["name"].endswith(side):
                pairs.setdefault(record["name"][:-len(side)], {})[side] = record
    for label, pair in pairs.items():
        if len(pair) != 2:
            raise MeasureError(f"boundary {label} has one side only")
        before, after = pair["_before"]["timestamp"], pair["_after"]["timestamp"]
        if before is None or after is None or wrapped(after - before) < 0:
            reversals += 1
    offset = float(np.median(errors))
    return {"bubbles": bubbles, "reversals": reversals, "error_lsb": max(abs(error - offset) for error in errors)}


def decode_records(records):
    for record in records:
        fine = decode_fine(record["q"])
        record["timestamp"] = None if fine is None else decode_fields(
            record["q"], record["d"], record["a"], record["b"])["timestamp"]


def main():
    corner = sim.Corner()
    code, core_period = trim_code(corner)
    start, period = timing_pass(corner, code)
    lsb = period / 8

    waves, records = capture_run(corner, code, "sweep", sweep_schedule(start, period))
    decode_records(records)
    power = [average_power(waves["time"], waves["i(vsupply)"], corner.vdd, records[0]["stop"])]
    settle = [settle_lsb(waves, corner.vdd, period)]
    window = [a_window_lsb(waves, corner.vdd, period)]
    try:
        points = calibration(records)
    except MeasureError as error:
        print(f"# boundary stops not run: {error}")
        points = None
    for run, stops in (boundary_schedule(points, start, period).items() if points else ()):
        waves, found = capture_run(corner, code, run, stops)
        decode_records(found)
        records += found
        power.append(average_power(waves["time"], waves["i(vsupply)"], corner.vdd, found[0]["stop"]))
        settle.append(settle_lsb(waves, corner.vdd, period))
        window.append(a_window_lsb(waves, corner.vdd, period))

    for record in sorted(records, key=lambda item: item["stop"]):
        print(f"# {record['name']:16s} n={record['index']:3d} phase={record['phase']:5.2f} "
              f"q={''.join(map(str, record['q']))} d={''.join(map(str, record['d']))} "
              f"a={record['a']} b={record['b']} timestamp={record['timestamp']}")
    figures = capture_figures(records, start, lsb)
    sim.report({
        **figures,
        "power_mw": float(np.mean(power)) * 1e3,
        "captures": len(records),
        "trim_code": code,
        "period_ps": period * 1e12,
        "core_period_ps": core_period * 1e12,
        "c_settle_lsb": max(settle),
        "a_change_first_lsb": min(item[0] for item in window),
        "a_change_last_lsb": max(item[1] for item in window),
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
