"""Synthetic loop-bench waveforms with known answers."""

import numpy as np

PERIOD = 20e-6
RAIL = 1.2
SUPPLY = 0.6


def synthetic(tmp_path, source_every=3, current=10e-9, clocks=360, window=256, valid_clock=None,
              re_offset=2e-3, swap=False, names=None, ready_at=20):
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
    # ready rises in the middle of the clock before ready_at, so edge ready_at is the first after it
    ready_time = first_edge + (ready_at - 1.5) * PERIOD
    columns["v(xmacro.ready)"] = np.where(time >= ready_time, SUPPLY, 0.0)
    names = names or list(columns)
    path = tmp_path / "loop.dat"
    rows = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path, count
