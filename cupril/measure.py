"""Measurements on simulated waveforms of the macro."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def _window(times, values, start, stop, name):
    """Breakpoints of a piecewise-linear waveform clipped to start..stop."""
    times = _array(times, "times")
    values = _array(values, "values")
    if times.size != values.size or times.size < 2:
        raise MeasureError(f"{name}: times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: time does not rise")
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasureError(f"{name}: window {start}..{stop} is outside {times[0]}..{times[-1]}")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return grid, np.interp(grid, times, values)


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    grid, level = _window(times, values, start, stop, "mean")
    return float(np.trapezoid(level, grid) / (stop - start))


def rms_ripple(times, values, start, stop):
    """Root-mean-square deviation from the time average, weighted by time.

    The simulator's points crowd around edges, so each segment of the
    piecewise-linear waveform counts by its duration: the square of a
    straight segment integrates to dt (a^2 + a b + b^2) / 3.
    """
    grid, level = _window(times, values, start, stop, "ripple")
    deviation = level - np.trapezoid(level, grid) / (stop - start)
    first, second = deviation[:-1], deviation[1:]
    energy = np.sum(np.diff(grid) * (first ** 2 + first * second + second ** 2) / 3)
    return float(np.sqrt(energy / (stop - start)))


def sample(times, values, at):
    """Values at the given instants, refusing to extrapolate."""
    times = _array(times, "times")
    values = _array(values, "values")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < times[0]) or np.any(at > times[-1]):
        raise MeasureError("sample: an instant lies outside the waveform")
    return np.interp(at, times, values)


def logic_levels(levels, threshold):
    """Turn sampled voltages into 0/1 against a threshold."""
    array = _array(levels, "logic")
    return (array > threshold).astype(int)


def settle_clocks(levels, final, tolerance):
    """Clocks until a per-clock sequence stays within tolerance of final.

    levels[k] is the value at clock k. The answer is the first k from which
    every later value lies within the band; a sequence that ends outside the
    band has not settled and raises.
    """
    array = _array(levels, "settle")
    outside = np.nonzero(np.abs(array - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == array.size - 1:
        raise MeasureError("settle: still outside the band at the last clock")
    return int(outside[-1] + 1)


def signed_count(bits, width=14):
    """Two's-complement value of a bit list, least significant bit first."""
    if len(bits) != width:
        raise MeasureError(f"count: {len(bits)} bits, expected {width}")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("count: a bit is neither 0 nor 1")
    value = sum(bit << k for k, bit in enumerate(bits))
    return value - (1 << width) if bits[-1] else value


def same_polarity_window(source, sink, polarity, clocks):
    """First and last packet clocks of one polarity that enclose a window.

    Returns (first, last) where both clocks carry a packet of the polarity
    ("source" or "sink"), last - first is at least the given number of clocks,
    and last is the earliest such packet. The count then runs over clocks
    first + 1 .. last, which starts and ends at the same loop phase.
    """
    source = np.asarray(source, dtype=int)
    sink = np.asarray(sink, dtype=int)
    if source.shape != sink.shape or source.ndim != 1:
        raise MeasureError("window: source and sink streams differ in shape")
    if np.any(source & sink):
        raise MeasureError("window: a clock carries both a source and a sink packet")
    if polarity not in ("source", "sink"):
        raise MeasureError(f"window: unknown polarity {polarity!r}")
    packets = np.nonzero(source if polarity == "source" else sink)[0]
    if packets.size < 2:
        raise MeasureError("window: fewer than two packets of that polarity")
    first = int(packets[0])
    later = packets[packets - first >= clocks]
    if later.size == 0:
        raise MeasureError("window: no packet far enough after the first")
    return first, int(later[0])


def counted_current(source, sink, first, last, source_current, sink_current):
    """(p I_P - n I_N) / M over clocks first + 1 .. last."""
    source = np.asarray(source, dtype=int)
    sink = np.asarray(sink, dtype=int)
    if not (0 <= first < last < source.size):
        raise MeasureError("counted current: window outside the streams")
    p = int(source[first + 1:last + 1].sum())
    n = int(sink[first + 1:last + 1].sum())
    return (p * source_current - n * sink_current) / (last - first)


def count_error_pct(counted, applied):
    """Counted against applied current, in percent of the applied one."""
    if not (math.isfinite(counted) and math.isfinite(applied)) or applied == 0:
        raise MeasureError("count error: applied current is zero or a value is not finite")
    return 100.0 * (counted - applied) / applied
