"""Drift bench: trim the core at the corner, then hold the code at both temperature ends."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from core_deck import core_period, trim_code  # noqa: E402
from rebtick import sim  # noqa: E402

COLD, HOT = -40, 85


def main():
    corner = sim.Corner()
    code, trimmed = trim_code(corner)
    cold = core_period(corner, code, "drift_cold", temp=COLD)
    hot = core_period(corner, code, "drift_hot", temp=HOT)
    sim.report({
        "lsb_drift_pct": abs(hot - cold) / trimmed * 100,
        "trim_code": code,
        "lsb_trimmed_ps": trimmed / 8 * 1e12,
        "lsb_cold_ps": cold / 8 * 1e12,
        "lsb_hot_ps": hot / 8 * 1e12,
        "cpu_s": sim.cpu_seconds(),
    })


if __name__ == "__main__":
    main()
