"""Deck pieces shared by the benches that run the core with its phase buffers."""

PHASES = 8
CODE_BITS = 6
# the flip-flops need the clock high for about 450 ps at ss_hot to finish a close decision
STOP_HIGH = 450e-12
STOP_EDGE = 40e-12
CORE_FILES = ("cells/wire_loads.sp", "benches/phase_loads.sp")


def core_lines(vdd, code_sources):
    """Core, buffers, buffer loads and supply; code_sources maps bit k to a source spec."""
    phases = " ".join(f"ph{k}" for k in range(PHASES))
    buffered = " ".join(f"bp{k}" for k in range(PHASES))
    codes = " ".join(f"code{k}" for k in range(CODE_BITS))
    lines = [f"vsupply vdd 0 {vdd}", f"xcore {phases} {codes} vdd 0 core",
             f"xbufwires {buffered} 0 phase_wires", f"xloads {buffered} vdd 0 phase_loads"]
    for k in range(PHASES):
        lines.append(f"xbuf{k} ph{k} bp{k} vdd 0 phase_buffer")

    return lines + code_lines(code_sources)


def code_lines(code_sources):
    """Trim lines through the output resistance of a logic driver; code_sources maps bit k to a source."""
    lines = []
    for k in range(CODE_BITS):
        lines.append(f"vcode{k} codesrc{k} 0 {code_sources[k]}")
        lines.append(f"rcode{k} codesrc{k} code{k} 1k")
    return lines


def stop_lines(stop_source):
    """The stop edge from the bench through a 100 ohm source."""
    return [f"vstop stopsrc 0 {stop_source}", "rstop stopsrc stop 100"]


def static_code(code, vdd):
    return {k: f"dc {vdd if (code >> k) & 1 else 0}" for k in range(CODE_BITS)}


def initial_state(levels):
    """.ic line for the eight phase nodes."""
    return ".ic " + " ".join(f"v(ph{k})={level:.4g}" for k, level in enumerate(levels))


def running_state(vdd):
    # slot 3 of a clean differential cycle: ph0..ph3 high
    return [vdd] * 4 + [0.0] * 4


def core_period(corner, code, name, temp=None, tstop=7e-9, settle=2e-9, vdd=None):
    """Period of the loaded core held at one code, from ph0's rising edges after settle."""
    from rebtick import sim
    from rebtick.measure import MeasureError, crossings

    vdd = corner.vdd if vdd is None else vdd
    body = core_lines(vdd, static_code(code, vdd)) + [initial_state(running_state(vdd))]
    waves = sim.run(corner, name, "\n".join(body), CORE_FILES, ["v(ph0)"], tstop=f"{tstop:.4g}", temp=temp)
    edges = crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges > settle]
    if len(edges) < 3:
        raise MeasureError(f"code {code}: only {len(edges)} ph0 edges after {settle:.3g} s")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def trim_code(corner, target=500e-12, name="trim", period_of=None):
    """Successive approximation on the core, then the nearer of the result and the code above.

    Each code is simulated once: the result and the code above have mostly been tried already.
    period_of(code, name) stands in for core_period in tests.
    """
    period_of = period_of or (lambda code, label: core_period(corner, code, label))
    periods = {}

    def period(code, label):
        if code not in periods:
            periods[code] = period_of(code, label)
        return periods[code]

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if period(trial, f"{name}_{trial}") <= target:
            code = trial
    candidates = {code: period(code, f"{name}_{code}_final")}
    if code < 2 ** CODE_BITS - 1:
        candidates[code + 1] = period(code + 1, f"{name}_{code + 1}_final")
    best = min(candidates, key=lambda item: abs(candidates[item] - target))
    return best, candidates[best]


def stop_pwl(times, vdd, high=STOP_HIGH):
    if not times:
        return "dc 0"
    if any(later - earlier < high + STOP_EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("stops closer than one stop pulse")
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start - STOP_EDGE / 2, 0.0), (start + STOP_EDGE / 2, vdd),
                   (start + high - STOP_EDGE / 2, vdd), (start + high + STOP_EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")"
