"""Prints the wiring capacitance on each phase node of an extracted core, split by what it couples to.

usage: node_caps.py NETLIST
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

PHASES = 8
NUMBER = re.compile(r"^[-+0-9.eE]+$")


def coupling(lines):
    """{node: {other: farads}} from the netlist's capacitor lines, both ways round."""
    table = defaultdict(lambda: defaultdict(float))
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("C"):
            continue
        if len(tokens) < 4 or not NUMBER.match(tokens[3]):
            raise ValueError(f"cannot read the capacitor line: {line.strip()}")
        first, second, value = tokens[1], tokens[2], float(tokens[3])
        table[first][second] += value
        table[second][first] += value
    return table


def group(node, other):
    if other.startswith("ph"):
        return "other phases"
    if "plate" in other:
        return "bank plates"
    if other.startswith("code"):
        return "code lines"
    return other


def summary(lines, phases=PHASES):
    """{phase: {group: farads, "total": farads}} for ph0 .. ph(phases - 1)."""
    table = coupling(lines)
    result = {}
    for k in range(phases):
        node = f"ph{k}"
        if node not in table:
            raise ValueError(f"no capacitance on {node}")
        groups = defaultdict(float)
        for other, value in table[node].items():
            groups[group(node, other)] += value
        groups["total"] = sum(table[node].values())
        result[node] = dict(groups)
    return result


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    result = summary(Path(sys.argv[1]).read_text().splitlines())
    columns = ["total", "vss", "vdd", "other phases", "bank plates", "code lines"]
    print("node  " + "  ".join(f"{name:>12}" for name in columns) + "   (fF)")
    for node, groups in result.items():
        print(f"{node:5} " + "  ".join(f"{groups.get(name, 0.0) * 1e15:12.2f}" for name in columns))


if __name__ == "__main__":
    main()
