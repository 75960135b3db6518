"""Cycle jitter of the ring, estimated from .noise of one stage at its crossing."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CORE_FILES, core_lines, initial_state, running_state, static_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings  # noqa: E402

# codes near the target at tt (capture bench) and the slow end, where the bank is out of reach
CODES = {"tt": 13, "ss_cold": 0}
SETTLE = 3e-9
FREQUENCY = 1e9
STAGES = 8


def stage_lines(vdd, forward, keeper, out):
    """One ring node's four devices (cells/ring_core.sp), gates and drain held by sources.

    The drain's noise current is read as the voltage of a noiseless current-controlled source.
    """
    return [
        f"vforward fwd 0 dc {forward:.6g} ac 1",
        f"vkeeper kpr 0 dc {keeper:.6g}",
        f"vsupply vdd 0 {vdd}",
        f"vout out 0 dc {out:.6g}",
        "hsense sense 0 vout 1",
        "xpf out fwd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u",
        "xnf out fwd 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u",
        "xpk out kpr vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u",
        "xnk out kpr 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u",
    ]


def crossing_state(waves, vdd):
    """Gate voltages, slope and stage delay at a settled falling crossing of ph0."""
    time = waves["time"]
    falls = crossings(time, waves["v(ph0)"], vdd / 2, "fall")
    falls = falls[falls > SETTLE]
    rises = crossings(time, waves["v(ph0)"], vdd / 2, "rise")
    rises = rises[rises > SETTLE]
    if len(falls) < 2 or len(rises) < 2:
        raise MeasureError("ph0 has not settled into a clean oscillation")
    at = falls[-2]
    period = float(np.mean(np.diff(rises)))
    step = 1e-12
    slope = (np.interp(at + step, time, waves["v(ph0)"]) - np.interp(at - step, time, waves["v(ph0)"])) / (2 * step)
    return {
        "forward": float(np.interp(at, time, waves["v(ph3)"])),
        "keeper": float(np.interp(at, time, waves["v(ph4)"])),
        "slope": abs(float(slope)),
        "period": period,
    }


def noise_density(log_text):
    """Output noise density in V/rtHz printed by the noise deck."""
    found = re.findall(r"^onoise_spectrum\s*=\s*(\S+)", log_text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one onoise_spectrum line, found {len(found)}")
    return float(found[0])


def cycle_jitter(density_a2, current, stage_delay):
    """Period jitter from the white noise current of each stage, eight stage delays a period.

    Each crossing integrates the stage's noise current for about one stage delay, and the charge
    it leaves moves the crossing by that charge over the current that slews the node.
    """
    if current <= 0 or stage_delay <= 0 or density_a2 < 0:
        raise MeasureError("current, stage delay and noise density must be positive")
    per_crossing = math.sqrt(density_a2 / 2 * stage_delay) / current
    return math.sqrt(STAGES) * per_crossing, per_crossing


def main():
    corner = sim.Corner()
    code = CODES.get(corner.name, 13)
    body = core_lines(corner.vdd, static_code(code, corner.vdd)) + [initial_state(running_state(corner.vdd))]
    waves = sim.run(corner, "jitter_ring", "\n".join(body), CORE_FILES, ["v(ph0)", "v(ph3)", "v(ph4)"], tstop="8n")
    state = crossing_state(waves, corner.vdd)

    # stage at the crossing: DC current and noise through a 1 ohm sense resistor
    lines = stage_lines(corner.vdd, state["forward"], state["keeper"], corner.vdd / 2)
    deck = corner.folder / "jitter_stage.sp"
    control = [".control", "set num_threads=1", "op", "print i(vout)",
               f"noise v(sense) vforward lin 1 {FREQUENCY:g} {FREQUENCY:g}", "setplot noise1",
               "print onoise_spectrum",
               "quit", ".endc", ".end"]
    deck.write_text("\n".join(["* rebtick jitter stage", f".include {corner.header}", f".include {corner.netlist}"]
                              + lines + control) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True, env=env)
    log = result.stdout + result.stderr
    (corner.folder / "jitter_stage.log").write_text(log)
    if result.returncode != 0:
        raise sim.SimulationError("noise deck failed; see jitter_stage.log")
    current = re.findall(r"^i\(vout\)\s*=\s*(\S+)", log, re.M)
    if len(current) != 1:
        raise MeasureError("no i(vout) line in the noise deck's log")
    current = abs(float(current[0]))
    density = noise_density(log) ** 2
    sigma_period, sigma_crossing = cycle_jitter(density, current, state["period"] / STAGES)
    sim.report({
        "code": code,
        "period_ps": state["period"] * 1e12,
        "forward_gate_v": state["forward"],
        "keeper_gate_v": state["keeper"],
        "slope_v_per_ps": state["slope"] * 1e-12,
        "stage_current_ua": current * 1e6,
        "noise_current_pa_rthz": math.sqrt(density) * 1e12,
        "crossing_jitter_fs": sigma_crossing * 1e15,
        "cycle_jitter_fs": sigma_period * 1e15,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
