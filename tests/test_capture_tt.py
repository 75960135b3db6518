import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import capture_tt_read as reader  # noqa: E402
from rebtick.measure import MeasureError, decode_fields  # noqa: E402

VDD = 1.2
PERIOD = 497.6e-12
LSB = PERIOD / 8
SPACING = 10.5 * LSB
GRAY = [(0, 0), (0, 1), (1, 1), (1, 0)]


def encode(timestamp):
    """Outputs that decode to timestamp."""
    fine, count = timestamp % 8, timestamp // 8
    low, upper = count % 4, (count // 4) % 512
    start = (fine - 3) % 8
    q = [int((k - start) % 8 < 4) for k in range(8)]
    d1, d0 = GRAY[low]
    d3, d2 = GRAY[(low - 1) % 4]
    return {"q": q, "d": [d0, d1, d2, d3], "a": upper, "b": (upper - 1) % 512}


def outputs(capture):
    values = dict(zip((f"q{k}" for k in range(8)), capture["q"]))
    values.update(zip((f"d{k}" for k in range(4)), capture["d"]))
    values.update({f"a_cap{k}": (capture["a"] >> k) & 1 for k in range(9)})
    values.update({f"b_cap{k}": (capture["b"] >> k) & 1 for k in range(9)})
    return values


def record(starts, captures, end, latency=300e-12, step=1e-12):
    """Waves of the deck: stop pulses starting at starts, a sine ph0 rising through half the
    supply at every whole period, and each capture's outputs from latency after its stop."""
    time = np.arange(0.0, end + step / 2, step)
    stop = np.zeros_like(time)
    for start in starts:
        stop = np.maximum(stop, np.clip(np.minimum((time - start) / 40e-12, (start + 490e-12 - time) / 40e-12), 0, 1))
    waves = {"time": time, "v(stop)": VDD * stop,
             "v(xmacro.ph0)": VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD))}
    for name in reader.OUTPUTS:
        waves[f"v({name})"] = np.zeros_like(time)
    for start, capture in zip(starts, captures):
        for name, value in outputs(capture).items():
            waves[f"v({name})"][time >= start + latency] = VDD * value
    return waves


def sweep(first=600e-12, count=16, base=300):
    """Stop starts and the ideal quantizer's captures; each stop crosses half the supply 20 ps in."""
    starts = [first + index * SPACING for index in range(count)]
    captures = [encode(base + int(np.floor((start + 20e-12) / LSB))) for start in starts]
    return starts, captures


def write(folder, waves):
    names = ["time"] + reader.SIGNALS
    rows = np.column_stack([waves[name] for name in names])
    with open(folder / reader.DATA, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_encode_round_trip():
    for timestamp in (0, 5, 12, 27, 300, 16383):
        capture = encode(timestamp)
        assert decode_fields(capture["q"], capture["d"], capture["a"], capture["b"])["timestamp"] == timestamp


def test_reads_each_capture_before_the_next_stop():
    starts, captures = sweep()
    end = starts[-1] + SPACING
    records = reader.read_captures(record(starts, captures, end), VDD)
    assert len(records) == 16
    for start, capture, found in zip(starts, captures, records):
        assert found["stop"] == pytest.approx(start + 20e-12, abs=0.1e-12)
        assert (found["q"], found["d"], found["a"], found["b"]) == (capture["q"], capture["d"], capture["a"], capture["b"])
    assert records[0]["read"] == pytest.approx(starts[1] + 20e-12 - reader.READ_BEFORE_NEXT, abs=0.1e-12)
    assert records[-1]["read"] == pytest.approx(end)


def test_capture_between_the_rails_is_undecided():
    starts, captures = sweep()
    waves = record(starts, captures, starts[-1] + SPACING)
    waves["v(d2)"][waves["time"] > starts[3] + 300e-12] = VDD / 2
    records = reader.read_captures(waves, VDD)
    assert records[2]["q"] is not None
    assert records[3]["q"] is None and records[3]["undecided"] == ["d2"]


def test_missing_stop_fails():
    starts, captures = sweep()
    waves = record(starts[:-1], captures[:-1], starts[-1] + SPACING)
    with pytest.raises(MeasureError, match="15 stops"):
        reader.read_captures(waves, VDD)


def test_record_ending_soon_after_the_last_stop_fails():
    starts, captures = sweep()
    with pytest.raises(MeasureError, match="read 380 ps after"):
        reader.read_captures(record(starts, captures, starts[-1] + 400e-12), VDD)


def test_ring_period():
    starts, captures = sweep(count=4)
    waves = record(starts, captures, 4e-9)
    assert reader.ring_period(waves, VDD, 0.6e-9) == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(MeasureError, match="not running"):
        reader.ring_period(waves, VDD, 3.5e-9)


def test_errors_known_answer():
    # stops 0, 2 and 4 LSB in; the last timestamp is one LSB late
    assert reader.timestamp_errors([0.0, 100e-12, 200e-12], [10, 12, 15], 50e-12) == pytest.approx([0, 0, 1])
    assert reader.timestamp_errors([0.0, 100e-12, 200e-12], [13, 12, 14], 50e-12) == pytest.approx([3, 0, 0])


def test_errors_across_the_timestamp_wrap():
    assert reader.timestamp_errors([0.0, 100e-12, 200e-12], [16383, 1, 4], 50e-12) == pytest.approx([0, 0, 1])


def test_errors_need_matching_inputs():
    with pytest.raises(MeasureError):
        reader.timestamp_errors([0.0, 1e-10], [1], 50e-12)
    with pytest.raises(MeasureError):
        reader.timestamp_errors([0.0], [1], 0.0)


def test_reversals():
    starts, captures = sweep()
    stops = [start + 20e-12 for start in starts]
    timestamps = [decode_fields(c["q"], c["d"], c["a"], c["b"])["timestamp"] for c in captures]
    assert reader.reversals(stops, timestamps, LSB) == 0
    # the stops 5.0 and 5.5 LSB into the period (indices 2 and 15) decode one step apart
    assert (timestamps[15] - timestamps[2]) % 8 == 1
    swapped = list(timestamps)
    swapped[2] += 2
    assert reader.reversals(stops, swapped, LSB) == 1
    with pytest.raises(MeasureError):
        reader.reversals(stops[:1], timestamps[:1], LSB)


def test_main_prints_captures_and_figures(tmp_path, capsys):
    starts, captures = sweep()
    write(tmp_path, record(starts, captures, starts[-1] + SPACING, step=2e-12))
    assert reader.main([str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert figures["captures"] == "16" and figures["bubbles"] == "0" and figures["reversals"] == "0"
    assert float(figures["period_ps"]) == pytest.approx(497.6, abs=0.1)
    # the stops sit on a half-LSB grid, so an ideal quantizer errs by 0 or 0.5 LSB around a median of 0.25
    assert float(figures["error_lsb"]) == pytest.approx(0.25, abs=0.002)
    assert sum(line.startswith("# ") for line in printed.splitlines()) == 17


def test_main_fails_on_a_bubble(tmp_path, capsys):
    starts, captures = sweep()
    captures[5] = dict(captures[5], q=[1, 0, 1, 0, 1, 0, 1, 0])
    write(tmp_path, record(starts, captures, starts[-1] + SPACING, step=2e-12))
    assert reader.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    printed = capsys.readouterr()
    assert "bubbles = 1" in printed.out and "error_lsb" not in printed.out


def test_main_fails_on_missing_or_garbled_data(tmp_path):
    assert reader.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / reader.DATA).write_text("time v(stop)\n0 0\n1e-12 0\n")
    assert reader.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert reader.main([str(tmp_path)]) in (1, 2)


def test_main_fails_on_an_undecided_capture(tmp_path, capsys):
    starts, captures = sweep()
    waves = record(starts, captures, starts[-1] + SPACING, step=2e-12)
    waves["v(a_cap3)"][waves["time"] > starts[7] + 300e-12] = VDD / 2
    write(tmp_path, waves)
    assert reader.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "undecided: a_cap3" in capsys.readouterr().out
