"""Draws the core (ring_core and eight tune_bank columns) as one cell into build/layout/core.gds."""
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "core.gds"

# device sizes, as in cells/ring_core.sp and cells/tune_bank.sp
FORWARD_PMOS_W = 12.0
FORWARD_NMOS_W = 6.0
KEEPER_PMOS_W = 7.0
KEEPER_NMOS_W = 3.5
FORWARD_FINGERS = 4
KEEPER_FINGERS = 4
GATE_L = 0.13
SWITCH_FINGER_W = 0.15
CAP_SIDE = 1.15
CODE_BITS = 6
PHASES = 8

# pitches and clearances in um
COLUMNS = PHASES // 2
COLUMN_WIDTH = 10.4
UNITS_PER_ROW = 4
UNIT_PITCH = CAP_SIDE + 0.6
ROW_PITCH = CAP_SIDE + 0.5 + 1.64
WIDE_PITCH = 0.51
NARROW_PITCH = 0.57
TRACK_WIDTH = 0.2
TRACK_PITCH = 1.0
TAP_WIDTH = 0.2
FORWARD_CENTER = 1.77
KEEPER_CENTER = 8.7
TAP_STEP = 1.735
MARGIN = 2.0
CUT = 0.19
TOP_CUT = 0.42
LINK_WIDTH = 0.3

# The one-unit and two-unit rows carry a whole row's plate wiring, so their
# units see more off residual. Their strips run on over the node to make it up.
STRIP_EXTENSION = {0: 4.0, 1: 0.8}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal4": (50, 2)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(cell, layer, x, y, size=CUT):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def stack(cell, x, y, bottom, top):
    """Vias and landing pads from metal `bottom` up to metal `top` at one point."""
    for level in range(bottom, top):
        cut(cell, f"via{level}", x, y)
        pad(cell, f"metal{level}", x, y, 0.2)
        pad(cell, f"metal{level + 1}", x, y, 0.2)


def label(cell, layer, name, x, y):
    index = layout.layer(*PINS[layer])
    cell.shapes(index).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(index).insert(pya.DText(name, pya.DTrans(x, y)))


def device(name, params):
    """One kit PCell variant; PCells are made one at a time."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}; is KLAYOUT_PATH set?")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


# Ring transistor
# The PCell leaves its fingers apart. Gates are joined by a poly bar below the
# active area, sources run up in Metal1 to the rail, drains go to a Metal2 bar.

DRAIN_BAR = (0.15, 0.85)
DRAIN_CUTS = (0.27, 0.73)
GAP = 0.8


def span(fingers):
    return WIDE_PITCH * fingers + 0.3


def ring_device(kind, width, fingers, source_run):
    """Returns the wired device and the x of its drain strips."""
    finger = width / fingers
    cell = layout.create_cell(f"{kind}_{width:g}_{fingers}_wired")
    place(cell, device(kind, {"w": f"{width:g}u", "l": f"{GATE_L:g}u", "ng": str(fingers)}), 0, 0)

    box(cell, "poly", 0.34, -0.36, 0.47 + WIDE_PITCH * (fingers - 1), -0.18)
    middle = span(fingers) / 2
    box(cell, "poly", middle - 0.15, -0.6, middle + 0.15, -0.3)
    cut(cell, "cont", middle, -0.45, 0.16)

    drains = []
    for strip in range(fingers + 1):
        x = 0.15 + WIDE_PITCH * strip
        if strip % 2 == 0:
            box(cell, "metal1", x - 0.08, finger, x + 0.08, finger + source_run + 0.1)
        else:
            box(cell, "metal1", x - 0.145, DRAIN_BAR[0], x + 0.145, DRAIN_BAR[1])
            for y in DRAIN_CUTS:
                cut(cell, "via1", x, y)
            drains.append(x)
    return cell, drains


def ring_stage():
    """Forward and keeper inverters driving one phase; pmos above, nmos mirrored below."""
    cell = layout.create_cell("ring_stage")
    pmos_height = max(FORWARD_PMOS_W / FORWARD_FINGERS, KEEPER_PMOS_W / KEEPER_FINGERS)
    nmos_height = max(FORWARD_NMOS_W / FORWARD_FINGERS, KEEPER_NMOS_W / KEEPER_FINGERS)
    vdd_rail = (GAP + pmos_height + 0.6, GAP + pmos_height + 1.38)
    vss_rail = (-GAP - nmos_height - 1.18, -GAP - nmos_height - 0.4)

    # Each pair is centred on its gate tap, whatever its fingers.
    drains = []
    pairs = ((FORWARD_CENTER, FORWARD_PMOS_W, FORWARD_NMOS_W, FORWARD_FINGERS),
             (KEEPER_CENTER, KEEPER_PMOS_W, KEEPER_NMOS_W, KEEPER_FINGERS))
    for centre, p_width, n_width, fingers in pairs:
        x = centre - span(fingers) / 2
        p_run = vdd_rail[0] - GAP - p_width / fingers
        n_run = -vss_rail[1] - GAP - n_width / fingers
        pmos, p_drains = ring_device("pmos", p_width, fingers, p_run)
        nmos, _ = ring_device("nmos", n_width, fingers, n_run)
        place(cell, pmos, x, GAP)
        place(cell, nmos, x, -GAP, mirror=True)
        drains += [x + drain for drain in p_drains]

        # one gate net for the pair
        box(cell, "metal1", centre - 0.15, -GAP + 0.2, centre + 0.15, GAP - 0.2)
        stack(cell, centre, 0.0, 1, 3)

    # the drain bars join forward and keeper, and the output tap sits midway
    output_x = (FORWARD_CENTER + KEEPER_CENTER) / 2
    for sign in (1, -1):
        bar = [sign * (GAP + y) for y in DRAIN_BAR]
        box(cell, "metal2", drains[0] - 0.145, bar[0], drains[-1] + 0.145, bar[1])
        cut(cell, "via2", output_x, sign * (GAP + sum(DRAIN_BAR) / 2))
    taps = {"forward": (FORWARD_CENTER, 0.0), "keeper": (KEEPER_CENTER, 0.0),
            "output": (output_x, -GAP - sum(DRAIN_BAR) / 2)}

    # rails, well and ties
    box(cell, "metal1", 0, vdd_rail[0], COLUMN_WIDTH, vdd_rail[1])
    box(cell, "metal1", 0, vss_rail[0], COLUMN_WIDTH, vss_rail[1])
    box(cell, "nwell", 0, GAP - 0.4, COLUMN_WIDTH, vdd_rail[1] + 0.4)
    place(cell, device("ntap1", {"w": "1u", "l": "0.78u"}), 4.7, vdd_rail[0])
    ptap = device("ptap1", {"w": "0.78u", "l": "0.78u"})
    for x in (0.35, COLUMN_WIDTH - 1.15):
        place(cell, ptap, x, vss_rail[0])
    return cell, taps, vdd_rail, vss_rail


# Bank switch
# Drawn along x and placed turned by 90 degrees, so the fingers stack up beside
# the capacitor rows of their bit. Drains are joined in Metal1 on the gate side,
# away from the source strips, to keep the off plate's capacitance low.

def switch(bit):
    fingers = 2 ** bit
    cell = layout.create_cell(f"switch{bit}")
    width = SWITCH_FINGER_W * fingers
    place(cell, device("nmos", {"w": f"{width:.2f}u", "l": f"{GATE_L:g}u", "ng": str(fingers)}), 0, 0)

    # gate bar, contact and the via to the code line
    box(cell, "poly", -0.3, -0.265, 0.5 + NARROW_PITCH * (fingers - 1), -0.105)
    box(cell, "poly", -0.6, -0.335, -0.3, -0.035)
    cut(cell, "cont", -0.45, -0.185, 0.16)
    box(cell, "metal1", -0.6, -0.335, -0.3, -0.035)
    cut(cell, "via1", -0.45, -0.185)

    # sources up to the rail, drains down to their bar
    drains = []
    for strip in range(fingers + 1):
        x = 0.15 + NARROW_PITCH * strip
        if strip % 2 == 0:
            box(cell, "metal1", x - 0.08, 0.02, x + 0.08, 0.9)
        else:
            box(cell, "metal1", x - 0.08, -0.75, x + 0.08, 0.28)
            drains.append(x)
    box(cell, "metal1", drains[0] - 0.08, -0.75, drains[-1] + 0.08, -0.45)

    # the plate via sits mid-switch, or on the only drain
    middle = (NARROW_PITCH * fingers - 0.3) / 2
    plate_x = min(max(middle, drains[0]), drains[-1])
    return cell, plate_x


# Bank column
# Rows of unit capacitors, each row one bit's. A bit's rows meet on TopMetal1 at
# the right, where a via stack drops to its switch.

SWITCH_RAIL = (0.6, 0.9)
SWITCH_DRAIN = -0.6


def bit_rows():
    rows = []
    for bit in reversed(range(CODE_BITS)):
        units = 2 ** bit
        for _ in range(max(1, units // UNITS_PER_ROW)):
            rows.append((bit, min(units, UNITS_PER_ROW)))
    return rows


def output_tap_x():
    return (FORWARD_CENTER + KEEPER_CENTER) / 2


def bank_column():
    cell = layout.create_cell("bank_column")
    unit = device("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    rows = bit_rows()
    first_row = 1.5
    sheet_left, cap_left = 0.3, 0.9
    sheet_right = cap_left + UNIT_PITCH * (UNITS_PER_ROW - 1) + CAP_SIDE + 0.6
    plate_x = sheet_right + 0.28 + 0.31
    spine = (plate_x - 0.82, plate_x + 0.82)
    top = first_row + ROW_PITCH * (len(rows) - 1) + CAP_SIDE

    # capacitors, filled from the spine side
    strip_lefts = []
    for index, (bit, units) in enumerate(rows):
        y = first_row + ROW_PITCH * index
        for slot in range(UNITS_PER_ROW - units, UNITS_PER_ROW):
            place(cell, unit, cap_left + UNIT_PITCH * slot, y)
        strip_left = cap_left + UNIT_PITCH * (UNITS_PER_ROW - units) - 0.25 - STRIP_EXTENSION.get(bit, 0.0)
        strip_lefts.append(strip_left)
        box(cell, "topmetal1", strip_left, y - 0.25, spine[1], y + CAP_SIDE + 0.25)

    # The node is one Metal5 bar a row, each no wider than its units' own
    # bottom plates, joined by a narrow link at the far left. A full sheet would
    # put Metal5 under the strips' fringes and add to every unit when it is on.
    for index, (bit, units) in enumerate(rows):
        y = first_row + ROW_PITCH * index
        bar_left = strip_lefts[index] - 0.35
        box(cell, "metal5", bar_left, y - 0.6, sheet_right, y + CAP_SIDE + 0.6)
    box(cell, "metal5", sheet_left, first_row - 0.6, sheet_left + LINK_WIDTH, top + 0.6)
    for index, (bit, units) in enumerate(rows):
        if units < UNITS_PER_ROW:
            y = first_row + ROW_PITCH * index
            box(cell, "metal5", sheet_left, y - 0.6, strip_lefts[index] - 0.35, y - 0.6 + LINK_WIDTH)

    # each bit: spine, via stack and switch
    origin_x = plate_x + SWITCH_DRAIN
    code_lines = {}
    for bit in range(CODE_BITS):
        members = [index for index, (row_bit, _) in enumerate(rows) if row_bit == bit]
        low = first_row + ROW_PITCH * members[0]
        high = first_row + ROW_PITCH * members[-1] + CAP_SIDE
        box(cell, "topmetal1", spine[0], low - 0.25, spine[1], high + 0.25)
        centre = (low + high) / 2
        stack(cell, plate_x, centre, 1, 5)
        pad(cell, "metal5", plate_x, centre, 0.31)
        cut(cell, "topvia1", plate_x, centre, TOP_CUT)
        switch_cell, along = switch(bit)
        origin_y = centre - along
        place(cell, switch_cell, origin_x, origin_y, rotation=1)
        code_y = origin_y - 0.45
        box(cell, "metal2", 0, code_y - 0.15, COLUMN_WIDTH, code_y + 0.15)
        code_lines[bit] = code_y

    # vss: the switches' rail, the bottom rail and substrate ties
    rail = (origin_x - SWITCH_RAIL[1], origin_x - SWITCH_RAIL[0])
    box(cell, "metal1", rail[0], 0, rail[1], top + 0.6)
    box(cell, "metal1", 0, 0, COLUMN_WIDTH, 0.6)
    ptap = device("ptap1", {"w": "0.78u", "l": "0.78u"})
    tie_y = 0.9
    while tie_y < top:
        place(cell, ptap, rail[0] - 0.85, tie_y)
        box(cell, "metal1", rail[0] - 0.71, tie_y + 0.14, rail[0] + 0.05, tie_y + 0.64)
        tie_y += 8.0

    node_y = first_row - 0.3
    stack(cell, output_tap_x(), node_y, 3, 5)
    return cell, code_lines, node_y, top + 0.6, spine, (sheet_left, sheet_right)


# Half core
# Four stages with their banks beyond them. The bus side is y = 0; taps run down to it.
# The output tap carries on up to the bank's bottom plates.

def half_core():
    cell = layout.create_cell("half_core")
    stage, stage_taps, vdd_rail, vss_rail = ring_stage()
    column, code_lines, node_y, column_height, spine, sheet = bank_column()
    stage_y = vdd_rail[1] + 0.42
    bank_y = stage_y - vss_rail[1]
    right = COLUMNS * COLUMN_WIDTH

    taps = []
    for column_index in range(COLUMNS):
        x0 = column_index * COLUMN_WIDTH
        place(cell, stage, x0, stage_y, mirror=True)
        place(cell, column, x0, bank_y)
        for role, (x, y) in stage_taps.items():
            taps.append((column_index, role, x0 + x))
            end = bank_y + node_y if role == "output" else stage_y - y
            box(cell, "metal3", x0 + x - TAP_WIDTH / 2, 0, x0 + x + TAP_WIDTH / 2, end + 0.15)

    # The end columns get the neighbours that inner columns have, grounded: at
    # the left a TopMetal1 spine and a Metal5 edge where the previous column's
    # would be, at the right a Metal5 strip where the next column's sheet starts.
    dummy = (spine[0] - COLUMN_WIDTH, spine[1] - COLUMN_WIDTH)
    middle = sum(dummy) / 2
    box(cell, "topmetal1", dummy[0], bank_y + 0.6, dummy[1], bank_y + column_height)
    box(cell, "metal5", dummy[0], bank_y + 0.9, sheet[1] - COLUMN_WIDTH, bank_y + column_height)
    box(cell, "metal5", dummy[0], bank_y + 0.9, middle + 0.31, bank_y + 1.91)
    cut(cell, "topvia1", middle, bank_y + 1.6, TOP_CUT)
    edge = (right + sheet[0], right + sheet[0] + spine[1] - spine[0])
    box(cell, "metal5", edge[0], bank_y + 0.9, edge[1], bank_y + column_height)
    box(cell, "metal1", dummy[0], bank_y, 0.0, bank_y + 0.6)
    box(cell, "metal1", right, bank_y, edge[1], bank_y + 0.6)
    for x in (middle, sum(edge) / 2):
        box(cell, "metal1", x - 0.2, bank_y, x + 0.2, bank_y + 1.45)
        stack(cell, x, bank_y + 1.2, 1, 5)

    ports = {"vdd": (stage_y - vdd_rail[1], stage_y - vdd_rail[0]), "vss": (stage_y - vss_rail[1], stage_y - vss_rail[0]),
             "codes": {bit: bank_y + y for bit, y in code_lines.items()}, "width": right, "dummy": dummy[0]}
    return cell, taps, ports


def main():
    top = layout.create_cell("core")
    half, taps, ports = half_core()
    lines = 2 * PHASES + 3
    bus_height = TRACK_PITCH * (lines - 1) + TRACK_WIDTH
    gap = 0.6

    # Half A above the bus holds phases 0 to 3. Half B below it is A turned by
    # 180 degrees and shifted so that its taps fall midway between A's; its
    # columns then run backwards, so cell column c of B holds phase 7 - c.
    upper_y, lower_y = bus_height + gap, -gap
    first_tap = min(x for _, _, x in taps)
    turn_x = first_tap + TAP_STEP + max(x for _, _, x in taps)
    place(top, half, 0, upper_y)
    place(top, half, turn_x, lower_y, rotation=2)
    placed = [(column, role, x, column) for column, role, x in taps]
    placed += [(column, role, turn_x - x, PHASES - 1 - column) for column, role, x in taps]

    xs = sorted(x for _, _, x, _ in placed)
    vss_x = (xs[0] - TAP_STEP, xs[-1] + TAP_STEP)
    vdd_x = (vss_x[0] - TAP_STEP, vss_x[1] + TAP_STEP)
    left, right = vdd_x[0] - 0.3, vdd_x[1] + 0.3

    # bus: dummy, shield, ph0, shield, ..., ph7, shield, dummy, all the same length
    track_y, grounded = {}, []
    for line in range(lines):
        y = TRACK_PITCH * line + TRACK_WIDTH / 2
        box(top, "metal4", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if line % 2 == 0 and 0 < line < lines - 1:
            track_y[line // 2 - 1] = y
        else:
            grounded.append(y)

    # Every tap crosses the whole bus, so each rail crosses the same taps.
    for column, role, x, phase in placed:
        target = {"output": phase, "forward": (phase + 3) % PHASES, "keeper": (phase + 4) % PHASES}[role]
        box(top, "metal3", x - TAP_WIDTH / 2, lower_y, x + TAP_WIDTH / 2, upper_y)
        cut(top, "via3", x, track_y[target])

    # supply rails out to the straps, which sit one tap step beyond the last taps
    rails = {}
    for name in ("vdd", "vss"):
        low, high = ports[name]
        rails[name] = (upper_y + sum(ports[name]) / 2, lower_y - sum(ports[name]) / 2)
        for y0, y1 in ((upper_y + low, upper_y + high), (lower_y - high, lower_y - low)):
            box(top, "metal1", vdd_x[0] - 0.2, y0, vdd_x[1] + 0.2, y1)
    for name, xs in (("vss", vss_x), ("vdd", vdd_x)):
        upper, lower = rails[name]
        for x in xs:
            box(top, "metal3", x - 0.2, lower, x + 0.2, upper)
            stack(top, x, upper, 1, 3)
            stack(top, x, lower, 1, 3)
            if name == "vss":
                for y in grounded:
                    cut(top, "via3", x, y)

    # code straps join the halves' code lines past B's grounded dummy
    strap_x = turn_x - ports["dummy"] + 0.4
    for bit, y in ports["codes"].items():
        x = strap_x + 0.6 * bit
        box(top, "metal2", ports["width"], upper_y + y - 0.15, x + 0.2, upper_y + y + 0.15)
        box(top, "metal2", turn_x, lower_y - y - 0.15, x + 0.2, lower_y - y + 0.15)
        box(top, "metal3", x - 0.15, lower_y - y, x + 0.15, upper_y + y)
        stack(top, x, lower_y - y, 2, 3)
        stack(top, x, upper_y + y, 2, 3)

    # ports
    for k in range(PHASES):
        label(top, "metal4", f"ph{k}", left + 0.15, track_y[k])
    for bit, y in ports["codes"].items():
        label(top, "metal2", f"code{bit}", 0.15, upper_y + y)
    label(top, "metal1", "vdd", vdd_x[0], rails["vdd"][0])
    label(top, "metal1", "vss", vdd_x[0], rails["vss"][0])

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    extent = top.dbbox()
    print(f"core {extent.width():.2f} x {extent.height():.2f} um, {extent.width() * extent.height():.0f} um2")


main()
