#!/usr/bin/env python3
"""TSPC divider and coarse counter check, driven by real clock edges."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
from rebtick.kit import CORNERS, PDK_ROOT, SPICEINIT, STDCELLS, lib_lines  # noqa: E402
from rebtick.measure import MeasureError, crossings, read_wrdata  # noqa: E402

# name: corner, ring period
CASES = {
    "tt": ("tt", 500e-12),
    "ss_hot": ("ss_hot", 500e-12),
    "ff_cold_fast": ("ff_cold", 190e-12),
    "ss_hot_slow": ("ss_hot", 1.3e-9),
}

STEP = "5p"
BITS = 9
A_START = 510
B_START = 100
EDGES = 29
# cclk rises CAPTURE_AT periods after bp0 edge n (counted from 0), so L = 2, 0, 3, 1, 0, 2
CAPTURE_EDGES = (5, 7, 10, 12, 15, 17)
CAPTURE_AT = 0.7
CAPTURE_FALL = 1.3
POWER_EDGES = (20, 28)

# two StrongARM inputs on every bp net besides the TSPC clocks
BP_LOAD = "6f"
OUT_LOAD = "5f"
CNT_CLK_LOAD = "5f"
CAP_LOAD = "2f"

DIV_PORTS = ("c0", "c0b", "c1", "c1b", "c4", "c4b", "c5", "c5b")
NODES = (["bp0", "bp4", "cclk", *DIV_PORTS]
         + [f"xcc.a{i}" for i in range(BITS)] + [f"xcc.b{i}" for i in range(BITS)]
         + [f"a_cap{i}" for i in range(BITS)] + [f"b_cap{i}" for i in range(BITS)])
CURRENTS = {"idiv": "vdiv", "icnt": "vcnt", "iclk0": "vclk0", "iclk4": "vclk4"}
NAMES = NODES + list(CURRENTS)
VECTORS = [f"v({n})" for n in NODES] + [f"i({s})" for s in CURRENTS.values()]


class BenchError(Exception):
    pass


def flop_ic(inst, value, vdd):
    """Node sets that hold a kit dfrbp/dfrbpq at Q = value in both latches."""
    q = vdd if value else 0.0
    nq = vdd - q
    return [f"v({inst}.net5)={q:g}", f"v({inst}.net4)={q:g}",
            f"v({inst}.net2)={nq:g}", f"v({inst}.net6)={nq:g}"]


def cclk_pwl(period, start, vdd):
    """Pulse-source level before the cclk driver, one pulse per capture."""
    edge = 30e-12
    points = [(0.0, 0.0)]
    for n in CAPTURE_EDGES:
        rise = start + (n + CAPTURE_AT) * period
        fall = start + (n + CAPTURE_FALL) * period
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def deck(corner, period, start):
    vdd, temp = CORNERS[corner].vdd, CORNERS[corner].temp
    stop = start + (EDGES + 0.5) * period
    a_ports = " ".join(f"a_cap{i}" for i in range(BITS))
    b_ports = " ".join(f"b_cap{i}" for i in range(BITS))

    ic = [f"v({p})={0 if p in ('c0', 'c1', 'c4', 'c5') else vdd:g}" for p in DIV_PORTS]
    for i in range(BITS):
        ic += flop_ic(f"xcc.xa{i}", (A_START >> i) & 1, vdd)
        ic += flop_ic(f"xcc.xb{i}", (B_START >> i) & 1, vdd)
        ic += flop_ic(f"xcc.xca{i}", 0, vdd)
        ic += flop_ic(f"xcc.xcb{i}", 0, vdd)

    lines = [
        f"* div_counter_check {corner} {period * 1e12:.0f} ps",
        *lib_lines(corner),
        f".include {STDCELLS}",
        f".include {REPO}/cells/phase_buffer.sp",
        f".include {REPO}/cells/tspc_div.sp",
        f".include {REPO}/cells/coarse_counter.sp",
        f".temp {temp}",
        ".options method=gear reltol=1e-4",
        "",
        "* supplies, split so each block's power can be read",
        f"vdrv vdd_drv 0 {vdd}",
        f"vdiv vdd_div 0 {vdd}",
        f"vcnt vdd_cnt 0 {vdd}",
        "",
        "* ring phases: source resistor, one kit inverter, the real phase buffer",
        "* bp0 starts low so the preset L = 0 is a settled state",
        f"vring0 g0 0 pulse({vdd} 0 {start:.4e} 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
        f"vring4 g4 0 pulse(0 {vdd} {start:.4e} 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
        "rring0 g0 h0 1k",
        "rring4 g4 h4 1k",
        "xring0 k0 h0 vdd_drv 0 sg13g2_inv_2",
        "xring4 k4 h4 vdd_drv 0 sg13g2_inv_2",
        "xbuf0 k0 bp0 vdd_drv 0 phase_buffer",
        "xbuf4 k4 bp4 vdd_drv 0 phase_buffer",
        f"cbp0 bp0 0 {BP_LOAD}",
        f"cbp4 bp4 0 {BP_LOAD}",
        "* zero-volt ammeters into the divider clock pins",
        "vclk0 bp0 bp0_div 0",
        "vclk4 bp4 bp4_div 0",
        "",
        "* capture clock: source resistor and two kit inverters",
        f"vcap gc 0 pwl({cclk_pwl(period, start, vdd)})",
        "rcap gc hc 1k",
        "xcap0 kc hc vdd_drv 0 sg13g2_inv_2",
        "xcap1 cclk kc vdd_drv 0 sg13g2_inv_8",
        "",
        "* blocks under test",
        f"xdiv bp0_div bp4_div {' '.join(DIV_PORTS)} vdd_div 0 tspc_div",
        f"xcc c1 cclk {a_ports} {b_ports} cnt_clk vdd_cnt 0 coarse_counter",
        "",
        "* comparator inputs and readout",
    ]
    lines += [f"cl_{p} {p} 0 {OUT_LOAD}" for p in DIV_PORTS]
    lines += [f"cl_cnt cnt_clk 0 {CNT_CLK_LOAD}"]
    lines += [f"cl_{p} {p} 0 {CAP_LOAD}" for p in a_ports.split() + b_ports.split()]
    lines += ["", "* L = 0, A near its carry, B unlike A, captures cleared"]
    lines += [".ic " + " ".join(ic[i:i + 6]) for i in range(0, len(ic), 6)]
    lines += [
        "",
        f".tran {STEP} {stop:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, period):
    start = 0.2e-9 + period
    folder = Path(tempfile.mkdtemp(prefix="div_counter_"))
    try:
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck(corner, period, start))
        began = time.time()
        env = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)}
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, env=env)
        elapsed = time.time() - began
        out = folder / "waves.txt"
        if run.returncode != 0 or not out.exists():
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
            raise BenchError(f"{corner}: ngspice failed\n{tail}")
        try:
            data = read_wrdata(out, VECTORS)
        except MeasureError as error:
            raise BenchError(f"{corner}: {error}") from None
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    waves = {name: data[vector] for name, vector in zip(NAMES, VECTORS)}
    return data["time"], waves, elapsed


def word(t, waves, prefix, at, vdd):
    return sum(int(np.interp(at, t, waves[f"{prefix}{i}"]) > vdd / 2) << i for i in range(BITS))


def settled(t, waves, prefix, at, vdd):
    return all(abs(np.interp(at, t, waves[f"{prefix}{i}"]) - vdd / 2) > 0.35 * vdd
               for i in range(BITS))


def pair_timing(t, waves, bit, edges, vdd):
    """Worst differential crossing, later single-ended crossing, 10 % settle and skew."""
    plus, minus = waves[bit], waves[bit + "b"]
    worst = dict(cross=0.0, mid=0.0, settle=0.0, skew=0.0)
    for here, after in zip(edges[:-1], edges[1:]):
        window = (t >= here) & (t <= after)
        tw, p, n = t[window], plus[window], minus[window]
        diff = p - n
        if np.sign(diff[0]) == np.sign(diff[-1]):
            continue
        flips = crossings(tw, diff, 0.0, "both")
        mids = [crossings(tw, v, vdd / 2, "both") for v in (p, n)]
        if not len(flips) or not all(len(m) for m in mids):
            raise BenchError(f"{bit}: no clean crossing after {here * 1e9:.3f} ns")
        moving = (np.abs(p - p[-1]) > 0.1 * vdd) | (np.abs(n - n[-1]) > 0.1 * vdd)
        worst["cross"] = max(worst["cross"], flips[-1] - here)
        worst["mid"] = max(worst["mid"], mids[0][-1] - here, mids[1][-1] - here)
        worst["settle"] = max(worst["settle"], tw[moving][-1] - here)
        worst["skew"] = max(worst["skew"], abs(mids[0][-1] - mids[1][-1]))
    if worst["mid"] == 0.0:
        raise BenchError(f"{bit}: never switched")
    return worst


def check(name, corner, period):
    vdd = CORNERS[corner].vdd
    t, waves, elapsed = simulate(corner, period)
    figures = {}
    errors = []

    edges0 = crossings(t, waves["bp0"], vdd / 2, "rise")
    edges4 = crossings(t, waves["bp4"], vdd / 2, "rise")
    if len(edges0) < EDGES:
        raise BenchError(f"{name}: only {len(edges0)} bp0 edges")
    edges0 = edges0[:EDGES]

    # divider: just after edge n (from 0) L still reads n mod 4, c5 c4 repeat it half a period later
    for n in range(1, EDGES - 1):
        at = edges0[n] + 5e-12
        later = edges4[edges4 > edges0[n]]
        if not len(later):
            break
        at4 = later[0] + 5e-12
        level = {}
        for bit, moment in (("c0", at), ("c1", at), ("c4", at4), ("c5", at4)):
            diff = np.interp(moment, t, waves[bit]) - np.interp(moment, t, waves[bit + "b"])
            if abs(diff) < 0.5 * vdd:
                errors.append(f"{bit} unsettled at {moment * 1e9:.3f} ns")
            level[bit] = int(diff > 0)
        count = 2 * level["c1"] + level["c0"]
        retimed = 2 * level["c5"] + level["c4"]
        if count != n % 4:
            errors.append(f"L = {count} after edge {n}, expected {n % 4}")
        if retimed != count:
            errors.append(f"c5 c4 = {retimed} after edge {n}, expected {count}")

    # B at the end of L = 1 and both at the end of L = 3, where neither may be moving
    for n in range(1, EDGES):
        if n % 2 == 0 or n == 1:
            continue
        at = edges0[n] - 5e-12
        expected = (A_START + n // 4) % 512
        a_value, b_value = word(t, waves, "xcc.a", at, vdd), word(t, waves, "xcc.b", at, vdd)
        if not settled(t, waves, "xcc.b", at, vdd):
            errors.append(f"B unsettled before edge {n}")
        if n % 4 == 1 and b_value != (expected - 1) % 512:
            errors.append(f"B = {b_value} in L = 1 before edge {n}, A should be {expected}")
        if n % 4 == 3:
            if not settled(t, waves, "xcc.a", at, vdd):
                errors.append(f"A unsettled before edge {n}")
            if a_value != expected or b_value != a_value:
                errors.append(f"A = {a_value}, B = {b_value} in L = 3 before edge {n}, "
                              f"expected {expected}")

    # captures
    cclk_edges = crossings(t, waves["cclk"], vdd / 2, "rise")
    if len(cclk_edges) != len(CAPTURE_EDGES):
        raise BenchError(f"{name}: {len(cclk_edges)} cclk edges")
    for k, clock in enumerate(cclk_edges):
        read = clock + 1.5 * period
        count = 2 * int(np.interp(clock, t, waves["c1"]) > np.interp(clock, t, waves["c1b"])) \
            + int(np.interp(clock, t, waves["c0"]) > np.interp(clock, t, waves["c0b"]))
        a_cap, b_cap = word(t, waves, "a_cap", read, vdd), word(t, waves, "b_cap", read, vdd)
        for prefix, got in (("xcc.a", a_cap), ("xcc.b", b_cap)):
            nearby = np.concatenate([crossings(t, waves[f"{prefix}{i}"], vdd / 2, "both")
                                     for i in range(BITS)])
            if np.any(np.abs(nearby - clock) < 150e-12):
                continue
            want = word(t, waves, prefix, clock, vdd)
            if got != want:
                errors.append(f"capture {k}: {prefix} captured {got}, held {want}")
        wraps = np.sum(edges0[3::4] < clock)
        expected = (A_START + wraps) % 512
        decoded = a_cap if count >= 2 else (b_cap + 1) % 512
        if decoded != expected:
            errors.append(f"capture {k} in L = {count}: decoded {decoded}, expected {expected}")
    figures["captures"] = len(cclk_edges)

    # settle of each pair after its own clock
    first = edges0[0]
    for bit, edges in (("c0", edges0), ("c1", edges0), ("c4", edges4[edges4 > first])):
        worst = pair_timing(t, waves, bit, edges, vdd)
        figures[f"{bit}_settle_ps"] = worst["settle"] * 1e12
        figures[f"{bit}_cross_ps"] = worst["mid"] * 1e12
        figures[f"{bit}_diff_cross_ps"] = worst["cross"] * 1e12
        figures[f"{bit}_skew_ps"] = worst["skew"] * 1e12
    worst = pair_timing(t, waves, "c5", edges4[edges4 > first], vdd)
    figures["c5_settle_ps"] = worst["settle"] * 1e12
    figures["c5_cross_ps"] = worst["mid"] * 1e12

    # A change window after each c1 fall, at the capture flip-flop inputs, and what is left
    # of L = 0 and 1 (for A) or L = 2 and 3 (for B) once the register has settled
    def moves(prefix):
        return np.sort(np.concatenate([crossings(t, waves[f"{prefix}{i}"], vdd / 2, "both")
                                       for i in range(BITS)]))

    a_moves, b_moves = moves("xcc.a"), moves("xcc.b")
    early, late, margins = [], [], []
    for clock, prefix, changes, spans in (("fall", "a", a_moves, edges0[1::4]),
                                          ("rise", "b", b_moves, edges0[3::4])):
        steps = crossings(t, waves["c1"], vdd / 2, clock)
        for step in steps[(steps > first) & (steps < t[-1] - 3 * period)]:
            after = changes[(changes > step) & (changes < step + 3 * period)] - step
            if not len(after):
                errors.append(f"{prefix.upper()} did not move after the c1 {clock} at "
                              f"{step * 1e9:.3f} ns")
                continue
            if prefix == "a":
                early.append(after.min())
                late.append(after.max())
            deadline = spans[spans > step]
            if len(deadline):
                margins.append((prefix, deadline[0] - step - after.max()))
    if not early:
        raise BenchError(f"{name}: no c1 falls")
    figures["a_window_first_ps"] = min(early) * 1e12
    figures["a_window_last_ps"] = max(late) * 1e12
    for prefix in ("a", "b"):
        figures[f"{prefix}_margin_ps"] = min(m for p, m in margins if p == prefix) * 1e12

    # power with no captures running
    low, high = edges0[POWER_EDGES[0]], edges0[POWER_EDGES[1]]
    window = (t >= low) & (t <= high)
    for label, current in (("div", "idiv"), ("counter", "icnt")):
        energy = -np.trapezoid(waves[current][window], t[window]) * vdd
        figures[f"power_{label}_uw"] = energy / (high - low) * 1e6
    figures["power_uw"] = figures["power_div_uw"] + figures["power_counter_uw"]

    # clock input of one TSPC stage, from the charge on each rising edge
    for label, edges, current in (("bp0", edges0, "iclk0"), ("bp4", edges4, "iclk4")):
        charges = []
        for edge in edges[2:-2]:
            span = (t >= edge - 0.2 * period) & (t <= edge + 0.3 * period)
            charges.append(np.trapezoid(waves[current][span], t[span]))
        figures[f"clock_cap_{label}_ff"] = np.mean(charges) / vdd / 2 * 1e15

    figures["count_errors"] = len(errors)
    figures["runtime_s"] = elapsed
    return name, figures, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help=f"any of {', '.join(CASES)}; all by default")
    args = parser.parse_args()
    unknown = set(args.cases) - set(CASES)
    if unknown:
        parser.error(f"unknown case {', '.join(sorted(unknown))}")
    args.cases = args.cases or list(CASES)
    failed = False
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(check, name, *CASES[name]) for name in args.cases]
        for job in jobs:
            try:
                name, figures, errors = job.result()
            except (BenchError, MeasureError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
                continue
            for key, value in figures.items():
                text = f"{value:.1f}" if isinstance(value, float) else str(value)
                print(f"{name}.{key} = {text}")
            for error in errors[:10]:
                print(f"{name}: {error}", file=sys.stderr)
            failed |= bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
