import numpy as np
import pytest

from cupril import measure


def test_rms_of_a_sine_and_a_square():
    t = np.linspace(0, 1, 10001)
    sine = 0.3 + 2e-3 * np.sin(2 * np.pi * 5 * t)
    assert measure.rms_ripple(t, sine, 0, 1) == pytest.approx(2e-3 / np.sqrt(2), rel=1e-3)
    square_t = np.array([0, 1, 1 + 1e-9, 2, 2 + 1e-9, 3])
    square = np.array([1, 1, -1, -1, 1, 1])
    assert measure.rms_ripple(square_t, square, 0, 3) == pytest.approx(np.sqrt(1 - (1 / 3) ** 2), rel=1e-6)


def test_rms_weights_by_time_not_by_points():
    # A sine sampled densely around its peaks and sparsely between them: the
    # plain mean of the squared points would give nearly the amplitude.
    coarse = np.linspace(0, 1, 401)
    peaks = np.concatenate([0.25 + k * 0.5 + np.linspace(-0.01, 0.01, 4001) for k in range(2)])
    t = np.unique(np.concatenate([coarse, peaks]))
    v = 5e-3 * np.sin(2 * np.pi * t)
    assert np.sqrt(np.mean(v ** 2)) > 4.5e-3
    assert measure.rms_ripple(t, v, 0, 1) == pytest.approx(5e-3 / np.sqrt(2), rel=2e-3)


def test_rms_of_a_ramp_over_a_window():
    t = np.array([0.0, 4.0])
    v = np.array([0.0, 4.0])
    # the window 1..3 of a unit ramp deviates uniformly by +-1: rms 1/sqrt(3)
    assert measure.rms_ripple(t, v, 1.0, 3.0) == pytest.approx(1 / np.sqrt(3), rel=1e-9)


@pytest.mark.parametrize("times, values, start, stop", [
    ([], [], 0, 1),
    ([0.0], [1.0], 0, 1),
    ([0.0, 1.0], [1.0, float("nan")], 0, 1),
    ([0.0, 1.0, 2.0], [1.0, 2.0], 0, 1),
    ([0.0, 1.0, 0.5], [1.0, 2.0, 3.0], 0, 0.5),
    ([0.0, 1.0], [1.0, 2.0], 0.5, 1.5),
    ([0.0, 1.0], [1.0, 2.0], 0.8, 0.2),
])
def test_rms_refuses_bad_input(times, values, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.rms_ripple(times, values, start, stop)


def test_mean_between_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 4.0])
    assert measure.mean_between(t, v, 0.5, 1.5) == pytest.approx(2.0)
    assert measure.mean_between(t, v, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(t, v, 1.5, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(t, v, 1.5, 0.5)


def test_settle_clocks_counts_to_the_last_excursion():
    levels = [10, 8, 1, 6, 0.5, 0.2, -0.3, 0.1]
    assert measure.settle_clocks(levels, 0.0, 1.0) == 4
    assert measure.settle_clocks([0.1, 0.2], 0.0, 1.0) == 0
    # the sign of an excursion does not matter
    assert measure.settle_clocks([-10, -8, 0.5, 0.2], 0.0, 1.0) == 2
    with pytest.raises(measure.MeasureError):
        measure.settle_clocks([0.1, 0.2, 5.0], 0.0, 1.0)


def test_signed_count():
    assert measure.signed_count([1, 0, 1] + [0] * 11) == 5
    assert measure.signed_count([1] * 14) == -1
    assert measure.signed_count([0] * 13 + [1]) == -8192
    with pytest.raises(measure.MeasureError):
        measure.signed_count([1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.signed_count([2] + [0] * 13)


def test_window_between_packets_of_one_polarity():
    source = [0, 1, 0, 0, 1, 0, 0, 1, 0, 1]
    sink = [0, 0, 1, 0, 0, 0, 1, 0, 0, 0]
    assert measure.same_polarity_window(source, sink, "source", 5) == (1, 7)
    assert measure.same_polarity_window(source, sink, "sink", 3) == (2, 6)
    with pytest.raises(measure.MeasureError):
        measure.same_polarity_window(source, sink, "sink", 5)
    with pytest.raises(measure.MeasureError):
        measure.same_polarity_window([1, 1], [1, 0], "source", 1)
    with pytest.raises(measure.MeasureError):
        measure.same_polarity_window(source, sink, "both", 1)


def test_counted_current_signs_and_scale():
    source = [1, 1, 0, 1, 0, 1]
    sink = [0, 0, 1, 0, 0, 0]
    # clocks 1..5 hold 3 source and 1 sink packet
    assert measure.counted_current(source, sink, 0, 5, 30e-9, 20e-9) == pytest.approx((3 * 30e-9 - 20e-9) / 5)
    assert measure.counted_current(sink, source, 0, 5, 30e-9, 20e-9) == pytest.approx((30e-9 - 3 * 20e-9) / 5)
    with pytest.raises(measure.MeasureError):
        measure.counted_current(source, sink, 3, 9, 30e-9, 30e-9)


def test_count_error():
    assert measure.count_error_pct(11e-9, 10e-9) == pytest.approx(10.0)
    assert measure.count_error_pct(9e-9, 10e-9) == pytest.approx(-10.0)
    assert measure.count_error_pct(-9e-9, -10e-9) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        measure.count_error_pct(1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.count_error_pct(float("nan"), 1e-9)
