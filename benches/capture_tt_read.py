"""Captures of the capture_tt deck, each with its timestamp and its error against the stop."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rebtick.measure import MeasureError, crossings, decode_fields, decode_fine, read_wrdata  # noqa: E402

DATA = "capture_tt.dat"
STOPS = 16
COUNT_BITS = 9
WRAP = 2 ** 14
OUTPUTS = ([f"q{k}" for k in range(8)] + [f"d{k}" for k in range(4)]
           + [f"a_cap{k}" for k in range(COUNT_BITS)] + [f"b_cap{k}" for k in range(COUNT_BITS)])
SIGNALS = ["v(stop)", "v(xmacro.ph0)"] + [f"v({name})" for name in OUTPUTS]
# Each capture is read this long before the next stop crosses half the supply, and the last one
# at the end of the record. A read sooner than LEAST_AGE after its own stop could still show the
# capture before, because the outputs settle up to 330 ps after the stop at tt.
READ_BEFORE_NEXT = 30e-12
LEAST_AGE = 500e-12


def wrapped(value):
    return (value + WRAP / 2) % WRAP - WRAP / 2


def level(waves, name, at, vdd):
    """Logic level of an output at time at; None while it is between 15 and 85 % of the supply."""
    time = waves["time"]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{name} read at {at:.4g} s, outside the record")
    value = float(np.interp(at, time, waves[f"v({name})"]))
    if 0.15 * vdd < value < 0.85 * vdd:
        return None
    return int(value > vdd / 2)


def read_captures(waves, vdd, count=STOPS):
    """Stop times and captured outputs, one record per stop.

    A record with any output between the rails has its bits set to None and names them in
    undecided.
    """
    stops = crossings(waves["time"], waves["v(stop)"], vdd / 2, "rise")
    if len(stops) != count:
        raise MeasureError(f"{len(stops)} stops in the record, expected {count}")
    reads = list(stops[1:] - READ_BEFORE_NEXT) + [float(waves["time"][-1])]
    records = []
    for stop, at in zip(stops, reads):
        if at - stop < LEAST_AGE:
            raise MeasureError(f"capture of the stop at {stop:.4g} s read {(at - stop) * 1e12:.0f} ps after it, "
                               f"under {LEAST_AGE * 1e12:.0f} ps")
        bits = {name: level(waves, name, at, vdd) for name in OUTPUTS}
        undecided = [name for name, value in bits.items() if value is None]
        record = {"stop": float(stop), "read": float(at), "undecided": undecided}
        if undecided:
            record.update({"q": None, "d": None, "a": None, "b": None})
        else:
            record.update({
                "q": [bits[f"q{k}"] for k in range(8)],
                "d": [bits[f"d{k}"] for k in range(4)],
                "a": sum(bits[f"a_cap{k}"] << k for k in range(COUNT_BITS)),
                "b": sum(bits[f"b_cap{k}"] << k for k in range(COUNT_BITS)),
            })
        records.append(record)
    return records


def ring_period(waves, vdd, after):
    """Mean period of ph0 from its rising crossings after time after."""
    edges = crossings(waves["time"], waves["v(xmacro.ph0)"], vdd / 2, "rise")
    edges = edges[edges > after]
    if len(edges) < 3:
        raise MeasureError(f"ph0 rose {len(edges)} times after {after:.4g} s: the ring is not running")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def timestamp_errors(stops, timestamps, lsb):
    """Error in LSB of each timestamp against its stop time, with their median taken out."""
    if len(stops) != len(timestamps) or not len(stops):
        raise MeasureError(f"{len(stops)} stops for {len(timestamps)} timestamps")
    if not lsb > 0:
        raise MeasureError(f"LSB of {lsb} s")
    raw = [timestamp - stop / lsb for stop, timestamp in zip(stops, timestamps)]
    errors = np.array([wrapped(value - raw[0]) for value in raw])
    return list(errors - np.median(errors))


def reversals(stops, timestamps, lsb):
    """Neighbours in phase across the period whose codes step down once whole periods are taken out."""
    if len(stops) != len(timestamps) or len(stops) < 2:
        raise MeasureError(f"{len(stops)} stops for {len(timestamps)} timestamps")
    offsets = [(stop - stops[0]) / lsb for stop in stops]
    folded = sorted((offset % 8, wrapped(timestamp - timestamps[0]) - 8 * np.floor(offset / 8))
                    for offset, timestamp in zip(offsets, timestamps))
    return sum(later < earlier for (_, earlier), (_, later) in zip(folded, folded[1:]))


def decode(records):
    """Timestamp of each record, None for one that is undecided or a bubble."""
    for record in records:
        record["timestamp"] = None
        if record["q"] is not None and decode_fine(record["q"]) is not None:
            record["timestamp"] = decode_fields(record["q"], record["d"], record["a"], record["b"])["timestamp"]


def bits(values):
    return "".join(map(str, values)) if values is not None else "-"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(argv)
    if not options.folder or options.vdd is None:
        print("error: give the run folder and the supply, or run under signoff", file=sys.stderr)
        return 2
    vdd = float(options.vdd)

    try:
        waves = read_wrdata(Path(options.folder) / DATA, SIGNALS)
        records = read_captures(waves, vdd)
        period = ring_period(waves, vdd, records[0]["stop"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lsb = period / 8

    # captures
    decode(records)
    decoded = [record for record in records if record["timestamp"] is not None]
    if decoded:
        found = timestamp_errors([r["stop"] for r in decoded], [r["timestamp"] for r in decoded], lsb)
        for record, error in zip(decoded, found):
            record["error"] = error
    print(f"# {'stop/ns':>8s} {'q':>8s} {'d':>4s} {'a_cap':>5s} {'b_cap':>5s} {'timestamp':>9s} {'error/LSB':>9s}")
    for record in records:
        if record["q"] is None:
            result = "undecided: " + " ".join(record["undecided"])
        elif record["timestamp"] is None:
            result = f"{'bubble':>9s}"
        else:
            result = f"{record['timestamp']:9d} {record['error']:+9.3f}"
        a_cap = "-" if record["a"] is None else record["a"]
        b_cap = "-" if record["b"] is None else record["b"]
        print(f"# {record['stop'] * 1e9:8.4f} {bits(record['q']):>8s} {bits(record['d']):>4s} "
              f"{a_cap:>5} {b_cap:>5} {result}")

    # figures
    undecided = sum(record["q"] is None for record in records)
    bubbles = len(records) - len(decoded) - undecided
    print(f"captures = {len(records)}")
    print(f"bubbles = {bubbles}")
    if len(decoded) == len(records):
        print(f"reversals = {reversals([r['stop'] for r in records], [r['timestamp'] for r in records], lsb)}")
        print(f"error_lsb = {max(abs(record['error']) for record in records):.4f}")
    print(f"period_ps = {period * 1e12:.2f}")
    if len(decoded) < len(records):
        print(f"error: {undecided} captures undecided and {bubbles} bubbles, so the error is not measured",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
