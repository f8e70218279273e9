"""Tests of the decimator bench's log reader and exit codes."""

import importlib.util
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("decimator_bench", ROOT / "benches" / "decimator_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

MAIN_GOOD = """\
decimator_tb: seed 489438026
segment 1: m_sel 0 (M = 256), 874 clocks, 40% source, 20% sink
segment 1: first valid at clock 352, error 0 clocks
segment 1: window 1 closed at clock 352, count 69, expected 69
summary: clocks 37396
summary: mismatches 0
summary: first_valid_error 0
summary: done
"""

RESET_GOOD = """\
decimator_reset_tb: power-up with pd low for 3 clocks
summary: clocks 3584
summary: checked 3581
summary: reset_unknowns 0
summary: done
"""

MAIN_FAILING = """\
segment 1: m_sel 0 (M = 256), 874 clocks, 40% source, 20% sink
mismatch at clock 351 of segment 1: valid 1 count 34, expected 0 0
segment 1: first valid at clock 351, error -1 clocks
summary: clocks 37396
summary: mismatches 6293
summary: first_valid_error -1
summary: done
"""

RESET_FAILING = RESET_GOOD.replace("reset_unknowns 0", "reset_unknowns 15722")


def test_good_logs():
    assert bench.figures(MAIN_GOOD, RESET_GOOD) == {"failures": 0, "reset_unknowns": 0, "first_valid_error": 0}


def test_failing_logs_keep_count_and_sign():
    values = bench.figures(MAIN_FAILING, RESET_FAILING)
    assert values["failures"] == 6293
    assert values["reset_unknowns"] == 15722
    assert values["first_valid_error"] == -1


def test_late_first_valid_is_positive():
    late = MAIN_GOOD.replace("first_valid_error 0", "first_valid_error 4096")
    assert bench.figures(late, RESET_GOOD)["first_valid_error"] == 4096


@pytest.mark.parametrize("broken", [
    "",
    MAIN_GOOD.replace("summary: done\n", ""),
    MAIN_GOOD.replace("summary: first_valid_error 0\n", ""),
    MAIN_GOOD.replace("mismatches 0", "mismatches many"),
    MAIN_GOOD.replace("mismatches 0", "mismatches 1.5"),
    MAIN_GOOD.replace("mismatches 0", "mismatches"),
    MAIN_GOOD + "summary: mismatches 3\n",
    MAIN_GOOD.replace("summary: done", "summary: timeout after 120001 clocks"),
    MAIN_GOOD.replace("clocks 37396", "clocks 0"),
])
def test_broken_main_log_raises(broken):
    with pytest.raises(bench.BenchError):
        bench.figures(broken, RESET_GOOD)


@pytest.mark.parametrize("broken", [
    "",
    RESET_GOOD.replace("summary: reset_unknowns 0\n", ""),
    RESET_GOOD.replace("reset_unknowns 0", "reset_unknowns x"),
    RESET_GOOD.replace("summary: done\n", ""),
])
def test_broken_reset_log_raises(broken):
    with pytest.raises(bench.BenchError):
        bench.figures(MAIN_GOOD, broken)


def fake_tools(folder, vvp_exit):
    """Write stand-ins for iverilog (which makes its output) and vvp (which prints a good log)."""
    folder.mkdir()
    log = MAIN_GOOD + RESET_GOOD.replace("summary: clocks 3584\n", "")
    scripts = {
        "iverilog": "import sys\nopen(sys.argv[sys.argv.index('-o') + 1], 'w').close()\n",
        "vvp": f"import sys\nprint({log!r})\nsys.exit({vvp_exit})\n",
    }
    for name, body in scripts.items():
        path = folder / name
        path.write_text(f"#!{sys.executable}\n{body}")
        path.chmod(path.stat().st_mode | stat.S_IXUSR)


def test_main_prints_three_figures(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path / "bin", 0)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert bench.main(["--build", str(tmp_path / "build")]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith(" ")]
    assert figures == ["failures = 0", "reset_unknowns = 0", "first_valid_error = 0"]


def test_crashed_run_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path / "bin", 3)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert bench.main(["--build", str(tmp_path / "build")]) != 0


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--build", str(tmp_path / "build")]) != 0


def test_failed_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module decimator (input logic clk;\n")
    monkeypatch.setattr(bench, "RTL", [str(broken)])
    monkeypatch.setenv("PATH", os.pathsep.join(["/usr/local/bin", os.environ.get("PATH", "")]))
    assert bench.main(["--build", str(tmp_path / "build")]) != 0
