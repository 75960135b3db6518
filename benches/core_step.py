"""Core-alone bench: period steps at the bank's first code and across each of its carries."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import CODE_BITS, PHASES, code_lines, initial_state, running_state, static_code  # noqa: E402
from rebtick import sim  # noqa: E402
from rebtick.measure import MeasureError, crossings  # noqa: E402
from tune import period_between  # noqa: E402

# The first step is the largest share of the period, and a carry is where one
# bit's weight meets the sum of those below it, so the largest step is among these.
PAIRS = {f"from{2 ** bit - 1}": (2 ** bit - 1, 2 ** bit) for bit in range(CODE_BITS)}
SETTLE = 2e-9
TSTOP = 6e-9
# each node carries what one phase buffer input presents
NODE_LOAD = "4f"


def steps_pct(periods):
    """Relative step of each pair, in percent, from {code: period}."""
    steps = {}
    for name, (low, high) in PAIRS.items():
        if low not in periods or high not in periods:
            raise MeasureError(f"no period for code {low if low not in periods else high}")
        if not periods[low] > 0:
            raise MeasureError(f"code {low} period is {periods[low]}")
        steps[name] = (periods[high] - periods[low]) / periods[low] * 100
    return steps


def core_alone_period(corner, code):
    """Period at one code held from the start, so no cleared plate is still recovering."""
    phases = " ".join(f"ph{k}" for k in range(PHASES))
    codes = " ".join(f"code{k}" for k in range(CODE_BITS))
    body = [f"vsupply vdd 0 {corner.vdd}", f"xcore {phases} {codes} vdd 0 core"]
    body += [f"cload{k} ph{k} 0 {NODE_LOAD}" for k in range(PHASES)]
    body += code_lines(static_code(code, corner.vdd))
    body.append(initial_state(running_state(corner.vdd)))
    waves = sim.run(corner, f"core_step{code}", "\n".join(body), (), ["v(ph0)"], tstop=f"{TSTOP:.4g}")
    edges = crossings(waves["time"], waves["v(ph0)"], corner.vdd / 2, "rise")
    return period_between(edges, SETTLE, TSTOP)


def step_figures(periods):
    steps = steps_pct(periods)
    figures = {f"period_code{code}_ps": value * 1e12 for code, value in periods.items()}
    figures.update({f"step_{name}_pct": value for name, value in steps.items()})
    figures["max_step_pct"] = max(steps.values())
    return figures


def main():
    corner = sim.Corner()
    codes = sorted({code for pair in PAIRS.values() for code in pair})
    periods = {code: core_alone_period(corner, code) for code in codes}
    figures = step_figures(periods)
    figures["cpu_s"] = sim.cpu_seconds()
    sim.report(figures)


if __name__ == "__main__":
    main()
