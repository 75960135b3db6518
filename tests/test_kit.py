import importlib
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rebtick import kit  # noqa: E402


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
