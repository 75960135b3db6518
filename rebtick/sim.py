"""Runs ngspice decks for the benches inside the folder that signoff gives each run."""
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from .kit import PDK_ROOT, SPICEINIT
from .measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ERROR_PATTERN = re.compile(r"^(error|.*\berror\b:|.*simulation\(s\) aborted|.*timestep too small)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner, sample and file set that signoff hands a command bench."""

    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(key)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        self.name = env.get("SIGNOFF_CORNER", "")
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.folder = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        seed = env.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    @property
    def mismatch(self):
        return self.seed is not None


def source_path(name):
    path = ROOT / name
    if not path.is_file():
        raise SimulationError(f"missing source file {path}")
    return path


def run(corner, name, body, includes=(), signals=(), tstop=None, tstep="5p", temp=None, options="", uic=False):
    """Write deck NAME.sp in the run folder, simulate it, and return the saved signals.

    body holds the circuit lines; signals are the vectors written with wrdata. With uic the
    transient starts from the .ic values and zero elsewhere, without an operating point.
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    lines = [f"* rebtick bench {name}", f".include {corner.header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(f".include {corner.netlist}")
    lines += [f".include {source_path(item)}" for item in includes]
    lines += [body, f".options method=gear reltol=1e-4 {options}".rstrip()]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    if signals:
        control.append("save " + " ".join(signals))
    control += [f"tran {tstep} {tstop}" + (" uic" if uic else ""), f"wrdata {data.name} " + " ".join(signals), "quit", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + control) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR_PATTERN.search(log) or not data.is_file():
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    try:
        return read_wrdata(data, list(signals))
    finally:
        data.unlink()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)
