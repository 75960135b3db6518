"""Stop sources fired by the ring itself, for benches that place stops at a phase of the ring."""
# shortest trigger delay; a delay line limits the time step to its delay
MIN_DELAY = 15e-12
# 10 to 90% rise of the fired edge is about 27 ps at ss_cold
EDGE_WIDTH = 0.14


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


def ring_stop_lines(references, stops, period, vdd, hold, node="stopsrc"):
    """Deck lines that drive node with one stop pulse for each (edge, phase) in stops.

    edge is the expected time of the ph0 rising edge that opens the stop's period, within a
    quarter period, and phase the wanted delay from that edge to the stop. references is the
    ph0 node's name, or maps ring nodes to their rising edges as trigger() takes them. Each stop
    is fired by a reference delayed on its own ideal line, so it lands at its phase of the ring
    wherever earlier stops have moved the ring. The references are copied by controlled
    sources, which load the ring with nothing. A gate open from a quarter period before the
    stop to three eighths after passes the delayed edge, and a timed pulse from a quarter
    period after the edge holds the stop high for hold.
    """
    if isinstance(references, str):
        references = {references: (0.0, None)}
    if not stops:
        raise ValueError("no stops to fire")
    ordered = sorted(edge + phase for edge, phase in stops)
    if any(later - earlier < hold + period / 2 for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError("stops closer than one stop pulse and half a period")
    if hold < period / 4 + 40e-12:
        raise ValueError("a stop must be held beyond a quarter period")
    names = {reference: f"trigger_ref{index}" for index, reference in enumerate(references)}
    lines = [f"etrigger{index} {names[reference]} 0 {reference} 0 1" for index, reference in enumerate(references)]
    holds = [(0.0, 0.0)]
    terms = []
    for index, (edge, phase) in enumerate(sorted(stops, key=lambda item: item[0] + item[1])):
        reference, _, delay = trigger(phase, period, references)
        when = edge + phase
        # before its delay has passed, a line holds the reference's starting value
        if when - period / 4 < delay:
            raise ValueError(f"a stop at {when:.4g} s opens its gate before its line carries the ring")
        lines += [f"tline{index} {names[reference]} 0 fired{index} 0 z0=1k td={delay:.9g} rel=100 abs=100",
                  f"rline{index} fired{index} 0 1k",
                  f"vgate{index} gate{index} 0 pwl(0 0 {when - period / 4:.9g} 0 {when - period / 4 + 10e-12:.9g} 1 "
                  f"{when + 3 * period / 8:.9g} 1 {when + 3 * period / 8 + 10e-12:.9g} 0)"]
        holds += [(when + period / 4, 0.0), (when + period / 4 + 20e-12, 1.0),
                  (when + hold, 1.0), (when + hold + 40e-12, 0.0)]
        terms.append(f"min(v(gate{index}), 0.5*(1+tanh((v(fired{index})-{vdd / 2:.6g})/{EDGE_WIDTH * vdd:.6g})))")
    lines.append("vhold stop_hold 0 pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in holds) + ")")
    # one source a stop, in series, so each expression stays short
    for index, term in enumerate(terms):
        upper = "stop_terms" if index == 0 else f"stop_sum{index}"
        lower = "0" if index == len(terms) - 1 else f"stop_sum{index + 1}"
        lines.append(f"bfire{index} {upper} {lower} v={term}")
    lines.append(f"bstop {node} 0 v={vdd:.6g}*max(min(v(stop_terms), 1), v(stop_hold))")
    return lines
