import pytest

from save_captures import captures

LOG = """capture tt: start
# sweep run: period 497.62 ps
# L3_slot4_before  n= -5 phase= 0.80 q=11110000 d=0111 a=510 b=510 timestamp=16347
# sweep_03         n= 12 phase=10.25 q=- d=- a=None b=None timestamp=None
cpu_s = 811
"""


def test_capture_lines_are_read_with_their_fields():
    rows = captures(LOG)
    assert [row["name"] for row in rows] == ["L3_slot4_before", "sweep_03"]
    assert rows[0] == {"name": "L3_slot4_before", "n": "-5", "phase": "0.80", "q": "11110000", "d": "0111",
                       "a": "510", "b": "510", "timestamp": "16347"}


def test_an_undecided_capture_keeps_dashes():
    row = captures(LOG)[1]
    assert (row["q"], row["d"], row["a"], row["b"], row["timestamp"]) == ("-", "-", "-", "-", "-")


def test_a_log_without_captures_fails():
    with pytest.raises(ValueError):
        captures("# margin of c0: 1.467 LSB\ncpu_s = 1\n")


def test_a_short_q_is_not_a_capture():
    with pytest.raises(ValueError):
        captures("# x n=  1 phase= 0.10 q=1111000 d=0111 a=1 b=1 timestamp=9\n")
