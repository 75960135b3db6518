"""Draws the datasheet's curves from named runs into doc/*.png."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from rebtick.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODE_LINE = re.compile(r"^# code\s+(\d+) up\s+([\d.]+) ps down\s+([\d.]+) ps$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SIZE = (5.0, 3.2)


def tune_periods(log_text):
    """Period of every code, swept up, from the tune bench's log."""
    periods = {}
    for line in log_text.splitlines():
        found = CODE_LINE.match(line.strip())
        if found:
            periods[int(found.group(1))] = float(found.group(2))
    if sorted(periods) != list(range(64)):
        raise ValueError(f"the log holds {len(periods)} of the 64 codes")
    return [periods[code] for code in range(64)]


def figures(log_text):
    values = {}
    for line in log_text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def period_plot(spec, output):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        periods = tune_periods((spec / "tune" / corner / "command.log").read_text())
        axis.plot(range(64), periods, label=corner)
    axis.axhline(500, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("ring period (ps)")
    axis.set_title("Period against code, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def step_plot(spec, output):
    fig, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(("ss_cold", "ss_hot")):
        values = []
        for log in sorted((spec / "dnl").glob(f"{corner}*/command.log")):
            found = figures(log.read_text())
            if "step_error_lsb" not in found:
                raise ValueError(f"{log} has no step_error_lsb")
            values.append(found["step_error_lsb"])
        if not values:
            raise ValueError(f"no dnl runs at {corner} under {spec}")
        axis.plot([index + 0.1 * (k % 5 - 2) for k in range(len(values))], values, "o", markersize=3,
                  label=f"{corner}, {len(values)} samples")
    axis.axhline(0.25, color="red", linewidth=0.8, label="limit")
    axis.axhline(0.15, color="orange", linewidth=0.8, linestyle="--", label="stretch")
    axis.set_xticks([0, 1], ["ss_cold", "ss_hot"])
    axis.set_ylabel("worst step error (LSB)")
    axis.set_ylim(0, 0.3)
    axis.set_title("Fine-code step error over mismatch samples", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def startup_plot(folder, state, output):
    """Reruns the start-up bench's deck for one state and draws ph0 and ph4."""
    decks = sorted(folder.glob(f"startup_{state}*.sp"))
    if not decks:
        raise ValueError(f"no start-up deck for {state} in {folder}")
    deck = decks[-1]
    work = Path(os.environ.get("TMPDIR", "/tmp")) / "rebtick_startup_plot"
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(folder, work)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work), PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env, check=True, capture_output=True)
    waves = read_wrdata(work / f"{deck.stem}.dat", ["v(ph0)", "v(ph4)"])
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(waves["time"] * 1e9, waves["v(ph0)"], label="ph0")
    axis.plot(waves["time"] * 1e9, waves["v(ph4)"], label="ph4")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Start from the {state.replace('_', ' ')} state at {folder.name}, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def density_table(text):
    """Code, DNL and INL columns of a linearity record."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            rows[int(fields[0])] = (float(fields[2]), float(fields[3]))
    if sorted(rows) != list(range(8)):
        raise ValueError(f"the record holds {len(rows)} of the 8 fine codes")
    return [rows[code] for code in range(8)]


def density_plot(folder, output):
    fig, axis = plt.subplots(figsize=SIZE)
    width = 0.16
    for index, corner in enumerate(CORNERS):
        table = density_table((folder / f"{corner}.txt").read_text())
        axis.bar([code + (index - 2) * width for code in range(8)], [dnl for dnl, _ in table], width, label=corner)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("fine code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title("Code density on the model, 40,000 stops a corner", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, help="spec folder of a signoff run of signoff/rebtick.toml")
    parser.add_argument("--startup", type=Path, help="run folder of the start-up bench at one corner")
    parser.add_argument("--state", default="common_alternate")
    parser.add_argument("--linearity", type=Path, help="folder of the code-density records (make linearity)")
    args = parser.parse_args()
    doc = ROOT / "doc"
    if args.spec:
        period_plot(args.spec, doc / "period_code.png")
        step_plot(args.spec, doc / "step_error.png")
    if args.linearity:
        density_plot(args.linearity, doc / "code_density.png")
    if args.startup:
        startup_plot(args.startup, args.state, doc / "startup.png")


if __name__ == "__main__":
    main()
