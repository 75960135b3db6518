import pytest

import save_params
import trim


def trim_run(folder, corner, text):
    path = folder / "spec" / "trim" / corner / "params.txt"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def good_params(tmp_path):
    values = {key: 1.0 for key in trim.KEYS}
    trim.write_params(tmp_path / "source.txt", values, "Fitted by benches/trim.py")
    return (tmp_path / "source.txt").read_text()


def test_save_names_the_run_and_keeps_the_file(tmp_path, monkeypatch):
    monkeypatch.setattr(save_params, "CASES", tmp_path)
    run = tmp_path / "model_trim_ff_cold"
    trim_run(run, "ff_cold", good_params(tmp_path))
    target = save_params.save(run, "commit abc1234")
    assert target == tmp_path / "model_params_ff_cold.txt"
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# Written by benches/save_params.py")
    assert "--corner ff_cold" in lines[0] and "commit abc1234" in lines[0]
    assert trim.read_params(target) == {key: 1.0 for key in trim.KEYS}


def test_save_refuses_an_incomplete_file(tmp_path, monkeypatch):
    monkeypatch.setattr(save_params, "CASES", tmp_path)
    run = tmp_path / "run"
    trim_run(run, "tt", good_params(tmp_path).replace("recovery_ns 1\n", ""))
    with pytest.raises(trim.MeasureError):
        save_params.save(run, "commit abc1234")
    assert not (tmp_path / "model_params_tt.txt").exists()


def test_save_needs_exactly_one_trim_run(tmp_path):
    with pytest.raises(SystemExit):
        save_params.run_params(tmp_path)
    trim_run(tmp_path, "tt", "x")
    trim_run(tmp_path, "ss_hot", "x")
    with pytest.raises(SystemExit):
        save_params.run_params(tmp_path)
