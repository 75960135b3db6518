#!/usr/bin/env python3
"""StrongARM flip-flop and capture bank check at tt and ss_hot."""

import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
from rebtick.kit import CORNERS, PDK_ROOT, SPICEINIT, STDCELLS, lib_lines  # noqa: E402
from rebtick.measure import MeasureError, crossings, read_wrdata  # noqa: E402

PERIOD = 500e-12
SLOT = PERIOD / 8
START = 1e-9
READ = 400e-12
PRESET_WIDTH = 300e-12
CLK_WIDTH = 450e-12
FINE_SPAN = 8
MIRROR_MARGIN = 6e-12
ENTRY = 4
LEAD = 2
STOP_WIDTH = 500e-12
STOPS = 8
STOP_SPACING = 3 * PERIOD
FIRST_STOP = START + 6 * PERIOD

# bp nets also carry two TSPC clock loads and wire
WIRE = "8f"
OUT_LOAD = "5f"
# 18 kit flip-flop clocks of about 2 fF, plus wire
CCLK_LOAD = "51f"

# stop source edge to saff clk, a rough guess that puts the clk near a slot centre
STOP_LEAD = {"tt": 180e-12, "ss_hot": 280e-12}


class BenchError(Exception):
    pass


def header(corner):
    vdd, temp = CORNERS[corner].vdd, CORNERS[corner].temp
    models = "\n".join(lib_lines(corner))
    return f"""* saff_check {corner}
{models}
.include {STDCELLS}
.include {REPO}/cells/saff.sp
.include {REPO}/cells/saff_bank.sp
.temp {temp}
.options method=gear reltol=1e-4

* source resistor and two kit inverters
.subckt drive in out vdd vss
rsource in mid 1k
xfirst inner mid vdd vss sg13g2_inv_1
xsecond out inner vdd vss sg13g2_inv_4
.ends drive

* separate supplies, so vdut carries the block current alone
vdrive vdrv 0 {vdd}
vdut vdd 0 {vdd}
"""


def square(name, delay, period, vdd):
    high = period / 2 - 20e-12
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.5e} 20p 20p {high:.5e} {period:.5e})\n"
            f"xd{name} {name}_src {name} vdrv 0 drive\n")


def pulses(name, rises, widths, vdd):
    points = ["0 0"]
    for rise, width in zip(rises, widths):
        points += [f"{rise:.5e} 0", f"{rise + 20e-12:.5e} {vdd}",
                   f"{rise + width:.5e} {vdd}", f"{rise + width + 20e-12:.5e} 0"]
    return (f"v{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"xd{name} {name}_src {name} vdrv 0 drive\n")


def control(columns, stop_time):
    vectors = " ".join(columns)
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 2p {stop_time:.5e}
wrdata wave.txt {vectors}
.endc
.end
"""


def run(deck, columns, workdir, label):
    folder = Path(tempfile.mkdtemp(prefix=f"{label}_", dir=workdir))
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    began = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    elapsed = time.time() - began
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    data_file = folder / "wave.txt"
    if result.returncode != 0 or not data_file.exists() or "error" in log.lower():
        raise BenchError(f"{label}: ngspice failed, see {folder}/ngspice.log")
    try:
        waves = read_wrdata(data_file, columns)
    except MeasureError as error:
        raise BenchError(f"{label}: {error}") from None
    if len(waves["time"]) < 100:
        raise BenchError(f"{label}: unexpected waveform file {data_file}")
    return waves, elapsed


def settle_time(waves, moment, vdd):
    """Time from moment until q and qb sit within 10% of opposite rails, None if not by READ."""
    t = waves["time"]
    inside = (t > moment) & (t < moment + READ)
    q, qb = waves["v(q)"][inside], waves["v(qb)"][inside]
    clean = ((q > 0.9 * vdd) & (qb < 0.1 * vdd)) | ((q < 0.1 * vdd) & (qb > 0.9 * vdd))
    if not clean[-1]:
        return None
    unclean = np.nonzero(~clean)[0]
    return float(t[inside][unclean[-1] + 1] - moment) if len(unclean) else 0.0


def first_after(times, moment, within):
    later = times[(times > moment) & (times < moment + within)]
    if not len(later):
        return None
    return float(later[0])


def sample(waves, name, moment):
    return float(np.interp(moment, waves["time"], waves[name]))


def decision(waves, q, qb, moment, vdd):
    vq, vqb = sample(waves, q, moment), sample(waves, qb, moment)
    if vq > 0.9 * vdd and vqb < 0.1 * vdd:
        return 1
    if vq < 0.1 * vdd and vqb > 0.9 * vdd:
        return 0
    return None


# single flip-flop on two opposite 2 GHz square waves

def clock_plan(entries):
    """Clk rising times for (kind, delta, prior) entries, one entry every ENTRY periods.

    Each sample at delta from its crossing follows a preset pulse, a period or more earlier,
    that leaves q at prior, so every decision starts from a known state.
    """
    rises = []
    for index, (kind, delta, prior) in enumerate(entries):
        crossing = START + ENTRY * (index + 1) * PERIOD + (0.0 if kind == "up" else PERIOD / 2)
        # a quarter period after or before an earlier crossing of the same kind
        after = (prior == 1) == (kind == "up")
        rises.append(crossing - LEAD * PERIOD + (PERIOD / 4 if after else -PERIOD / 4))
        rises.append(crossing + delta)
    return rises


def single_deck(corner, entries):
    vdd = CORNERS[corner].vdd
    rises = clock_plan(entries)

    deck = header(corner)
    deck += "\n* inputs, each net also drives the swapped flip-flop\n"
    deck += square("inp", START, PERIOD, vdd)
    deck += square("inn", START + PERIOD / 2, PERIOD, vdd)
    deck += f"cwirep inp 0 {WIRE}\ncwiren inn 0 {WIRE}\n"
    deck += "\n* clock\n"
    widths = [PRESET_WIDTH, CLK_WIDTH] * len(entries)
    deck += pulses("clk", rises, widths, vdd)
    deck += "xdclkm clk_src clkm vdrv 0 drive\n"
    deck += "\n* flip-flops\n"
    deck += "xdut inp inn clk q qb vdd 0 saff\n"
    deck += "xmirror inn inp clkm qm qbm vdd 0 saff\n"
    for node in ("q", "qb", "qm", "qbm"):
        deck += f"cload{node} {node} 0 {OUT_LOAD}\n"
    columns = ["v(inp)", "v(inn)", "v(clk)", "v(q)", "v(qb)", "v(qm)", "v(qbm)"]
    deck += control(columns, rises[-1] + 2 * PERIOD)
    return deck, columns, len(rises)


def single_samples(waves, vdd, entries):
    clk = crossings(waves["time"], waves["v(clk)"], vdd / 2, "rise")
    if len(clk) != 2 * len(entries):
        raise BenchError(f"found {len(clk)} clk edges, expected {2 * len(entries)}")
    difference = waves["v(inp)"] - waves["v(inn)"]
    cross = {"up": crossings(waves["time"], difference, 0.0, "rise"),
             "down": crossings(waves["time"], difference, 0.0, "fall")}
    q_moves = crossings(waves["time"], waves["v(q)"], vdd / 2, "both")
    samples = []
    for index, (kind, _, prior) in enumerate(entries):
        edge = clk[2 * index + 1]
        if decision(waves, "v(q)", "v(qb)", edge - 10e-12, vdd) != prior:
            raise BenchError(f"preset before sample {index} did not leave q at {prior}")
        times = cross[kind]
        where = times[np.argmin(abs(times - edge))]
        following = clk[2 * index + 2] if 2 * index + 2 < len(clk) else waves["time"][-1]
        moved = first_after(q_moves, edge, READ)
        samples.append({
            "kind": kind,
            "prior": prior,
            "delta": edge - where,
            "q": decision(waves, "v(q)", "v(qb)", edge + READ, vdd),
            "mirror": decision(waves, "v(qm)", "v(qbm)", edge + READ, vdd),
            "held": decision(waves, "v(q)", "v(qb)", following - 10e-12, vdd),
            "clk_to_q": None if moved is None else moved - edge,
            "settle": settle_time(waves, edge, vdd),
        })
    return samples


def flip_point(group, kind):
    """Return the last clean delta before the decision flips and the first clean one after it.

    A sample that lands right on the flip may still be unresolved at the read time, or may read
    one way and still turn over before the next clock, when the clock falls on a decision that
    has not resolved. Such samples are allowed between the two clean brackets and nowhere else.
    """
    before = 0 if kind == "up" else 1
    group = sorted(group, key=lambda s: s["delta"])
    clean = [s for s in group if s["q"] is not None and s["held"] == s["q"]]
    values = [s["q"] for s in clean]
    flips = [i for i in range(1, len(values)) if values[i] != values[i - 1]]
    if len(flips) != 1 or values[0] != before:
        raise BenchError(f"decisions around the {kind} crossing are not one clean step: {values}")
    low, high = clean[flips[0] - 1]["delta"], clean[flips[0]]["delta"]
    unresolved = [s for s in group if s["q"] is None or s["held"] != s["q"]]
    for s in unresolved:
        if not low < s["delta"] < high:
            if s["q"] is not None:
                raise BenchError(f"q lost its value after clk fell at {s['delta'] * 1e12:.2f} ps")
            raise BenchError(f"unresolved decision away from the {kind} flip")

    # The swapped flip-flop starts from the opposite q, so right at the flip it may agree.
    for s in clean:
        if min(abs(s["delta"] - low), abs(s["delta"] - high)) > MIRROR_MARGIN and s["mirror"] != 1 - s["q"]:
            raise BenchError(f"swapped flip-flop did not give the complement at {s['delta'] * 1e12:.2f} ps")
    return low, high, len(unresolved)


def check_single(corner, workdir, report):
    vdd = CORNERS[corner].vdd
    kinds = (("up", "rise"), ("down", "fall"))

    # coarse sweep, 12 ps steps, alternating start states
    steps = [x * 1e-12 for x in range(-100, 45, 12)]
    entries = [(kind, delta, index % 2) for kind, _ in kinds for index, delta in enumerate(steps)]
    deck, columns, _ = single_deck(corner, entries)
    waves, elapsed_coarse = run(deck, columns, workdir, f"single_coarse_{corner}")
    samples = single_samples(waves, vdd, entries)

    # the source-to-pin shift differs for the two crossings, so each gets its own
    shift, centres = {}, {}
    for kind, _ in kinds:
        group = [s for s in samples if s["kind"] == kind]
        shift[kind] = float(np.median([s["delta"] - d for s, d in zip(group, steps)]))
        centres[kind] = float(np.mean(flip_point(group, kind)[:2]))

    # fine sweep, 1 ps steps around each flip, from both start states
    entries = [(kind, centres[kind] - shift[kind] + x * 1e-12, prior)
               for kind, _ in kinds for prior in (0, 1) for x in range(-FINE_SPAN, FINE_SPAN + 1)]
    deck, columns, _ = single_deck(corner, entries)
    waves, elapsed_fine = run(deck, columns, workdir, f"single_fine_{corner}")
    fine = single_samples(waves, vdd, entries)

    flips, offsets = {}, {}
    for kind, label in kinds:
        for prior in (0, 1):
            group = [s for s in fine if s["kind"] == kind and s["prior"] == prior]
            low, high, unresolved = flip_point(group, kind)
            flips[kind, prior] = (low + high) / 2
            report(f"{corner}.flip_inp_{label}_from_q{prior}_ps", flips[kind, prior] * 1e12)
            report(f"{corner}.unresolved_inp_{label}_from_q{prior}", unresolved)
        offsets[kind] = (flips[kind, 0] + flips[kind, 1]) / 2
        # positive when the decision leans towards the previous q
        leaning = flips[kind, 0] - flips[kind, 1] if kind == "up" else flips[kind, 1] - flips[kind, 0]
        report(f"{corner}.offset_inp_{label}_ps", offsets[kind] * 1e12)
        report(f"{corner}.hysteresis_inp_{label}_ps", leaning * 1e12)

    # clk-to-q and settling wherever the decision changed q, away from the flip
    changed = [s for s in samples if s["q"] is not None and s["q"] != s["prior"]]
    far = [s for s in changed if abs(s["delta"] - offsets[s["kind"]]) >= 30e-12]
    if not far or any(s["clk_to_q"] is None or s["settle"] is None for s in far):
        raise BenchError("q or qb did not settle within the read time")
    report(f"{corner}.clk_to_q_ps", max(s["clk_to_q"] for s in far) * 1e12)
    report(f"{corner}.settle_ps", max(s["settle"] for s in far) * 1e12)

    # slowest resolution seen 2 and 5 ps away from the flip
    for distance in (2e-12, 5e-12):
        near = [READ if s["settle"] is None else s["settle"] for s in fine
                if s["q"] is not None and abs(s["delta"] - offsets[s["kind"]]) >= distance]
        report(f"{corner}.settle_{distance * 1e12:.0f}ps_from_flip_ps", max(near) * 1e12)
    report(f"{corner}.single_run_s", elapsed_coarse + elapsed_fine)
    return float(np.mean(list(offsets.values())))


# capture bank with eight phases and stops in every slot

def bank_deck(corner, stop_rises):
    vdd = CORNERS[corner].vdd
    deck = header(corner)

    deck += "\n* phases, bp(k+4) the complement of bp(k)\n"
    for k in range(8):
        deck += square(f"bp{k}", START + k * SLOT, PERIOD, vdd)
        deck += f"cwire{k} bp{k} 0 {WIRE}\n"

    # c0 and c1 as a 2-bit count on bp0, c4 and c5 the same half a period later
    deck += "\n* counter bits\n"
    for name, period, delay in (("c0", 2 * PERIOD, 0.0), ("c1", 4 * PERIOD, 0.0),
                                ("c4", 2 * PERIOD, PERIOD / 2), ("c5", 4 * PERIOD, PERIOD / 2)):
        deck += square(name, START + delay, period, vdd)
        deck += square(f"{name}b", START + delay + period / 2, period, vdd)

    deck += "\n* stop\n"
    deck += pulses("stop", stop_rises, [STOP_WIDTH] * len(stop_rises), vdd)

    outputs = [f"q{k}" for k in range(8)] + [f"d{j}" for j in range(4)]
    ports = " ".join(f"bp{k}" for k in range(8))
    ports += " c0 c0b c1 c1b c4 c4b c5 c5b stop " + " ".join(outputs) + " cclk vdd 0"
    deck += f"\nxbank {ports} saff_bank\n"
    deck += "".join(f"cload{name} {name} 0 {OUT_LOAD}\n" for name in outputs)
    deck += f"cloadcclk cclk 0 {CCLK_LOAD}\n"

    columns = ([f"v(bp{k})" for k in range(8)]
               + [f"v({name})" for name in ("c0", "c0b", "c1", "c1b", "c4", "c4b", "c5", "c5b")]
               + ["v(stop)", "v(cclk)"] + [f"v({name})" for name in outputs]
               + ["v(xbank.clk)", "i(vdut)"])
    deck += control(columns, stop_rises[-1] + STOP_SPACING)
    return deck, columns


def expected_bit(waves, plus, minus, moment, vdd):
    difference = sample(waves, plus, moment) - sample(waves, minus, moment)
    if abs(difference) < 0.2 * vdd:
        return None
    return int(difference > 0)


def check_bank(corner, offset, workdir, report):
    vdd = CORNERS[corner].vdd
    stop_rises = [FIRST_STOP + n * STOP_SPACING + (n % 8) * SLOT + SLOT / 2 - STOP_LEAD[corner]
                  for n in range(STOPS)]
    deck, columns = bank_deck(corner, stop_rises)
    waves, elapsed = run(deck, columns, workdir, f"bank_{corner}")

    t = waves["time"]
    stop_edges = crossings(t, waves["v(stop)"], vdd / 2, "rise")
    if len(stop_edges) != STOPS:
        raise BenchError(f"found {len(stop_edges)} stop edges, expected {STOPS}")
    pairs = [(f"v(bp{k})", f"v(bp{(k + 4) % 8})", f"v(q{k})") for k in range(8)]
    pairs += [(f"v({c})", f"v({c}b)", f"v(d{j})") for j, c in enumerate(("c0", "c1", "c4", "c5"))]
    # the twelve flip-flops share one clock net
    clk_edges = [crossings(t, waves["v(xbank.clk)"], vdd / 2, "rise")] * 12
    cclk_edges = crossings(t, waves["v(cclk)"], vdd / 2, "rise")
    ring_starts = crossings(t, waves["v(bp0)"], vdd / 2, "rise")

    delays, skews, cclk_delays, checked, unsure = [], [], [], 0, 0
    for n, stop in enumerate(stop_edges):
        clocks = [first_after(edges, stop, 400e-12) for edges in clk_edges]
        cclk = first_after(cclk_edges, stop, 400e-12)
        if None in clocks or cclk is None:
            raise BenchError(f"stop {n}: a clock did not rise")
        delays.append(np.mean(clocks) - stop)
        skews.append(max(clocks) - min(clocks))
        cclk_delays.append(cclk - stop)

        bits = []
        for (plus, minus, out), clock in zip(pairs, clocks):
            got = sample(waves, out, clock + READ)
            if 0.1 * vdd < got < 0.9 * vdd:
                raise BenchError(f"stop {n}: {out} not at a rail {READ * 1e12:.0f} ps after clk")
            bit = int(got > vdd / 2)
            want = expected_bit(waves, plus, minus, clock - offset, vdd)
            if want is None:
                unsure += 1
            elif want != bit:
                raise BenchError(f"stop {n}: {out} captured {bit}, expected {want}")
            else:
                checked += 1
            bits.append(bit)

        thermometer = "".join(str(b) for b in reversed(bits[:8]))
        if thermometer not in ["".join("1" if (k - f) % 8 < 4 else "0" for k in reversed(range(8)))
                               for f in range(8)]:
            raise BenchError(f"stop {n}: {thermometer} is not a cyclic thermometer")
        last_start = ring_starts[ring_starts < clocks[0] - offset][-1]
        position = (clocks[0] - offset - last_start) / SLOT
        report(f"{corner}.capture{n:02d}",
               f"slot {position:.2f} q7..q0 {thermometer} d3..d0 {''.join(str(b) for b in reversed(bits[8:]))}")

    # energy per capture, idle power from the quiet periods before the first stop
    current = -waves["i(vdut)"]
    def charge(begin, end):
        inside = (t >= begin) & (t <= end)
        return np.trapezoid(current[inside], t[inside])
    idle_begin, idle_end = START + 2 * PERIOD, START + 5 * PERIOD
    idle = charge(idle_begin, idle_end) / (idle_end - idle_begin)
    energies = [vdd * (charge(s - 50e-12, s - 50e-12 + STOP_SPACING) - idle * STOP_SPACING)
                for s in stop_edges]

    report(f"{corner}.bank_bits_checked", checked)
    report(f"{corner}.bank_bits_near_crossing", unsure)
    report(f"{corner}.stop_to_clk_ps", np.mean(delays) * 1e12)
    report(f"{corner}.clk_skew_ps", max(skews) * 1e12)
    report(f"{corner}.stop_to_cclk_ps", np.mean(cclk_delays) * 1e12)
    report(f"{corner}.energy_per_capture_fj", np.mean(energies) * 1e15)
    report(f"{corner}.idle_power_uw", idle * vdd * 1e6)
    report(f"{corner}.bank_run_s", elapsed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(STOP_LEAD), action="append",
                        help="corner to run, repeatable (default tt and ss_hot)")
    parser.add_argument("--keep", action="store_true", help="keep the run folders")
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss_hot"]

    def report(name, value):
        if isinstance(value, float):
            value = f"{value:.4g}"
        print(f"{name} = {value}", flush=True)

    workdir = tempfile.mkdtemp(prefix="saff_check_")
    began = time.time()
    try:
        for corner in corners:
            offset = check_single(corner, workdir, report)
            check_bank(corner, offset, workdir, report)
    except (BenchError, MeasureError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        print(f"run folders kept in {workdir}", file=sys.stderr)
        return 1
    report("total_run_s", time.time() - began)
    if args.keep:
        print(f"run folders kept in {workdir}", file=sys.stderr)
    else:
        shutil.rmtree(workdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
