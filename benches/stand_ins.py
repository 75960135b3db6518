"""Stand-ins for the dnl fixture's devices that the bench does not judge.

The dnl bench reads each phase flip-flop inside its StrongARM (nodes oa and ob), never its set and
reset inverters, output drivers or keepers, and the tspc_load dummies and the counter flip-flops'
clock gates are there only as loads. Each such device is replaced by two things: the capacitance
that it puts on the judged node, measured at the bench's corner, and a resistor whose value draws
the kit's random numbers. The kit's sg13_lv subcircuits draw KIT_DRAWS numbers for each device
under mismatch, in netlist order, so without the resistor every device after a removed one would
get another device's mismatch, and a sample would no longer be the same sample. The stop tree's
leaves and branches, each a group of identical devices in parallel on one net, are simulated as
one device of the group's size, the others keeping their draws in the same way: their mismatch
moves every flip-flop's clock together, which no step error sees.
"""
import re

import numpy as np

from rebtick.measure import MeasureError

# random numbers that one sg13_lv_nmos or sg13_lv_pmos instance draws under mismatch; checked at
# every mismatch sample by check_draws()
KIT_DRAWS = 24
# a device is part of the StrongARM when its channel touches one of these nets of cells/saff.sp
STRONGARM_NETS = ("tail", "da", "db", "oa", "ob")
JUDGED = ("oa", "ob")
DRAWS_CELL = "kit_draws"
# the flip-flop's outputs keep a path to ground once their drivers are gone
OUTPUT_TIE = "1g"


def draws_subckt(count=KIT_DRAWS):
    """A subcircuit that draws count random numbers, as one kit device does, and simulates as one resistor."""
    value = "1e12" + "".join("+0*agauss(0,1,1)" for _ in range(count))
    return [f".subckt {DRAWS_CELL} vss", f"rdraw draw vss r='{value}'", f".ends {DRAWS_CELL}"]


def subckt_lines(text, name):
    """Body lines of subcircuit name in a netlist's text, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = [index for index, line in enumerate(joined) if line.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} definitions of subcircuit {name}")
    body = []
    for line in joined[start[0]:]:
        body.append(line)
        if line.split()[:1] == [".ends"]:
            return body
    raise MeasureError(f"subcircuit {name} has no .ends")


def device(line):
    """(name, drain, gate, source, bulk) of a kit transistor line, or None for any other line."""
    words = line.split()
    if len(words) >= 6 and words[0].lower().startswith("x") and re.match(r"sg13_lv_[np]mos$", words[5]):
        return tuple(words[:5])
    return None


def reduce_cell(lines, name, keep, loads, ties=()):
    """Subcircuit name from the lines of a cell: devices for which keep(device) holds stay as they
    are, every other device becomes a kit_draws instance in its place, and loads (node, farads) and
    ties (node, resistance to vss) are added before .ends.
    """
    header = lines[0].split()
    out = [" ".join([".subckt", name] + header[2:])]
    removed = 0
    for line in lines[1:-1]:
        found = device(line)
        if found and not keep(found):
            out.append(f"{found[0]}_draws vss {DRAWS_CELL}")
            removed += 1
        else:
            out.append(line)
    if not removed:
        raise MeasureError(f"{name}: no device of {header[1]} is replaced")
    out += [f"c{node}_stand_in {node} vss {farads:.4g}" for node, farads in loads]
    out += [f"r{node}_tie {node} vss {ohms}" for node, ohms in ties]
    return out + [f".ends {name}"]


def merge_parallel(lines, name):
    """Subcircuit name from the lines of a cell, with each group of identical devices in parallel
    (same nets, same sizes) simulated as its first device with m set to the group's size; the
    others become kit_draws instances in their places.
    """
    header = lines[0].split()
    groups = {}
    for line in lines[1:-1]:
        found = device(line)
        if found:
            if re.search(r"\bm=", line):
                raise MeasureError(f"{found[0]} already has a multiplier")
            groups.setdefault(tuple(line.split()[1:]), []).append(found[0])
    if all(len(members) == 1 for members in groups.values()):
        raise MeasureError(f"{header[1]} has no devices in parallel")
    out = [" ".join([".subckt", name] + header[2:])]
    for line in lines[1:-1]:
        found = device(line)
        members = groups.get(tuple(line.split()[1:])) if found else None
        if members and found[0] != members[0]:
            out.append(f"{found[0]}_draws vss {DRAWS_CELL}")
        elif members and len(members) > 1:
            out.append(f"{line} m={len(members)}")
        else:
            out.append(line)
    return out + [f".ends {name}"]


def strongarm(found):
    _, drain, _, source, _ = found
    return drain in STRONGARM_NETS or source in STRONGARM_NETS


def output_stage(saff_lines):
    """The flip-flop's devices that the dnl bench does not judge, as lines, with the nets they gate."""
    lines = [line for line in saff_lines[1:-1] if device(line) and not strongarm(device(line))]
    gated = {device(line)[2] for line in lines}
    if not lines or not set(JUDGED) <= gated:
        raise MeasureError("the flip-flop's output stage does not load both oa and ob")
    return lines


def charge_capacitance(time, current, edges, swing):
    """Mean capacitance from the charge that a source delivers over each (start, end) window in
    edges, each a full swing of the driven node.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if len(time) < 2 or len(time) != len(current) or not np.all(np.diff(time) > 0):
        raise MeasureError("garbled source current record")
    if not np.all(np.isfinite(current)):
        raise MeasureError("source current is not finite")
    if swing <= 0:
        raise MeasureError("a swing must be positive")
    values = []
    for start, end in edges:
        if not time[0] <= start < end <= time[-1]:
            raise MeasureError(f"window {start:.3g} to {end:.3g} s outside the record")
        inside = (time > start) & (time < end)
        grid = np.concatenate([[start], time[inside], [end]])
        flow = np.interp(grid, time, current)
        values.append(abs(float(np.sum(np.diff(grid) * (flow[1:] + flow[:-1]) / 2))) / swing)
    return float(np.mean(values))


def device_with(line, nodes, prefix, extra=""):
    """A device line renamed with prefix and its four terminals renamed through nodes, for a measuring deck."""
    words = line.split()
    terminals = [nodes.get(word, word) for word in words[1:5]]
    return " ".join([f"x{prefix}_{words[0][1:]}"] + terminals + words[5:]) + (f" {extra}" if extra else "")


SAFF = "cells/saff.sp"
SAFF_BANK = "cells/saff_bank.sp"
TSPC_LOAD = "cells/tspc_load.sp"
FIXTURE = "benches/dnl_fixture.sp"
# the phase flip-flops drive 5 fF on q in the fixture, as in the macro
Q_LOAD = "5f"
# the measuring deck swings each input as the fixture does: a decision takes oa or ob from the
# rail to ground in about 60 ps, a buffer edge or clock edge takes about 40 ps
OUTPUT_EDGE = 60e-12
INPUT_EDGE = 40e-12
HOLD = 300e-12


def sources():
    """Source text of each cell that the stand-ins are made from."""
    from rebtick import sim
    return {name: sim.source_path(name).read_text() for name in (SAFF, SAFF_BANK, TSPC_LOAD, FIXTURE)}


def ramp_pwl(vdd, edge, first_high):
    """Two full swings of a node, starting high (down, up, down, up) or low (up, down, up, down),
    with the windows of the four edges."""
    level = [vdd, 0.0] if first_high else [0.0, vdd]
    points, windows, at = [(0.0, level[0])], [], HOLD
    for index in range(4):
        start, end = at, at + edge
        points += [(start, level[index % 2]), (end, level[(index + 1) % 2])]
        windows.append((start - edge / 2, end + HOLD / 2))
        at = end + HOLD
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")", windows, at


def measure_loads(corner, texts, name="dnl_loads"):
    """Capacitance that each replaced part puts on its judged input at the corner, in farads:
    the flip-flop's output stage on oa (and by symmetry ob), one tspc_load on its clock and one
    saff_clock_load on the flip-flop clock. Mismatch is off in this deck (mm_ok=0)."""
    from rebtick import sim
    vdd = corner.vdd
    saff = subckt_lines(texts[SAFF], "saff")
    stage = output_stage(saff)
    parts = {
        "output": (stage, "oa", OUTPUT_EDGE, True),
        "tspc": ([line for line in subckt_lines(texts[TSPC_LOAD], "tspc_load")[1:-1] if device(line)], "clk", INPUT_EDGE, False),
        "clock": ([line for line in subckt_lines(texts[FIXTURE], "saff_clock_load")[1:-1] if device(line)], "clk", INPUT_EDGE, False),
    }
    lines, signals, windows, tstop = [f"vsupply vdd 0 {vdd}"], [], {}, 0.0
    for part, (devices, node, edge, high) in parts.items():
        if not devices:
            raise MeasureError(f"no devices in the {part} load")
        nodes = {"vss": "0", "vdd": "vdd"}
        local = {word for line in devices for word in line.split()[1:5]} - set(nodes)
        nodes.update({net: f"{part}_{net}" for net in local})
        lines += [device_with(line, nodes, part, "mm_ok=0") for line in devices]
        pwl, windows[part], end = ramp_pwl(vdd, edge, high)
        lines.append(f"vin_{part} {nodes[node]} 0 {pwl}")
        signals.append(f"i(vin_{part})")
        tstop = max(tstop, end)
        if part == "output":
            # ob stays high; q starts low and flips on the first fall of oa
            lines += [f"vob {nodes['ob']} 0 {vdd}", f"cq {nodes['q']} 0 {Q_LOAD}",
                      f".ic v({nodes['q']})=0 v({nodes['qb']})={vdd}"]
    waves = sim.run(corner, name, "\n".join(lines), (), signals, tstop=f"{tstop:.6g}", tstep="1p")
    return {part: charge_capacitance(waves["time"], waves[f"i(vin_{part})"], windows[part], vdd) for part in parts}


def stand_in_text(texts, loads):
    """The stand-in subcircuits for measured loads, as a netlist."""
    saff = subckt_lines(texts[SAFF], "saff")
    flip_flop = reduce_cell(saff, "saff_judged", strongarm, [(node, loads["output"]) for node in JUDGED],
                            [("q", OUTPUT_TIE), ("qb", OUTPUT_TIE)])
    flops = subckt_lines(texts[SAFF_BANK], "phase_flops")
    renamed = [" ".join([flops[0].split()[0], "phase_flops_judged"] + flops[0].split()[2:])]
    for line in flops[1:-1]:
        words = line.split()
        renamed.append(" ".join(words[:-1] + ["saff_judged"]) if words and words[-1] == "saff" else line)
    renamed.append(".ends phase_flops_judged")
    tspc = reduce_cell(subckt_lines(texts[TSPC_LOAD], "tspc_load"), "tspc_load_stand_in", lambda found: False,
                       [("clk", loads["tspc"])])
    clock = reduce_cell(subckt_lines(texts[FIXTURE], "saff_clock_load"), "saff_clock_stand_in", lambda found: False,
                        [("clk", loads["clock"])])
    tree = merge_parallel(subckt_lines(texts[SAFF_BANK], "stop_tree"), "stop_tree_merged")
    head = ["* Stand-ins for the dnl fixture, written by benches/stand_ins.py for one run: do not edit.",
            f"* loads measured at this corner: output stage {loads['output'] * 1e15:.3f} fF on oa and on ob, "
            f"tspc_load {loads['tspc'] * 1e15:.3f} fF, saff_clock_load {loads['clock'] * 1e15:.3f} fF"]
    return "\n".join(head + draws_subckt() + flip_flop + renamed + tspc + clock + tree) + "\n"


def check_draws(corner, name="dnl_draws"):
    """Fail unless a kit_draws instance takes the place of an nmos and of a pmos in the kit's random
    draws: a probe device after them must carry the same current either way. Without mismatch
    there is nothing to keep in step, and nothing is run."""
    from rebtick import sim
    if not corner.mismatch:
        return None
    vdd = corner.vdd
    probe = ["vgate g 0 0.6", f"vprobe dp 0 {vdd}", "xprobe dp g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"]
    cases = {"real": [f"vsupply vdd 0 {vdd}", "xn1 vdd g 0 0 sg13_lv_nmos w=2u l=0.13u ng=2",
                      "xp1 0 g vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1"],
             "stand_in": ["xn1 0 kit_draws", "xp1 0 kit_draws"]}
    currents = {}
    for label, devices in cases.items():
        body = draws_subckt() + devices + probe
        waves = sim.run(corner, f"{name}_{label}", "\n".join(body), (), ["i(vprobe)"], tstop="2p", tstep="1p")
        currents[label] = float(waves["i(vprobe)"][-1])
    if not np.isclose(currents["real"], currents["stand_in"], rtol=1e-9, atol=0.0):
        raise MeasureError(f"the stand-ins do not keep the kit's mismatch draws in step: probe current "
                           f"{currents['real']:.6g} A after real devices, {currents['stand_in']:.6g} A after stand-ins")
    return currents["real"]


def write_stand_ins(corner, name="dnl_stand_ins"):
    """Measure the loads at the corner, check the draws, and write the stand-ins into the run folder."""
    texts = sources()
    check_draws(corner)
    loads = measure_loads(corner, texts)
    path = corner.folder / f"{name}.sp"
    path.write_text(stand_in_text(texts, loads))
    return path, loads
