"""Fine-code linearity bench: one mismatch sample, trimmed, with every code boundary bracketed by stops."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, PHASES, code_lines, core_period, running_state, static_code, stop_lines, stop_pwl  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings, step_errors  # noqa: E402

FIXTURE_FILES = ("cells/saff_bank.sp", "cells/tspc_load.sp", "cells/wire_loads.sp", "benches/dnl_fixture.sp")
TARGET = 500e-12
LOCATE_OFFSETS = np.arange(-110, 1, 10.0) * 1e-12
COARSE_OFFSETS = np.arange(-6, 6.5, 3.0) * 1e-12
WIDE_OFFSETS = np.arange(-24, 25, 6.0) * 1e-12
WIDER_OFFSETS = np.arange(-60, 61, 10.0) * 1e-12
SETTLE = 8e-9
READ_PERIODS = 10
LEAD = 0.5e-9
MIN_GAP = 1.3
# outputs are read just after the next stop, before its own result can arrive
READ_AFTER_NEXT = 60e-12


def linear_trim(corner):
    """Code for the target period from two short runs at the ends of the bank."""
    low = core_period(corner, 0, "dnl_trim0", tstop=5e-9)
    high = core_period(corner, 2 ** CODE_BITS - 1, "dnl_trim63", tstop=7e-9)
    code = int(round((TARGET - low) / (high - low) * (2 ** CODE_BITS - 1)))
    return min(max(code, 0), 2 ** CODE_BITS - 1)


def state_nodes():
    """Nodes that hold the ring's state: phases, buffer stages and the bank plates."""
    nodes = [f"xfix.ph{k}" for k in range(PHASES)] + [f"xfix.bp{k}" for k in range(PHASES)]
    nodes += [f"xfix.xbuf{k}.mid" for k in range(PHASES)]
    nodes += [f"xfix.xcore.xbank{k}.plate{bit}" for k in range(PHASES) for bit in range(CODE_BITS)]
    return nodes


def fixture_lines(corner, code, stop_source, state=None):
    """The fixture with its sources; state maps nodes to start voltages (default: a clean slot 3)."""
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd}",
             "xfix vdd 0 stop " + " ".join(f"code{k}" for k in range(CODE_BITS)) + " "
             + " ".join(f"q{k}" for k in range(PHASES)) + " dnl_fixture"]
    lines += code_lines(static_code(code, vdd)) + stop_lines(stop_source)
    lines += [f"cload{k} q{k} 0 5f" for k in range(PHASES)]
    if state is None:
        state = {f"xfix.ph{k}": level for k, level in enumerate(running_state(vdd))}
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    lines += [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    return lines


def prediction(corner, code):
    """The settled ring: its period, the bp(k)/bp(k+4) crossing phases, the stop-to-clock delay,
    and the state of the ring at a rising edge of ph0, from which every stop run starts.
    """
    # the ring starts from a clean slot, so it runs for SETTLE before anything is read
    probe = 2e-9
    body = fixture_lines(corner, code, stop_pwl([probe], corner.vdd))
    signals = ["v(stop)", "v(xfix.xcapture.clk0)"] + [f"v({node})" for node in state_nodes()]
    waves = sim.run(corner, "dnl_predict", "\n".join(body), FIXTURE_FILES, signals, tstop=f"{SETTLE:.6g}")
    half = corner.vdd / 2
    stop = crossings(waves["time"], waves["v(stop)"], half, "rise")
    clock = crossings(waves["time"], waves["v(xfix.xcapture.clk0)"], half, "rise")
    clock = clock[clock > stop[0]] if len(stop) else clock[:0]
    if len(stop) != 1 or not len(clock):
        raise MeasureError("the probe stop did not reach the flip-flop clock")
    delay = clock[0] - stop[0]

    ph0 = crossings(waves["time"], waves["v(xfix.ph0)"], half, "rise")
    ph0 = ph0[ph0 > SETTLE - READ_PERIODS * 600e-12 - 1e-9]
    if len(ph0) < READ_PERIODS + 1:
        raise MeasureError(f"only {len(ph0)} ring periods at the end of the settling run")
    ph0 = ph0[-(READ_PERIODS + 1):]
    period = (ph0[-1] - ph0[0]) / READ_PERIODS
    phases = []
    for k in range(PHASES):
        difference = waves[f"v(xfix.bp{k})"] - waves[f"v(xfix.bp{(k + PHASES // 2) % PHASES})"]
        edges = crossings(waves["time"], difference, 0.0, "rise")
        offsets = [edges[(edges > opening) & (edges <= opening + period)] - opening for opening in ph0[:-1]]
        if any(len(offset) != 1 for offset in offsets):
            raise MeasureError(f"bp{k} does not cross its complement once a period")
        phases.append(float(np.mean([offset[0] for offset in offsets])))
    state = {node: float(np.interp(ph0[-1], waves["time"], waves[f"v({node})"])) for node in state_nodes()}
    return period, delay, np.array(phases), state


def run_stops(corner, code, name, state, period, wanted, tstep="10p"):
    """One transient from the settled state, a stop at each wanted phase, each at least MIN_GAP periods
    after the one before.

    Returns the (phase, q) pairs, the phase measured from the rising edge of ph0 that opens the stop's
    period, and the period corrected for the slip of the stops against the ring over the run.
    """
    # the run starts on a rising edge of ph0; the output latches power up undecided, so one
    # stop ahead of the record decides them
    times, indices = [LEAD], []
    for phase in wanted:
        indices.append(int(np.ceil((times[-1] + MIN_GAP * period - phase) / period)))
        times.append(indices[-1] * period + phase)
    body = fixture_lines(corner, code, stop_pwl(times, corner.vdd), state)
    signals = ["v(stop)", "v(xfix.ph0)"] + [f"v(q{k})" for k in range(PHASES)]
    waves = sim.run(corner, name, "\n".join(body), FIXTURE_FILES, signals,
                    tstop=f"{times[-1] + period + READ_AFTER_NEXT + 50e-12:.9g}", tstep=tstep)
    half = corner.vdd / 2
    stops = crossings(waves["time"], waves["v(stop)"], half, "rise")
    ph0 = crossings(waves["time"], waves["v(xfix.ph0)"], half, "rise")
    if len(stops) != len(times):
        raise MeasureError(f"{name}: {len(stops)} stop edges for {len(times)} stops")
    reads = list(stops[2:] + READ_AFTER_NEXT) + [stops[-1] + period + READ_AFTER_NEXT]
    observations = []
    for stop, read in zip(stops[1:], reads):
        opening = ph0[ph0 <= stop + period / 4]
        if not len(opening):
            raise MeasureError(f"{name}: no ph0 edge before the stop at {stop:.4g} s")
        values = [float(np.interp(read, waves["time"], waves[f"v(q{k})"])) for k in range(PHASES)]
        # a stop that lands within a hair of a decision leaves that flip-flop still resolving;
        # the observation says nothing about its side, so it is dropped for that flip-flop alone
        bits = [None if 0.15 * corner.vdd < value < 0.85 * corner.vdd else int(value > half) for value in values]
        if sum(bit is None for bit in bits) > 2:
            raise MeasureError(f"{name}: {sum(bit is None for bit in bits)} flip-flops unresolved at {stop:.4g} s")
        observations.append((stop - opening[-1], bits))
    with open(corner.folder / f"{name}.observations", "w") as record:
        for phase, bits in observations:
            record.write(f"{phase * 1e12:.3f} {''.join('x' if bit is None else str(bit) for bit in bits)}\n")
    return observations, period - slip_per_period(indices, wanted, [phase for phase, _ in observations], period)


def slip_per_period(indices, wanted, measured, period):
    """How far each stop lands later than wanted for every period of the run, from a straight-line fit."""
    wanted, measured = np.asarray(wanted), np.asarray(measured)
    if len(wanted) < 3:
        return 0.0
    measured = measured + period * np.round((wanted - measured) / period)
    return float(np.polyfit(np.asarray(indices, dtype=float), measured - wanted, 1)[0])


def events(observations, period):
    """Brackets for the sixteen decisions: flip-flop j rising (j) and falling (j + 8), by stop phase."""
    brackets = {}
    for event in range(2 * PHASES):
        flop, rising = event % PHASES, event < PHASES
        before, after = [], []
        for phase, q in observations:
            if q[flop] is not None:
                (after if q[flop] == (1 if rising else 0) else before).append(phase)
        brackets[event] = (before, after)
    return brackets


def bracket(before, after, centre, period, reach=None):
    """Latest 'before' and earliest 'after' stop phase within reach of the centre (default half an LSB)."""
    reach = period / 16 if reach is None else reach

    def near(values):
        return [value + period * round((centre - value) / period) for value in values
                if abs(value + period * round((centre - value) / period) - centre) < reach]
    before, after = near(before), near(after)
    if not before or not after:
        return None
    low, high = max(before), min(after)
    if high < low:
        low, high = min(after), max(before)
    return low, high


def step_boundaries(brackets, period):
    """Brackets of the eight code steps from the sixteen decision brackets.

    The code steps from f to f + 1 once both flip-flop f+1 has risen and flip-flop f+5 has fallen,
    so each step lies at the later of the two decisions.
    """
    low, high = [], []
    for step in range(PHASES):
        rise = brackets[(step + 1) % PHASES]
        fall = brackets[PHASES + (step + 5) % PHASES]
        if rise is None or fall is None:
            raise MeasureError(f"step {step} has an unbracketed decision")
        shift = period * round((rise[0] - fall[0]) / period)
        low.append(max(rise[0], fall[0] + shift))
        high.append(max(rise[1], fall[1] + shift))
    return low, high


def main():
    corner = sim.Corner()
    code = linear_trim(corner)
    period, delay, crossing, state = prediction(corner, code)

    # flip-flop j decides high at crossing j and low at crossing j + 4
    centres = np.array([crossing[j % PHASES] if j < PHASES else crossing[(j + PHASES // 2) % PHASES]
                        for j in range(2 * PHASES)]) - delay

    # The flip-flops decide some tens of ps after their clock edge, the same for all of them,
    # so one decision pair is found first on a 10 ps grid and the rest are placed from it.
    located, period = run_stops(corner, code, "dnl_locate", state, period, [centres[1] + offset for offset in LOCATE_OFFSETS])
    found = events(located, period)
    shifts = []
    for event in (1, PHASES + 5):
        edge = bracket(*found[event], centres[event] + LOCATE_OFFSETS.mean(), period, reach=float(np.ptp(LOCATE_OFFSETS)))
        if edge is None:
            raise MeasureError(f"decision {event} not found within {LOCATE_OFFSETS.min() * 1e12:.0f} to "
                               f"{LOCATE_OFFSETS.max() * 1e12:.0f} ps of its crossing")
        shifts.append((edge[0] + edge[1]) / 2 - centres[event])
    centres = centres + float(np.mean(shifts))
    observations = located

    coarse = [c + offset for c in centres[:PHASES] for offset in COARSE_OFFSETS]
    found, period = run_stops(corner, code, "dnl_coarse", state, period, coarse)
    observations = observations + found

    brackets = {}
    missing = []
    for event, (before, after) in events(observations, period).items():
        found = bracket(before, after, centres[event], period)
        if found is None:
            missing.append(event)
        brackets[event] = found
    # decisions that a sample's mismatch moved further are searched on wider grids
    for label, grid in (("dnl_wide", WIDE_OFFSETS), ("dnl_wider", WIDER_OFFSETS)):
        if not missing:
            break
        wide = [centres[event] + offset for event in missing for offset in grid]
        found, period = run_stops(corner, code, label, state, period, wide)
        observations += found
        sides = events(observations, period)
        for event in missing:
            brackets[event] = bracket(*sides[event], centres[event], period, reach=1.2 * grid.max())
            if brackets[event] is not None:
                centres[event] = sum(brackets[event]) / 2
        missing = [event for event, found in brackets.items() if found is None]
    if missing:
        raise MeasureError(f"decisions {missing} not bracketed within {WIDER_OFFSETS.max() * 1e12:.0f} ps "
                           "of their prediction")

    for event in range(2 * PHASES):
        kind = "rises" if event < PHASES else "falls"
        print(f"# flip-flop {event % PHASES} {kind}: predicted {centres[event] * 1e12:8.2f} ps, "
              f"bracket {brackets[event][0] * 1e12:8.2f} to {brackets[event][1] * 1e12:8.2f} ps")
    low, high = step_boundaries(brackets, period)
    result = step_errors(low, high, period)
    widths = [brackets[event][1] - brackets[event][0] for event in range(2 * PHASES)]
    sim.report({
        "step_error_lsb": result["worst_lsb"],
        "trim_code": code,
        "period_ps": period * 1e12,
        "widest_bracket_ps": max(widths) * 1e12,
        "stops": len(observations),
        "decision_shift_ps": float(np.mean(shifts)) * 1e12,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
