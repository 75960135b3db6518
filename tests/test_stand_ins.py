import re

import numpy as np
import pytest

import stand_ins
from rebtick.measure import MeasureError

PS = 1e-12
FF = 1e-15
VDD = 1.08


def texts():
    return stand_ins.sources()


# the stand-ins' netlist

def test_draws_subckt_draws_as_one_kit_device():
    text = "\n".join(stand_ins.draws_subckt())
    assert text.count("agauss(") == stand_ins.KIT_DRAWS == 24


def test_flip_flop_keeps_strongarm_in_order_and_draws_in_place_of_the_rest():
    saff = stand_ins.subckt_lines(texts()[stand_ins.SAFF], "saff")
    judged = stand_ins.reduce_cell(saff, "saff_judged", stand_ins.strongarm, [("oa", 6 * FF), ("ob", 6 * FF)])
    before = [line.split()[0] for line in saff if stand_ins.device(line)]
    after = [line.split()[0] for line in judged if stand_ins.device(line) or line.endswith(stand_ins.DRAWS_CELL)]
    # every device has its place, either itself or its draws
    assert [name.removesuffix("_draws") for name in after] == before
    kept = [line.split()[0] for line in judged if stand_ins.device(line)]
    assert kept == ["xtail", "xprt", "xina", "xinb", "xshort", "xnla", "xnlb", "xpla", "xplb", "xpra", "xprb", "xprc", "xprd"]
    assert "coa_stand_in oa vss 6e-15" in judged and "cob_stand_in ob vss 6e-15" in judged
    assert judged[0].split()[:2] == [".subckt", "saff_judged"] and judged[-1] == ".ends saff_judged"


def test_stand_in_text_defines_what_the_fixture_uses():
    loads = {"output": 5.9 * FF, "tspc": 5.8 * FF, "clock": 13.2 * FF}
    text = stand_ins.stand_in_text(texts(), loads)
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    fixture = stand_ins.subckt_lines(texts()[stand_ins.FIXTURE], "dnl_fixture")
    used = {line.split()[-1] for line in fixture[1:-1] if line.startswith("x")}
    assert {"phase_flops_judged", "tspc_load_stand_in", "saff_clock_stand_in"} <= used
    assert used - {"core", "phase_buffer", "phase_wires", "stop_tree"} <= defined
    flops = stand_ins.subckt_lines(text, "phase_flops_judged")
    assert sum(line.endswith(" saff_judged") for line in flops) == 8
    # each tspc_load and saff_clock_load device gives its draws, and its load on clk
    assert stand_ins.subckt_lines(text, "tspc_load_stand_in").count("xp_draws vss kit_draws") == 1
    assert "cclk_stand_in clk vss 1.32e-14" in text


def test_a_cell_with_nothing_to_replace_fails():
    lines = [".subckt lone a vss", "xa a a vss vss sg13_lv_nmos w=1u l=0.13u", ".ends lone"]
    with pytest.raises(MeasureError):
        stand_ins.reduce_cell(lines, "lone_judged", lambda found: True, [])


def test_output_stage_must_load_both_judged_nodes():
    saff = stand_ins.subckt_lines(texts()[stand_ins.SAFF], "saff")
    one_sided = [line for line in saff if not line.startswith(("xpib", "xnib", "xpdqb"))]
    assert len(stand_ins.output_stage(saff)) == 12
    with pytest.raises(MeasureError):
        stand_ins.output_stage(one_sided)


def test_subckt_lines_joins_continuations_and_needs_one_definition():
    text = ".subckt a x\n+ y\nr1 x y 1\n.ends a\n.subckt b z\n.ends b\n"
    assert stand_ins.subckt_lines(text, "a")[0] == ".subckt a x y"
    with pytest.raises(MeasureError):
        stand_ins.subckt_lines(text, "c")
    with pytest.raises(MeasureError):
        stand_ins.subckt_lines(text + ".subckt a w\n.ends a\n", "a")
    with pytest.raises(MeasureError):
        stand_ins.subckt_lines(".subckt a x\nr1 x 0 1\n", "a")


# charge_capacitance

def ramps(capacitance, rise, fall):
    """Current into a capacitor swung up over rise and down over fall, 1 ps grid."""
    time = np.arange(0, 1000) * PS
    current = np.zeros_like(time)
    current[(time >= 100 * PS) & (time < 100 * PS + rise)] = capacitance * VDD / rise
    current[(time >= 500 * PS) & (time < 500 * PS + fall)] = -capacitance * VDD / fall
    return time, current


def test_charge_capacitance_known_answer():
    time, current = ramps(5 * FF, 40 * PS, 60 * PS)
    windows = [(80 * PS, 300 * PS), (480 * PS, 700 * PS)]
    assert stand_ins.charge_capacitance(time, current, windows, VDD) == pytest.approx(5 * FF, rel=0.02)
    # a swing of half the supply reads twice the capacitance
    assert stand_ins.charge_capacitance(time, current, windows, VDD / 2) == pytest.approx(10 * FF, rel=0.02)


def test_charge_capacitance_averages_unequal_edges_in_either_order():
    time, current = ramps(5 * FF, 40 * PS, 40 * PS)
    current[time >= 400 * PS] *= 3
    windows = [(80 * PS, 300 * PS), (480 * PS, 700 * PS)]
    assert stand_ins.charge_capacitance(time, current, windows, VDD) == pytest.approx(10 * FF, rel=0.02)
    assert stand_ins.charge_capacitance(time, current, windows[::-1], VDD) == pytest.approx(10 * FF, rel=0.02)


@pytest.mark.parametrize("case", ["short", "backwards", "nan", "outside", "swing"])
def test_charge_capacitance_rejects_garbled_input(case):
    time, current = ramps(5 * FF, 40 * PS, 40 * PS)
    windows, swing = [(80 * PS, 300 * PS)], VDD
    if case == "short":
        current = current[:-3]
    elif case == "backwards":
        time = time[::-1]
    elif case == "nan":
        current[200] = np.nan
    elif case == "outside":
        windows = [(900 * PS, 1200 * PS)]
    else:
        swing = 0.0
    with pytest.raises(MeasureError):
        stand_ins.charge_capacitance(time, current, windows, swing)


def test_ramp_windows_hold_each_edge():
    pwl, windows, end = stand_ins.ramp_pwl(VDD, 40 * PS, True)
    values = [float(word) for word in pwl[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert len(windows) == 4 and end <= points[-1][0] + stand_ins.HOLD
    # first swing goes down when starting high, and each window holds one edge whole
    assert points[1][1] == VDD and points[2][1] == 0.0
    edges = [(start, stop) for (start, _), (stop, _) in zip(points[1::2], points[2::2])]
    for (low, high), (start, stop) in zip(windows, edges):
        assert low < start and stop < high


# merge_parallel

def test_stop_tree_groups_merge_into_their_first_device_with_draws_in_place():
    tree = stand_ins.subckt_lines(texts()[stand_ins.SAFF_BANK], "stop_tree")
    merged = stand_ins.merge_parallel(tree, "stop_tree_merged")
    devices = [line for line in merged if stand_ins.device(line)]
    draws = [line for line in merged if line.endswith(stand_ins.DRAWS_CELL)]
    assert len(devices) + len(draws) == sum(1 for line in tree if stand_ins.device(line)) == 40
    by_name = {line.split()[0]: line for line in devices}
    assert by_name["xplf0"].endswith(" m=12") and by_name["xnlf0"].endswith(" m=12")
    assert by_name["xpbr0"].endswith(" m=4") and by_name["xnbr0"].endswith(" m=4")
    # the coarse clock's branch and the single stages stay as they were
    assert not re.search(r"\bm=", by_name["xpbr4"] + by_name["xpin"] + by_name["xpcclk"])
    assert "xplf11_draws vss kit_draws" in draws and "xnbr3_draws vss kit_draws" in draws


def test_merge_parallel_needs_a_group_and_refuses_a_multiplier():
    single = [".subckt one a vdd vss", "xa a a vss vss sg13_lv_nmos w=1u l=0.13u", "xb a vdd vdd vdd sg13_lv_pmos w=1u l=0.13u", ".ends one"]
    with pytest.raises(MeasureError):
        stand_ins.merge_parallel(single, "one_merged")
    multiplied = [".subckt two a vss", "xa a a vss vss sg13_lv_nmos w=1u l=0.13u m=2", "xb a a vss vss sg13_lv_nmos w=1u l=0.13u m=2", ".ends two"]
    with pytest.raises(MeasureError):
        stand_ins.merge_parallel(multiplied, "two_merged")
