"""Copy the captures that a capture bench run printed into a test case file."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

LINE = re.compile(r"^# (?P<name>\S+)\s+n=\s*(?P<n>-?\d+) phase=\s*(?P<phase>-?[\d.]+) q=(?P<q>[01]{8}|-) "
                  r"d=(?P<d>[01]{4}|-) a=(?P<a>\d+|None) b=(?P<b>\d+|None) timestamp=(?P<timestamp>\d+|None)$")


def captures(log_text):
    rows = []
    for line in log_text.splitlines():
        found = LINE.match(line.strip())
        if found:
            rows.append({key: (value if value != "None" else "-") for key, value in found.groupdict().items()})
    if not rows:
        raise ValueError("no capture lines in the log")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="command.log of a capture bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the command that made the log")
    args = parser.parse_args()

    rows = captures(args.log.read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [f"# written by benches/save_captures.py from {args.run}, working tree on commit {commit}",
             "name n phase q d a b timestamp"]
    lines += [" ".join(row[key] for key in ("name", "n", "phase", "q", "d", "a", "b", "timestamp")) for row in rows]
    args.output.write_text("\n".join(lines) + "\n")
    print(f"{len(rows)} captures written to {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
