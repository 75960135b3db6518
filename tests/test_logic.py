import pytest

import logic
from logic import BenchError, parse_reset_log, parse_search_log

NAMES = ["ss_cold", "tt"]


def read_lines(name, count):
    return [
        f"read {name} L0_slot4_before delay_ns 4 phase 800.4750 ideal 6403 timestamp 6403 "
        f"extension {k} wanted {k} bubble 0"
        for k in range(count)
    ]


def variant_lines(name):
    return [f"search {name}_{variant} result 20 kept 21 count 3189 expected 3189.494 period_ps 501.647 cycles 10310"
            for variant in logic.VARIANTS]


def transcript(failures=(), reads=logic.READS_PER_SET, end=None, searches=None):
    if searches is None:
        searches = [
            "search ss_cold result 0 kept 0 count 2638 expected 2638.087 period_ps 606.500 cycles 9283",
            "search tt result 11,12 kept 12 count 3190 expected 3190.282 period_ps 501.523 cycles 10312",
        ] + variant_lines("ss_cold") + variant_lines("tt")
    lines = list(searches)
    for name in NAMES:
        lines += read_lines(name, reads)
    lines += [f"FAIL {failure}" for failure in failures]
    if end is None:
        end = f"end sets {len(NAMES)} reads {reads * len(NAMES)} failures {len(failures)}"
    lines.append(end)
    lines.append("benches/logic/logic_tb.sv:261: $finish called at 1376360000000 (1fs)")
    return "\n".join(lines) + "\n"


# search transcript

def test_search_log_reads_kept_codes_and_counts():
    result = parse_search_log(transcript(), NAMES)
    assert result["failures"] == []
    assert result["reads"] == 2 * logic.READS_PER_SET
    assert result["searches"]["tt"]["code"] == 12
    assert result["searches"]["tt"]["count"] == 3190
    assert result["searches"]["tt"]["results"] == [11, 12]
    assert result["searches"]["ss_cold"]["code"] == 0
    assert result["searches"]["ss_cold"]["expected"] == pytest.approx(2638.087)
    assert result["searches"]["tt_step_back"]["code"] == 21
    assert len(result["searches"]) == 2 * (1 + len(logic.VARIANTS))


def test_search_log_counts_each_failure():
    failures = ["search tt: count 3100 at code 12, expected 3190.282",
                "read tt wrap_after at 4 ns: timestamp 0 extension 3 bubble 0, expected 0 extension 4"]
    result = parse_search_log(transcript(failures=failures), NAMES)
    assert result["failures"] == failures


def test_search_log_accepts_a_search_that_never_finished():
    searches = ["search ss_cold result 0 kept 0 count 2638 expected 2638.087 period_ps 606.500 cycles 9283",
                "search tt none"] + variant_lines("ss_cold") + variant_lines("tt")
    result = parse_search_log(transcript(failures=["search tt: no done"], searches=searches), NAMES)
    assert result["searches"]["tt"] is None
    assert len(result["failures"]) == 1


@pytest.mark.parametrize("text", [
    "",
    transcript().replace("end sets", "ended sets"),
    transcript().replace("end sets 2 reads 80 failures 0\n", ""),
    transcript(end="end sets 2 reads 80 failures 1"),
    transcript(failures=["x"], end="end sets 2 reads 80 failures 0"),
    transcript(end="end sets 1 reads 80 failures 0"),
    transcript(reads=logic.READS_PER_SET - 1),
    transcript(end="end sets 2 reads 81 failures 0"),
    transcript().replace("kept 12 count 3190", "kept 12 count"),
    transcript().replace("kept 12", "kept twelve"),
    transcript().replace("search ss_cold", "search tt"),
    transcript(searches=["search tt result 11 kept 12 count 3190 expected 3190.282 period_ps 501.523 cycles 10312"]
               + variant_lines("ss_cold") + variant_lines("tt")),
    transcript().replace("search tt_step_back", "search tt_other"),
    transcript() + "search tt_top result 63 kept 63 count 3333 expected 3333.333 period_ps 480.000 cycles 9279\n",
    transcript().replace("delay_ns 4 phase", "delay_ns phase", 1),
    transcript() + "end sets 2 reads 80 failures 0\n",
    transcript() + "FATAL: rtl/rebtick_model.sv:140: rebtick_model: no t0_ps\n",
    transcript() + "VCD warning: something\n",
], ids=["empty", "garbled_end", "no_end", "fail_count_high", "fail_count_low", "set_count", "missing_reads",
        "read_count", "short_search", "garbled_code", "repeated_search", "missing_search", "unknown_variant",
        "repeated_variant", "garbled_read",
        "two_ends", "fatal", "stray_line"])
def test_search_log_rejects_garbled_or_missing(text):
    with pytest.raises(BenchError):
        parse_search_log(text, NAMES)


# reset transcript

def test_reset_log_reads_unknown_outputs():
    assert parse_reset_log("reset samples 2485 unknown_outputs 0\nreset_tb.sv:73: $finish called at 5 (1fs)\n") == 0
    assert parse_reset_log("reset samples 2485 unknown_outputs 16\n") == 16


@pytest.mark.parametrize("text", [
    "",
    "reset samples 0 unknown_outputs 0\n",
    "reset samples 2485 unknown_outputs\n",
    "reset samples 2485 unknown_outputs -1\n",
    "reset samples 2485 unknown_outputs 0\nreset samples 2485 unknown_outputs 0\n",
    "reset samples 2485 unknown_outputs 0\nFATAL: reset_tb.sv:10: stop\n",
])
def test_reset_log_rejects_garbled_or_missing(text):
    with pytest.raises(BenchError):
        parse_reset_log(text)


# parameter sets

def test_parameter_sets_need_every_corner(tmp_path):
    for corner in logic.CORNERS:
        (tmp_path / f"model_params_{corner}.txt").write_text("t0_ps 400\n")
    names = [name for name, _ in logic.parameter_sets(tmp_path)]
    assert sorted(names) == sorted(logic.CORNERS)

    (tmp_path / "model_params_ss_hot.txt").unlink()
    with pytest.raises(BenchError, match="ss_hot"):
        logic.parameter_sets(tmp_path)


def test_parameter_sets_refuse_an_empty_folder(tmp_path):
    with pytest.raises(BenchError):
        logic.parameter_sets(tmp_path)
