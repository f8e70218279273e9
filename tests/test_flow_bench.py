"""Tests of the flow bench's report reader."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FIGURES = """\
figure setup_slack_s slow 1.4996923e-5
figure hold_slack_s slow 4.4121795e-10
figure setup_slack_s fast 1.4998202e-5
figure hold_slack_s fast 1.815758e-10
figure power_w typ 2.5819312e-7
[INFO ANT-0002] Found 0 net violations.
figure antenna_nets final 0
"""

SDC = """\
create_clock -name clk -period 20000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

DRC = """\
violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 41.2, 50.1 ) - ( 41.4, 50.3 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_103_ net:_104_
\tbbox = ( 61.2, 70.1 ) - ( 61.4, 70.3 ) on Layer Metal3
"""


def lay_out(work, figures=FIGURES, sdc=SDC, drc=""):
    reports = work / bench.REPORTS
    reports.mkdir(parents=True)
    for name, text in (("figures.log", figures), ("figures.sdc", sdc), ("5_route_drc.rpt", drc)):
        if text is not None:
            (reports / name).write_text(text)
    return work


def test_clean_run(tmp_path):
    values = bench.results(lay_out(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(14996.923)
    assert values["hold_slack_ns"] == pytest.approx(0.1816)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["power_nw"] == pytest.approx(258.193)


def test_violations_add_drc_and_antennas(tmp_path):
    figures = FIGURES.replace("antenna_nets final 0", "antenna_nets final 3")
    assert bench.results(lay_out(tmp_path, figures=figures, drc=DRC))["violations"] == 5


@pytest.mark.parametrize("slow, fast, worst", [
    ("2.0e-10", "1.0e-10", 0.1),
    ("1.0e-10", "2.0e-10", 0.1),
    ("-3.0e-10", "2.0e-10", -0.3),
    ("2.0e-10", "-3.0e-10", -0.3),
])
def test_worst_hold_either_corner(tmp_path, slow, fast, worst):
    figures = FIGURES.replace("hold_slack_s slow 4.4121795e-10", f"hold_slack_s slow {slow}")
    figures = figures.replace("hold_slack_s fast 1.815758e-10", f"hold_slack_s fast {fast}")
    assert bench.results(lay_out(tmp_path, figures=figures))["hold_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("slow, fast, worst", [
    ("1.2e-8", "3.4e-8", 12.0),
    ("3.4e-8", "1.2e-8", 12.0),
])
def test_worst_setup_either_corner(tmp_path, slow, fast, worst):
    figures = FIGURES.replace("setup_slack_s slow 1.4996923e-5", f"setup_slack_s slow {slow}")
    figures = figures.replace("setup_slack_s fast 1.4998202e-5", f"setup_slack_s fast {fast}")
    assert bench.results(lay_out(tmp_path, figures=figures))["setup_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("sdc, percent", [
    (SDC, 5.0),
    ("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n", 3.0),
    ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
     "set_timing_derate -early -net_delay 0.95\nset_timing_derate -late -net_delay 1.05\n", 5.0),
    ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n", 0.0),
    ("set_timing_derate -late 1.05\n", 0.0),
    ("set_timing_derate -early -data 0.95\nset_timing_derate -late -data 1.05\n", 0.0),
    ("set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n", -5.0),
    ("", 0.0),
])
def test_derate(sdc, percent):
    assert bench.derate_pct(sdc) == pytest.approx(percent)


@pytest.mark.parametrize("figures", [
    FIGURES.replace("figure hold_slack_s fast 1.815758e-10\n", ""),
    FIGURES.replace("figure power_w typ 2.5819312e-7\n", ""),
    FIGURES.replace("figure antenna_nets final 0\n", ""),
    FIGURES.replace("2.5819312e-7", "nan"),
    FIGURES.replace("2.5819312e-7", "two"),
    FIGURES.replace("antenna_nets final 0", "antenna_nets final 1.5"),
    FIGURES + "figure setup_slack_s slow 1e-9\n",
    "",
])
def test_garbled_figures_raise(tmp_path, figures):
    with pytest.raises(bench.FlowError):
        bench.results(lay_out(tmp_path, figures=figures))


@pytest.mark.parametrize("missing", ["figures", "sdc", "drc"])
def test_missing_report_raises(tmp_path, missing):
    texts = {"figures": FIGURES, "sdc": SDC, "drc": ""} | {missing: None}
    with pytest.raises(bench.FlowError):
        bench.results(lay_out(tmp_path, **texts))


def test_main_reads_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "WORK", lay_out(tmp_path / "flow"))
    assert bench.main(["--reports-only"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == [
        "violations", "setup_slack_ns", "hold_slack_ns", "derate_pct", "power_nw"]


def test_main_fails_without_reports(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "WORK", tmp_path / "flow")
    assert bench.main(["--reports-only"]) != 0


def test_main_fails_when_flow_fails(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("exit 2\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "WORK", lay_out(tmp_path / "build" / "flow"))
    assert bench.main([]) != 0
