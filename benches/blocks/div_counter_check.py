"""Divider bench: the TSPC count stages clocked at 0.85 of the corner's own code-0 ring period."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from core_deck import core_period  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.kit import STDCELLS  # noqa: E402
from rebtick.measure import MeasureError, crossings, gray_count  # noqa: E402

RATIO = 0.85
PERIODS = 16
START = 0.2e-9
EDGE = 30e-12
DIVIDER_FILES = ("cells/phase_buffer.sp", "cells/saff.sp", "cells/tspc_div.sp", "cells/wire_loads.sp")
PAIRS = ("c0", "c1", "c4", "c5")


def divider_lines(vdd, period):
    half = period / 2 - EDGE
    lines = [
        f".include {STDCELLS}",
        f"vsupply vdd 0 {vdd}",
        f"vdiv vdd_div 0 {vdd}",
        "",
        "* ring phases: pulse, 1 kohm, kit inverter and the real phase buffer",
        f"vring0 g0 0 pulse({vdd} 0 {START:.4e} {EDGE:.3e} {EDGE:.3e} {half:.4e} {period:.4e})",
        f"vring4 g4 0 pulse(0 {vdd} {START:.4e} {EDGE:.3e} {EDGE:.3e} {half:.4e} {period:.4e})",
        "rring0 g0 h0 1k",
        "rring4 g4 h4 1k",
        "xring0 k0 h0 vdd 0 sg13g2_inv_2",
        "xring4 k4 h4 vdd 0 sg13g2_inv_2",
        "xbuf0 k0 bp0 vdd 0 phase_buffer",
        "xbuf4 k4 bp4 vdd 0 phase_buffer",
        "",
        "* loads as in the macro: wires and the two phase flip-flops on each phase",
        "xwires bp0 0 0 0 bp4 0 0 0 0 phase_wires",
        "xff0 bp0 bp4 0 q0 qb0 vdd 0 saff",
        "xff4 bp4 bp0 0 q4 qb4 vdd 0 saff",
        "",
        "xdiv bp0 bp4 c0 c0b c1 c1b c4 c4b c5 c5b vdd_div 0 tspc_div",
        "",
        "* the four count flip-flops and the counter's clock buffer with its nine clocks",
        "xfd0 c0 c0b 0 d0 db0 vdd 0 saff",
        "xfd1 c1 c1b 0 d1 db1 vdd 0 saff",
        "xfd2 c4 c4b 0 d2 db2 vdd 0 saff",
        "xfd3 c5 c5b 0 d3 db3 vdd 0 saff",
        "xcount a_clk c1b vdd 0 sg13g2_buf_4",
        "cclocks a_clk 0 20f",
        "",
        ".ic v(c0)=0 v(c1)=0 v(c4)=0 v(c5)=0 " + " ".join(f"v({name})={vdd:g}" for name in ("c0b", "c1b", "c4b", "c5b")),
    ]
    return lines


def level(waves, pair, at):
    """Count of a Gray pair such as ("c1", "c0") at time at, or None while either bit is undecided."""
    bits = []
    for name in pair:
        difference = float(np.interp(at, waves["time"], waves[f"v({name})"] - waves[f"v({name}b)"]))
        if abs(difference) < 0.5 * waves["vdd"]:
            return None
        bits.append(int(difference > 0))
    return gray_count(*bits)


def count_errors(waves, skip=1):
    """Failed checks of the count and of its copy, each period, from the bp0/bp4 crossings.

    Just before the next bp0, c0/c1 must hold a count one above the last period's. The copy
    c4/c5 must still hold the last count just before bp4 rises and have caught up just
    before the next bp0.
    """
    time = waves["time"]
    for name in ("bp0", "bp4"):
        edges = crossings(time, waves[f"v({name})"], waves["vdd"] / 2, "rise")
        if len(edges) < skip + 4:
            raise MeasureError(f"{len(edges)} {name} edges: the clock never reached the dividers")
    difference = waves["v(bp0)"] - waves["v(bp4)"]
    opens = crossings(time, difference, 0.0, "rise")
    halves = crossings(time, difference, 0.0, "fall")
    count_failures, copy_failures, last = [], [], None
    for start, end in zip(opens[skip:], opens[skip + 1:]):
        middle = halves[(halves > start) & (halves < end)]
        if len(middle) != 1:
            raise MeasureError(f"period at {start:.4g} s has {len(middle)} bp4 edges")
        where = f"period at {start * 1e9:.3f} ns"
        count = level(waves, ("c1", "c0"), end - 2e-12)
        held = level(waves, ("c5", "c4"), middle[0] - 2e-12)
        copy = level(waves, ("c5", "c4"), end - 2e-12)
        if count is None:
            count_failures.append(f"{where}: c0 or c1 undecided")
        elif last is not None and count != (last + 1) % 4:
            count_failures.append(f"{where}: count {last} then {count}")
        if count is not None and (held is None or copy is None or copy != count
                                  or (last is not None and held != last)):
            copy_failures.append(f"{where}: copy {held} before bp4 and {copy} at the end, count {count}")
        last = count
    return count_failures, copy_failures


def crossing_lsb(waves, period):
    """Latest crossing of c0 or c1 with its complement after bp0 crosses bp4, in LSB of the test period."""
    time = waves["time"]
    opens = crossings(time, waves["v(bp0)"] - waves["v(bp4)"], 0.0, "rise")
    worst = None
    for name in ("c0", "c1"):
        for edge in crossings(time, waves[f"v({name})"] - waves[f"v({name}b)"], 0.0, "both"):
            before = opens[opens <= edge]
            if len(before) > 1:
                delay = (edge - before[-1]) / (period / 8)
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("c0 and c1 never cross after a bp0 edge")
    return worst


def main():
    corner = sim.Corner()
    fastest = core_period(corner, 0, "code0", tstop=5e-9, settle=1.5e-9)
    period = RATIO * fastest

    signals = ["v(bp0)", "v(bp4)", "i(vdiv)"] + [f"v({name}{side})" for name in PAIRS for side in ("", "b")]
    tstop = START + (PERIODS + 0.5) * period
    waves = sim.run(corner, "divider", "\n".join(divider_lines(corner.vdd, period)), DIVIDER_FILES, signals,
                    tstop=f"{tstop:.6g}", tstep="2p")
    waves["vdd"] = corner.vdd

    errors, copy_errors = count_errors(waves)
    for error in (errors + copy_errors)[:8]:
        print(f"# {error}")
    opens = crossings(waves["time"], waves["v(bp0)"] - waves["v(bp4)"], 0.0, "rise")
    window = (waves["time"] >= opens[2]) & (waves["time"] <= opens[-1])
    power = -np.trapezoid(waves["i(vdiv)"][window], waves["time"][window]) / (opens[-1] - opens[2]) * corner.vdd
    sim.report({
        "count_errors": len(errors),
        "copy_errors": len(copy_errors),
        "ratio": period / fastest,
        "period_ps": period * 1e12,
        "code0_period_ps": fastest * 1e12,
        "c_cross_lsb": crossing_lsb(waves, period),
        "power_uw": power * 1e6,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
