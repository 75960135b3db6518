"""Waveform measurements and code decoding for the benches."""

import math
import numbers
import os
import re

import numpy as np

RING_PHASES = 8
COUNTER_SIZE = 512
TIMESTAMP_SIZE = 16384
STARTUP_PERIODS = 8


class MeasureError(ValueError):
    """A bench input is missing or garbled, or the measurement has no answer."""


# wrdata files

def _vector_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    return match.group(1).strip() if match else key


def _parse_row(tokens, line_number, path):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: non-numeric entry in {' '.join(tokens)!r}") from None


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale, with or without wr_vecnames.

    Returns {"time": array, name: array, ...}. A repeated time point (ngspice writes
    one at breakpoints) keeps its first row.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or not all(isinstance(name, str) and name.strip() for name in names):
        raise MeasureError(f"vector names must be non-empty strings, got {names!r}")
    if len({_vector_key(name) for name in names} | {"time"}) != len(names) + 1:
        raise MeasureError(f"vector names repeat or include time: {names!r}")
    if not os.path.isfile(path):
        raise MeasureError(f"no wrdata file at {path}")

    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasureError(f"{path} is empty")
    columns = len(names) + 1

    # header line
    first_number, first = lines[0]
    try:
        [float(token) for token in first]
    except ValueError:
        if len(first) != columns:
            raise MeasureError(
                f"{path}: header has {len(first)} columns, expected time and {len(names)} vectors"
            ) from None
        if first[0].lower() != "time":
            raise MeasureError(f"{path}: first column is {first[0]!r}, not time (set wr_singlescale)") from None
        found = [_vector_key(token) for token in first[1:]]
        wanted = [_vector_key(name) for name in names]
        if found != wanted:
            raise MeasureError(f"{path}: header names {first[1:]} do not match {names}") from None
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} has a header but no data")

    # data rows
    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        rows.append(_parse_row(tokens, number, path))
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = lines[int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise MeasureError(f"{path}:{row}: NaN or infinite value")

    # time order
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = lines[int(np.argmax(step < 0)) + 1][0]
        raise MeasureError(f"{path}:{row}: time goes backwards")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    result = {"time": data[:, 0]}
    for column, name in enumerate(names, 1):
        result[name] = data[:, column]
    return result


# crossings and periods

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise MeasureError(f"time has {len(time)} samples but value has {len(value)}")
    if len(time) < 2:
        raise MeasureError(f"need at least two samples, got {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("NaN or infinite sample in time or value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise", "fall" or "both". A sample exactly at the level counts as
    above it, so rising and falling crossings always alternate.
    """
    time, value = _waveform(time, value)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be rise, fall or both, got {direction!r}")
    if not (isinstance(level, numbers.Real) and math.isfinite(level)):
        raise MeasureError(f"level must be a finite number, got {level!r}")

    high = value >= level
    rise = ~high[:-1] & high[1:]
    fall = high[:-1] & ~high[1:]
    if direction == "rise":
        edges = rise
    elif direction == "fall":
        edges = fall
    else:
        edges = rise | fall
    index = np.flatnonzero(edges)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, value, level, skip=2, count=None):
    """Mean period from rising crossings, after skipping the first skip of them.

    With count given, the mean is taken over the last count periods.
    """
    if isinstance(skip, bool) or not isinstance(skip, numbers.Integral) or skip < 0:
        raise MeasureError(f"skip must be a non-negative integer, got {skip!r}")
    if count is not None and (isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1):
        raise MeasureError(f"count must be a positive integer, got {count!r}")

    edges = crossings(time, value, level, "rise")
    used = edges[skip:]
    needed = 2 if count is None else count + 1
    if len(used) < needed:
        raise MeasureError(
            f"{len(edges)} rising crossings of {level}, {skip} skipped, "
            f"need {needed} more for {needed - 1} period(s)"
        )
    periods = len(used) - 1 if count is None else count
    return float((used[-1] - used[-1 - periods]) / periods)


# code decoding

def _bits(values, size, what):
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{what} must be {size} values of 0 or 1, got {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise MeasureError(f"{what} must be {size} values of 0 or 1, got {values!r}") from None
    if len(values) != size:
        raise MeasureError(f"{what} must have {size} bits, got {len(values)}")
    bits = []
    for value in values:
        if not isinstance(value, (numbers.Real, np.bool_)) or value not in (0, 1):
            raise MeasureError(f"{what} must be {size} values of 0 or 1, got {values!r}")
        bits.append(int(value))
    return bits


def _counter(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{what} must be an integer 0..{COUNTER_SIZE - 1}, got {value!r}")
    if not (math.isfinite(value) and value == int(value) and 0 <= value < COUNTER_SIZE):
        raise MeasureError(f"{what} must be an integer 0..{COUNTER_SIZE - 1}, got {value!r}")
    return int(value)


def decode_fine(q):
    """Fine code 0..7 from the eight captured bits q0..q7, or None for a bubble.

    A cyclic run of four ones starting at s decodes to s + 3. Runs of five and of
    three ones come from a stop next to a slot boundary and decode to the earlier
    slot (s + 3 and s + 2).
    """
    bits = _bits(q, RING_PHASES, "q")
    ones = sum(bits)
    starts = [k for k in range(RING_PHASES) if bits[k] and not bits[k - 1]]
    if len(starts) != 1:
        return None
    start = starts[0]
    if ones in (4, 5):
        return (start + 3) % RING_PHASES
    if ones == 3:
        return (start + 2) % RING_PHASES
    return None


def gray_count(high, low):
    """Count 0..3 of a Gray pair: (high, low) runs 00, 01, 11, 10."""
    return 2 * high + (high ^ low)


def decode_fields(q, d, a_cap, b_cap):
    """Decode one capture into its fields f, L, U, N and timestamp.

    d holds the captured c0, c1, c4 and c5, a Gray count of the ring periods and its copy
    retimed on bp4.
    """
    d0, d1, d2, d3 = _bits(d, 4, "d")
    a_cap = _counter(a_cap, "a_cap")
    b_cap = _counter(b_cap, "b_cap")
    fine = decode_fine(q)
    if fine is None:
        raise MeasureError(f"bubble in fine code q={list(q)}")

    # c4/c5 take the count half a period late, so in slots 0..3 they still hold the last period
    if fine >= 4:
        low = gray_count(d1, d0)
    else:
        low = (gray_count(d3, d2) + 1) % 4

    # B was captured one count behind A in the first half of the count
    if low < 2:
        upper = (b_cap + 1) % COUNTER_SIZE
    else:
        upper = a_cap

    count = 4 * upper + low
    return {
        "f": fine,
        "L": low,
        "U": upper,
        "N": count,
        "timestamp": (RING_PHASES * count + fine) % TIMESTAMP_SIZE,
    }


def decode_timestamp(q, d, a_cap, b_cap):
    """Combined 14-bit timestamp of one capture."""
    return decode_fields(q, d, a_cap, b_cap)["timestamp"]


# extension over the timestamp wrap

WRAP_READ_EARLIEST = 4e-9
WRAP_READ_LATEST = 480e-9


def extend_timestamp(timestamp, extension, wrap_level, read_delay):
    """Timestamp extended by the count of wrap-pin falls, as (extension, full count).

    extension is the number of falls of the wrap pin counted up to the read, wrap_level the pin
    as read together with the capture, and read_delay the time from the stop to that read.
    A capture with its top bit set while the pin already reads 0 was taken before the last
    fall, so it belongs to the previous extension.
    """
    if isinstance(timestamp, (bool, np.bool_)) or not isinstance(timestamp, numbers.Integral) \
            or not 0 <= timestamp < TIMESTAMP_SIZE:
        raise MeasureError(f"timestamp must be an integer 0..{TIMESTAMP_SIZE - 1}, got {timestamp!r}")
    if isinstance(extension, (bool, np.bool_)) or not isinstance(extension, numbers.Integral) or extension < 0:
        raise MeasureError(f"extension must be a count of wrap falls, got {extension!r}")
    if isinstance(wrap_level, (bool, np.bool_)):
        wrap_level = int(wrap_level)
    if not isinstance(wrap_level, numbers.Integral) or wrap_level not in (0, 1):
        raise MeasureError(f"wrap_level must be 0 or 1, got {wrap_level!r}")
    if not (isinstance(read_delay, numbers.Real) and math.isfinite(read_delay)):
        raise MeasureError(f"read_delay must be a time in seconds, got {read_delay!r}")
    if not WRAP_READ_EARLIEST <= read_delay <= WRAP_READ_LATEST:
        raise MeasureError(f"capture read {read_delay * 1e9:.3g} ns after the stop, outside "
                           f"{WRAP_READ_EARLIEST * 1e9:.0f} to {WRAP_READ_LATEST * 1e9:.0f} ns")
    top = (int(timestamp) >> 13) & 1
    if top and not wrap_level:
        if extension == 0:
            raise MeasureError("capture before the first counted wrap fall")
        extension -= 1
    return int(extension), int(extension) * TIMESTAMP_SIZE + int(timestamp)


# linearity

def step_errors(lo, hi, period):
    """Fine-code step errors in LSB from bracketed code boundaries over one period.

    Returns "steps_lsb" (from bracket centres, in boundary order), "bounds_lsb" (the
    largest magnitude each step can have within the brackets), "worst_lsb" and
    "index" (the worst step), and "order" (the input position of each sorted boundary).
    """
    lo = np.asarray(lo, dtype=float)
    hi = np.asarray(hi, dtype=float)
    if lo.shape != (RING_PHASES,) or hi.shape != (RING_PHASES,):
        raise MeasureError(f"need {RING_PHASES} brackets, got lo {lo.shape} and hi {hi.shape}")
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
        raise MeasureError("NaN or infinite bracket end")
    if not (isinstance(period, numbers.Real) and math.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, got {period!r}")
    if np.any(hi < lo):
        bad = int(np.argmax(hi < lo))
        raise MeasureError(f"bracket {bad} has hi {hi[bad]:.4g} below lo {lo[bad]:.4g}")

    # boundary order
    centre = (lo + hi) / 2
    order = np.argsort(centre, kind="stable")
    lo, hi, centre = lo[order], hi[order], centre[order]
    span = centre[-1] - centre[0]
    if span >= period:
        raise MeasureError(f"bracket centres span {span:.4g}, not within one period {period:.4g}")
    next_lo = np.append(lo[1:], lo[0] + period)
    next_hi = np.append(hi[1:], hi[0] + period)
    next_centre = np.append(centre[1:], centre[0] + period)
    overlap = np.flatnonzero(hi > next_lo)
    if overlap.size:
        step = int(overlap[0])
        raise MeasureError(f"brackets {step} and {(step + 1) % RING_PHASES} overlap after sorting")

    # errors and their bounds
    lsb = period / RING_PHASES
    steps = (next_centre - centre) / lsb - 1
    widest = np.abs((next_hi - lo) / lsb - 1)
    narrowest = np.abs((next_lo - hi) / lsb - 1)
    bounds = np.maximum(widest, narrowest)
    index = int(np.argmax(bounds))
    return {
        "worst_lsb": float(bounds[index]),
        "steps_lsb": steps,
        "bounds_lsb": bounds,
        "index": index,
        "order": order,
    }


# start-up

def startup_time(time, vp, vn, vdd, ref_period, tolerance=0.02):
    """Start-up time of the differential ring pair from vp (ph0) and vn (ph4).

    The start is the first rising zero crossing of vp - vn after which every
    period stays within tolerance of the steady period.
    """
    for value, what in ((vdd, "vdd"), (ref_period, "ref_period")):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{what} must be positive, got {value!r}")
    if not (isinstance(tolerance, numbers.Real) and 0 < tolerance < 1):
        raise MeasureError(f"tolerance must lie between 0 and 1, got {tolerance!r}")
    time, vp = _waveform(time, vp)
    time, vn = _waveform(time, vn)
    difference = vp - vn

    edges = crossings(time, difference, 0.0, "rise")
    periods = np.diff(edges)
    if len(periods) < 5:
        raise MeasureError(
            f"only {len(periods)} periods of vp - vn, need at least 5 (common-mode lock or no oscillation)"
        )

    # steady state
    steady = float(np.median(periods[-5:]))
    if abs(steady / ref_period - 1) > tolerance:
        raise MeasureError(
            f"not oscillating at the steady period: {steady * 1e12:.1f} ps against "
            f"{ref_period * 1e12:.1f} ps, tolerance {tolerance:.1%}"
        )
    window = (time >= edges[-3]) & (time <= edges[-1])
    swing = float(np.ptp(difference[window]))
    if swing <= 0.8 * vdd:
        raise MeasureError(
            f"differential swing {swing:.3f} V over the last two periods is not above "
            f"{0.8 * vdd:.3f} V (common-mode lock or weak oscillation)"
        )

    # first settled crossing
    settled = np.abs(periods / steady - 1) <= tolerance
    first = len(periods)
    while first > 0 and settled[first - 1]:
        first -= 1
    remaining = len(periods) - first
    if remaining < STARTUP_PERIODS:
        raise MeasureError(
            f"only {remaining} settled periods after the start, need {STARTUP_PERIODS}"
        )
    return float(edges[first])
