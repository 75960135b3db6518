"""Trim and decode logic through the stock OpenROAD flow, then timed at the slow and fast libraries."""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "rebtick_logic"
VARIANT = "base"
CORES = 2
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECKS = ("setup", "hold")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def stage_folder(kind):
    return WORK / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def last_count(pattern, text, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} in the report")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """Detailed router's violations: its last count in the log, and the entries of its final report."""
    if "Complete detail routing" not in route_log:
        raise FlowError("the detailed router never completed")
    logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log, "violation count")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    return max(logged, listed)


def antenna_violations(route_log):
    """Nets that break the antenna rule in the check after detailed routing."""
    finished = route_log.rfind("Complete detail routing")
    if finished < 0:
        raise FlowError("the detailed router never completed")
    return last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log[finished:], "antenna check")


def timing_figures(output):
    """Slack, worst paths, cells and area from one run of sta.tcl."""
    figures = {}
    for key, pattern in (("setup", rf"^slack setup {NUMBER}$"), ("hold", rf"^slack hold {NUMBER}$"),
                         ("cells", r"^cells (\d+)$"), ("area_um2", rf"^area_um2 {NUMBER}$")):
        found = re.findall(pattern, output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one '{key}' line from the timing run, found {len(found)}")
        figures[key] = int(found[0]) if key == "cells" else float(found[0])
    for check in CHECKS:
        if abs(figures[check]) > 1e3:
            raise FlowError(f"{check} slack {figures[check]:g} ns: no constrained path")
    if figures["cells"] <= 0 or figures["area_um2"] <= 0:
        raise FlowError("the final design holds no cells")

    paths = {"setup": [], "hold": []}
    for block in re.split(r"^(?=Startpoint:)", output, flags=re.MULTILINE)[1:]:
        start = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)$", block, re.MULTILINE)
        slack = re.search(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (start and end and kind and slack):
            raise FlowError("a path in the timing report cannot be read")
        check = "setup" if kind.group(1) == "max" else "hold"
        paths[check].append((float(slack.group(1)), start.group(1), end.group(1)))
    for check in CHECKS:
        if not paths[check]:
            raise FlowError(f"no {check} path in the timing report")
        least = min(paths[check])
        if abs(least[0] - figures[check]) > 1e-3:
            raise FlowError(f"the worst {check} path ({least[0]:g} ns) disagrees with the worst slack")
        figures[f"{check}_path"] = least[1:]
    return figures


def worst_slack(corners):
    """Least slack over {corner: {"setup": ns, "hold": ns}}, with the corner and the check it came from."""
    if not corners:
        raise FlowError("no corner was timed")
    return min((figures[check], corner, check) for corner, figures in corners.items() for check in CHECKS)


def run_flow(extra):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(kind), ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", *extra, "finish"]
    log = WORK / "make.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"cannot start make: {error}") from error
    if done.returncode != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError("the flow stopped (make exit %d):\n%s" % (done.returncode, "\n".join(tail)))


def time_corner(corner):
    results = stage_folder("results")
    environment = dict(os.environ,
                       STA_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBRARIES[corner]),
                       STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(FLOW_DIR / "constraint.sdc"))
    for name in ("STA_ODB", "STA_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    try:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW_DIR / "sta.tcl")],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"cannot start openroad: {error}") from error
    text = done.stdout + done.stderr
    (WORK / f"sta_{corner}.log").write_text(text)

    # A name in the SDC that matches nothing is only a warning, and drops its constraint.
    if done.returncode != 0 or re.search(r"^\[?ERROR|^\[?WARNING.*not found", text, re.MULTILINE | re.IGNORECASE):
        raise FlowError(f"the timing run at {corner} failed, see {WORK / f'sta_{corner}.log'}")
    return timing_figures(done.stdout)


def main(extra):
    run_flow(extra)
    route_log = read_text(stage_folder("logs") / "5_2_route.log")
    drc = route_violations(route_log, read_text(stage_folder("reports") / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    corners = {corner: time_corner(corner) for corner in LIBRARIES}
    slack, corner, check = worst_slack(corners)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    start, end = corners[corner][f"{check}_path"]
    print(f"# worst: {check} at the {corner} library, {start} to {end}")
    figures = {"violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna,
               "worst_slack_ns": slack}
    for name in LIBRARIES:
        for kind in CHECKS:
            figures[f"{kind}_slack_{name}_ns"] = corners[name][kind]
    figures["cells"] = corners["slow"]["cells"]
    figures["area_um2"] = corners["slow"]["area_um2"]
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    for key, value in figures.items():
        print(f"{key} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
