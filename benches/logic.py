"""Logic bench: trim searches and capture reads in Icarus around the real-number model, then the reset test."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rebtick import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/trim_search.sv", "rtl/timestamp_decode.sv", "rtl/rebtick_logic.sv"]
MODEL = "rtl/rebtick_model.sv"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PARAMETER_PATTERN = "model_params_*.txt"

# ring variants that logic_tb searches on every set, so that each branch of the end step decides
VARIANTS = ("nearer_above", "nearer_below", "step_back", "top")

# boundary stops a parameter set: ten switches, both sides, read at 4 and at 480 ns
READS_PER_SET = 40

NUMBER = r"-?\d+(?:\.\d+)?"
SEARCH_LINE = re.compile(
    rf"search (\S+) result (\d+(?:,\d+)*) kept (\d+) count (\d+) expected ({NUMBER}) "
    rf"period_ps ({NUMBER}) cycles (\d+)"
)
SEARCH_NONE = re.compile(r"search (\S+) none")
READ_LINE = re.compile(
    rf"read (\S+) (\S+) delay_ns (\d+) phase ({NUMBER}) ideal (\d+) timestamp (\d+) extension (\d+) "
    rf"wanted (\d+) bubble ([01xz])"
)
END_LINE = re.compile(r"end sets (\d+) reads (\d+) failures (\d+)")
RESET_LINE = re.compile(r"reset samples (\d+) unknown_outputs (\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(RuntimeError):
    """A compile or simulation failed, or its transcript is not what the testbench prints."""


def parameter_sets(folder):
    """(name, path) for every parameter file in folder; each corner must have its own."""
    folder = Path(folder)
    found = {path.stem[len("model_params_"):]: path for path in sorted(folder.glob(PARAMETER_PATTERN))}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"no parameter set for {', '.join(missing)} in {folder}")
    return sorted(found.items())


def search_names(sets):
    """Names of the searches that logic_tb runs on the parameter sets sets."""
    return [name for set_name in sets for name in [set_name] + [f"{set_name}_{variant}" for variant in VARIANTS]]


def parse_search_log(text, sets):
    """Searches, read count and failed checks from logic_tb's transcript of the parameter sets sets."""
    names = search_names(sets)
    searches = {}
    failures = []
    reads = 0
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if line.startswith("FAIL "):
            failures.append(line[5:])
            continue
        if line.startswith("search "):
            match = SEARCH_LINE.fullmatch(line)
            none = SEARCH_NONE.fullmatch(line)
            if not (match or none):
                raise BenchError(f"line {number}: garbled search line: {line}")
            name = (match or none).group(1)
            if name in searches:
                raise BenchError(f"line {number}: second search line for {name}")
            searches[name] = None if none else {
                "results": [int(value) for value in match.group(2).split(",")],
                "code": int(match.group(3)),
                "count": int(match.group(4)),
                "expected": float(match.group(5)),
                "period_ps": float(match.group(6)),
            }
            continue
        if line.startswith("read "):
            if not READ_LINE.fullmatch(line):
                raise BenchError(f"line {number}: garbled read line: {line}")
            reads += 1
            continue
        if line.startswith("end "):
            match = END_LINE.fullmatch(line)
            if not match or end is not None:
                raise BenchError(f"line {number}: garbled or repeated end line: {line}")
            end = tuple(int(value) for value in match.groups())
            continue
        raise BenchError(f"line {number}: unexpected line: {line}")

    # completeness
    if end is None:
        raise BenchError("no end line: the testbench did not finish")
    missing = [name for name in names if name not in searches]
    if missing or len(searches) != len(names):
        raise BenchError(f"search lines for {sorted(searches)}, expected {list(names)}")
    if end[0] != len(sets):
        raise BenchError(f"testbench ran {end[0]} parameter sets, expected {len(sets)}")
    if reads != end[1] or reads != READS_PER_SET * len(sets):
        raise BenchError(f"{reads} read lines, end line says {end[1]}, expected {READS_PER_SET * len(sets)}")
    if end[2] != len(failures):
        raise BenchError(f"{len(failures)} FAIL lines, end line says {end[2]}")
    return {"searches": searches, "reads": reads, "failures": failures}


def parse_reset_log(text):
    """Unknown output bits seen after reset, from reset_tb's transcript."""
    result = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        match = RESET_LINE.fullmatch(line)
        if not match or result is not None:
            raise BenchError(f"line {number}: unexpected line in the reset test: {line}")
        result = int(match.group(1)), int(match.group(2))
    if result is None:
        raise BenchError("the reset test printed no result")
    samples, unknown = result
    if samples == 0:
        raise BenchError("the reset test sampled no output")
    return unknown


def simulate(folder, top, sources, plusargs=()):
    """Compile top from sources with Icarus and run it; returns the transcript."""
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)] + [str(ROOT / path) for path in sources],
        capture_output=True, text=True,
    )
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")
    if compiled.stderr.strip():
        print(compiled.stderr.strip(), file=sys.stderr)

    run = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {top} exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases"),
                        help="folder of model_params_<corner>.txt files")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        sets = parameter_sets(args.params)
        listing = folder / "parameter_sets.txt"
        listing.write_text("".join(f"{name} {Path(path).resolve()}\n" for name, path in sets))
        names = [name for name, _ in sets]

        search = parse_search_log(
            simulate(folder, "logic_tb", [MODEL] + LOGIC + ["benches/logic/logic_tb.sv"], [f"+sets={listing}"]),
            names,
        )
        unknown = parse_reset_log(simulate(folder, "reset_tb", LOGIC + ["benches/logic/reset_tb.sv"]))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    for failure in search["failures"]:
        print(f"# FAIL {failure}")
    figures = {"failures": len(search["failures"]), "unknown_outputs": unknown, "reads_checked": search["reads"]}
    for name in names:
        result = search["searches"][name]
        if result is not None:
            figures[f"code_{name}"] = result["code"]
            figures[f"count_{name}"] = result["count"]
    figures["cpu_s"] = sim.cpu_seconds()
    sim.report(figures)


if __name__ == "__main__":
    main()
