"""Stop sources fired by the ring itself, for benches that place stops at a phase of the ring."""
# shortest trigger delay; a delay line limits the time step to its delay
MIN_DELAY = 15e-12
# 10 to 90% rise of the fired edge is about 27 ps at ss_cold
EDGE_WIDTH = 0.14
# time constant of the edges made from time, 10 to 90% in about 27 ps as the fired ones
TIMED_WIDTH = 12e-12


def trigger(phase, period, references):
    """Reference edge and delay for a stop at phase after (or, if negative, before) a ph0 rising edge.

    references maps each node that can fire stops to the phases of its rising edges after the ph0
    edge and before the next one, (after, before), both measured; a node given without them stands
    for ph0 itself. The stop is fired from the latest reference edge at least MIN_DELAY before it,
    so its line is short and the ring can drift little between the edge and the stop. Returns the
    node, "after" or "before", and the delay.
    """
    best = None
    for node, offsets in references.items():
        for kind, offset in zip(("after", "before"), offsets):
            if offset is None or phase - offset < MIN_DELAY:
                continue
            delay = phase - offset
            if best is None or delay < best[2]:
                best = (node, kind, delay)
    if best is None:
        # a stop just after ph0 with only ph0 to fire it comes from the edge a period earlier
        node = next(iter(references))
        best = (node, "after", (phase - MIN_DELAY) % period + MIN_DELAY)
    return best


def ring_stop_lines(references, stops, period, vdd, hold, node="stopsrc", timed=()):
    """Deck lines that drive node with one stop pulse for each (edge, phase) in stops and each time in timed.

    edge is the expected time of the ph0 rising edge that opens the stop's period, within a
    quarter period, and phase the wanted delay from that edge to the stop. references is the
    ph0 node's name, or maps ring nodes to their rising edges as trigger() takes them. Each stop
    is fired by a reference delayed on its own ideal line, so it lands at its phase of the ring
    wherever earlier stops have moved the ring. The references are copied by controlled
    sources, which load the ring with nothing. A gate open from a quarter period before the
    stop to three eighths after passes the delayed edge, and a pulse from a quarter period
    after the edge holds the stop high until hold after edge + phase. Stops in timed rise and
    fall at set times instead, hold apart as a PWL stop of the benches. Without ring-fired
    stops, references and period are not used.
    """
    if isinstance(references, str):
        references = {references: (0.0, None)}
    fired_times = sorted(edge + phase for edge, phase in stops)
    ordered = sorted(fired_times + list(timed))
    if not ordered:
        raise ValueError("no stops to fire")
    if any(later - earlier < hold + 4 * TIMED_WIDTH for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError("stops closer than one stop pulse")
    if any(later - earlier < hold + period / 2 for earlier, later in zip(fired_times, fired_times[1:])):
        raise ValueError("ring-fired stops closer than one stop pulse and half a period")
    if stops and hold < 3 * period / 8 + 4 * TIMED_WIDTH:
        raise ValueError("a stop must be held beyond its gate")
    if ordered[0] < 4 * TIMED_WIDTH:
        raise ValueError("a stop must come after its own edge")

    # Gates and holds are functions of time rather than PWL sources, because every PWL corner
    # is a breakpoint that costs the whole macro a few extra time steps. A gate opens while the
    # delayed edge is low and shuts while the hold is high, so its steps never reach the stop.
    names = {reference: f"trigger_ref{index}" for index, reference in enumerate(references)}
    lines = [f"etrigger{index} {names[reference]} 0 {reference} 0 1"
             for index, reference in enumerate(references)] if stops else []
    terms = [f"0.25*(1+tanh((time-{at:.9g})/{TIMED_WIDTH:.3g}))*(1-tanh((time-{at + hold:.9g})/{TIMED_WIDTH:.3g}))"
             for at in timed]
    for index, (edge, phase) in enumerate(sorted(stops, key=lambda item: item[0] + item[1])):
        reference, _, delay = trigger(phase, period, references)
        when = edge + phase
        # before its delay has passed, a line holds the reference's starting value
        if when - period / 4 < delay:
            raise ValueError(f"a stop at {when:.4g} s opens its gate before its line carries the ring")
        lines += [f"tline{index} {names[reference]} 0 fired{index} 0 z0=1k td={delay:.9g} rel=100 abs=100",
                  f"rline{index} fired{index} 0 1k"]
        gate = f"u(time-{when - period / 4:.9g})*u({when + 3 * period / 8:.9g}-time)"
        fired = f"0.5*(1+tanh((v(fired{index})-{vdd / 2:.6g})/{EDGE_WIDTH * vdd:.6g}))"
        held = f"u(time-{when + period / 4:.9g})*0.5*(1-tanh((time-{when + hold:.9g})/{TIMED_WIDTH:.3g}))"
        terms.append(f"max(min({gate}, {fired}), {held})")

    # one source a stop, in series, so each expression stays short
    for index, term in enumerate(terms):
        upper = "stop_terms" if index == 0 else f"stop_sum{index}"
        lower = "0" if index == len(terms) - 1 else f"stop_sum{index + 1}"
        lines.append(f"bterm{index} {upper} {lower} v={term}")
    lines.append(f"bstop {node} 0 v={vdd:.6g}*min(v(stop_terms), 1)")
    return lines
