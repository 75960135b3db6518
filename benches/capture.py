"""Capture bench: the whole macro in transistors, trimmed on the core, stopped across its decode boundaries."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, running_state, stop_pwl, trim_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings, decode_fields, decode_fine  # noqa: E402

MACRO_FILES = ("cells/core.sp", "cells/saff_bank.sp", "cells/tspc_load.sp", "cells/wire_loads.sp", "cells/rebtick.sp")
COUNT_BITS = 9
WRAP = 2 ** 14
# outputs are read just after the next stop, before its own result can arrive
READ_AFTER_NEXT = 100e-12
LAST_READ = 1e-9
OUTPUT_LOAD = "5f"
TIMING_STOP = 7e-9
# A starts two counts before its major carry, and B far from A
A_PRESET = 2 ** COUNT_BITS - 2
B_PRESET = 300

PINS = (["stop"] + [f"code{k}" for k in range(CODE_BITS)] + [f"q{k}" for k in range(8)] + [f"d{k}" for k in range(4)]
        + [f"a_cap{k}" for k in range(COUNT_BITS)] + [f"b_cap{k}" for k in range(COUNT_BITS)] + ["cnt_clk"])
OUTPUTS = PINS[1 + CODE_BITS:]


def counter_state(vdd):
    """.ic values that preset A and B inside the coarse counter."""
    from coarse_state import preset_lines
    return preset_lines(A_PRESET, B_PRESET, vdd)


def macro_lines(corner, code, stop_source):
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd}", "xmacro vdd 0 " + " ".join(PINS) + " rebtick"]
    for k in range(CODE_BITS):
        lines += [f"vcode{k} codesrc{k} 0 dc {vdd if (code >> k) & 1 else 0}", f"rcode{k} codesrc{k} code{k} 1k"]

    # stop from the bench through a 100 ohm source
    lines += [f"vstop stopsrc 0 {stop_source}", "rstop stopsrc stop 100"]
    lines += [f"cload_{name} {name} 0 {OUTPUT_LOAD}" for name in OUTPUTS]
    ring = running_state(vdd)
    lines.append(".ic " + " ".join(f"v(xmacro.ph{k})={level:.4g}" for k, level in enumerate(ring)))
    lines += counter_state(vdd)
    return lines


def timing_pass(corner, code):
    """Ring phase, period and the first wrap of L, from the macro running without stops."""
    body = macro_lines(corner, code, stop_pwl([], corner.vdd))
    waves = sim.run(corner, "capture_timing", "\n".join(body), MACRO_FILES,
                    ["v(xmacro.ph0)", "v(xmacro.c1)"], tstop=f"{TIMING_STOP:.4g}", tstep="10p")
    rises = crossings(waves["time"], waves["v(xmacro.ph0)"], corner.vdd / 2, "rise")
    rises = rises[rises > 1.5e-9]
    if len(rises) < 5:
        raise MeasureError(f"the macro's ring gave {len(rises)} edges after 1.5 ns")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    wraps = crossings(waves["time"], waves["v(xmacro.c1)"], corner.vdd / 2, "fall")
    wraps = wraps[wraps > rises[0]]
    if len(wraps) < 2:
        raise MeasureError(f"c1 fell {len(wraps)} times in {TIMING_STOP:.3g} s: the divider does not count")
    # the second wrap is A's major carry
    start = rises[rises < wraps[1]][-1]
    return start, period


def schedule(start, period):
    """Stops as (name, period index from the major carry, phase in LSB), split over two runs."""
    # the output latches power up undecided, so a first stop decides them before the record
    runs = {"a": [("warm_up", -3, 4.0), ("carry_p2", 0, 2.5), ("carry_p15", 1, 7.5), ("carry_p31", 3, 7.5)],
            "b": [("warm_up", -3, 4.0), ("carry_p3", 0, 3.5), ("carry_p16", 2, 0.5), ("carry_p32", 4, 0.5)]}
    margin = 10e-12 / (period / 8)
    # one stop on each side of the slot 2/3 switch in every period of a c1 cycle (L = 2, 1, 0, 3)
    for index in (6, 9, 12, 15):
        runs["a"].append((f"slot2_L{index % 4}", index, 3 - margin))
        runs["b"].append((f"slot3_L{index % 4}", index, 3 + margin))
    for step in range(16):
        runs["a" if step % 2 == 0 else "b"].append((f"sweep{step:02d}", 17 + 2 * (step // 2), (step + 0.5) / 2))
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
    signals = ["v(stop)", "v(xmacro.ph0)", "v(xmacro.bp0)", "v(xmacro.c0)", "v(xmacro.c1)", "i(vsupply)"]
    signals += [f"v({name})" for name in OUTPUTS]
    tstop = times[-1] + LAST_READ + 50e-12
    waves = sim.run(corner, f"capture_{run}", "\n".join(body), MACRO_FILES, signals, tstop=f"{tstop:.6g}", tstep="10p")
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
    """Latest change of c0 and c1 after a rising edge of bp0, in LSB."""
    clock = crossings(waves["time"], waves["v(xmacro.bp0)"], vdd / 2, "rise")
    worst = 0.0
    for name in ("v(xmacro.c0)", "v(xmacro.c1)"):
        for edge in crossings(waves["time"], waves[name], vdd / 2, "both"):
            before = clock[clock <= edge]
            if len(before):
                worst = max(worst, edge - before[-1])
    return worst / (period / 8)


def average_power(time, current, vdd, start):
    """Time-averaged supply power from start to the end of the record (ngspice's current is negative)."""
    time, current = np.asarray(time), np.asarray(current)
    window = time >= start
    if window.sum() < 2 or time[-1] - start <= 0:
        raise MeasureError(f"no supply record after {start:.4g} s")
    span = time[window][-1] - time[window][0]
    return -float(np.trapezoid(current[window], time[window])) / span * vdd


def wrapped(value):
    return (value + WRAP / 2) % WRAP - WRAP / 2


def capture_figures(records, start, lsb):
    """Bubbles, reversals over the stop sweep, and the worst code error with its offset removed.

    Each record holds the captured bits, the stop time and the stop's scheduled period index and
    phase; sweep records are named sweepNN.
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
    offset = float(np.median(errors))
    return {"bubbles": bubbles, "reversals": reversals, "error_lsb": max(abs(error - offset) for error in errors)}


def main():
    corner = sim.Corner()
    code, core_period = trim_code(corner)
    start, period = timing_pass(corner, code)
    lsb = period / 8
    runs = schedule(start, period)

    records, power, settle = [], [], 0.0
    for run, stops in runs.items():
        waves, found = capture_run(corner, code, run, stops)
        records += found
        power.append(average_power(waves["time"], waves["i(vsupply)"], corner.vdd, stops[1][3]))
        settle = max(settle, settle_lsb(waves, corner.vdd, period))

    for record in sorted(records, key=lambda item: item["stop"]):
        fields = decode_fields(record["q"], record["d"], record["a"], record["b"]) if decode_fine(record["q"]) is not None else None
        print(f"# {record['name']:12s} p={8 * record['index'] + record['phase']:7.2f} q={''.join(map(str, record['q']))} "
              f"d={''.join(map(str, record['d']))} a={record['a']} b={record['b']} "
              f"timestamp={fields['timestamp'] if fields else 'bubble'}")
    figures = capture_figures(records, start, lsb)
    sim.report({
        **figures,
        "power_mw": float(np.mean(power)) * 1e3,
        "captures": len(records),
        "trim_code": code,
        "period_ps": period * 1e12,
        "core_period_ps": core_period * 1e12,
        "c_settle_lsb": settle,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
