"""Code-density test of the fine code on the real-number model, at each corner's fitted parameters."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rebtick.measure import RING_PHASES, MeasureError, decode_fields  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OUTPUT = ROOT / "build" / "linearity"
STOPS = 40000


def fine_codes(text):
    """Fine code of every capture line, None for a bubble."""
    codes = []
    for line in text.splitlines():
        if not line.startswith("capture"):
            continue
        fields = line.split()
        if len(fields) != 5 or len(fields[1]) != RING_PHASES or len(fields[2]) != 4:
            raise MeasureError(f"garbled capture line {line!r}")
        try:
            q = [int(bit) for bit in reversed(fields[1])]
            d = [int(bit) for bit in reversed(fields[2])]
            codes.append(decode_fields(q, d, int(fields[3]), int(fields[4]))["f"])
        except MeasureError as error:
            if "bubble" not in str(error):
                raise
            codes.append(None)
        except ValueError:
            raise MeasureError(f"garbled capture line {line!r}") from None
    if not codes:
        raise MeasureError("no captures")
    return codes


def density(codes):
    """Hits per fine code, misses, and DNL and INL in LSB; INL of code k is the offset of its lower edge."""
    hits = np.array([sum(1 for code in codes if code == k) for k in range(RING_PHASES)], dtype=float)
    misses = sum(1 for code in codes if code is None)
    valid = hits.sum()
    if valid == 0:
        raise MeasureError("every capture was a bubble")
    dnl = hits / (valid / RING_PHASES) - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return hits.astype(int), misses, dnl, inl


def corners():
    found = sorted(CASES.glob("model_params_*.txt"))
    if not found:
        raise MeasureError(f"no model_params_*.txt in {CASES}")
    return {path.stem.removeprefix("model_params_"): path for path in found}


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} is not on the PATH")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    binary = OUTPUT / "linearity_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "rebtick_model.sv"),
                    str(ROOT / "benches" / "model" / "linearity_tb.sv")], check=True)

    print(f"{'corner':10} {'stops':>6} {'misses':>6} {'max |DNL|':>10} {'max |INL|':>10}")
    for corner, params in corners().items():
        result = subprocess.run(["vvp", "-n", str(binary), f"+rebtick_params={params}", f"+stops={STOPS}"],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"{corner}: the model run failed\n{result.stdout}{result.stderr}")
        codes = fine_codes(result.stdout)
        if len(codes) != STOPS:
            raise MeasureError(f"{corner}: {len(codes)} captures of {STOPS}")
        hits, misses, dnl, inl = density(codes)
        lines = [f"# code density on the model, {params.relative_to(ROOT)}, {STOPS} stops", "code hits dnl_lsb inl_lsb"]
        lines += [f"{k} {hits[k]} {dnl[k]:.5f} {inl[k]:.5f}" for k in range(RING_PHASES)]
        lines.append(f"misses {misses}")
        (OUTPUT / f"{corner}.txt").write_text("\n".join(lines) + "\n")
        print(f"{corner:10} {len(codes):6} {misses:6} {np.abs(dnl).max():10.4f} {np.abs(inl).max():10.4f}")


if __name__ == "__main__":
    main()
