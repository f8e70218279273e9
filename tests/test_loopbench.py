import numpy as np
import pytest

from cupril import loopbench, measure

PERIOD = 20e-6
RAIL = 1.2


def synthetic(tmp_path, source_every=3, current=10e-9, clocks=360, window=256, valid_clock=None,
              re_offset=2e-3, swap=False, names=None):
    """A run in which a source packet fires on every third clock."""
    step = PERIOD / 40
    time = np.arange(0, (clocks + 6) * PERIOD, step)
    edge0 = 10e-6
    phase = ((time - edge0 + 1e-6 * PERIOD) % PERIOD) < PERIOD / 2
    clk = np.where((time >= edge0) & phase, RAIL, 0.0)
    release = 95e-6
    pd = np.where(time < release, RAIL, 0.0)
    first_edge = edge0 + PERIOD * np.ceil((release - edge0) / PERIOD)
    clock_of = np.floor((time - first_edge) / PERIOD + 1e-6).astype(int) + 1  # clock whose edge starts this cycle
    # a packet launched after edge k belongs to clock k + 1
    packet = (clock_of >= 1) & ((clock_of + 1) % source_every == 0)
    sink_packet = np.zeros_like(packet)
    dp, dn = (sink_packet, packet) if swap else (packet, sink_packet)
    # decimator count for clocks 97..96+M
    clock_numbers = np.arange(1, clocks + 1)
    samples = (clock_numbers % source_every == 0).astype(int)
    window_clocks = (clock_numbers > 96) & (clock_numbers <= 96 + window)
    count = int(samples[window_clocks].sum()) * (-1 if swap else 1)
    valid_at = valid_clock or 96 + window
    valid_time = first_edge + (valid_at - 1) * PERIOD
    valid = np.where((time >= valid_time) & (time < valid_time + PERIOD), RAIL, 0.0)
    bits = [(count >> k) & 1 for k in range(14)]
    columns = {
        "time": time, "v(clk)": clk, "v(pd)": pd, "v(dp)": dp * RAIL, "v(dn)": dn * RAIL,
        "v(valid)": valid, "i(vwe)": np.full_like(time, current),
        "v(re)": 0.3 + re_offset + 1e-3 * np.sin(2 * np.pi * time / PERIOD / 3), "v(refpin)": np.full_like(time, 0.3),
    }
    for k, bit in enumerate(bits):
        columns[f"v(c{k})"] = np.where(time >= valid_time, bit * RAIL, 0.0)
    names = names or list(columns)
    path = tmp_path / "loop.dat"
    rows = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path, count


def test_loop_known_answer(tmp_path):
    path, count = synthetic(tmp_path)
    figures = loopbench.loop_figures(loopbench.Waveforms(path), RAIL, 256)
    assert figures["count"] == count == 85
    assert figures["stream_count"] == count
    assert figures["counted_na"] == pytest.approx(85 * 30 / 256, rel=1e-6)
    assert figures["applied_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["count_error_pct"] == pytest.approx(100 * (85 * 30 / 256 - 10) / 10, rel=1e-6)
    assert figures["re_offset_mv"] == pytest.approx(2.0, abs=0.05)


def test_loop_sink_stream_gives_negative_count(tmp_path):
    path, count = synthetic(tmp_path, swap=True)
    figures = loopbench.loop_figures(loopbench.Waveforms(path), RAIL, 256)
    assert figures["count"] == -85
    assert figures["count_ratio"] < 0


def test_loop_refuses_a_late_valid(tmp_path):
    path, _ = synthetic(tmp_path, valid_clock=353)
    with pytest.raises(measure.MeasureError):
        loopbench.loop_figures(loopbench.Waveforms(path), RAIL, 256)


def test_missing_vector_and_garbled_file(tmp_path):
    path, _ = synthetic(tmp_path, names=["time", "v(clk)", "v(pd)"])
    with pytest.raises(measure.MeasureError):
        loopbench.loop_figures(loopbench.Waveforms(path), RAIL, 256)
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(clk)\n0 1\n1e-6 x\n2e-6 1\n")
    with pytest.raises(measure.MeasureError):
        loopbench.Waveforms(bad)
    with pytest.raises(measure.MeasureError):
        loopbench.Waveforms(tmp_path / "absent.dat")


def test_ripple_counts_shares(tmp_path):
    path, _ = synthetic(tmp_path, clocks=160)
    figures = loopbench.ripple_figures(loopbench.Waveforms(path), RAIL, 48)
    assert figures["source_share_pct"] == pytest.approx(100 / 3, abs=1.5)
    assert figures["sink_share_pct"] == 0
    assert figures["re_ripple_mv"] == pytest.approx(1 / np.sqrt(2), rel=0.05)


def test_main_prints_figures(tmp_path, capsys):
    path, _ = synthetic(tmp_path)
    assert loopbench.main(["loop", "--data", str(path), "--logic-rail", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "count = 85" in out and "count_error_pct = " in out
