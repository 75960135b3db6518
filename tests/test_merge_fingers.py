
import pytest

import merge_fingers

HEAD = ["* core, extracted by Magic", ".subckt core a b vss"]
TAIL = [".ends core"]


def devices(lines):
    merged, _, _ = merge_fingers.merge(HEAD + lines + TAIL)
    return [line for line in merged if line.startswith("X")], merged


def test_fingers_written_either_way_round_become_one_device():
    found, _ = devices([
        "X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.15u l=0.13u pre_layout=0",
        "X1 vss g a vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=0.15u l=0.13u pre_layout=0",
    ])
    assert len(found) == 1
    fields = dict(token.split("=") for token in found[0].split()[6:])
    assert found[0].split()[1:4] == ["a", "g", "vss"]
    assert fields["ng"] == "2" and fields["w"] == "0.3u" and fields["pre_layout"] == "0"
    # drain of X0 is a (0.1p); X1 has a as its source (0.4p)
    assert fields["ad"] == "0.5p" and fields["as"] == "0.5p"
    assert fields["pd"] == "5u" and fields["ps"] == "5u"


def test_other_gate_or_length_stays_apart():
    found, _ = devices([
        "X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0",
        "X1 a h vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0",
        "X2 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.26u pre_layout=0",
    ])
    assert len(found) == 3


def test_unit_capacitors_get_m_and_wiring_is_kept():
    found, merged = devices([
        "X0 a b cap_cmim l=1.15u w=1.15u",
        "X1 a b cap_cmim l=1.15u w=1.15u",
        "X2 b a cap_cmim l=1.15u w=1.15u",
        "Cw0 a vss 1.5e-15",
    ])
    assert sorted(found) == ["XC0 a b cap_cmim w=1.15u l=1.15u m=2", "XC1 b a cap_cmim w=1.15u l=1.15u m=1"]
    assert "Cw0 a vss 1.5e-15" in merged
    assert merged.index(".ends core") == len(merged) - 1


@pytest.mark.parametrize("line", ["X0 a b resistor r=1k", "X0 a g vss vss sg13_lv_nmos w=1u l=0.13u as",
                                  "X0 a g vss vss sg13_lv_nmos w=1u l=0.13u as=1p ps=1u pd=1u"])
def test_unknown_or_garbled_device_fails(line):
    with pytest.raises(ValueError):
        devices([line])


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a b cap_cmim l=1.15u w=1.15u"])
