"""Figures of the loop benches, from the waveforms that a deck writes.

A deck saves its vectors with wrdata (wr_singlescale and wr_vecnames set)
into MODE.dat in its run folder. Clock 1 is the first rising CLK edge after
PD falls, as for the decimator, and the level of a packet stream at edge k
belongs to clock k.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cupril import measure

NOMINAL_PACKET = 30e-9
COUNT_BITS = 14
BLANK_CLOCKS = 96


class Waveforms:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no waveform file")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise measure.MeasureError(f"{path}: too few lines")
        names = lines[0].split()
        try:
            data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
        except ValueError as error:
            raise measure.MeasureError(f"{path}: unreadable number ({error})") from None
        if data.ndim != 2 or data.shape[1] != len(names):
            raise measure.MeasureError(f"{path}: {len(names)} names but rows of another width")
        if not np.all(np.isfinite(data)):
            raise measure.MeasureError(f"{path}: a value is not finite")
        # Two points closer than the printed digits share a time; keep the later one
        lowered = [name.lower() for name in names]
        if "time" not in lowered:
            raise measure.MeasureError(f"{path}: no time column")
        step = np.diff(data[:, lowered.index("time")])
        if np.any(step < 0):
            raise measure.MeasureError(f"{path}: time goes back")
        data = data[np.append(step > 0, True)]
        self.columns = {name: data[:, k] for k, name in enumerate(lowered)}
        self.time = self.column("time")
        if self.time.size < 2:
            raise measure.MeasureError(f"{path}: fewer than two distinct times")

    def column(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise measure.MeasureError(f"no vector {name} among {sorted(self.columns)}") from None


def rising_edges(time, level, threshold):
    above = level > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    # interpolate each crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = level[index], level[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, level, threshold):
    return rising_edges(time, -level, -threshold)


class Clocks:
    """Clock edges counted from the last PD release."""

    def __init__(self, waves, logic_rail):
        threshold = logic_rail / 2
        edges = rising_edges(waves.time, waves.column("v(clk)"), threshold)
        releases = falling_edges(waves.time, waves.column("v(pd)"), threshold)
        if releases.size == 0:
            raise measure.MeasureError("PD is never released")
        self.release = float(releases[-1])
        self.edges = edges[edges > self.release]
        if self.edges.size < 2:
            raise measure.MeasureError("fewer than two clocks after PD release")
        self.period = float(np.median(np.diff(self.edges)))
        if np.any(np.abs(np.diff(self.edges) - self.period) > 0.05 * self.period):
            raise measure.MeasureError("clock edges are not evenly spaced")

    def edge(self, clock):
        if not 1 <= clock <= self.edges.size:
            raise measure.MeasureError(f"clock {clock} is not in the run ({self.edges.size} clocks)")
        return float(self.edges[clock - 1])

    def before_edges(self, waves, name, lead):
        """A vector sampled a little before every edge: index k is clock k + 1."""
        return measure.sample(waves.time, waves.column(name), self.edges - lead)


def ready_clock(waves, clocks, supply):
    """First clock whose edge follows the rise of the bias's ready after the last PD release."""
    ready = waves.column("v(xmacro.ready)")
    rises = rising_edges(waves.time, ready, supply / 2)
    rises = rises[rises > clocks.release]
    if rises.size == 0 or ready[-1] < supply / 2:
        raise measure.MeasureError("ready does not rise after PD release and stay high")
    later = np.nonzero(clocks.edges > rises[-1])[0]
    if later.size == 0:
        raise measure.MeasureError("ready rises after the last clock")
    return int(later[0]) + 1


def settled_start(clocks, ready, last_clocks):
    """First clock of the last last_clocks, which must follow ready."""
    first = clocks.edges.size - last_clocks
    if first < 1:
        raise measure.MeasureError(f"run of {clocks.edges.size} clocks too short for {last_clocks} settled clocks")
    if first < ready:
        raise measure.MeasureError(f"settled window starts at clock {first}, before ready at clock {ready}")
    return first


def packet_streams(waves, clocks, logic_rail):
    lead = 0.02 * clocks.period
    source = measure.logic_levels(clocks.before_edges(waves, "v(dp)", lead), logic_rail / 2)
    sink = measure.logic_levels(clocks.before_edges(waves, "v(dn)", lead), logic_rail / 2)
    return source, sink


def decimator_output(waves, clocks, threshold):
    """Count of the first window, read one half clock after valid rises."""
    valid = rising_edges(waves.time, waves.column("v(valid)"), threshold)
    valid = valid[valid > clocks.release]
    if valid.size == 0:
        raise measure.MeasureError("the decimator never raised valid")
    at = valid[0] + clocks.period / 2
    bits = [int(measure.sample(waves.time, waves.column(f"v(c{k})"), at)[0] > threshold)
            for k in range(COUNT_BITS)]
    first_valid_clock = int(np.argmin(np.abs(clocks.edges - valid[0]))) + 1
    return measure.signed_count(bits), first_valid_clock


def loop_figures(waves, logic_rail, supply, window, decimated=None, threshold=None):
    """Figures of the loop run; the decimator's outputs may come from a replay file."""
    clocks = Clocks(waves, logic_rail)
    ready = ready_clock(waves, clocks, supply)
    if decimated is None:
        decimated, threshold = waves, logic_rail / 2
    count, valid_clock = decimator_output(decimated, clocks, threshold)
    if valid_clock != BLANK_CLOCKS + window:
        raise measure.MeasureError(f"valid came at clock {valid_clock}, not {BLANK_CLOCKS + window}")
    source, sink = packet_streams(waves, clocks, logic_rail)
    first, last = BLANK_CLOCKS + 1, BLANK_CLOCKS + window
    stream_count = int(source[first - 1:last].sum() - sink[first - 1:last].sum())

    # The window's packets were launched between edges 96 and 96 + M
    start, stop = clocks.edge(BLANK_CLOCKS), clocks.edge(last)
    applied = measure.mean_between(waves.time, waves.column("i(vwe)"), start, stop)
    counted = count * NOMINAL_PACKET / window
    re_offset = measure.mean_between(waves.time, waves.column("v(re)") - waves.column("v(refpin)"), start, stop)
    return {
        "count": count,
        "stream_count": stream_count,
        "count_difference": count - stream_count,
        "counted_na": counted * 1e9,
        "applied_na": applied * 1e9,
        "count_error_pct": measure.count_error_pct(counted, applied),
        "count_ratio": counted / applied,
        "re_offset_mv": re_offset * 1e3,
        "ready_clock": ready,
    }


def settled_clocks(waves, logic_rail, last_clocks):
    clocks = Clocks(waves, logic_rail)
    error = clocks.before_edges(waves, "v(re)", 0.0) - clocks.before_edges(waves, "v(refpin)", 0.0)
    if error.size < last_clocks + 1:
        raise measure.MeasureError("run too short for its settled value")
    return clocks, error


def ripple_figures(waves, logic_rail, supply, last_clocks):
    clocks = Clocks(waves, logic_rail)
    ready = ready_clock(waves, clocks, supply)
    start = clocks.edge(settled_start(clocks, ready, last_clocks))
    stop = clocks.edge(clocks.edges.size)
    source, sink = packet_streams(waves, clocks, logic_rail)
    source, sink = source[-last_clocks:], sink[-last_clocks:]
    return {
        "re_ripple_mv": measure.rms_ripple(waves.time, waves.column("v(re)"), start, stop) * 1e3,
        "source_share_pct": 100.0 * source.mean(),
        "sink_share_pct": 100.0 * sink.mean(),
        "ready_clock": ready,
    }


def wake_figures(waves, logic_rail, supply, last_clocks):
    clocks, error = settled_clocks(waves, logic_rail, last_clocks)
    ready = ready_clock(waves, clocks, supply)
    settled_start(clocks, ready, last_clocks)
    settled = error[-last_clocks:].mean()
    after = error[BLANK_CLOCKS - 1:]
    if after.size <= last_clocks:
        raise measure.MeasureError("wake run ends too soon after clock 96")
    return {
        "re_error_mv": float(np.max(np.abs(after - settled))) * 1e3,
        "settled_mv": settled * 1e3,
        "release_error_mv": float(np.abs(error[0] - settled)) * 1e3,
        "ready_clock": ready,
    }


def step_figures(waves, logic_rail, supply, last_clocks, step_clock):
    clocks, error = settled_clocks(waves, logic_rail, last_clocks)
    ready = ready_clock(waves, clocks, supply)
    if step_clock < ready:
        raise measure.MeasureError(f"the set point steps at clock {step_clock}, before ready at clock {ready}")
    after = error[step_clock:]
    settled = after[-last_clocks:].mean()
    return {
        "settle_clocks": measure.settle_clocks(after, settled, 5e-3),
        "settled_mv": settled * 1e3,
        "ready_clock": ready,
    }


def offset_figures(waves, logic_rail, supply, last_clocks):
    clocks = Clocks(waves, logic_rail)
    ready = ready_clock(waves, clocks, supply)
    start = clocks.edge(settled_start(clocks, ready, last_clocks))
    stop = clocks.edge(clocks.edges.size)
    error = waves.column("v(re)") - waves.column("v(refpin)")
    return {"re_offset_mv": measure.mean_between(waves.time, error, start, stop) * 1e3, "ready_clock": ready}


def supply_power(waves, logic_rail, start, stop):
    vdd = measure.mean_between(waves.time, -waves.column("i(vdd)"), start, stop)
    vddl = measure.mean_between(waves.time, -waves.column("i(vddl)"), start, stop)
    return vdd, vddl


def power_figures(waves, logic_rail, supply, last_clocks):
    clocks = Clocks(waves, logic_rail)
    ready = ready_clock(waves, clocks, supply)
    start = clocks.edge(settled_start(clocks, ready, last_clocks))
    stop = clocks.edge(clocks.edges.size)
    vdd, vddl = supply_power(waves, logic_rail, start, stop)
    return {
        "active_nw": (vdd * supply + vddl * logic_rail) * 1e9,
        "vdd_na": vdd * 1e9,
        "vddl_na": vddl * 1e9,
        "ready_clock": ready,
    }


def pdcurrent_figures(waves, logic_rail, settle):
    start = waves.time[0] + settle
    stop = waves.time[-1]
    vdd, vddl = supply_power(waves, logic_rail, start, stop)
    return {"idd_na": (vdd + vddl) * 1e9, "vdd_na": vdd * 1e9, "vddl_na": vddl * 1e9}


def active_clocks(waves, logic_rail):
    """Rising CLK edges while PD is low, over the whole run."""
    edges = rising_edges(waves.time, waves.column("v(clk)"), logic_rail / 2)
    pd = measure.sample(waves.time, waves.column("v(pd)"), edges)
    return int(np.count_nonzero(pd < logic_rail / 2))


def cpu_per_clock(log_text, clocks):
    """CPU seconds of one loop clock, from the first transient's rusage line."""
    for line in log_text.splitlines():
        if line.strip().startswith("Transient analysis time"):
            try:
                seconds = float(line.split("=")[1])
            except (IndexError, ValueError):
                raise measure.MeasureError(f"unreadable rusage line: {line.strip()}") from None
            if not seconds > 0 or clocks < 1:
                raise measure.MeasureError("rusage gave no time or the run no clock")
            return seconds / clocks
    raise measure.MeasureError("the log holds no 'Transient analysis time' line")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["loop", "ripple", "wake", "step", "offset", "power", "pdcurrent"])
    parser.add_argument("--data", help="waveform file (default: $SIGNOFF_DIR/MODE.dat)")
    parser.add_argument("--logic-rail", type=float, default=None, help="VDDL in volts (default: $SIGNOFF_VDDL)")
    parser.add_argument("--supply", type=float, default=None, help="VDD in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--window", type=int, default=256)
    parser.add_argument("--decimator", help="decimator replay file, levels as fractions of VDDL (loop)")
    parser.add_argument("--last", type=int, default=48, help="clocks at the end taken as settled")
    parser.add_argument("--step-clock", type=int, default=32)
    parser.add_argument("--settle", type=float, default=200e-6, help="seconds skipped before PD current")
    parser.add_argument("--log", help="ngspice log with the rusage lines (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    def setting(value, variable):
        if value is not None:
            return value
        if variable not in os.environ:
            raise measure.MeasureError(f"{variable} is not set")
        return float(os.environ[variable])

    data = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.mode}.dat")
    rail = setting(args.logic_rail, "SIGNOFF_VDDL")
    supply = setting(args.supply, "SIGNOFF_VDD")
    waves = Waveforms(data)
    print(f"reading {data}", flush=True)
    if args.mode == "loop":
        if not args.decimator:
            raise measure.MeasureError("the loop figures need --decimator")
        replay = args.decimator if os.path.isabs(args.decimator) else os.path.join(os.path.dirname(data), args.decimator)
        figures = loop_figures(waves, rail, supply, args.window, Waveforms(replay), 0.5)
    elif args.mode == "ripple":
        figures = ripple_figures(waves, rail, supply, args.last)
    elif args.mode == "wake":
        figures = wake_figures(waves, rail, supply, args.last)
    elif args.mode == "step":
        figures = step_figures(waves, rail, supply, args.last, args.step_clock)
    elif args.mode == "offset":
        figures = offset_figures(waves, rail, supply, args.last)
    elif args.mode == "power":
        figures = power_figures(waves, rail, supply, args.last)
    else:
        figures = pdcurrent_figures(waves, rail, args.settle)
    if args.mode != "pdcurrent":
        log = Path(args.log or os.path.join(os.path.dirname(data), "run.log"))
        if not log.is_file():
            raise measure.MeasureError(f"{log}: no ngspice log to take the CPU time from")
        figures["cpu_per_clock_s"] = cpu_per_clock(log.read_text(), active_clocks(waves, rail))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
