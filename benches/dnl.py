"""Fine-code linearity bench: one mismatch sample, trimmed, with every decision narrowed by rounds of stops."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, PHASES, STOP_EDGE, code_lines, core_period, running_state, static_code, stop_lines, stop_pwl  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings, step_errors  # noqa: E402

FIXTURE_FILES = ("cells/saff_bank.sp", "cells/tspc_load.sp", "cells/wire_loads.sp", "benches/dnl_fixture.sp")
TARGET = 500e-12
SETTLE = 8e-9
READ_PERIODS = 10
PROBES = 6
PROBE_START = 0.5e-9
# The stop is held high longer than in the other benches. A stop within a picosecond of a decision
# takes over 500 ps to resolve at ss_cold, and the bracket needs stops that close on both sides.
HOLD = 800e-12
PRECHARGE = 450e-12
MIN_GAP = HOLD + STOP_EDGE + PRECHARGE
START = 1e-9
# each flip-flop is read inside its own StrongARM just before the clock falls
READ_BEFORE_FALL = 15e-12
# first step away from a prediction, and the bracket every decision must reach
WINDOW = 8e-12
GOAL = 0.95e-12
# Four rounds leave brackets of a few picoseconds, so the printed step error is a loose upper
# bound. Ten rounds close most brackets to GOAL but cost about 20 CPU-minutes a sample, which
# 60 samples in CI cannot afford.
ROUNDS = 4
FULL_ROUNDS = 10
# observations further than this from a decision belong to the flip-flop's other decision
REACH = 0.2


def linear_trim(corner):
    """Code for the target period from two short runs at the ends of the bank."""
    low = core_period(corner, 0, "dnl_trim0", tstop=5e-9)
    high = core_period(corner, 2 ** CODE_BITS - 1, "dnl_trim63", tstop=7e-9)
    code = int(round((TARGET - low) / (high - low) * (2 ** CODE_BITS - 1)))
    code = min(max(code, 0), 2 ** CODE_BITS - 1)
    return code, low + (high - low) * code / (2 ** CODE_BITS - 1)


def state_nodes():
    """Nodes that hold the ring's state: phases, buffer stages and the bank plates."""
    nodes = [f"xfix.ph{k}" for k in range(PHASES)] + [f"xfix.bp{k}" for k in range(PHASES)]
    nodes += [f"xfix.xbuf{k}.mid" for k in range(PHASES)]
    # the core is simulated as its flat extraction, where xbank0/plate0 is named xbank0_plate0
    nodes += [f"xfix.xcore.xbank{k}_plate{bit}" for k in range(PHASES) for bit in range(CODE_BITS)]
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


def decision_nodes():
    return [f"v(xfix.xcapture.xff{k}.{side})" for k in range(PHASES) for side in ("oa", "ob")]


def decisions(waves, stops, vdd):
    """The eight decisions of each stop, read from the StrongARM nodes just before its clock falls.

    The output latch keeps its old value when a decision is still unresolved as the clock falls, so
    the latch cannot tell a late decision from a stale one. The regeneration nodes can: a flip-flop
    whose oa and ob are less than half the supply apart reads None. A smaller difference is no
    decision yet, because the inputs keep pushing against the latch after they cross and can still
    turn it over.
    """
    time = waves["time"]
    rises = crossings(time, waves["v(xfix.xcapture.clk)"], vdd / 2, "rise")
    falls = crossings(time, waves["v(xfix.xcapture.clk)"], vdd / 2, "fall")
    result = []
    for stop in stops:
        # the clock of the stop before can still be high when this stop reaches the pin
        rise = rises[rises > stop]
        later = falls[falls > rise[0]] if len(rise) else rise
        if not len(later):
            raise MeasureError(f"no flip-flop clock pulse after the stop at {stop:.4g} s")
        read = later[0] - READ_BEFORE_FALL
        bits = []
        for k in range(PHASES):
            difference = float(np.interp(read, time, waves[f"v(xfix.xcapture.xff{k}.oa)"])
                               - np.interp(read, time, waves[f"v(xfix.xcapture.xff{k}.ob)"]))
            bits.append(None if abs(difference) < vdd / 2 else int(difference < 0))
        result.append(bits)
    return result


def crossing_phase(edges, openings, period, expected):
    """Mean phase of one crossing after the ph0 edges in openings, each looked for within half a
    period of its expected phase, so a crossing that falls a period after its ph0 edge is still found.
    """
    phases = []
    for opening in openings:
        found = edges[np.abs(edges - opening - expected) < period / 2]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} crossings within half a period of {expected * 1e12:.1f} ps "
                               f"after the ph0 edge at {opening * 1e9:.4f} ns")
        phases.append(found[0] - opening)
    return float(np.mean(phases))


def decision_delay(probes, time, differences, period, step=0.25e-12):
    """Delay from a stop to the instant its flip-flops sample, from probe stops.

    probes holds (stop time, bits); differences[k] is bp(k) - bp(k+4). Flip-flop k should read the
    sign of its difference at stop + delay. The delay is the middle of the longest run of trial
    delays that disagree with the fewest decided bits.
    """
    trials = np.arange(0.0, period, step)
    misses = np.zeros(len(trials), dtype=int)
    for stop, bits in probes:
        for flop, bit in enumerate(bits):
            if bit is not None:
                sampled = np.interp(stop + trials, time, differences[flop]) > 0
                misses += sampled != bool(bit)
    best = misses == misses.min()
    if best.all():
        raise MeasureError("the probe stops do not place the flip-flops' sampling instant")
    first, size = longest_run(best)
    return float((trials[first] + (size - 1) * step / 2) % period), int(misses.min())


def longest_run(flags):
    """Start and length of the longest run of true flags, taken round the end of the array."""
    flags = np.asarray(flags, dtype=bool)
    if flags.all() or not flags.any():
        raise MeasureError("a run needs both true and false flags")
    start = int(np.argmin(flags))
    best_start, best_length, length = 0, 0, 0
    for offset in range(1, len(flags) + 1):
        index = (start + offset) % len(flags)
        length = length + 1 if flags[index] else 0
        if length > best_length:
            best_start, best_length = (index - length + 1) % len(flags), length
    return best_start, best_length


def prediction(corner, code, period_guess):
    """The settled ring: its period, the bp(k)/bp(k+4) crossing phases after ph0, the stop-to-sample
    delay from a few probe stops, and the ring state at a rising edge of ph0.
    """
    # Probes are spread over one slot in phase, some whole slots further on each time. They only
    # place the sampling instant within a few picoseconds, so they can come closer than MIN_GAP.
    gap = (np.ceil((HOLD + STOP_EDGE + PRECHARGE / 3) / period_guess * PHASES + 1) + 1 / PROBES) * period_guess / PHASES
    probes = [PROBE_START + index * gap for index in range(PROBES)]
    if probes[-1] + HOLD + period_guess > SETTLE:
        raise MeasureError(f"the last probe stop at {probes[-1] * 1e9:.2f} ns does not finish within the settling run")
    body = fixture_lines(corner, code, stop_pwl(probes, corner.vdd, HOLD))
    signals = ["v(stop)", "v(xfix.xcapture.clk)"] + decision_nodes() + [f"v({node})" for node in state_nodes()]
    waves = sim.run(corner, "dnl_predict", "\n".join(body), FIXTURE_FILES, signals, tstop=f"{SETTLE:.6g}")
    time, half = waves["time"], corner.vdd / 2

    ph0 = crossings(time, waves["v(xfix.ph0)"], half, "rise")
    ph0 = ph0[ph0 > SETTLE - (READ_PERIODS + 2) * period_guess]
    if len(ph0) < READ_PERIODS + 1:
        raise MeasureError(f"only {len(ph0)} ring periods at the end of the settling run")
    ph0 = ph0[-(READ_PERIODS + 1):]
    period = (ph0[-1] - ph0[0]) / READ_PERIODS

    differences = [waves[f"v(xfix.bp{k})"] - waves[f"v(xfix.bp{(k + PHASES // 2) % PHASES})"] for k in range(PHASES)]
    edges0 = crossings(time, differences[0], 0.0, "rise")
    buffer = crossing_phase(edges0, ph0[:-2], period, period / 4)
    phases = [crossing_phase(crossings(time, differences[k], 0.0, "rise"), ph0[:-2], period, buffer + k * period / PHASES)
              for k in range(PHASES)]

    stops = crossings(time, waves["v(stop)"], half, "rise")
    if len(stops) != PROBES:
        raise MeasureError(f"{len(stops)} probe stops seen for {PROBES}")
    observed = list(zip(stops, decisions(waves, stops, corner.vdd)))
    delay, misses = decision_delay(observed, time, differences, period)

    state = {node: float(np.interp(ph0[-1], time, waves[f"v({node})"])) for node in state_nodes()}
    print(f"# settled period {period * 1e12:.2f} ps, stop to sampling instant {delay * 1e12:.1f} ps "
          f"({misses} probe bits disagree)")
    print("# crossings after ph0: " + " ".join(f"{phase * 1e12:.1f}" for phase in phases) + " ps")
    return period, np.array(phases), delay, misses, state


def schedule(phases, period, start, edges=()):
    """Stop times for the wanted phases, the first at or after start and each at least MIN_GAP after
    the one before.

    edges are the rising ph0 edges of an earlier run from the same state, starting with the one at
    time zero. Every run starts from that state, so its ring keeps nearly the same edges and each stop is
    placed on the edge that opens its period. Beyond them, edges are extrapolated by the period.
    Stops are taken in the order that wastes least time: from each stop, the next is the wanted
    phase that can come soonest. Returns the times and the wanted phases in stop order.
    """
    edges = list(edges) or [0.0]

    def opening(index):
        return edges[index] if index < len(edges) else edges[-1] + (index - len(edges) + 1) * period

    def soonest(phase, earliest):
        index = max(0, int(np.floor((earliest - phase - edges[0]) / period)) - 2)
        while opening(index) + phase < earliest:
            index += 1
        return opening(index) + phase

    left = list(phases)
    times, order, earliest = [], [], start
    while left:
        when, index = min((soonest(phase, earliest), index) for index, phase in enumerate(left))
        times.append(float(when))
        order.append(left.pop(index))
        earliest = when + MIN_GAP
    return times, order


def run_stops(corner, code, name, state, period, wanted, edges=(), tstep="10p"):
    """One transient from the settled state with a stop at each wanted phase.

    Returns the (phase, bits) pairs, the phase measured from the rising edge of ph0 that opens the
    stop's period, the mean period over the run and its ph0 edges from time zero.
    """
    # the run starts on a rising edge of ph0 and gives the ring a few periods before the first stop
    times, wanted = schedule(wanted, period, START, edges)
    body = fixture_lines(corner, code, stop_pwl(times, corner.vdd, HOLD), state)
    signals = ["v(stop)", "v(xfix.ph0)", "v(xfix.xcapture.clk)"] + decision_nodes()
    waves = sim.run(corner, name, "\n".join(body), FIXTURE_FILES, signals,
                    tstop=f"{times[-1] + HOLD + period / 2:.9g}", tstep=tstep)
    half = corner.vdd / 2
    stops = crossings(waves["time"], waves["v(stop)"], half, "rise")
    ph0 = crossings(waves["time"], waves["v(xfix.ph0)"], half, "rise")
    if len(stops) != len(times):
        raise MeasureError(f"{name}: {len(stops)} stop edges for {len(times)} stops")
    if len(ph0) < 3:
        raise MeasureError(f"{name}: only {len(ph0)} ph0 edges")
    ph0 = np.concatenate([[0.0], ph0]) if ph0[0] > period / 2 else ph0
    observations = []
    # a stop that lands within a hair of a decision leaves that flip-flop unresolved; the
    # observation says nothing about its side, so it is dropped for that flip-flop alone
    for stop, bits in zip(stops, decisions(waves, stops, corner.vdd)):
        opening = ph0[ph0 <= stop + period / 4]
        if sum(bit is None for bit in bits) > 2:
            raise MeasureError(f"{name}: {sum(bit is None for bit in bits)} flip-flops unresolved at {stop:.4g} s")
        observations.append((stop - opening[-1], bits))
    with open(corner.folder / f"{name}.observations", "w") as record:
        record.write("# wanted_ps phase_ps q0..q7\n")
        for phase, (measured, bits) in zip(wanted, observations):
            record.write(f"{phase * 1e12:.3f} {measured * 1e12:.3f} {''.join('x' if bit is None else str(bit) for bit in bits)}\n")
    return observations, float(np.mean(np.diff(ph0[1:]))), ph0


def sides(observations, event, centre, period, unresolved=None):
    """Stop phases before and after decision event (flip-flop j rising is j, falling is j + 8),
    unwrapped to lie within REACH periods of centre. Phases at which the flip-flop did not resolve
    are added to the list unresolved, if one is given.
    """
    flop, rising = event % PHASES, event < PHASES
    before, after = [], []
    for phase, bits in observations:
        if not np.isfinite(phase):
            raise MeasureError(f"stop phase {phase!r}")
        phase = phase + period * round((centre - phase) / period)
        if abs(phase - centre) >= REACH * period:
            continue
        if bits[flop] is not None:
            (after if bits[flop] == int(rising) else before).append(phase)
        elif unresolved is not None:
            unresolved.append(phase)
    return sorted(before), sorted(after)


def bracket(before, after):
    """Latest stop before and earliest stop after a decision, or None until both sides are seen.

    Stops that disagree (a 'before' later than an 'after') widen the bracket to the whole
    disagreement, so a flip-flop that is not repeatable shows as a wide bracket.
    """
    if not before or not after:
        return None
    low, high = max(before), min(after)
    if high < low:
        low, high = min(after), max(before)
    return low, high


def next_stops(before, after, centre, unresolved=()):
    """Where the next stops for one decision go and the span they split, or None once the bracket
    is at most GOAL wide or the stops disagree.

    A bracket is halved until it is near GOAL and then split in three, so that a stop landing a
    little off its phase does not cost another round. A stop that left the flip-flop unresolved
    lies within a fraction of a picosecond of the decision, so once there is one inside the
    bracket the next two stops go either side of it.
    """
    found = bracket(before, after)
    low = max(before) if before else -np.inf
    high = min(after) if after else np.inf
    if found is not None and (high - low <= GOAL or low > high):
        return None
    inside = [phase for phase in unresolved if low < phase < high]
    if inside:
        middle = float(np.mean(inside))
        margin = min(high - low, 2 * WINDOW) / 20
        phases = [max(middle - 0.45 * GOAL, low + margin), min(middle + 0.45 * GOAL, high - margin)]
        return phases, (phases[0] - 0.45 * GOAL, phases[1] + 0.45 * GOAL)
    if high - low > 2 * WINDOW:
        # A side may be set by a stop meant for a neighbouring crossing, far from this one, so the
        # search steps from the prediction and never comes closer than WINDOW to a known side.
        phase = min(max(centre, low + WINDOW), high - WINDOW)
        return [phase], (phase - WINDOW, phase + WINDOW)
    if high - low > 2.4 * GOAL:
        return [(low + high) / 2], (low, high)
    return [low + (high - low) / 3, low + 2 * (high - low) / 3], (low, high)


def plan_round(wanted):
    """Stop phases for the open decisions, shared where another decision's stop already lies
    close enough to one that is wanted. wanted maps decision to (phases, span).
    """
    chosen = []
    for event in sorted(wanted, key=lambda item: wanted[item][1][1] - wanted[item][1][0]):
        phases, (low, high) = wanted[event]
        slack = (high - low) / (4 * len(phases))
        for phase in phases:
            if not any(abs(other - phase) <= slack for other in chosen):
                chosen.append(phase)
    return chosen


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


def narrow(observe, centres, period, rounds=None):
    """Rounds of stops until every decision is bracketed within GOAL.

    Each round is one call observe(round, phases, period), one transient from the saved state with
    a stop in the middle of every bracket still wider than GOAL, returning the observations and the
    corrected period. A decision still missing a side steps out by WINDOW from its last stop.
    Returns the sixteen brackets and the period.
    """
    rounds = ROUNDS if rounds is None else rounds
    centres = np.array(centres, dtype=float)
    observations = []
    for round_index in range(rounds):
        wanted = {}
        for event in range(2 * PHASES):
            unresolved = []
            found = next_stops(*sides(observations, event, centres[event], period, unresolved), centres[event], unresolved)
            if found is not None:
                wanted[event] = found
                centres[event] = float(np.mean(found[0]))
        if not wanted:
            break
        found, period = observe(round_index, plan_round(wanted), period)
        observations += found
    brackets = {}
    for event in range(2 * PHASES):
        brackets[event] = bracket(*sides(observations, event, centres[event], period))
        if brackets[event] is None:
            raise MeasureError(f"decision {event} not bracketed in {rounds} rounds")
    return brackets, period, len(observations)


def main():
    corner = sim.Corner()
    code, period_guess = linear_trim(corner)
    period, crossing, delay, misses, state = prediction(corner, code, period_guess)

    # flip-flop j decides high at crossing j and low at crossing j + 4
    centres = np.array([crossing[event % PHASES] if event < PHASES else crossing[(event + PHASES // 2) % PHASES]
                        for event in range(2 * PHASES)]) - delay

    edges = []

    def observe(round_index, phases, period):
        # each run keeps the ph0 edges of the longest run so far
        found, period, ring = run_stops(corner, code, f"dnl_round{round_index}", state, period, phases, edges)
        if len(ring) > len(edges):
            edges[:] = ring
        return found, period

    brackets, period, stops = narrow(observe, centres, period)
    for event in range(2 * PHASES):
        kind = "rises" if event < PHASES else "falls"
        low, high = brackets[event]
        print(f"# flip-flop {event % PHASES} {kind}: predicted {centres[event] * 1e12:8.2f} ps, "
              f"bracket {low * 1e12:8.2f} to {high * 1e12:8.2f} ps")
    widths = [high - low for low, high in brackets.values()]
    low, high = step_boundaries(brackets, period)
    result = step_errors(low, high, period)
    sim.report({
        "step_error_lsb": result["worst_lsb"],
        "trim_code": code,
        "period_ps": period * 1e12,
        "widest_bracket_ps": max(widths) * 1e12,
        "stops": stops,
        "probe_misses": misses,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
