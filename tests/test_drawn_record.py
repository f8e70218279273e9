import subprocess

from cupril import drawn_record


class Finished:
    def __init__(self, stdout):
        self.stdout, self.stderr = stdout, ""


def test_rows_of_a_finished_run(tmp_path, monkeypatch):
    printed = "loop_offset slow_cold: re_offset_mv=-2.46\nrow re_offset_drawn, met on the layout: -2.46 mV (at least -20, at most 20) at slow_cold\n"
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Finished(printed))
    assert drawn_record.run(tmp_path / "dbamp.toml", "slow_cold", "6m", tmp_path) == [
        ("slow_cold", "6m", "re_offset_drawn", "met on the layout", "-2.46 mV (at least -20, at most 20) at slow_cold")]
    assert (tmp_path / "slow_cold.log").read_text() == printed


def test_a_run_without_rows_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Finished("ngspice: timestep too small\n"))
    (row,) = drawn_record.run(tmp_path / "dbamp.toml", "slow_cold", "6m", tmp_path)
    assert row[3] == "run failed"
