
import numpy as np
import pytest

from rebtick.measure import (
    MeasureError,
    crossings,
    decode_fields,
    decode_fine,
    decode_timestamp,
    extend_timestamp,
    gray_count,
    period,
    read_wrdata,
    startup_time,
    step_errors,
)

PS = 1e-12
RING = 500 * PS
LSB = RING / 8


def run(start, length):
    return [1 if (k - start) % 8 < length else 0 for k in range(8)]


# read_wrdata

def write(tmp_path, text):
    path = tmp_path / "wave.data"
    path.write_text(text)
    return path


def test_wrdata_with_header(tmp_path):
    path = write(
        tmp_path,
        " time             v(ph0)           v(ph4)\n"
        " 0.000000e+00  1.200000e+00  0.000000e+00\n"
        " 1.000000e-12  1.100000e+00  1.000000e-01\n"
        " 2.000000e-12  9.000000e-01  3.000000e-01\n",
    )
    data = read_wrdata(path, ["ph0", "ph4"])
    assert set(data) == {"time", "ph0", "ph4"}
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["ph0"], [1.2, 1.1, 0.9])
    assert np.allclose(data["ph4"], [0.0, 0.1, 0.3])


def test_wrdata_without_header(tmp_path):
    path = write(tmp_path, "0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    data = read_wrdata(str(path), ["a", "b"])
    assert np.allclose(data["a"], [1, 3, 5])
    assert np.allclose(data["b"], [2, 4, 6])


def test_wrdata_drops_repeated_time(tmp_path):
    path = write(tmp_path, "time a\n0 1\n1e-12 2\n1e-12 2.5\n2e-12 3\n")
    data = read_wrdata(path, ["a"])
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["a"], [1, 2, 3])


@pytest.mark.parametrize(
    "text, names",
    [
        ("", ["a"]),
        ("\n\n", ["a"]),
        ("time a\n", ["a"]),
        ("time a b\n0 1 2\n1 2 3\n", ["a"]),
        ("0 1 2\n1 2 3\n", ["a"]),
        ("0 1\n1 2 3\n", ["a"]),
        ("0 1\n1 x\n", ["a"]),
        ("0 1\n1 nan\n", ["a"]),
        ("0 1\n1 -inf\n", ["a"]),
        ("0 1\n2 2\n1 3\n", ["a"]),
        ("time b\n0 1\n1 2\n", ["a"]),
        ("time a b\n0 1 2\n1 2 3\n", ["b", "a"]),
        ("index a\n0 1\n1 2\n", ["a"]),
        ("0 1\n0 1\n", ["a"]),
        ("0 1\n1 2\n", []),
        ("0 1 2\n1 2 3\n", ["a", "a"]),
    ],
)
def test_wrdata_rejects_garbled(tmp_path, text, names):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text), names)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        read_wrdata(tmp_path / "absent.data", ["a"])


# crossings

def triangle():
    time = np.arange(9) * 1e-12
    value = np.array([0, 1, 2, 1, 0, 1, 2, 1, 0], dtype=float)
    return time, value


def test_crossings_rise_and_fall():
    time, value = triangle()
    assert np.allclose(crossings(time, value, 1.5, "rise"), [1.5e-12, 5.5e-12])
    assert np.allclose(crossings(time, value, 1.5, "fall"), [2.5e-12, 6.5e-12])
    assert np.allclose(crossings(time, value, 1.5, "both"), [1.5e-12, 2.5e-12, 5.5e-12, 6.5e-12])


def test_crossings_interpolate_unequal_levels():
    time = np.array([0.0, 4.0])
    assert np.allclose(crossings(time, [0.0, 2.0], 0.5, "rise"), [1.0])
    assert np.allclose(crossings(time, [2.0, 0.0], 0.5, "fall"), [3.0])
    assert crossings(time, [2.0, 0.0], 0.5, "rise").size == 0


def test_crossings_sample_on_level_counts_once():
    time = np.arange(5.0)
    value = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert np.allclose(crossings(time, value, 1.0, "rise"), [1.0])
    assert np.allclose(crossings(time, value, 1.0, "fall"), [3.0])


@pytest.mark.parametrize(
    "time, value, level, direction",
    [
        ([0, 1, 2], [0, 1], 0.5, "rise"),
        ([0], [0], 0.5, "rise"),
        ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
        ([0, np.nan, 2], [0, 1, 0], 0.5, "rise"),
        ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
        ([0, 1, 2], [0, 1, 0], 0.5, "up"),
        ([0, 1, 2], [0, 1, 0], float("nan"), "rise"),
    ],
)
def test_crossings_rejects_garbled(time, value, level, direction):
    with pytest.raises(MeasureError):
        crossings(time, value, level, direction)


# period

def sine(cycles, period_s, points=40, phase=0.0):
    time = np.linspace(0, cycles * period_s, cycles * points + 1)
    return time, np.sin(2 * np.pi * time / period_s + phase)


def test_period_of_sine():
    time, value = sine(10, RING)
    assert period(time, value, 0.0) == pytest.approx(RING, rel=1e-3)
    assert period(time, value, 0.0, skip=0, count=3) == pytest.approx(RING, rel=1e-3)


def square(edges, ramp=10 * PS):
    # rising edges at the given times, falls halfway between them
    falls = (edges[:-1] + edges[1:]) / 2
    knots = np.concatenate([edges - ramp, edges + ramp, falls - ramp, falls + ramp])
    levels = np.concatenate([-np.ones(len(edges)), np.ones(len(edges)), np.ones(len(falls)), -np.ones(len(falls))])
    order = np.argsort(knots)
    time = np.arange(edges[0] - 50 * PS, edges[-1] + 50 * PS, PS)
    return time, np.interp(time, knots[order], levels[order])


def test_period_uses_last_periods():
    # three slow periods, then three fast ones
    edges = np.array([0, 900, 1800, 2700, 3200, 3700, 4200]) * PS
    time, value = square(edges)
    assert np.allclose(crossings(time, value, 0.0, "rise"), edges, atol=0.01 * PS)
    assert period(time, value, 0.0, skip=0, count=3) == pytest.approx(500 * PS)
    assert period(time, value, 0.0, skip=0) == pytest.approx(700 * PS)
    assert period(time, value, 0.0, skip=3) == pytest.approx(500 * PS)
    assert period(time, value, 0.0) == pytest.approx(600 * PS)


def test_period_too_few_crossings_names_numbers():
    time, value = sine(3, RING, phase=-0.1)
    with pytest.raises(MeasureError, match=r"3 rising crossings.*2 skipped"):
        period(time, value, 0.0)
    with pytest.raises(MeasureError, match="need 6"):
        period(time, value, 0.0, skip=0, count=5)


@pytest.mark.parametrize("skip, count", [(-1, None), (0, 0), (1.5, None), (0, True)])
def test_period_rejects_bad_arguments(skip, count):
    time, value = sine(10, RING)
    with pytest.raises(MeasureError):
        period(time, value, 0.0, skip=skip, count=count)


# decode_fine

@pytest.mark.parametrize("slot", range(8))
def test_fine_runs_of_four(slot):
    assert decode_fine(run(slot - 3, 4)) == slot


@pytest.mark.parametrize("slot", range(8))
def test_fine_near_boundary(slot):
    assert decode_fine(run(slot - 3, 5)) == slot
    assert decode_fine(run(slot - 2, 3)) == slot


def test_fine_examples():
    assert decode_fine([1, 1, 1, 1, 0, 0, 0, 0]) == 3
    assert decode_fine([0, 0, 0, 0, 1, 1, 1, 1]) == 7
    assert decode_fine([1, 1, 0, 0, 0, 0, 1, 1]) == 1
    assert decode_fine(np.array([True, True, True, False, False, False, False, False])) == 2
    assert decode_fine([0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0]) == 4


@pytest.mark.parametrize(
    "bits",
    [
        [0] * 8,
        [1] * 8,
        run(2, 1),
        run(5, 2),
        run(1, 6),
        run(6, 7),
        [1, 1, 0, 1, 1, 0, 0, 0],
        [1, 0, 1, 0, 1, 0, 1, 0],
        [1, 1, 1, 0, 1, 0, 0, 0],
        [1, 0, 0, 1, 0, 1, 1, 0],
    ],
)
def test_fine_bubbles(bits):
    assert decode_fine(bits) is None


@pytest.mark.parametrize(
    "bits",
    [
        [1, 1, 1, 1, 0, 0, 0],
        [1, 1, 1, 1, 0, 0, 0, 0, 0],
        [1, 1, 1, 1, 0, 0, 0, 2],
        [1, 1, 1, 1, 0, 0, 0, 0.5],
        [1, 1, 1, 1, 0, 0, 0, float("nan")],
        [1, 1, 1, 1, 0, 0, 0, None],
        "11110000",
        None,
        5,
    ],
)
def test_fine_rejects_garbled(bits):
    with pytest.raises(MeasureError):
        decode_fine(bits)


# decode_timestamp

# (c0, c1) of each count L: a Gray code, 00, 01, 11, 10 as (c1, c0)
GRAY = {0: [0, 0], 1: [1, 0], 2: [1, 1], 3: [0, 1]}


def test_gray_count_order():
    assert [gray_count(high, low) for high, low in ((0, 0), (0, 1), (1, 1), (1, 0))] == [0, 1, 2, 3]


def test_timestamp_reads_a_in_upper_half():
    # slot 5 reads c0/c1
    fields = decode_fields(run(2, 4), GRAY[2] + GRAY[0], 100, 99)
    assert fields == {"f": 5, "L": 2, "U": 100, "N": 402, "timestamp": 3221}
    assert decode_timestamp(run(2, 4), GRAY[3] + GRAY[0], 100, 99) == 8 * (4 * 100 + 3) + 5


def test_timestamp_reads_b_plus_one_in_lower_half():
    # B = A - 1 must give the same upper count as A
    assert decode_fields(run(2, 4), GRAY[0] + GRAY[2], 100, 99)["U"] == 100
    assert decode_timestamp(run(2, 4), GRAY[0] + GRAY[2], 100, 99) == 8 * 400 + 5
    assert decode_timestamp(run(2, 4), GRAY[1] + GRAY[2], 100, 99) == 8 * 401 + 5
    # A is ignored there
    assert decode_timestamp(run(2, 4), GRAY[1] + GRAY[2], 7, 99) == 8 * 401 + 5


def test_timestamp_early_slots_use_c4_c5_plus_one():
    # slot 1: c4/c5 hold L = 1 of the last period, so L = 2, while c0/c1 would give 0
    fields = decode_fields(run(6, 4), GRAY[0] + GRAY[1], 300, 299)
    assert (fields["f"], fields["L"], fields["U"]) == (1, 2, 300)
    assert fields["timestamp"] == 8 * (4 * 300 + 2) + 1
    # c4/c5 at 3 wrap to L = 0, which reads B
    fields = decode_fields(run(7, 4), GRAY[2] + GRAY[3], 300, 299)
    assert (fields["f"], fields["L"], fields["U"]) == (2, 0, 300)
    # slot 3 is the last to read c4/c5, slot 4 the first to read c0/c1
    assert decode_fields(run(0, 4), GRAY[0] + GRAY[1], 300, 299)["L"] == 2
    assert decode_fields(run(1, 4), GRAY[3] + GRAY[1], 300, 299)["L"] == 3
    assert decode_fields(run(5, 4), GRAY[3] + GRAY[1], 300, 299)["L"] == 2


def test_timestamp_near_boundary_code():
    # run of five ones from 2 is slot 5, run of three from 3 is slot 5 too
    assert decode_timestamp(run(2, 5), GRAY[1] + GRAY[3], 10, 9) == 8 * 41 + 5
    assert decode_timestamp(run(3, 3), GRAY[1] + GRAY[3], 10, 9) == 8 * 41 + 5


def test_timestamp_counter_carry():
    # A has already wrapped to 0 while B still holds 511
    fields = decode_fields(run(1, 4), GRAY[1] + GRAY[0], 0, 511)
    assert fields == {"f": 4, "L": 1, "U": 0, "N": 1, "timestamp": 12}
    # just before the carry
    assert decode_timestamp(run(4, 4), GRAY[3] + GRAY[2], 511, 510) == 16383
    assert decode_timestamp(run(4, 4), GRAY[0] + GRAY[3], 511, 510) == 8 * (4 * 511) + 7
    # just after it, in slot 0, c4/c5 still hold L = 3
    assert decode_timestamp(run(5, 4), GRAY[0] + GRAY[3], 0, 511) == 0


@pytest.mark.parametrize(
    "q, d, a_cap, b_cap",
    [
        ([0] * 8, [0, 0, 0, 0], 1, 0),
        (run(0, 4), [0, 0, 0], 1, 0),
        (run(0, 4), [0, 0, 0, 2], 1, 0),
        (run(0, 4), [0, 0, 0, 0], 512, 0),
        (run(0, 4), [0, 0, 0, 0], 1, -1),
        (run(0, 4), [0, 0, 0, 0], 1.5, 0),
        (run(0, 4), [0, 0, 0, 0], None, 0),
        (run(0, 4), [0, 0, 0, 0], True, 0),
        (run(0, 4) + [0], [0, 0, 0, 0], 1, 0),
    ],
)
def test_timestamp_rejects_garbled(q, d, a_cap, b_cap):
    with pytest.raises(MeasureError):
        decode_timestamp(q, d, a_cap, b_cap)


# extend_timestamp

def test_extension_stop_just_before_a_wrap():
    # captured at 16380, the pin fell before the read and was counted as the fifth fall
    assert extend_timestamp(16380, 5, 0, 4e-9) == (4, 4 * 16384 + 16380)


def test_extension_stop_just_after_a_wrap():
    before = extend_timestamp(16380, 5, 0, 4e-9)[1]
    after = extend_timestamp(3, 5, 0, 4e-9)[1]
    assert after - before == 7


def test_extension_top_bit_with_pin_still_high():
    assert extend_timestamp(9000, 4, 1, 100e-9) == (4, 4 * 16384 + 9000)
    assert extend_timestamp(100, 4, 1, 480e-9) == (4, 4 * 16384 + 100)


@pytest.mark.parametrize("delay", [4e-9, 480e-9])
def test_extension_reads_at_both_bounds(delay):
    assert extend_timestamp(8195, 2, 0, delay) == (1, 16384 + 8195)


# half a wrap at 60.625 ps is 496.6 ns, so a read at 490 ns is already refused
@pytest.mark.parametrize("delay", [3.99e-9, 3.9e-9, 0.6e-9, 480.01e-9, 490e-9, 512e-9, 1e-6, -4e-9])
def test_extension_refuses_reads_out_of_bounds(delay):
    with pytest.raises(MeasureError):
        extend_timestamp(8195, 2, 0, delay)


@pytest.mark.parametrize("timestamp, extension, level, delay", [
    (16384, 1, 0, 4e-9),
    (-1, 1, 0, 4e-9),
    (100.5, 1, 0, 4e-9),
    (None, 1, 0, 4e-9),
    (100, -1, 0, 4e-9),
    (100, 1.5, 0, 4e-9),
    (100, 1, 2, 4e-9),
    (100, 1, 0, float("nan")),
    (100, 1, 0, None),
    (9000, 0, 0, 4e-9),
])
def test_extension_rejects_garbled(timestamp, extension, level, delay):
    with pytest.raises(MeasureError):
        extend_timestamp(timestamp, extension, level, delay)


# step_errors

def brackets(errors, width=1 * PS, offset=37 * PS):
    widths = (1 + np.asarray(errors)) * LSB
    edges = offset + np.concatenate([[0.0], np.cumsum(widths[:-1])])
    return edges - width / 2, edges + width / 2


def test_step_error_first_is_worst():
    lo, hi = brackets([0.30, 0, 0, -0.20, 0, -0.10, 0, 0])
    result = step_errors(lo, hi, RING)
    assert result["index"] == 0
    assert result["worst_lsb"] >= 0.30
    assert result["worst_lsb"] <= 0.30 + 2 * PS / LSB
    assert result["worst_lsb"] == pytest.approx(0.30 + PS / LSB)
    assert np.allclose(result["steps_lsb"], [0.30, 0, 0, -0.20, 0, -0.10, 0, 0])
    assert np.allclose(result["bounds_lsb"][[3, 5]], [0.20 + PS / LSB, 0.10 + PS / LSB])


def test_step_error_last_is_worst_in_any_order():
    lo, hi = brackets([0, 0, 0.10, 0, 0.20, 0, 0, -0.30])
    shuffle = np.array([5, 2, 7, 0, 3, 6, 1, 4])
    result = step_errors(lo[shuffle], hi[shuffle], RING)
    assert result["index"] == 7
    assert result["worst_lsb"] == pytest.approx(0.30 + PS / LSB)
    assert np.allclose(result["steps_lsb"], [0, 0, 0.10, 0, 0.20, 0, 0, -0.30])
    assert np.array_equal(shuffle[result["order"]], np.arange(8))


def test_step_error_wraps_past_period():
    # boundaries that straddle the reference, given relative to it
    lo, hi = brackets([0.25, 0, 0, 0, -0.25, 0, 0, 0], offset=-200 * PS)
    result = step_errors(lo, hi, RING)
    assert result["worst_lsb"] == pytest.approx(0.25 + PS / LSB)
    assert result["index"] in (0, 4)


def test_step_error_ideal_code_is_bracket_only():
    lo, hi = brackets([0] * 8, width=2 * PS)
    result = step_errors(lo, hi, RING)
    assert np.allclose(result["steps_lsb"], 0)
    assert result["worst_lsb"] == pytest.approx(2 * PS / LSB)


def test_step_error_uses_period():
    lo, hi = brackets([0] * 8)
    assert step_errors(lo, hi, 2 * RING)["worst_lsb"] > 0.4


@pytest.mark.parametrize("case", ["swapped", "short", "overlap", "span", "period", "nan", "wrap"])
def test_step_error_rejects_garbled(case):
    lo, hi = brackets([0] * 8)
    period_s = RING
    if case == "swapped":
        lo[3], hi[3] = hi[3], lo[3]
    elif case == "short":
        lo, hi = lo[:7], hi[:7]
    elif case == "overlap":
        hi[2] = lo[3] + 5 * PS
    elif case == "span":
        lo[7] += RING
        hi[7] += RING
    elif case == "period":
        period_s = 0.0
    elif case == "nan":
        lo[0] = np.nan
    elif case == "wrap":
        hi[7] = lo[0] + RING + 5 * PS
    with pytest.raises(MeasureError):
        step_errors(lo, hi, period_s)


# startup_time

VDD = 1.2


def ring_pair(delay, period_s=RING, stop=12e-9, swing=1.0, settle=None):
    time = np.arange(0, stop, 2 * PS)
    phase = 2 * np.pi * (time - delay) / period_s
    oscillation = swing * np.tanh(4 * np.sin(phase)) / np.tanh(4)
    # before the start the pair drifts slowly with a small offset
    drift = 0.05 * np.sin(2 * np.pi * time / (3 * period_s))
    difference = np.where(time >= delay, oscillation, drift)
    if settle is not None:
        difference = np.where(time >= delay, oscillation * np.minimum(1, (time - delay) / settle + 0.1), drift)
    vp = VDD / 2 + difference * VDD / 2
    vn = VDD / 2 - difference * VDD / 2
    return time, vp, vn


def test_startup_after_known_delay():
    delay = 3.13e-9
    time, vp, vn = ring_pair(delay)
    start = startup_time(time, vp, vn, VDD, RING)
    assert delay - RING <= start <= delay + RING


def test_startup_with_growing_amplitude():
    delay = 1.7e-9
    time, vp, vn = ring_pair(delay, settle=2e-9)
    start = startup_time(time, vp, vn, VDD, RING)
    assert delay - RING <= start <= delay + RING


def test_startup_skips_slow_early_periods():
    # ten periods 30 % long before the ring settles at 500 ps
    slow = 1.3 * RING
    edges = np.concatenate([np.arange(10) * slow, 10 * slow + np.arange(1, 15) * RING])
    time = np.arange(0, edges[-1] + RING, PS)
    cycle = np.searchsorted(edges, time, side="right") - 1
    length = np.append(np.diff(edges), RING)[cycle]
    phase = (time - edges[cycle]) / length
    difference = np.where(phase < 0.5, 1.0, -1.0)
    vp = VDD / 2 + difference * VDD / 2
    vn = VDD / 2 - difference * VDD / 2
    start = startup_time(time, vp, vn, VDD, RING)
    assert start == pytest.approx(edges[10], abs=2 * PS)


def test_startup_rejects_common_mode():
    time = np.arange(0, 10e-9, 2 * PS)
    vp = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * time / RING)
    with pytest.raises(MeasureError):
        startup_time(time, vp, vp.copy(), VDD, RING)


def test_startup_rejects_weak_swing():
    time, vp, vn = ring_pair(1e-9, swing=0.3)
    with pytest.raises(MeasureError, match="swing"):
        startup_time(time, vp, vn, VDD, RING)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_startup_rejects_wrong_frequency(factor):
    time, vp, vn = ring_pair(1e-9, period_s=RING / factor)
    with pytest.raises(MeasureError, match="steady period"):
        startup_time(time, vp, vn, VDD, RING)


def test_startup_needs_eight_settled_periods():
    time, vp, vn = ring_pair(8.8e-9)
    with pytest.raises(MeasureError, match="settled periods"):
        startup_time(time, vp, vn, VDD, RING)


@pytest.mark.parametrize("case", ["length", "nan", "vdd", "ref", "tolerance"])
def test_startup_rejects_garbled(case):
    time, vp, vn = ring_pair(1e-9)
    vdd, ref, tolerance = VDD, RING, 0.02
    if case == "length":
        vn = vn[:-1]
    elif case == "nan":
        vp[100] = np.nan
    elif case == "vdd":
        vdd = 0.0
    elif case == "ref":
        ref = -RING
    elif case == "tolerance":
        tolerance = 1.5
    with pytest.raises(MeasureError):
        startup_time(time, vp, vn, vdd, ref, tolerance)
