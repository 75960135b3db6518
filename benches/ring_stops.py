"""Stop sources fired by the ring itself, for benches that place stops at a phase of the ring."""
# shortest trigger delay; a delay line shorter than this forces a fine time step
MIN_DELAY = 100e-12
# 10 to 90% rise of the fired edge is about 27 ps at ss_cold
EDGE_WIDTH = 0.14
# ramp of a stop fired at a set time, as the benches' PWL stops
TIMED_EDGE = 40e-12


def trigger_delay(phase, period):
    """Delay after a ph0 rising edge and how many edges before the stop's own period it is taken from."""
    earlier = 0
    delay = phase
    while delay < MIN_DELAY:
        delay += period
        earlier += 1
    return delay, earlier


def ring_stop_lines(reference, stops, period, vdd, hold, node="stopsrc", timed=()):
    """Deck lines that drive node with one stop pulse for each (edge, phase) in stops.

    edge is the expected time of the ph0 rising edge that opens the stop's period, within a
    quarter period, and phase the wanted delay from that edge to the stop. Each stop is fired
    by the reference node delayed on its own ideal line, so it lands at its phase of the ring
    wherever earlier stops have moved the ring. The reference is copied by a controlled
    source, which loads the ring with nothing. A gate open from a quarter period before the
    stop to three eighths after passes the delayed edge, and a timed pulse from a quarter
    period after the edge holds the stop high for hold. Stops in timed are fired at those
    absolute times instead, with a TIMED_EDGE ramp.
    """
    if not stops:
        raise ValueError("no stops to fire")
    ordered = sorted([edge + phase for edge, phase in stops] + list(timed))
    if any(later - earlier < hold + period / 2 for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError("stops closer than one stop pulse and half a period")
    if hold < period / 4 + 40e-12:
        raise ValueError("a stop must be held beyond a quarter period")
    if any(at <= TIMED_EDGE for at in timed):
        raise ValueError("a timed stop must come after its own edge")
    lines = [f"etrigger trigger_ref 0 {reference} 0 1"]
    pulses = [[(at - TIMED_EDGE / 2, 0.0), (at + TIMED_EDGE / 2, 1.0),
               (at + hold - TIMED_EDGE / 2, 1.0), (at + hold + TIMED_EDGE / 2, 0.0)] for at in timed]
    terms = []
    for index, (edge, phase) in enumerate(sorted(stops, key=lambda item: item[0] + item[1])):
        delay, earlier = trigger_delay(phase, period)
        when = edge + phase
        lines += [f"tline{index} trigger_ref 0 fired{index} 0 z0=1k td={delay:.9g} rel=100 abs=100",
                  f"rline{index} fired{index} 0 1k",
                  f"vgate{index} gate{index} 0 pwl(0 0 {when - period / 4:.9g} 0 {when - period / 4 + 10e-12:.9g} 1 "
                  f"{when + 3 * period / 8:.9g} 1 {when + 3 * period / 8 + 10e-12:.9g} 0)"]
        pulses.append([(when + period / 4, 0.0), (when + period / 4 + 20e-12, 1.0),
                       (when + hold, 1.0), (when + hold + 40e-12, 0.0)])
        terms.append(f"min(v(gate{index}), 0.5*(1+tanh((v(fired{index})-{vdd / 2:.6g})/{EDGE_WIDTH * vdd:.6g})))")
    holds = [(0.0, 0.0)] + [point for pulse in sorted(pulses) for point in pulse]
    lines.append("vhold stop_hold 0 pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in holds) + ")")
    # one source a stop, in series, so each expression stays short
    for index, term in enumerate(terms):
        upper = "stop_terms" if index == 0 else f"stop_sum{index}"
        lower = "0" if index == len(terms) - 1 else f"stop_sum{index + 1}"
        lines.append(f"bfire{index} {upper} {lower} v={term}")
    lines.append(f"bstop {node} 0 v={vdd:.6g}*max(min(v(stop_terms), 1), v(stop_hold))")
    return lines
