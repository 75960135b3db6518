"""IHP SG13G2 kit paths and the process corners of the project."""

import os
import re
from collections import namedtuple
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ProcessCorner = namedtuple("ProcessCorner", "mos cap vdd temp")

CORNERS = {
    "tt": ProcessCorner("mos_tt", "cap_typ", 1.2, 27),
    "ss_cold": ProcessCorner("mos_ss", "cap_wcs", 1.08, -40),
    "ss_hot": ProcessCorner("mos_ss", "cap_wcs", 1.08, 85),
    "ff_cold": ProcessCorner("mos_ff", "cap_bcs", 1.32, -40),
    "ff_hot": ProcessCorner("mos_ff", "cap_bcs", 1.32, 85),
}


def lib_lines(corner):
    """The .lib lines that load the MOS and capacitor models of a corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    models = CORNERS[corner]
    return [f".lib {MODELS}/cornerMOSlv.lib {models.mos}",
            f".lib {MODELS}/cornerCAP.lib {models.cap}"]


LIBERTY = {
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def _constraint(block, kind):
    start = block.find(f"timing_type : {kind};")
    if start < 0:
        raise ValueError(f"no {kind} arc on pin D")
    values = []
    for table in ("rise_constraint", "fall_constraint"):
        at = block.find(table, start)
        found = re.search(r'values\s*\(\s*\\?\s*"([^"]*)"', block[at:])
        if at < 0 or not found:
            raise ValueError(f"no {table} table in the {kind} arc")
        values.append(float(found.group(1).split(",")[0]))
    return max(values) * 1e-9


def flop_constraints(process, cell, library=None):
    """Setup and hold of a kit flip-flop's D pin in seconds, from the corner's Liberty.

    The entries at the smallest data and clock slews are taken, the larger of the rise and
    fall constraints. ss reads the slow library (1.08 V, 125 C) and ff the fast one.
    """
    if process not in LIBERTY:
        raise ValueError(f"no Liberty for process {process!r}, expected one of {', '.join(LIBERTY)}")
    path = Path(library) if library else KIT / "libs.ref/sg13g2_stdcell/lib" / LIBERTY[process]
    text = path.read_text()
    begin = re.search(rf"cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not begin:
        raise ValueError(f"no cell {cell} in {path}")
    end = text.find("\n  cell", begin.end())
    body = text[begin.end():end if end > 0 else len(text)]
    pin = re.search(r"pin\s*\(\s*\"?D\"?\s*\)", body)
    if not pin:
        raise ValueError(f"cell {cell} has no pin D")
    block = body[pin.end():]
    return _constraint(block, "setup_rising"), _constraint(block, "hold_rising")
