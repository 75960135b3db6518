import importlib
import sys
from pathlib import Path

import pytest

from rebtick import kit


def test_five_corners():
    assert set(kit.CORNERS) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert kit.CORNERS["tt"] == ("mos_tt", "cap_typ", 1.2, 27)
    assert kit.CORNERS["ss_cold"] == ("mos_ss", "cap_wcs", 1.08, -40)
    assert kit.CORNERS["ff_hot"] == ("mos_ff", "cap_bcs", 1.32, 85)


def test_slow_and_fast_pairs_differ_in_temperature_only():
    for process in ("ss", "ff"):
        cold, hot = kit.CORNERS[f"{process}_cold"], kit.CORNERS[f"{process}_hot"]
        assert cold[:3] == hot[:3]
        assert (cold.temp, hot.temp) == (-40, 85)


def test_lib_lines():
    assert kit.lib_lines("ss_hot") == [
        f".lib {kit.MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {kit.MODELS}/cornerCAP.lib cap_wcs",
    ]


@pytest.mark.parametrize("name", ["nokit", "TT", "", "ss"])
def test_unknown_corner(name):
    with pytest.raises(ValueError, match="unknown corner"):
        kit.lib_lines(name)


def test_pdk_root_from_environment(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/elsewhere")
    try:
        moved = importlib.reload(kit)
        assert moved.MODELS == Path("/elsewhere/ihp-sg13g2/libs.tech/ngspice/models")
        assert str(moved.STDCELLS).startswith("/elsewhere/ihp-sg13g2/libs.ref/")
    finally:
        monkeypatch.undo()
        importlib.reload(kit)


# flop_constraints

def test_flop_constraints_from_the_slow_library():
    setup, hold = kit.flop_constraints("ss", "sg13g2_dfrbpq_1")
    assert setup == pytest.approx(190.725e-12, rel=1e-6)
    assert hold == pytest.approx(-48.9038e-12, rel=1e-6)
    assert kit.flop_constraints("ff", "sg13g2_dfrbpq_1")[0] < kit.flop_constraints("tt", "sg13g2_dfrbpq_1")[0] < setup


@pytest.mark.parametrize("process, cell", [("sf", "sg13g2_dfrbpq_1"), ("ss", "sg13g2_nope_1"), ("ss", "sg13g2_inv_1")])
def test_flop_constraints_reject_unknown(process, cell):
    with pytest.raises(ValueError):
        kit.flop_constraints(process, cell)


def test_flop_constraints_reject_a_garbled_library(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text('cell ("sg13g2_dfrbpq_1") {\n pin (D) {\n timing () {\n timing_type : setup_rising;\n }\n }\n}\n')
    with pytest.raises(ValueError):
        kit.flop_constraints("ss", "sg13g2_dfrbpq_1", library)
