"""Merges the parallel fingers and unit capacitors in Magic's extraction of the core.

usage: merge_fingers.py EXTRACTED MERGED
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(tokens):
    found = {}
    for token in tokens:
        if "=" not in token:
            raise ValueError(f"expected name=value, got {token!r}")
        name, text = token.split("=", 1)
        found[name.lower()] = text
    return found


def merge(lines):
    """The merged netlist lines, and the device counts before and after."""
    # Magic writes every finger as a transistor of its own, which makes each run five to
    # seven times slower. Fingers with the same nets and parameters (pre_layout=0 too)
    # become one device; the wiring capacitors are copied unchanged.
    transistors, capacitors, others = OrderedDict(), OrderedDict(), []
    before = 0
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            others.append(line)
            continue
        before += 1
        if len(tokens) >= 6 and tokens[5] in MOS_MODELS:
            drain, gate, source, bulk, model = tokens[1:6]
            found = parameters(tokens[6:])
            missing = [name for name in SUMMED + ("l",) if name not in found]
            if missing:
                raise ValueError(f"{tokens[0]} has no {', '.join(missing)}")
            # a finger may be written source first; the pair is the same device
            ends = tuple(sorted((drain, source)))
            # pre_layout=0 and any other flag must agree too, and is written back as it was
            kept = tuple(sorted((name, text) for name, text in found.items() if name not in SUMMED + ("ng",)))
            key = (ends, gate, bulk, model, kept)
            group = transistors.setdefault(key, {"count": 0, **{name: 0.0 for name in SUMMED}})
            group["count"] += int(value(found.get("ng", "1")))
            swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if drain != ends[0] else {}
            for name in SUMMED:
                group[swap.get(name, name)] += value(found[name])
        elif len(tokens) >= 4 and tokens[3] == "cap_cmim":
            found = parameters(tokens[4:])
            if "w" not in found or "l" not in found:
                raise ValueError(f"{tokens[0]} has no w or l")
            key = (tokens[1], tokens[2], found["w"], found["l"])
            capacitors[key] = capacitors.get(key, 0) + int(value(found.get("m", "1")))
        else:
            raise ValueError(f"unexpected device line: {line.strip()}")

    devices = []
    for index, ((ends, gate, bulk, model, kept), group) in enumerate(transistors.items()):
        flags = " ".join(f"{name}={text}" for name, text in kept)
        devices.append(f"XM{index} {ends[0]} {gate} {ends[1]} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                       f"ng={group['count']} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                       f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u {flags}")
    for index, ((top, bottom, width, length), count) in enumerate(capacitors.items()):
        devices.append(f"XC{index} {top} {bottom} cap_cmim w={width} l={length} m={count}")

    ends_at = next((index for index, line in enumerate(others) if line.lower().startswith(".ends")), None)
    if ends_at is None or not any(line.lower().startswith(".subckt") for line in others):
        raise ValueError("no .subckt ... .ends block in the extraction")
    merged = others[:ends_at] + devices + others[ends_at:]
    return merged, before, len(devices)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    merged, before, after = merge(lines)
    target.write_text("\n".join(merged) + "\n")
    print(f"{target}: {before} devices merged into {after}")


if __name__ == "__main__":
    main()
