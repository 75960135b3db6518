"""Capture bench: the whole macro in transistors, trimmed on the core, stopped across its decode switches.

Each whole-macro run is two decks, the macro and its counter, split at the counter's inputs (see COUNTER_INPUTS).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from coarse_state import COUNT_BITS, preset_lines  # noqa: E402
from core_deck import CODE_BITS, STOP_HIGH, code_lines, running_state, static_code, trim_code  # noqa: E402
from core_deck import core_period as core_deck_period  # noqa: E402
from rebtick import sim  # noqa: E402
from ring_stops import ring_stop_lines  # noqa: E402
from rebtick.kit import flop_constraints  # noqa: E402
from rebtick.measure import MeasureError, crossings, decode_fields, decode_fine, extend_timestamp  # noqa: E402
import stand_ins  # noqa: E402

# the macro itself comes from write_macro(), into each run's folder
MACRO_FILES = ("cells/saff_bank.sp", "cells/tspc_load.sp", "cells/wire_loads.sp")
WRAP = 2 ** 14
# outputs are read just after the next stop, before its own result can arrive
READ_AFTER_NEXT = 60e-12
LAST_READ = 1e-9
OUTPUT_LOAD = "5f"
# A carries on the second c1 fall, seven periods in, with B far from A
A_PRESET = 2 ** COUNT_BITS - 2
B_PRESET = 300
CARRY_PERIOD = 7
SOURCE_MARGIN = 0.75
SIDE_LSB = 0.1
# stops at least 1.3 periods apart, so the flip-flops precharge fully at ss_hot
SPACING_LSB = 10.5
# the microcontroller reads the capture and the wrap pin this long after the stop
WRAP_READ = 4e-9

# Decode switches, in LSB from the start of the carry period (p = 0). The slot 4 switches
# (c4/c5 to c0/c1) and slot 0 switches (back to c4/c5) fall in all four periods of a c1
# cycle, and p = 0, 16 and 32 are the B + 1/A halves at the major carry.
SWITCHES = (("L3_slot4", -36), ("L1_slot0", -24), ("L2_slot4", -12), ("p0", 0), ("p16", 16), ("p32", 32),
            ("L1_slot4", 44), ("L3_slot0", 56), ("L0_slot4", 68))
# ring-fired stops take their time from this node, the core's ph0 inside the macro
REFERENCE = "xmacro.ph0"
# placement stops alternate between the two switch slots, 1.5 periods apart from the first switch
PLACEMENT_STEP = 12
PLACEMENT_STOPS = 10
# The sweep's common decision time misses a switch slot's own by up to 0.1 LSB, and a stop
# within about 5 ps of a switch is left undecided at ss, so the placement stops reach this far
# beyond the sweep's interval to keep a decided stop on each side.
PLACEMENT_MARGIN = 0.2
WARM_UP_LSB = -58
# The whole-macro runs are split at the counter's two inputs. The macro runs with the counter's
# input capacitance on c1b and cclk in its place, then the counter runs alone from the c1b and
# cclk that the macro made, and the two records are merged on one time axis. The counter sees
# its inputs as they were; the macro loses only the counter's pull on them, which a measured
# capacitance keeps. The counter then costs a few of its own time steps at each clock edge
# rather than the ring's steps all the time, two thirds of the whole run's CPU.
COUNTER_OUTPUTS = [f"a_cap{k}" for k in range(COUNT_BITS)] + [f"b_cap{k}" for k in range(COUNT_BITS)] + ["cnt_clk", "wrap"]
COUNTER_INPUTS = ("c1b", "cclk")
# The macro's largest time step: at 10 ps a quarter of its steps were rejected and taken again,
# at 8 ps the sweep and placement decks took 8% fewer iterations (ss_cold).
MACRO_STEP = "8p"
# The counter's largest time step. Between its clock edges nothing in it moves, and at 20 ps
# its sweep deck took a third fewer iterations than at 10 ps (ss_hot); beyond that more steps
# were rejected.
COUNTER_STEP = "20p"
# the macro's and the counter's records may start and end this far apart
MERGE_SLACK = 1e-12
# the counter's inputs are replayed to this many volts of the macro's record
REPLAY_TOLERANCE = 2e-3
# The trim's runs of the core end here: three nanoseconds of settled ring after the first two,
# five periods or more at every corner, in place of five.
TRIM_STOP = 5e-9
# supply power is taken over whole ring periods with no stop, once start-up has passed
POWER_FROM = 1.2e-9
POWER_PERIODS = 4

PINS = (["stop"] + [f"code{k}" for k in range(CODE_BITS)] + [f"q{k}" for k in range(8)] + [f"d{k}" for k in range(4)]
        + [f"a_cap{k}" for k in range(COUNT_BITS)] + [f"b_cap{k}" for k in range(COUNT_BITS)] + ["cnt_clk", "wrap"])
OUTPUTS = PINS[1 + CODE_BITS:]
SOURCES = ("c0", "c1", "c4", "c5")


# The operating point with the ring and counter held by .ic fails at ss_hot after minutes of
# gmin and source stepping, so the macro's transients start from .ic with uic: every other node
# starts at ground, as at power-up.


def macro_lines(corner, code, stop_deck, counter=True):
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd}", "xmacro vdd 0 " + " ".join(PINS) + (" rebtick_split" if counter else " rebtick_phases")]
    lines += code_lines(static_code(code, vdd)) + stop_deck
    lines += [f"cload_{name} {name} 0 {OUTPUT_LOAD}" for name in OUTPUTS]
    ring = running_state(vdd)
    lines.append(".ic " + " ".join(f"v(xmacro.ph{k})={level:.4g}" for k, level in enumerate(ring)))
    # dividers at L = 0 with their copies settled
    low = [f"v(xmacro.{name})=0" for name in ("c0", "c1", "c4", "c5")]
    high = [f"v(xmacro.{name})={vdd:g}" for name in ("c0b", "c1b", "c4b", "c5b", "xdiv.l4", "xdiv.l5")]
    lines.append(".ic " + " ".join(low + high))
    return lines


def phase_macro(text):
    """The macro of cells/rebtick.sp without its counter, as subcircuit rebtick_phases.

    The counter loads only c1 and the capture clock, so without it the ring and the phase
    flip-flops run exactly as in the macro at a quarter of the cost.
    """
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("xcount"):
            inside = True
            continue
        if inside and line.startswith("+"):
            continue
        inside = False
        lines.append(line)
    text = "\n".join(lines)
    return text.replace(".subckt rebtick ", ".subckt rebtick_phases ").replace(".ends rebtick", ".ends rebtick_phases")


def split_macro(text, loads):
    """The macro without its counter as subcircuit rebtick_split, with the counter's measured input
    capacitance (farads in loads, by input net) in its place and its output pins held to ground."""
    body = phase_macro(text).replace(".subckt rebtick_phases ", ".subckt rebtick_split ")
    extra = [f"ccount_{net} {net} vss {loads[net]:.4g}" for net in COUNTER_INPUTS]
    extra += [f"rcount_{pin} {pin} vss 1g" for pin in COUNTER_OUTPUTS]
    if body.count(".ends rebtick_phases") != 1:
        raise MeasureError("the macro has no single end")
    return body.replace(".ends rebtick_phases", "\n".join(extra) + "\n.ends rebtick_split")


def counter_lines(vdd, sources):
    """The counter alone, preset as in the macro, its inputs driven by the source lines given and
    its outputs loaded as the macro's pins are."""
    lines = [f"vcount vdd 0 {vdd}",
             "xcount c1b cclk " + " ".join(COUNTER_OUTPUTS) + " vdd 0 coarse_counter"]
    lines += list(sources)
    lines += [f"cload_{pin} {pin} 0 {OUTPUT_LOAD}" for pin in COUNTER_OUTPUTS]
    return lines + preset_lines(A_PRESET, B_PRESET, vdd, counter="xcount")


def counter_loads(corner, name="capture_counter_loads"):
    """Capacitance of the counter's c1b and cclk inputs at the corner, each swung twice up and
    down (both at once), from the charge its source delivers."""
    vdd = corner.vdd
    pwl, windows, tstop = stand_ins.ramp_pwl(vdd, stand_ins.INPUT_EDGE, False)
    signals = [f"i(vin_{net})" for net in COUNTER_INPUTS]
    sources = [f"vin_{net} {net} 0 {pwl}" for net in COUNTER_INPUTS]
    waves = sim.run(corner, name, "\n".join(counter_lines(vdd, sources)), (), signals, tstop=f"{tstop:.6g}",
                    tstep=COUNTER_STEP)
    return {net: stand_ins.charge_capacitance(waves["time"], waves[f"i(vin_{net})"], windows, vdd)
            for net in COUNTER_INPUTS}


def write_macro(corner, name="capture_macro"):
    """The macros of phase_macro() and split_macro(), with the counter's input loads measured at
    the corner, in the run folder."""
    loads = counter_loads(corner)
    macro = sim.source_path("cells/rebtick.sp").read_text()
    parts = ["* The macro for the capture bench, written by benches/capture.py for one run: do not edit.",
             "* the counter's input loads measured at this corner: "
             + ", ".join(f"{key} {value * 1e15:.3f} fF" for key, value in loads.items())]
    parts += [phase_macro(macro), split_macro(macro, loads)]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(parts) + "\n")
    return path, loads


def replay_pwl(time, value, tolerance=REPLAY_TOLERANCE):
    """A B-source expression of time that follows a record within tolerance volts, from as few of
    its points as the Ramer-Douglas-Peucker rule keeps (the first and last always stay), and the
    number of points kept. Unlike a PWL source it sets no breakpoints, each of which would cost
    the counter a few extra time steps."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value) or not np.all(np.diff(time) > 0) or not np.all(np.isfinite(value)):
        raise MeasureError("garbled record to replay")
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = slice(first + 1, last)
        chord = value[first] + (value[last] - value[first]) * (time[inside] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inside] - chord)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return "pwl(time, " + ", ".join(f"{t:.12g}, {v:.6g}" for t, v in zip(time[keep], value[keep])) + ")", int(keep.sum())


def counter_run(corner, name, waves, tstop):
    """The counter alone from the c1b and cclk of a macro record, as a record with the macro's names."""
    vdd = corner.vdd
    inputs = {net: replay_pwl(waves["time"], waves[f"v(xmacro.{net})"])[0] for net in COUNTER_INPUTS}
    names = [f"v({pin})" for pin in COUNTER_OUTPUTS] + [f"v(xcount.{bank}{k})" for bank in "ab" for k in range(COUNT_BITS)]
    names.append("i(vcount)")
    sources = [f"bin_{net} {net} 0 v={inputs[net]}" for net in COUNTER_INPUTS]
    found = sim.run(corner, name, "\n".join(counter_lines(vdd, sources)), (), names, tstop=f"{tstop:.6g}", tstep=COUNTER_STEP, uic=True)
    renamed = {"time": found["time"], "i(vcount)": found["i(vcount)"]}
    for key in names[:-1]:
        renamed[key.replace("v(xcount.", "v(xmacro.xcount.")] = found[key]
    return renamed


def merge_records(macro, counter):
    """One record from the macro's and the counter's, on the union of their time points: every
    signal interpolated onto it, and the supply current the sum of both."""
    # each record starts at ngspice's first step after zero, which follows the deck's time step
    start = max(macro["time"][0], counter["time"][0])
    end = min(macro["time"][-1], counter["time"][-1])
    if abs(macro["time"][-1] - counter["time"][-1]) > MERGE_SLACK or abs(macro["time"][0] - counter["time"][0]) > MERGE_SLACK:
        raise MeasureError("the macro and counter records do not span the same time")
    time = np.union1d(macro["time"], counter["time"])
    time = time[(time >= start) & (time <= end)]
    merged = {"time": time}
    for source in (macro, counter):
        for key, values in source.items():
            if key in ("time", "i(vcount)"):
                continue
            if key in merged:
                raise MeasureError(f"{key} is in both records")
            merged[key] = np.interp(time, source["time"], values)
    merged["i(vsupply)"] = merged["i(vsupply)"] + np.interp(time, counter["time"], counter["i(vcount)"])
    return merged


def stop_time(stop):
    """Expected time of a timed stop (name, time) or of a ring-fired stop (name, edge, phase)."""
    return stop[1] + stop[2] if len(stop) == 3 else stop[1]


def stop_deck(stops, period, vdd, lag=0.0):
    """Lines that drive the stop pin through its 100 ohm source, from timed stops (name, time)
    and ring-fired stops (name, edge, phase). lag is the measured delay from the source to the
    stop pin, taken off every ring-fired phase."""
    timed = [stop[1] for stop in stops if len(stop) == 2]
    fired = [(stop[1], stop[2] - lag) for stop in stops if len(stop) == 3]
    return ring_stop_lines(REFERENCE, fired, period, vdd, STOP_HIGH, timed=timed) + ["rstop stopsrc stop 100"]


def signals():
    names = ["v(stop)", "v(xmacro.ph0)", "v(xmacro.cclk)", "i(vsupply)"]
    names += [f"v(xmacro.bp{k})" for k in range(8)]
    names += [f"v(xmacro.{name})" for source in SOURCES for name in (source, source + "b")]
    names += [f"v(xmacro.xcount.{bank}{k})" for bank in "ab" for k in range(COUNT_BITS)]
    return names + [f"v({name})" for name in OUTPUTS]


# slots and schedules

def slot_starts(waves):
    """Rising crossings of bp(k) against bp(k + 4), where the phase flip-flops enter slot k."""
    starts = {}
    for k in range(8):
        difference = waves[f"v(xmacro.bp{k})"] - waves[f"v(xmacro.bp{(k + 4) % 8})"]
        starts[k] = crossings(waves["time"], difference, 0.0, "rise")
        if len(starts[k]) < 3:
            raise MeasureError(f"slot {k} starts {len(starts[k])} times: the ring is not running")
    return starts


def ring_period(starts, after=0.0):
    edges = starts[0][starts[0] > after]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} periods of the ring after {after:.3g} s")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def sweep_phases():
    """Sixteen stop phases across one period in LSB, whose fractions are every sixteenth of an LSB."""
    return [step / 2 + (step // 2) / 16 for step in range(16)]


def sweep_schedule(origin, period):
    """Warm-up and sixteen sweep stops, SPACING_LSB or more apart; origin is an estimated period start.

    The sweep leaves the power window free of stops.
    """
    lsb = period / 8
    order = [step for pair in zip(range(8), range(8, 16)) for step in pair]
    phases = sweep_phases()
    at = WARM_UP_LSB + 8 * CARRY_PERIOD
    stops = [("warm_up", origin + at * lsb)]
    idle = (POWER_FROM - origin) / lsb + 8 * (POWER_PERIODS + 1)
    for index, step in enumerate(order):
        target = at + SPACING_LSB if index else max(at + SPACING_LSB, idle)
        at = phases[step] + 8 * np.ceil((target - phases[step]) / 8)
        stops.append((f"sweep{step:02d}", origin + at * lsb))
    return stops


def sampling_delay(records, starts):
    """Interval of delays from the stop to the phase flip-flops' decision that fits every capture.

    Each record's fine code places its decision inside one slot, between two measured slot starts.
    """
    period = ring_period(starts)
    candidates = [(0.0, period)]
    decoded = 0
    for record in records:
        fine = None if record["q"] is None else decode_fine(record["q"])
        if fine is None:
            continue
        decoded += 1
        stop = record["stop"]
        following = starts[(fine + 1) % 8]
        fits = []
        for entered in starts[fine][(starts[fine] > stop - period) & (starts[fine] < stop + 1.2 * period)]:
            later = following[following > entered]
            if len(later):
                fits.append((entered - stop, later[0] - stop))
        candidates = [(max(low, fit_low), min(high, fit_high)) for low, high in candidates for fit_low, fit_high in fits
                      if min(high, fit_high) > max(low, fit_low)]
        if not candidates:
            raise MeasureError(f"{record['name']}: no sampling delay fits slot {fine} and the captures before it")
    if not decoded:
        raise MeasureError("no capture decoded, so the sampling delay is unknown")
    if len(candidates) != 1:
        raise MeasureError(f"{len(candidates)} separate sampling delays fit the captures")
    return candidates[0]


def carry_start(waves, starts):
    """Start of slot 0 in the period where A carries, found from the fall of the wrap pin."""
    falls = crossings(waves["time"], waves["v(wrap)"], float(np.max(waves["v(wrap)"])) / 2, "fall")
    if len(falls) != 1:
        raise MeasureError(f"the wrap pin fell {len(falls)} times: A did not carry once")
    wraps = crossings(waves["time"], waves["v(xmacro.c1)"] - waves["v(xmacro.c1b)"], 0.0, "fall")
    wraps = wraps[wraps < falls[0]]
    if not len(wraps):
        raise MeasureError("the wrap pin fell with no fall of c1 before it")
    opening = starts[0][starts[0] <= wraps[-1]]
    if not len(opening):
        raise MeasureError("c1 fell before the first period start")
    return float(opening[-1]), float(falls[0])


def ring_edges(waves, vdd):
    """Rising crossings of ph0, the edges that ring-fired stops are timed from."""
    edges = crossings(waves["time"], waves["v(xmacro.ph0)"], vdd / 2, "rise")
    if len(edges) < 3:
        raise MeasureError(f"ph0 rose {len(edges)} times: the ring is not running")
    return edges


def period_edge(edges, period, at):
    """The recorded ph0 edge nearest at; past the record, the last edge moved on by whole periods."""
    if at > edges[-1] + period / 2:
        return float(edges[-1] + round((at - edges[-1]) / period) * period)
    nearest = edges[np.argmin(np.abs(edges - at))]
    if abs(nearest - at) > period / 4:
        raise MeasureError(f"no ph0 edge within a quarter period of {at:.4g} s")
    return float(nearest)


def slot_phase(starts, edges, slot, after):
    """Median time from a ph0 rising edge to the start of slot in the same period."""
    period = ring_period(starts)
    phases = []
    for edge in edges[edges > after]:
        entered = starts[slot][(starts[slot] >= edge - period / 4) & (starts[slot] < edge + 3 * period / 4)]
        if len(entered) == 1:
            phases.append(entered[0] - edge)
    if not phases:
        raise MeasureError(f"no slot {slot} start after {after:.3g} s")
    return float(np.median(phases))


def switch_edge(edges, opening, period, position):
    """ph0 edge of the period that holds the switch position LSB after the period opened at opening."""
    return period_edge(edges, period, opening + (position // 8) * period)


def switch_key(position):
    """Switch slot and count L of the switch at position LSB from the carry period's start."""
    return position % 8, (position // 8) % 4


def placement_schedule(edges, opening, phases, period, warm_up):
    """The warm-up stop, then ring-fired stops alternating between slot 4 and slot 0 switches,
    PLACEMENT_STEP LSB apart from p = -36, at the phases of phases[slot] in turn.

    Eight stops in a row meet every count L once at each switch slot.
    """
    stops = [("warm_up", warm_up)]
    used = {0: 0, 4: 0}
    position = SWITCHES[0][1]
    while any(used[slot] < len(phases[slot]) for slot in used):
        slot = position % 8
        if used[slot] < len(phases[slot]):
            stops.append((f"slot{slot}_{used[slot]}", switch_edge(edges, opening, period, position),
                          phases[slot][used[slot]]))
            used[slot] += 1
        position += PLACEMENT_STEP
    return stops


def boundary_schedule(edges, opening, thresholds, period, side, warm_up):
    """The warm-up stop, then one ring-fired stop SIDE_LSB before or after every decode switch.

    thresholds maps each switch's (slot, L) to the stop phase against the ph0 edge of its
    period at which the phase flip-flops decide on the slot start.
    """
    lsb = period / 8
    shift = {"before": -SIDE_LSB, "after": SIDE_LSB}[side]
    stops = [("warm_up", warm_up)]
    for name, position in SWITCHES:
        stops.append((f"{name}_{side}", switch_edge(edges, opening, period, position),
                      thresholds[switch_key(position)] + shift * lsb))
    times = [stop_time(stop) for stop in stops]
    if min(np.diff(times)) < (SPACING_LSB - 0.5) * lsb:
        raise MeasureError("boundary stops closer than the flip-flops allow")
    return stops


def fired_phases(records, stops, edges, period):
    """Phase at the stop pin of every ring-fired stop, against the ph0 edge it was placed on."""
    if len(records) != len(stops):
        raise MeasureError(f"{len(records)} captures for {len(stops)} stops")
    for record, stop in zip(records, stops):
        if len(stop) == 3:
            record["edge"] = period_edge(edges, period, stop[1])
            record["ring_phase"] = record["stop"] - record["edge"]
            record["wanted"] = stop[2]


def firing_lag(records):
    """Median and widest spread of the stop pin's phase against the phase asked for."""
    lags = np.array([record["ring_phase"] - record["wanted"] for record in records if "ring_phase" in record])
    if not len(lags):
        raise MeasureError("no ring-fired stop")
    median = float(np.median(lags))
    return median, float(np.max(np.abs(lags - median)))


def switch_slot(name):
    slot = int(name.partition("_")[0].removeprefix("slot"))
    if slot not in (0, 4):
        raise MeasureError(f"{name}: no decode switch at slot {slot}")
    return slot


def own_slot_start(record, starts, slot, period):
    """Start of slot in the period of the ph0 edge that a ring-fired stop was placed on."""
    edge = record["edge"]
    entered = starts[slot][(starts[slot] >= edge - period / 4) & (starts[slot] < edge + 3 * period / 4)]
    if len(entered) != 1:
        raise MeasureError(f"{record['name']}: {len(entered)} slot {slot} starts in its period")
    return float(entered[0])


def switch_delays(records, starts, opening, period):
    """Stop-to-decision delay of each switch slot, and the slot start's phase at every (slot, L).

    Each placement stop is measured against the slot start of its own period. One that
    decodes to the slot after its switch decided at or after that start, so the delay is at
    least the gap from the stop to the start, and one that decodes to the slot before it
    bounds the delay from above. The delays are (greatest lower, least upper bound), whose
    order is reversed when the decisions overlap. A capture whose ff0/ff4 pair disagrees
    (three or five ones) was left undecided when its clock fell, and is not used.
    """
    bounds = {slot: ([], []) for slot in (0, 4)}
    phases = {}
    for record in records:
        if "ring_phase" not in record:
            continue
        slot = switch_slot(record["name"])
        entered = own_slot_start(record, starts, slot, period)
        count = int(round((record["edge"] - opening) / period)) % 4
        phases.setdefault((slot, count), []).append(entered - record["edge"])
        fine = None if record["q"] is None else decode_fine(record["q"])
        if fine is None or sum(record["q"]) != 4:
            continue
        if fine not in (slot, (slot - 1) % 8):
            raise MeasureError(f"{record['name']} decoded to slot {fine}, not next to the slot {slot} switch")
        bounds[slot][fine == slot].append(entered - record["stop"])
    delays = {}
    for slot, (before, after) in bounds.items():
        if not before or not after:
            raise MeasureError(f"the placement stops did not straddle the slot {slot} switch "
                               f"({len(before)} before, {len(after)} after)")
        delays[slot] = (max(after), min(before))
    missing = [key for key in ((slot, count) for slot in (0, 4) for count in range(4)) if key not in phases]
    if missing:
        raise MeasureError(f"no placement stop at slot and count {missing}")
    return delays, {key: float(np.median(values)) for key, values in phases.items()}


def placement(records, thresholds, lsb):
    """Offset in LSB of each boundary stop from the phase of its switch, and the stops on the wrong side.

    A stop NAME_before must decode to the slot before its switch and NAME_after to the slot after.
    """
    switches = dict(SWITCHES)
    offsets, misses = [], []
    for record in records:
        name, _, side = record["name"].rpartition("_")
        if side not in ("before", "after") or name not in switches:
            continue
        position = switches[name]
        offsets.append((record["ring_phase"] - thresholds[switch_key(position)]) / lsb)
        wanted = (position - (side == "before")) % 8
        if record["q"] is None or decode_fine(record["q"]) != wanted:
            misses.append(record["name"])
    return offsets, misses


# reading captures

def bit(waves, name, at, vdd):
    if not waves["time"][0] <= at <= waves["time"][-1]:
        raise MeasureError(f"{name} read at {at:.4g} s, outside the record")
    value = float(np.interp(at, waves["time"], waves[f"v({name})"]))
    if 0.15 * vdd < value < 0.85 * vdd:
        raise MeasureError(f"{name} is {value:.3f} V at {at:.4g} s, not a logic level")
    return int(value > vdd / 2)


def read_captures(waves, stops, vdd):
    """Captured outputs of each stop; a capture with any output between the rails has q None."""
    edges = crossings(waves["time"], waves["v(stop)"], vdd / 2, "rise")
    if len(edges) != len(stops):
        raise MeasureError(f"{len(edges)} stop edges for {len(stops)} stops")
    records = []
    reads = list(edges[1:] + READ_AFTER_NEXT) + [edges[-1] + LAST_READ]
    for stop, edge, at in zip(stops, edges, reads):
        name = stop[0]
        record = {"name": name, "stop": float(edge)}
        try:
            record.update({
                "q": [bit(waves, f"q{k}", at, vdd) for k in range(8)],
                "d": [bit(waves, f"d{k}", at, vdd) for k in range(4)],
                "a": sum(bit(waves, f"a_cap{k}", at, vdd) << k for k in range(COUNT_BITS)),
                "b": sum(bit(waves, f"b_cap{k}", at, vdd) << k for k in range(COUNT_BITS)),
            })
        except MeasureError as error:
            if "outside the record" in str(error):
                raise
            print(f"# {name}: undecided, {error}")
            record.update({"q": None, "d": None, "a": None, "b": None})
        records.append(record)
    return records


def capture_run(corner, code, run, stops, macro, period=None, lag=0.0):
    """Whole-macro run under stops, in its two parts; ring-fired stops need the period they were placed on."""
    body = macro_lines(corner, code, stop_deck(stops, period, corner.vdd, lag))
    tstop = stop_time(stops[-1]) + LAST_READ + 50e-12
    counted = [name for name in signals() if "xcount" in name or name[2:-1] in COUNTER_OUTPUTS]
    names = [name for name in signals() if name not in counted]
    waves = sim.run(corner, f"capture_{run}", "\n".join(body), MACRO_FILES + (macro,), names, tstop=f"{tstop:.6g}",
                    tstep=MACRO_STEP, uic=True)
    waves = merge_records(waves, counter_run(corner, f"capture_{run}_counter", waves, tstop))
    return waves, read_captures(waves, stops, corner.vdd)


def placement_run(corner, code, stops, period, macro):
    """Slot starts, ph0 edges and fine codes under the placement stops, from the macro without its counter."""
    body = macro_lines(corner, code, stop_deck(stops, period, corner.vdd), counter=False)
    files = MACRO_FILES + (macro,)
    names = ["v(stop)", "v(xmacro.ph0)"] + [f"v(xmacro.bp{k})" for k in range(8)] + [f"v(q{k})" for k in range(8)]
    tstop = stop_time(stops[-1]) + LAST_READ + 50e-12
    waves = sim.run(corner, "capture_placement", "\n".join(body), files, names, tstop=f"{tstop:.6g}",
                    tstep=MACRO_STEP, uic=True)
    edges = crossings(waves["time"], waves["v(stop)"], corner.vdd / 2, "rise")
    if len(edges) != len(stops):
        raise MeasureError(f"{len(edges)} stop edges for {len(stops)} stops in the placement run")
    reads = list(edges[1:] + READ_AFTER_NEXT) + [edges[-1] + LAST_READ]
    records = []
    for stop, edge, at in zip(stops, edges, reads):
        try:
            q = [bit(waves, f"q{k}", at, corner.vdd) for k in range(8)]
        except MeasureError as error:
            print(f"# {stop[0]}: undecided, {error}")
            q = None
        records.append({"name": stop[0], "stop": float(edge), "q": q})
    return slot_starts(waves), ring_edges(waves, corner.vdd), records


def decode_records(records):
    for record in records:
        fine = None if record["q"] is None else decode_fine(record["q"])
        record["timestamp"] = None if fine is None else decode_fields(
            record["q"], record["d"], record["a"], record["b"])["timestamp"]


# margins

def counter_changes(waves, bank, vdd):
    return np.sort(np.concatenate([crossings(waves["time"], waves[f"v(xmacro.xcount.{bank}{k})"], vdd / 2, "both")
                                   for k in range(COUNT_BITS)]))


def transitions(time, value, level, guard):
    """Crossings of level after which value stays on its new side: value guard before and after
    each crossing must lie on opposite sides. Kick-back from a deciding flip-flop can dip a
    pair through zero for a few tens of picoseconds, and that is no transition."""
    edges = crossings(time, value, level, "both")
    before = np.interp(edges - guard, time, value) - level
    after = np.interp(edges + guard, time, value) - level
    return edges[before * after < 0]


def settled_after(waves):
    """Start of the margin records: the second rise of c1 after start-up. Before it the latches
    make their first copy and B its first load from a power-up state, which the decoder never
    reads."""
    rises = crossings(waves["time"], waves["v(xmacro.c1)"] - waves["v(xmacro.c1b)"], 0.0, "rise")
    rises = rises[rises > POWER_FROM]
    if len(rises) < 2:
        raise MeasureError(f"c1 rose {len(rises)} times after start-up")
    return float(rises[1])


def read_margin(edge, begins, ends):
    """Time from edge to the nearest end of a read window, negative when the edge falls inside one."""
    opened = begins[begins <= edge]
    if not len(opened):
        return None
    closed = ends[ends > opened[-1]]
    if not len(closed):
        return None
    if edge < closed[0]:
        return -min(edge - opened[-1], closed[0] - edge)
    following = begins[begins > edge]
    if not len(following):
        return None
    return min(edge - closed[0], following[0] - edge)


def divider_margins(waves, starts, lsb, after):
    """Margins in LSB of c0/c1 (read in slots 4..7) and c4/c5 (read in slots 0..3) at their switches.

    Each crossing of a pair is measured from the slot starts around it, where the phase
    flip-flops switch the decoder to the pair and away from it.
    """
    margins = {}
    for source in SOURCES:
        edges = transitions(waves["time"], waves[f"v(xmacro.{source})"] - waves[f"v(xmacro.{source}b)"], 0.0, lsb)
        begin, end = (4, 0) if source in ("c0", "c1") else (0, 4)
        found = [read_margin(edge, starts[begin], starts[end]) for edge in edges[edges > after]]
        found = [margin for margin in found if margin is not None]
        if not found:
            raise MeasureError(f"{source} never crosses its complement inside the record")
        margins[source] = min(found) / lsb
    return margins


def latch_clearance(waves, vdd, lsb, after):
    """Least time in LSB between an edge of c0, c0b, c1 or c1b and a window in which bp4 is high."""
    time = waves["time"]
    opens = crossings(time, waves["v(xmacro.bp4)"], vdd / 2, "rise")
    closes = crossings(time, waves["v(xmacro.bp4)"], vdd / 2, "fall")
    worst = None
    for name in ("c0", "c0b", "c1", "c1b"):
        for edge in transitions(time, waves[f"v(xmacro.{name})"], vdd / 2, lsb):
            if edge <= after:
                continue
            opened = opens[opens <= edge]
            if not len(opened):
                continue
            shut = closes[closes > opened[-1]]
            if len(shut) and shut[0] > edge:
                clearance = -min(edge - opened[-1], shut[0] - edge)
            else:
                clearance = edge - (shut[0] if len(shut) else opened[-1])
                following = opens[opens > edge]
                if len(following):
                    clearance = min(clearance, following[0] - edge)
            worst = clearance / lsb if worst is None else min(worst, clearance / lsb)
    if worst is None:
        raise MeasureError("no divider edge after the warm-up")
    return worst


def counter_margins(waves, starts, lsb, sample_offset, setup, hold, vdd, after):
    """Margins in LSB of A (read in L = 2, 3) and B (read in L = 0, 1) at the capture registers.

    A stop at a switch samples the counter sample_offset after the phase flip-flops decide. The
    register needs its input still for setup before that and hold after it.
    """
    time = waves["time"]
    falls = crossings(time, waves["v(xmacro.c1)"] - waves["v(xmacro.c1b)"], 0.0, "fall")
    rises = crossings(time, waves["v(xmacro.c1)"] - waves["v(xmacro.c1b)"], 0.0, "rise")
    margins = {}
    for bank, steps in (("a", falls), ("b", rises)):
        changes = counter_changes(waves, bank, vdd)
        worst = None
        for step in steps[steps > after]:
            # the bank settles before the period two after its clock's and changes after this one's
            opening = starts[0][starts[0] <= step]
            if not len(opening):
                continue
            read_from = starts[0][starts[0] > opening[-1]]
            if len(read_from) < 2:
                continue
            moved = changes[(changes > opening[-1]) & (changes < read_from[1])]
            if not len(moved):
                raise MeasureError(f"{bank.upper()} did not change after c1 at {step:.4g} s")
            settle = (read_from[1] + sample_offset - setup - moved[-1]) / lsb
            release = (moved[0] - (opening[-1] + sample_offset) - hold) / lsb
            margin = min(settle, release)
            worst = margin if worst is None else min(worst, margin)
        if worst is None:
            raise MeasureError(f"no complete change of {bank.upper()} in the record")
        margins[bank.upper()] = worst
    return margins


def capture_offset(waves, records, delay, vdd):
    """Mean time from the phase flip-flops' decision to the capture clock's rising edge."""
    rises = crossings(waves["time"], waves["v(xmacro.cclk)"], vdd / 2, "rise")
    offsets = []
    for record in records:
        after = rises[rises > record["stop"]]
        if not len(after):
            raise MeasureError(f"{record['name']}: no capture clock after the stop")
        offsets.append(after[0] - record["stop"] - delay)
    return float(np.mean(offsets))


# figures

def wrapped(value):
    return (value + WRAP / 2) % WRAP - WRAP / 2


def average_power(time, current, vdd, start):
    """Time-averaged supply power from start to the end of the record (ngspice's current is negative)."""
    time, current = np.asarray(time), np.asarray(current)
    window = time >= start
    if window.sum() < 2 or time[-1] - start <= 0:
        raise MeasureError(f"no supply record after {start:.4g} s")
    span = time[window][-1] - time[window][0]
    return -float(np.trapezoid(current[window], time[window])) / span * vdd


def idle_power(waves, starts, stops, vdd):
    """Supply power over POWER_PERIODS whole periods from POWER_FROM, which no stop may touch."""
    opening = starts[0][starts[0] >= POWER_FROM]
    if len(opening) < POWER_PERIODS + 1:
        raise MeasureError("the record ends inside the power window")
    begin, end = opening[0], opening[POWER_PERIODS]
    for name, at in stops:
        if at - 0.1e-9 < end and at + STOP_HIGH + 0.3e-9 > begin:
            raise MeasureError(f"stop {name} falls inside the power window")
    time, current = np.asarray(waves["time"]), np.asarray(waves["i(vsupply)"])
    window = (time >= begin) & (time <= end)
    return -float(np.trapezoid(current[window], time[window])) / (time[window][-1] - time[window][0]) * vdd


def place(records, starts, origin, lsb):
    """Period index from origin and phase in LSB of each stop, against the slot 0 starts of its run."""
    for record in records:
        record["origin"] = origin
        opening = starts[0][starts[0] <= record["stop"]]
        if not len(opening):
            raise MeasureError(f"{record['name']}: stop before the first period")
        record["phase"] = (record["stop"] - opening[-1]) / lsb
        record["index"] = int(round((opening[-1] - origin) / (8 * lsb)))


def capture_figures(records, lsb):
    """Bubbles and reversals of the 16-step sweep, the same counts for the boundary stops, and the
    worst code error with its offset removed.

    Each stop's time is taken from the carry period start (origin) of its own run, whose ring
    has drifted a few picoseconds from the others.

    Sweep records are named sweepNN and must rise with their phase once 8 LSB a period is taken
    out; boundary records come in NAME_before and NAME_after pairs that must step up. A capture
    left between the rails counts as a bubble.
    """
    bubbles, boundary_bubbles, errors = 0, 0, []
    for record in records:
        if record["q"] is None or decode_fine(record["q"]) is None:
            if record["name"].startswith("sweep"):
                bubbles += 1
            else:
                boundary_bubbles += 1
            record["timestamp"] = None
            continue
        record["timestamp"] = decode_fields(record["q"], record["d"], record["a"], record["b"])["timestamp"]
        errors.append(wrapped(record["timestamp"] - (record["stop"] - record["origin"]) / lsb))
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
    pairs, boundary_reversals = {}, 0
    for record in records:
        for side in ("_before", "_after"):
            if record["name"].endswith(side):
                pairs.setdefault(record["name"][:-len(side)], {})[side] = record
    for label, pair in pairs.items():
        if len(pair) != 2:
            raise MeasureError(f"boundary {label} has one side only")
        before, after = pair["_before"]["timestamp"], pair["_after"]["timestamp"]
        if before is None or after is None or wrapped(after - before) < 0:
            boundary_reversals += 1
    offset = float(np.median(errors))
    return {"bubbles": bubbles, "reversals": reversals, "boundary_bubbles": boundary_bubbles,
            "boundary_reversals": boundary_reversals, "error_lsb": max(abs(error - offset) for error in errors)}


def wrap_extension(waves, record, vdd):
    """Capture extended by the wrap falls seen WRAP_READ after its stop, as the microcontroller would."""
    read = record["stop"] + WRAP_READ
    if read > waves["time"][-1]:
        raise MeasureError(f"{record['name']}: the record ends before the wrap pin is read")
    falls = crossings(waves["time"], waves["v(wrap)"], vdd / 2, "fall")
    level = bit(waves, "wrap", read, vdd)
    return extend_timestamp(record["timestamp"], int(np.sum(falls < read)), level, WRAP_READ)[1]


def main():
    corner = sim.Corner()
    vdd = corner.vdd
    code, core_period = trim_code(corner, period_of=lambda trial, label: core_deck_period(corner, trial, label, tstop=TRIM_STOP))
    setup, hold = flop_constraints(corner.process, "sg13g2_dfrbpq_1")
    macro, loads = write_macro(corner)
    print("# the counter's input loads: " + ", ".join(f"{key} {value * 1e15:.3f} fF" for key, value in loads.items()))

    # sweep: placed on the core's period from an estimated start, then measured
    origin = (0.5 + 1 / 16) * core_period
    stops = sweep_schedule(origin, core_period)
    waves, records = capture_run(corner, code, "sweep", stops, macro)
    starts = slot_starts(waves)
    period = ring_period(starts, after=1e-9)
    lsb = period / 8
    start, _ = carry_start(waves, starts)
    delay = sampling_delay(records[1:], starts)
    middle = sum(delay) / 2
    running = idle_power(waves, starts, stops, vdd)
    print(f"# sweep run: period {period * 1e12:.2f} ps, sampling delay {delay[0] * 1e12:.2f} to {delay[1] * 1e12:.2f} ps")

    # Every stop kicks the ring by a picosecond or two, so a stop timed from an earlier run's
    # slot starts drifts against the ring of its own run. The placement and boundary runs fire
    # their stops from ph0 instead, at a phase of the period they fall in. The placement run,
    # the macro without its counter, spreads stops across each switch slot's decision. It gives
    # the slot's delay from stop to decision, and the slot start's phase against ph0 at every
    # count L, which the dividers' loads on bp0 and bp4 move by a few picoseconds.
    runs = [(waves, records, starts, start)]
    edges = ring_edges(waves, vdd)
    carry_edge = period_edge(edges, period, start - slot_phase(starts, edges, 0, POWER_FROM))
    estimate = {slot: slot_phase(starts, edges, slot, POWER_FROM) - middle for slot in (0, 4)}
    reach = (delay[1] - delay[0]) / 2 + PLACEMENT_MARGIN * lsb
    spread = {slot: list(phase + reach * np.linspace(-1, 1, PLACEMENT_STOPS)) for slot, phase in estimate.items()}
    trial = placement_schedule(edges, carry_edge, spread, period, stops[0][1])
    guide_starts, guide_edges, guide_records = placement_run(corner, code, trial, period, macro)
    fired_phases(guide_records, trial, guide_edges, period)
    lag, scatter = firing_lag(guide_records)
    print(f"# placement run: stop pin {lag * 1e12:.2f} ps after its source, landing within {scatter * 1e12:.2f} ps")
    for record in guide_records[1:]:
        print(f"# {record['name']:8s} {record['ring_phase'] * 1e12:8.2f} ps from ph0 "
              f"q={''.join(map(str, record['q'] or '-'))}")
    delays, entered = switch_delays(guide_records, guide_starts, carry_edge, period)
    thresholds = {(slot, count): phase - sum(delays[slot]) / 2 for (slot, count), phase in entered.items()}
    for slot, (low, high) in delays.items():
        print(f"# slot {slot} switch: decision {low * 1e12:.2f} to {high * 1e12:.2f} ps after the stop, slot start "
              + ", ".join(f"{entered[(slot, count)] * 1e12:.2f}" for count in range(4)) + " ps after ph0 at L = 0 to 3")
    landing = []
    for side in ("before", "after"):
        side_stops = boundary_schedule(edges, carry_edge, thresholds, period, side, stops[0][1])
        side_waves, found = capture_run(corner, code, side, side_stops, macro, period, lag)
        side_starts = slot_starts(side_waves)
        fired_phases(found, side_stops, ring_edges(side_waves, vdd), period)
        landing.append(max(abs(record["ring_phase"] - record["wanted"]) for record in found if "ring_phase" in record))
        runs.append((side_waves, found, side_starts, carry_start(side_waves, side_starts)[0]))

    # margins, placement and power over every run, after its warm-up stop
    margins, clearance, power, offsets, misses = {}, [], [], [], []
    for run_waves, found, run_starts, run_start in runs:
        settled = settled_after(run_waves)
        for source, margin in divider_margins(run_waves, run_starts, lsb, settled).items():
            margins[source] = min(margin, margins.get(source, margin))
        offset = capture_offset(run_waves, found[1:], middle, vdd)
        counted = counter_margins(run_waves, run_starts, lsb, offset, setup, hold, vdd, settled)
        for bank, margin in counted.items():
            margins[bank] = min(margin, margins.get(bank, margin))
        clearance.append(latch_clearance(run_waves, vdd, lsb, settled))
        power.append(average_power(run_waves["time"], run_waves["i(vsupply)"], vdd, found[1]["stop"]))
        placed, missed = placement(found[1:], thresholds, lsb)
        offsets += placed
        misses += missed
        try:
            low, high = sampling_delay(found[1:], run_starts)
            print(f"# sampling delay of this run {low * 1e12:.2f} to {high * 1e12:.2f} ps")
        except MeasureError as error:
            print(f"# sampling delay of this run: {error}")
    print(f"# boundary stops on the wrong side: {', '.join(misses) or 'none'}")

    records = []
    for run_waves, found, run_starts, run_start in runs:
        place(found[1:], run_starts, run_start, lsb)
        records += found[1:]
    decode_records(records)
    for record in sorted(records, key=lambda item: item["stop"]):
        print(f"# {record['name']:16s} n={record['index']:3d} phase={record['phase']:5.2f} "
              f"q={''.join(map(str, record['q'] or '-'))} d={''.join(map(str, record['d'] or '-'))} "
              f"a={record['a']} b={record['b']} timestamp={record['timestamp']}")

    # extension across the wrap, read as the microcontroller would
    wrap_records = {record["name"]: (run_waves, record) for run_waves, found, _, _ in runs[1:] for record in found}
    wrap_step = {}
    if wrap_records["p0_before"][1]["timestamp"] is None or wrap_records["p0_after"][1]["timestamp"] is None:
        print("# wrap step not measured: a stop next to the wrap did not decode")
    else:
        wrap_step["wrap_step_lsb"] = (wrap_extension(*wrap_records["p0_after"], vdd)
                                      - wrap_extension(*wrap_records["p0_before"], vdd))
    wrap_falls = [carry_start(run_waves, run_starts) for run_waves, _, run_starts, _ in runs]

    figures = capture_figures(records, lsb)
    for source in ("c0", "c1", "c4", "c5", "A", "B"):
        print(f"# margin of {source}: {margins[source]:.3f} LSB")
    sim.report({
        **figures,
        "min_source_margin_lsb": min(margins.values()),
        **{f"margin_{source.lower()}_lsb": value for source, value in margins.items()},
        "latch_clearance_lsb": min(clearance),
        "boundary_offset_min_lsb": min(abs(value) for value in offsets),
        "boundary_offset_max_lsb": max(abs(value) for value in offsets),
        "boundary_wrong_side": len(misses),
        "boundary_landing_ps": max(landing) * 1e12,
        **wrap_step,
        "wrap_fall_ns": max(fall - opening for opening, fall in wrap_falls) * 1e9,
        "power_mw": running * 1e3,
        "power_with_stops_mw": float(np.mean(power)) * 1e3,
        "captures": len(records),
        "trim_code": code,
        "period_ps": period * 1e12,
        "core_period_ps": core_period * 1e12,
        "sampling_delay_ps": middle * 1e12,
        "setup_ps": setup * 1e12,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
