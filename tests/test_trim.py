import numpy as np
import pytest

from cupril import loopbench, measure, trim
from synthetic import RAIL, SUPPLY, synthetic


def ratio_table(base=30e-9, nominal=7):
    """Ratio trim of the plan: I = K (40 + code) / (55 - code)."""
    raw = {code: (40 + code) / (55 - code) for code in range(16)}
    return {code: base * raw[code] / raw[nominal] for code in range(16)}


def test_search_finds_the_nearest_code():
    table = ratio_table()
    assert trim.search(table, 1.0) == 7
    # a loop 10% strong needs a lower code, 10% weak a higher one
    low = trim.search(table, 1.10)
    high = trim.search(table, 0.90)
    assert low < 7 < high
    for code, scale in ((low, 1.10), (high, 0.90)):
        best = min(range(16), key=lambda one: abs(table[one] * scale - 30e-9))
        assert code == best


def test_search_ends_at_the_nearer_of_two_codes():
    table = {code: (20 + 2 * code) * 1e-9 for code in range(16)}
    # 29.2 nA at code 4.6 lies nearer code 5 (30 nA) than code 4 (28 nA)
    assert trim.search(table, 1.0, target=29.2e-9) == 5
    assert trim.search(table, 1.0, target=28.8e-9) == 4
    assert trim.search(table, 1.0, target=10e-9) == 0
    assert trim.search(table, 1.0, target=99e-9) == 15


def test_search_refuses_a_table_that_falls():
    table = {code: (40 - code) * 1e-9 for code in range(16)}
    with pytest.raises(trim.TrimError):
        trim.search(table, 1.0)


def test_packet_currents_known_answer():
    # +15 nA: 128 source and 2 sink packets in 256 clocks; -15 nA: 4 source and 124 sink
    positive = trim.Count(applied=(128 * 31e-9 - 2 * 29e-9) / 256, source_packets=128, sink_packets=2, clocks=256)
    negative = trim.Count(applied=(4 * 31e-9 - 124 * 29e-9) / 256, source_packets=4, sink_packets=124, clocks=256)
    source, sink = trim.packet_currents(positive, negative)
    assert source == pytest.approx(31e-9)
    assert sink == pytest.approx(29e-9)


def test_packet_currents_refuses_one_polarity():
    same = trim.Count(applied=15e-9, source_packets=128, sink_packets=0, clocks=256)
    with pytest.raises(trim.TrimError):
        trim.packet_currents(same, same)


def test_worst_keeps_the_sign_in_both_orders():
    assert trim.worst([1.5, -3.0]) == -3.0
    assert trim.worst([-3.0, 1.5]) == -3.0
    assert trim.worst([3.0, -1.5]) == 3.0
    with pytest.raises(trim.TrimError):
        trim.worst([])


def test_count_window_on_a_known_stream(tmp_path):
    path, _ = synthetic(tmp_path, current=10e-9)
    count = trim.count_window(loopbench.Waveforms(path), "source", RAIL, SUPPLY, settle=10, clocks=30)
    assert count.clocks == 30
    assert count.source_packets == 10
    assert count.sink_packets == 0
    assert count.applied == pytest.approx(10e-9, rel=1e-6)
    assert count.counted() == pytest.approx(10 * 30e-9 / 30)
    with pytest.raises(measure.MeasureError):
        trim.count_window(loopbench.Waveforms(path), "sink", RAIL, SUPPLY, settle=10, clocks=30)
