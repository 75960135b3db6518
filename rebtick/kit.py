"""IHP SG13G2 kit paths and the process corners of the project."""

import os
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
