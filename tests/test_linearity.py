import numpy as np
import pytest

import linearity
from rebtick.measure import MeasureError


def capture(slot, a=5, b=4):
    ones = [(slot - k) % 8 for k in range(4)]
    q = "".join("1" if k in ones else "0" for k in reversed(range(8)))
    return f"capture {q} 0000 {a} {b}"


def test_fine_codes_decode_each_slot_and_bubbles():
    text = "\n".join([capture(3), capture(7), "capture 01010101 0000 5 4", "other line"])
    assert linearity.fine_codes(text) == [3, 7, None]


@pytest.mark.parametrize("text", ["", "capture 0000111 0000 5 4", "capture 00001111 0000 five 4",
                                  "capture 00001111 0000 5 999"])
def test_fine_codes_reject_garbled_or_empty_output(text):
    with pytest.raises(MeasureError):
        linearity.fine_codes(text)


def test_density_known_answer():
    # code 2 wide by half an LSB and code 5 narrow by as much
    codes = [0] * 100 + [1] * 100 + [2] * 150 + [3] * 100 + [4] * 100 + [5] * 50 + [6] * 100 + [7] * 100 + [None] * 3
    hits, misses, dnl, inl = linearity.density(codes)
    assert list(hits) == [100, 100, 150, 100, 100, 50, 100, 100]
    assert misses == 3
    assert dnl == pytest.approx([0, 0, 0.5, 0, 0, -0.5, 0, 0])
    assert inl == pytest.approx([0, 0, 0, 0.5, 0.5, 0.5, 0, 0])


def test_density_needs_a_valid_capture():
    with pytest.raises(MeasureError):
        linearity.density([None, None])
