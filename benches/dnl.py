"""Fine-code linearity bench: one mismatch sample, trimmed, with every decision narrowed by rounds of stops."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, PHASES, STOP_EDGE, code_lines, core_period, running_state, static_code, stop_pwl  # noqa: E402
from ring_stops import ring_stop_lines, trigger  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings, step_errors  # noqa: E402
from stand_ins import write_stand_ins  # noqa: E402

# the fixture also needs the stand-ins that each run writes into its own folder
FIXTURE_FILES = ("cells/saff_bank.sp", "cells/wire_loads.sp", "benches/dnl_fixture.sp")
CLOCK = "v(xfix.clk)"
TARGET = 500e-12
# The probes come first and the crossings are read over the last periods of the settling run,
# which no stop disturbs. The ring runs within 0.2 ps of its settled period from its second
# period on (ss_cold, sample 1), and QUIET_PERIODS after the last probe let its kicks die away.
# The probes are held for PROBE_HOLD only, since a flip-flop left unresolved by one is not used.
READ_PERIODS = 3
QUIET_PERIODS = 2
PROBES = 6
PROBE_START = 0.5e-9
PROBE_HOLD = 300e-12
# The stop is held high longer than in the other benches. A stop within a picosecond of a decision
# takes over 500 ps to resolve at ss_cold, and the bracket needs stops that close on both sides.
HOLD = 650e-12
# In a two-flip-flop run at ss_cold the decision moved by 1.8 ps with the one before after 250 ps
# of precharge, by 0.4 ps after 350 ps and by 0.55 ps after 450 ps (0.1 and 0.35 ps at ss_hot).
PRECHARGE = 350e-12
MIN_GAP = HOLD + STOP_EDGE + PRECHARGE
START = 0.35e-9
# Each flip-flop is read inside its own StrongARM just before the clock falls. One whose oa and ob
# are COMMITTED volts apart there and have moved further apart over the last COMMIT_SPAN reads as
# that side even short of half the supply: held for 2 ns at ss_cold, every such flip-flop ended there.
READ_BEFORE_FALL = 15e-12
COMMITTED = 0.04
COMMIT_SPAN = 200e-12
# How far a flip-flop leans, read this long after its clock edge, is nearly linear in the stop's
# distance from the decision: over four samples at ss_cold and ss_hot, -24 mV at the decision and
# 32 mV more a picosecond out to 12 ps, give or take 50 mV from one flip-flop to the next.
LEAN_DELAY = 200e-12
LEAN_AT_DECISION = -0.024
LEAN_SLOPE = 0.032 / 1e-12
# Beyond about 12 ps the lean flattens out toward the rails, and a stop there (for example one
# placed for the neighbouring crossing, 76 ps away) says only which side it is on.
LEAN_LINEAR = 0.45
# a step from one side toward an unseen decision goes a tenth and this much beyond where the lean
# puts it, to allow for the spread of the lean
OVERSHOOT = 1e-12
STEP_MIN = 1e-12
STEP_MAX = 16e-12
GOAL = 0.95e-12
# A bracket wider than WIDE is closed in by one stop from its nearer end, whose lean is the more
# linear. A narrower one is split in two or three, which leaves at most GOAL whatever the leans say:
# the lean at a decision is not zero but anywhere from -40 to +10 mV, because the inputs keep
# pushing after they cross. LANDING allows for a stop landing off its phase.
LANDING = 0.1e-12
WIDE = 3 * (GOAL - LANDING)
# The two stops around a flip-flop left unresolved sit this far either side of it, and a little
# further for each stop that has already landed unresolved there.
QUIET = 0.25e-12
QUIET_STEP = 0.05e-12
# Stops this close serve each other's decisions. A stop that looks for a decision seen from one
# side only, or from stops further apart than CLOSE_WITHIN (those of the neighbouring crossings),
# goes a picosecond beyond where the lean puts it, and such stops serve each other from SHARE_STEP.
SHARE = 0.03e-12
SHARE_STEP = 0.5e-12
CLOSE_WITHIN = 8e-12
ROUNDS = 10
# The rounds' largest time step. At 10 ps a quarter of the steps were rejected and taken again;
# at 8 ps fewer are, and a round takes about 8% less CPU (ss_cold and ss_hot, sample 2).
ROUND_STEP = "8p"
# observations further than this from a decision belong to the flip-flop's other decision
REACH = 0.2


# The slow corners' ring is slower than the target at code 0, so the bench first settles the
# fixture at code 0, which is then the trim; the probes and settling are placed on this period,
# a little above the longest settled code-0 period seen (633 ps, ss_hot).
SLOW_GUESS = 650e-12


def linear_trim(corner):
    """Code for the target period from short runs at the ends of the bank; a ring slower than the
    target at code 0 stays there.
    """
    low = core_period(corner, 0, "dnl_trim0", tstop=5e-9)
    if low >= TARGET:
        return 0, low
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


def fixture_lines(corner, code, drive, state=None):
    """The fixture with its sources; drive holds the lines that set node stopsrc, and state maps
    nodes to start voltages (default: a clean slot 3).
    """
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd}",
             "xfix vdd 0 stop " + " ".join(f"code{k}" for k in range(CODE_BITS)) + " "
             + " ".join(f"q{k}" for k in range(PHASES)) + " dnl_fixture"]
    lines += code_lines(static_code(code, vdd)) + list(drive) + ["rstop stopsrc stop 100"]
    lines += [f"cload{k} q{k} 0 5f" for k in range(PHASES)]
    if state is None:
        state = {f"xfix.ph{k}": level for k, level in enumerate(running_state(vdd))}
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    lines += [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    return lines


def decision_nodes():
    return [f"v(xfix.xcapture.xff{k}.{side})" for k in range(PHASES) for side in ("oa", "ob")]


def clock_pulses(waves, stops, vdd):
    """Rising and falling edge of the flip-flop clock pulse that each stop makes."""
    time = waves["time"]
    rises = crossings(time, waves[CLOCK], vdd / 2, "rise")
    falls = crossings(time, waves[CLOCK], vdd / 2, "fall")
    pulses = []
    for stop in stops:
        # the clock of the stop before can still be high when this stop reaches the pin
        rise = rises[rises > stop]
        later = falls[falls > rise[0]] if len(rise) else rise
        if not len(later):
            raise MeasureError(f"no flip-flop clock pulse after the stop at {stop:.4g} s")
        pulses.append((float(rise[0]), float(later[0])))
    return pulses


def regeneration(waves, k, when):
    time = waves["time"]
    return float(np.interp(when, time, waves[f"v(xfix.xcapture.xff{k}.oa)"])
                 - np.interp(when, time, waves[f"v(xfix.xcapture.xff{k}.ob)"]))


def decisions(waves, stops, vdd):
    """The eight decisions of each stop, read from the StrongARM nodes just before its clock falls.

    The output latch keeps its old value when a decision is still unresolved as the clock falls, so
    the latch cannot tell a late decision from a stale one. The regeneration nodes can: a flip-flop
    whose oa and ob are at least half the supply apart has decided. Short of that, one that is
    COMMITTED volts apart and still regenerating (half as far apart again as COMMIT_SPAN earlier, on
    the same side) will end on that side; any other reads None. A smaller or shrinking difference is no
    decision yet, because the inputs keep pushing against the latch after they cross and can still
    turn it over.
    """
    result = []
    for _, fall in clock_pulses(waves, stops, vdd):
        read = fall - READ_BEFORE_FALL
        bits = []
        for k in range(PHASES):
            now, earlier = regeneration(waves, k, read), regeneration(waves, k, read - COMMIT_SPAN)
            committed = abs(now) >= COMMITTED and now * earlier > 0 and abs(now) > 1.5 * abs(earlier)
            bits.append(int(now < 0) if abs(now) >= vdd / 2 or committed else None)
        result.append(bits)
    return result


def leans(waves, stops, vdd):
    """How far each flip-flop leans toward 1 (ob above oa) LEAN_DELAY after its clock edge."""
    return [[-regeneration(waves, k, rise + LEAN_DELAY) for k in range(PHASES)]
            for rise, _ in clock_pulses(waves, stops, vdd)]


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


def prediction(corner, code, period_guess, files):
    """The settled ring: its period, the bp(k)/bp(k+4) crossing phases after ph0, the stop-to-sample
    delay from a few probe stops, the ring state at a rising edge of ph0, and the phase of every
    ring node's rising edge after ph0's.
    """
    # Probes are spread over one slot in phase, some whole slots further on each time. They only
    # place the sampling instant within a few picoseconds, so they can come closer than MIN_GAP.
    gap = (np.ceil((PROBE_HOLD + STOP_EDGE + PRECHARGE / 3) / period_guess * PHASES + 1) + 1 / PROBES) * period_guess / PHASES
    probes = [PROBE_START + index * gap for index in range(PROBES)]
    quiet = probes[-1] + PROBE_HOLD + STOP_EDGE + QUIET_PERIODS * period_guess
    settle = quiet + (READ_PERIODS + 1.5) * period_guess
    body = fixture_lines(corner, code, [f"vstop stopsrc 0 {stop_pwl(probes, corner.vdd, PROBE_HOLD)}"])
    signals = ["v(stop)", CLOCK] + decision_nodes() + [f"v({node})" for node in state_nodes()]
    waves = sim.run(corner, f"dnl_predict{code}", "\n".join(body), files, signals, tstop=f"{settle:.6g}", tstep=ROUND_STEP)
    time, half = waves["time"], corner.vdd / 2

    ph0 = crossings(time, waves["v(xfix.ph0)"], half, "rise")
    ph0 = ph0[ph0 > quiet]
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

    # each phase's rising edge after a ph0 edge and before the next, to fire stops from
    references = {}
    for k in range(PHASES):
        rises = crossings(time, waves[f"v(xfix.ph{k})"], half, "rise")
        after = np.mean([rises[rises >= edge][0] - edge for edge in ph0[:-2]])
        before = np.mean([rises[rises < edge][-1] - edge for edge in ph0[2:]])
        references[f"xfix.ph{k}"] = (float(after), float(before))

    state = {node: float(np.interp(ph0[-1], time, waves[f"v({node})"])) for node in state_nodes()}
    print(f"# settled period {period * 1e12:.2f} ps, stop to sampling instant {delay * 1e12:.1f} ps "
          f"({misses} probe bits disagree)")
    print("# crossings after ph0: " + " ".join(f"{phase * 1e12:.1f}" for phase in phases) + " ps")
    print("# phase rising edges after ph0 and before the next: "
          + " ".join(f"{after * 1e12:.1f}/{before * 1e12:.1f}" for after, before in references.values()) + " ps")
    return period, np.array(phases), delay, misses, state, references


def schedule(phases, period, start):
    """Stops for the wanted phases as (ph0 edge, phase) pairs, the first at or after start and each at
    least MIN_GAP after the one before, on the edges of a ring that starts on a rising ph0 edge
    at time zero. Stops are taken in the order that wastes least time: from each stop, the next
    is the wanted phase that can come soonest.
    """
    def soonest(phase, earliest):
        index = int(np.ceil((earliest - phase) / period - 1e-9))
        return index * period, index * period + phase

    left = list(phases)
    stops, earliest = [], start
    while left:
        (edge, when), index = min((soonest(phase, earliest), index) for index, phase in enumerate(left))
        stops.append((float(edge), left.pop(index)))
        earliest = when + MIN_GAP
    return stops


def run_stops(corner, code, name, state, references, period, wanted, files, tstep=ROUND_STEP):
    """One transient from the settled state with a stop fired at each wanted phase of the ring.

    Returns, in time order, (phase, bits, leans) for every stop, the phase measured from the rising
    edge of ph0 that opens the stop's period; the mean period over the run; and the phases fired.
    """
    stops = schedule(wanted, period, START)
    drive = ring_stop_lines(references, stops, period, corner.vdd, HOLD)
    body = fixture_lines(corner, code, drive, state)
    signals = ["v(stop)", "v(xfix.ph0)", CLOCK] + decision_nodes()
    last = max(edge + phase for edge, phase in stops)
    waves = sim.run(corner, name, "\n".join(body), files, signals,
                    tstop=f"{max(last + HOLD + period / 2, START + 3 * period):.9g}", tstep=tstep)
    half = corner.vdd / 2
    times = crossings(waves["time"], waves["v(stop)"], half, "rise")
    ph0 = crossings(waves["time"], waves["v(xfix.ph0)"], half, "rise")
    if len(times) != len(stops):
        raise MeasureError(f"{name}: {len(times)} stop edges for {len(stops)} stops")
    if len(ph0) < 3:
        raise MeasureError(f"{name}: only {len(ph0)} ph0 edges")
    ph0 = np.concatenate([[0.0], ph0]) if ph0[0] > period / 2 else ph0
    observations = []
    fired = [phase for _, phase in sorted(stops, key=sum)]
    # a stop that lands within a hair of a decision leaves that flip-flop unresolved; the
    # observation says nothing about its side, so it is dropped for that flip-flop alone
    for stop, bits, lean in zip(times, decisions(waves, times, corner.vdd), leans(waves, times, corner.vdd)):
        if sum(bit is None for bit in bits) > 2:
            raise MeasureError(f"{name}: {sum(bit is None for bit in bits)} flip-flops unresolved at {stop:.4g} s")
        observations.append((float(stop - ph0[ph0 <= stop + period / 4][-1]), bits, lean))
    with open(corner.folder / f"{name}.observations", "w") as record:
        record.write("# fired_ps phase_ps q0..q7 lean0..lean7_mV\n")
        for phase, (measured, bits, lean) in zip(fired, observations):
            record.write(f"{phase * 1e12:.3f} {measured * 1e12:.3f} {''.join('x' if bit is None else str(bit) for bit in bits)} "
                         + " ".join(f"{value * 1e3:.0f}" for value in lean) + "\n")
    return observations, float(np.mean(np.diff(ph0[1:]))), fired


def points(observations, event, centre, period):
    """Stops seen by decision event (flip-flop j rising is j, falling is j + 8), unwrapped to lie
    within REACH periods of centre, as (phase, side, lean) with side -1 before the decision, +1
    after it and 0 unresolved, and lean > 0 toward the after side.
    """
    flop, rising = event % PHASES, event < PHASES
    found = []
    for phase, bits, lean in observations:
        if not np.isfinite(phase):
            raise MeasureError(f"stop phase {phase!r}")
        phase = phase + period * round((centre - phase) / period)
        if abs(phase - centre) >= REACH * period:
            continue
        bit = bits[flop]
        side = 0 if bit is None else (1 if bit == int(rising) else -1)
        found.append((phase, side, lean[flop] if rising else -lean[flop]))
    return sorted(found)


def sides(found):
    """Phases before and after the decision, from points()."""
    return [phase for phase, side, _ in found if side < 0], [phase for phase, side, _ in found if side > 0]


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


def slope_of(pairs):
    """Median lean per second across decisions seen close on both sides with leans of either sign,
    from their nearest stops as ((phase, lean), (phase, lean)).
    """
    slopes = [(high_lean - low_lean) / (high - low) for (low, low_lean), (high, high_lean) in pairs
              if 0 < high - low <= WIDE and low_lean < 0 < high_lean]
    return float(np.median(slopes)) if slopes else LEAN_SLOPE


def nearest(found):
    """The latest point before the decision and the earliest after it, each as (phase, lean)."""
    before = [(phase, lean) for phase, side, lean in found if side < 0]
    after = [(phase, lean) for phase, side, lean in found if side > 0]
    return (max(before) if before else None), (min(after) if after else None)


def ends(found):
    """Latest phase before the decision and earliest after it, as infinities where a side is unseen,
    and the unresolved phases between them.
    """
    before, after = sides(found)
    low = max(before) if before else -np.inf
    high = min(after) if after else np.inf
    return low, high, [phase for phase, side, _ in found if side == 0 and low < phase < high]


def next_stops(found, slope):
    """Where the next stops for one decision go, or None once its bracket is at most GOAL wide or
    its stops disagree.

    Far from a decision the lean of a stop gives its distance through the sample's slope, so one
    stop goes a tenth and OVERSHOOT beyond that distance from the nearest stop. A bracket wider
    than WIDE whose ends lean either way of the lean at a decision gets one stop where a straight
    line between them passes through it, at least a third of WIDE inside; otherwise one stop
    steps from its nearer end. A narrower bracket is halved or split in three. A stop that left the
    flip-flop unresolved lies within a fraction of a picosecond of the decision, so once there is
    one inside the bracket the next two go QUIET either side of it.
    """
    low, high, inside = ends(found)
    if np.isfinite(low) and np.isfinite(high) and (high - low <= GOAL or low > high):
        return None
    first, last = nearest(found)
    if inside:
        guess = float(np.mean(inside))
        reach = min(QUIET + QUIET_STEP * (len(inside) - 1), GOAL / 2 - LANDING)
        phases = [guess - reach, guess + reach]
        return [phase for phase in phases if low < phase < high]
    if first and last and high - low <= WIDE:
        if high - low <= 2 * (GOAL - LANDING):
            return [(low + high) / 2]
        return [low + (high - low) / 3, low + 2 * (high - low) / 3]
    margin = min(0.1e-12, (high - low) / 20)
    if first and last and first[1] < LEAN_AT_DECISION < last[1] and max(-first[1], last[1]) <= LEAN_LINEAR:
        # a wide bracket whose ends lean either way, both within the lean's straight part: where
        # the leans, taken as a straight line, pass through the lean at a decision
        (low_phase, low_lean), (high_phase, high_lean) = first, last
        guess = low_phase + (high_phase - low_phase) * (LEAN_AT_DECISION - low_lean) / (high_lean - low_lean)
        return [float(np.clip(guess, low + WIDE / 3, high - WIDE / 3))]
    # a lean toward the after side puts the decision earlier
    phase, lean = min([point for point in (first, last) if point], key=lambda point: abs(point[1] - LEAN_AT_DECISION))
    direction = 1 if (first and phase == first[0]) else -1
    step = min(max(-1.1 * direction * (lean - LEAN_AT_DECISION) / slope + OVERSHOOT, STEP_MIN), STEP_MAX)
    return [float(np.clip(phase + direction * step, low + margin, high - margin))]


def exploring(found):
    """Whether a decision is still looked for rather than closed in on: it is neither bracketed
    within CLOSE_WITHIN nor left unresolved inside its bracket.
    """
    low, high, inside = ends(found)
    return high - low > CLOSE_WITHIN and not inside


def plan_round(wanted, steps=()):
    """Stop phases for one round from the phases that each open decision wants, merged where two
    lie within SHARE of each other, or within SHARE_STEP where all are wanted by decisions in steps,
    which are still looked for.
    """
    pairs = sorted((phase, event in steps) for event, phases in wanted.items() for phase in phases)
    chosen = []
    for phase, step in pairs:
        group = chosen[-1] if chosen else []
        share = SHARE_STEP if step and all(flag for _, flag in group) else SHARE
        if group and phase - group[0][0] <= share:
            group.append((phase, step))
        else:
            chosen.append([(phase, step)])
    return [float(np.mean([phase for phase, _ in group])) for group in chosen]


def pair_gaps(brackets, period):
    """How far apart the two flip-flops that judge each crossing decide, for k = 0..7: the centre of
    flip-flop k's rising bracket less that of flip-flop k + 4's falling one, within half a period.
    """
    gaps = []
    for flop in range(PHASES):
        rise = brackets[flop]
        fall = brackets[PHASES + (flop + PHASES // 2) % PHASES]
        if rise is None or fall is None:
            raise MeasureError(f"crossing {flop} has an unbracketed decision")
        difference = sum(rise) / 2 - sum(fall) / 2
        gaps.append(float(difference - period * round(difference / period)))
    return gaps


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

    Each round is one call observe(round, phases, period), one transient from the saved state,
    returning the observations and the measured period. The first round puts one stop at each
    predicted decision. Returns the sixteen brackets, the period and the number of stops.
    """
    rounds = ROUNDS if rounds is None else rounds
    centres = np.array(centres, dtype=float)
    observations = []
    for round_index in range(rounds):
        if round_index == 0:
            wanted = {event: [centres[event]] for event in range(2 * PHASES)}
        else:
            found = {event: points(observations, event, centres[event], period) for event in range(2 * PHASES)}
            slope = slope_of([nearest(item) for item in found.values() if all(nearest(item))])
            wanted, steps = {}, set()
            for event, item in found.items():
                phases = next_stops(item, slope)
                if phases is not None:
                    wanted[event] = phases
                    centres[event] = float(np.mean(phases))
                    if exploring(item):
                        steps.add(event)
        if not wanted:
            break
        seen, period = observe(round_index, plan_round(wanted, steps if round_index else set(wanted)), period)
        observations += seen
    brackets = {}
    for event in range(2 * PHASES):
        brackets[event] = bracket(*sides(points(observations, event, centres[event], period)))
        if brackets[event] is None:
            raise MeasureError(f"decision {event} not bracketed in {rounds} rounds")
    return brackets, period, len(observations)


def main():
    corner = sim.Corner()
    stand_ins, loads = write_stand_ins(corner)
    print("# stand-in loads: " + ", ".join(f"{part} {value * 1e15:.3f} fF" for part, value in loads.items()))
    files = FIXTURE_FILES + (stand_ins,)
    code = 0
    period, crossing, delay, misses, state, references = prediction(corner, code, SLOW_GUESS, files)
    if period < TARGET:
        code, period_guess = linear_trim(corner)
        print(f"# code 0 runs faster than the target: trimmed to code {code}")
        period, crossing, delay, misses, state, references = prediction(corner, code, period_guess, files)

    # flip-flop j decides high at crossing j and low at crossing j + 4
    centres = np.array([crossing[event % PHASES] if event < PHASES else crossing[(event + PHASES // 2) % PHASES]
                        for event in range(2 * PHASES)]) - delay

    # The stop pin crosses mid-rail about 0.75 ps after the fired edge at ss_cold, and each ring
    # node's edge sits up to a picosecond off its place against ph0 in the settling run, so each
    # round fires early by what the rounds before measured for the edge that fires it, or for all
    # edges where that one has not fired yet.
    lags = {}

    def observe(round_index, phases, period):
        edges = [trigger(phase, period, references)[:2] for phase in phases]
        seen_lags = [value for values in lags.values() for value in values] or [0.0]
        early = [phase - float(np.median(lags.get(edge, seen_lags))) for phase, edge in zip(phases, edges)]
        seen, period, fired = run_stops(corner, code, f"dnl_round{round_index}", state, references, period, early, files)
        for phase, (measured, _, _) in zip(fired, seen):
            lag = (measured - phase + period / 2) % period - period / 2
            lags.setdefault(trigger(phase, period, references)[:2], []).append(lag)
        return seen, period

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
        "pair_gap_ps": max(abs(gap) for gap in pair_gaps(brackets, period)) * 1e12,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
