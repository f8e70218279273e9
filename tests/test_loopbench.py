import numpy as np
import pytest

from cupril import loopbench, measure
from synthetic import RAIL, SUPPLY, synthetic


def test_loop_known_answer(tmp_path):
    path, count = synthetic(tmp_path)
    figures = loopbench.loop_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 256)
    assert figures["count"] == count == 85
    assert figures["stream_count"] == count
    assert figures["counted_na"] == pytest.approx(85 * 30 / 256, rel=1e-6)
    assert figures["applied_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["count_error_pct"] == pytest.approx(100 * (85 * 30 / 256 - 10) / 10, rel=1e-6)
    assert figures["re_offset_mv"] == pytest.approx(2.0, abs=0.05)


def test_loop_sink_stream_gives_negative_count(tmp_path):
    path, count = synthetic(tmp_path, swap=True)
    figures = loopbench.loop_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 256)
    assert figures["count"] == -85
    assert figures["count_ratio"] < 0


def test_loop_refuses_a_late_valid(tmp_path):
    path, _ = synthetic(tmp_path, valid_clock=353)
    with pytest.raises(measure.MeasureError):
        loopbench.loop_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 256)


def test_missing_vector_and_garbled_file(tmp_path):
    path, _ = synthetic(tmp_path, names=["time", "v(clk)", "v(pd)"])
    with pytest.raises(measure.MeasureError):
        loopbench.loop_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 256)
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(clk)\n0 1\n1e-6 x\n2e-6 1\n")
    with pytest.raises(measure.MeasureError):
        loopbench.Waveforms(bad)
    with pytest.raises(measure.MeasureError):
        loopbench.Waveforms(tmp_path / "absent.dat")
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("time v(clk)\n0 1\n2e-6 0\n1e-6 1\n")
    with pytest.raises(measure.MeasureError):
        loopbench.Waveforms(backwards)


def test_repeated_time_keeps_the_later_point(tmp_path):
    path = tmp_path / "repeated.dat"
    path.write_text("time v(clk)\n0 0\n1e-6 0.2\n1e-6 0.7\n2e-6 1\n")
    waves = loopbench.Waveforms(path)
    assert list(waves.time) == [0, 1e-6, 2e-6]
    assert list(waves.column("v(clk)")) == [0, 0.7, 1]


def test_ripple_counts_shares(tmp_path):
    path, _ = synthetic(tmp_path, clocks=160)
    figures = loopbench.ripple_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 48)
    assert figures["source_share_pct"] == pytest.approx(100 / 3, abs=1.5)
    assert figures["sink_share_pct"] == 0
    assert figures["re_ripple_mv"] == pytest.approx(1 / np.sqrt(2), rel=0.05)


def replay(tmp_path, path, count=None):
    """The decimator's outputs as fractions of the rail, as the loop deck writes them."""
    waves = loopbench.Waveforms(path)
    names = ["time", "v(clk)", "v(valid)"] + [f"v(c{k})" for k in range(14)]
    rows = np.column_stack([waves.column(name) / (1 if name == "time" else RAIL) for name in names])
    if count is not None:
        valid = waves.column("v(valid)") > RAIL / 2
        after = np.cumsum(valid) > 0
        for k in range(14):
            rows[:, 3 + k] = np.where(after, (count >> k) & 1, 0)
    target = tmp_path / "decimator.dat"
    with target.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return target


def test_loop_from_a_replay_file(tmp_path):
    path, count = synthetic(tmp_path)
    figures = loopbench.loop_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 256, loopbench.Waveforms(replay(tmp_path, path)), 0.5)
    assert figures["count"] == count == 85


def test_main_needs_the_replay_for_the_loop(tmp_path):
    path, _ = synthetic(tmp_path)
    with pytest.raises(measure.MeasureError):
        loopbench.main(["loop", "--data", str(path), "--logic-rail", "1.2", "--supply", "0.6"])


def test_main_prints_figures(tmp_path, capsys):
    path, _ = synthetic(tmp_path)
    (tmp_path / "run.log").write_text("Total iterations = 10\nTransient analysis time = 36.1\n")
    assert loopbench.main(["loop", "--data", str(path), "--logic-rail", "1.2", "--supply", "0.6", "--decimator", str(replay(tmp_path, path))]) == 0
    out = capsys.readouterr().out
    assert "count = 85" in out and "count_error_pct = " in out and "count_difference = 0" in out
    # 361 clock edges follow the release in the synthetic run
    assert "cpu_per_clock_s = 0.1\n" in out


def test_main_fails_without_the_log(tmp_path):
    path, _ = synthetic(tmp_path)
    with pytest.raises(measure.MeasureError):
        loopbench.main(["loop", "--data", str(path), "--logic-rail", "1.2", "--supply", "0.6", "--decimator", str(replay(tmp_path, path))])


def test_cpu_per_clock():
    assert loopbench.cpu_per_clock("x\nTransient analysis time = 50.0\nTransient analysis time = 9\n", 100) == 0.5
    for bad in ["", "Transient analysis time = fast\n", "Transient analysis time = 0\n"]:
        with pytest.raises(measure.MeasureError):
            loopbench.cpu_per_clock(bad, 100)
    with pytest.raises(measure.MeasureError):
        loopbench.cpu_per_clock("Transient analysis time = 5\n", 0)


def test_count_difference_shows_a_lost_packet(tmp_path):
    path, count = synthetic(tmp_path)
    decimated = loopbench.Waveforms(replay(tmp_path, path, count - 1))
    figures = loopbench.loop_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 256, decimated, 0.5)
    assert figures["count"] == count - 1 and figures["count_difference"] == -1


def test_ready_clock_known_answer(tmp_path):
    for ready_at in (7, 41):
        path, _ = synthetic(tmp_path, clocks=160, ready_at=ready_at)
        waves = loopbench.Waveforms(path)
        clocks = loopbench.Clocks(waves, RAIL)
        assert loopbench.ready_clock(waves, clocks, SUPPLY) == ready_at


def test_ready_that_never_rises_fails(tmp_path):
    path, _ = synthetic(tmp_path, clocks=160, ready_at=400)
    waves = loopbench.Waveforms(path)
    with pytest.raises(measure.MeasureError):
        loopbench.ready_clock(waves, loopbench.Clocks(waves, RAIL), SUPPLY)
    path, _ = synthetic(tmp_path, clocks=160, names=["time", "v(clk)", "v(pd)", "v(re)", "v(refpin)", "v(dp)", "v(dn)"])
    with pytest.raises(measure.MeasureError):
        loopbench.offset_figures(loopbench.Waveforms(path), RAIL, SUPPLY, 48)


def test_settled_window_before_ready_fails(tmp_path):
    path, _ = synthetic(tmp_path, clocks=160, ready_at=130)
    waves = loopbench.Waveforms(path)
    for measure_window in (loopbench.offset_figures, loopbench.ripple_figures):
        with pytest.raises(measure.MeasureError):
            measure_window(waves, RAIL, SUPPLY, 48)
    figures = loopbench.offset_figures(waves, RAIL, SUPPLY, 30)
    assert figures["ready_clock"] == 130
    with pytest.raises(measure.MeasureError):
        loopbench.step_figures(waves, RAIL, SUPPLY, 16, 100)
