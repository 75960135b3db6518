import math
import shutil
import subprocess
from pathlib import Path

import pytest

from rebtick.measure import decode_fields

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "rebtick_model.sv"
BENCH = ROOT / "benches" / "model" / "model_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "model_selftest.txt"

# the self-test file's values
T0 = 400.0
WEIGHTS = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32]
SAMPLE_DELAY = 100.0
START_PHASE = 2040.3137


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(folder / "tb.vvp"), str(MODEL), str(BENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    return folder / "tb.vvp"


def simulate(compiled, params):
    return subprocess.run([tool("vvp"), "-n", str(compiled), f"+rebtick_params={params}"],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def output(compiled):
    result = simulate(compiled, PARAMS)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, stops = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("stop "):
            stops.append(line.split()[1:])
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        elif line.startswith("skew_"):
            name, value = line.split()
            figures[name] = value
    return figures, stops


def test_model_passes_verilator_lint():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(MODEL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_period_follows_the_code_bits(output):
    figures, _ = output
    assert figures["period_code0"] == pytest.approx(T0)
    assert figures["period_code63"] == pytest.approx(T0 * (1 + sum(WEIGHTS)))
    assert figures["period_code33"] == pytest.approx(T0 * (1 + WEIGHTS[0] + WEIGHTS[5]))


def test_divider_outputs(output):
    figures, _ = output
    assert figures["cnt_clk_code0"] == pytest.approx(16 * T0, rel=1e-9)
    assert figures["cnt_clk_code63"] == pytest.approx(16 * T0 * (1 + sum(WEIGHTS)), rel=1e-9)
    assert figures["wrap_period"] == pytest.approx(2048 * T0, rel=1e-9)


def test_edges_follow_a_retime(output):
    figures, _ = output
    # halfway between edges at code 63 the code drops to 0, so the next edge comes 4 recovering
    # periods (400 ps and 10%) later, ahead of where the 652 ps period had put it
    assert figures["early_edge_delay"] == pytest.approx(4 * T0 * 1.10, abs=1e-3)
    # a_switch_lsb = 12, so A turns even at phase 8 k + 1.5; from phase 16 that is 1.5 periods on
    assert figures["restart_cnt_clk"] == 1
    assert figures["restart_edge_delay"] == pytest.approx(1.5 * T0, abs=1e-3)


def test_supply_sensitivity_sign(output):
    figures, _ = output
    # kv_per_v = -0.5 about 1.2 V, run at 1.1 V
    assert figures["period_low_supply"] == pytest.approx(T0 * 1.05)
    assert figures["cnt_clk_low_supply"] == pytest.approx(16 * T0 * 1.05, rel=1e-9)


def test_recovery_only_after_a_clear(output):
    figures, _ = output
    assert figures["cnt_clk_recovering"] == pytest.approx(16 * T0 * 1.10, rel=1e-9)
    assert figures["cnt_clk_recovered"] == pytest.approx(16 * T0, rel=1e-9)
    assert 16 * T0 < figures["cnt_clk_after_set"] < 16 * T0 * (1 + WEIGHTS[0]) + 1e-6


def test_stops_decode_to_their_phase(output):
    _, stops = output
    assert len(stops) == 300
    wrapped = False
    for offset, q, d, a_cap, b_cap, phase in stops:
        expected = START_PHASE + (float(offset) + SAMPLE_DELAY) / T0
        assert float(phase) == pytest.approx(expected, abs=1e-7)
        fields = decode_fields([int(bit) for bit in reversed(q)], [int(bit) for bit in reversed(d)],
                               int(a_cap), int(b_cap))
        assert fields["timestamp"] == math.floor(8 * expected) % 16384, (offset, q, d, a_cap, b_cap)
        wrapped |= fields["timestamp"] < 100
    assert wrapped


def test_phase_skew_moves_its_boundary(output):
    figures, _ = output
    # q7..q0: ones at 7, 0, 1, 2 is slot 2; ones at 0..3 is slot 3
    assert figures["skew_early"] == "10000111"
    assert figures["skew_late"] == "00001111"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("b_switch_lsb")], "has no b_switch_lsb"),
    (lambda lines: lines + ["w5 0.3"], "given twice"),
    (lambda lines: lines + ["w6 0.3"], "unknown key"),
    (lambda lines: [line.replace("t0_ps 400", "t0_ps four") for line in lines], "not a name and a number"),
    (lambda lines: [line.replace("t0_ps 400", "t0_ps 400 ps") for line in lines], "unexpected"),
])
def test_bad_parameter_file_stops(compiled, tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(PARAMS.read_text().splitlines())) + "\n")
    result = simulate(compiled, path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_stops(compiled, tmp_path):
    result = simulate(compiled, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
