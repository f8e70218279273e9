"""Trim of the packet currents: one-point calibration, then a binary search.

The calibration runs the whole loop at +15 nA and -15 nA with the nominal
codes and counts between two packets of the same polarity, which gives the
loop's own source and sink packet currents. The search then walks each code,
most significant bit first, on the output stage's table of packet current
against code, scaled by the calibration, and ends by comparing the two
nearest codes. Runs at +10 nA and -10 nA with the found codes give the gain
error. Trim is done at 37 C.
"""

import argparse
import concurrent.futures
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cupril import loopbench, measure, spice

TARGET = 30e-9
NOMINAL_CODE = 9
CODES = range(16)
TRIM_TEMPERATURE = 37.0
CALIBRATION_CURRENT = 15e-9
VERIFICATION_CURRENT = 10e-9
SETTLE_CLOCKS = 48
COUNT_CLOCKS = 128
PERIOD = 20e-6
RELEASE = 95e-6
READY_CLOCKS = 70


class TrimError(RuntimeError):
    """A trim step that cannot give its answer."""


@dataclass
class Count:
    applied: float
    source_packets: int
    sink_packets: int
    clocks: int

    def counted(self, source_current=TARGET, sink_current=TARGET):
        return (self.source_packets * source_current - self.sink_packets * sink_current) / self.clocks


def packet_currents(positive, negative):
    """Source and sink packet currents from one count at each polarity."""
    matrix = np.array([[positive.source_packets, -positive.sink_packets],
                       [negative.source_packets, -negative.sink_packets]], dtype=float)
    charge = np.array([positive.applied * positive.clocks, negative.applied * negative.clocks])
    if abs(np.linalg.det(matrix)) < 0.5:
        raise TrimError("calibration counts do not separate the two polarities")
    source, sink = np.linalg.solve(matrix, charge)
    if source <= 0 or sink <= 0:
        raise TrimError(f"calibration gave a packet current that is not positive: {source}, {sink}")
    return float(source), float(sink)


def search(table, scale, target=TARGET):
    """Code whose scaled current is nearest the target, most significant bit first.

    table maps code to packet current and must rise with the code.
    """
    values = [table[code] * scale for code in CODES]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TrimError("packet current does not rise with the code")
    code = 0
    for bit in (8, 4, 2, 1):
        if values[code | bit] <= target:
            code |= bit
    nearest = [code] + ([code + 1] if code < 15 else [])
    return min(nearest, key=lambda one: abs(values[one] - target))


def count_window(waves, polarity, logic_rail, supply, settle=SETTLE_CLOCKS, clocks=COUNT_CLOCKS):
    """Count between two packets of one polarity, once the loop has settled after ready."""
    timing = loopbench.Clocks(waves, logic_rail)
    skip = loopbench.ready_clock(waves, timing, supply) - 1 + settle
    source, sink = loopbench.packet_streams(waves, timing, logic_rail)
    first, last = measure.same_polarity_window(source[skip:], sink[skip:], polarity, clocks)
    first_clock, last_clock = skip + first + 1, skip + last + 1
    applied = measure.mean_between(waves.time, waves.column("i(vwe)"),
                                   timing.edge(first_clock), timing.edge(last_clock))
    return Count(applied, int(source[first_clock:last_clock].sum()),
                 int(sink[first_clock:last_clock].sum()), last_clock - first_clock)


def re_error_by_clock(waves, logic_rail):
    timing = loopbench.Clocks(waves, logic_rail)
    error = timing.before_edges(waves, "v(re)", 0.0) - timing.before_edges(waves, "v(refpin)", 0.0)
    return timing, error


class TransistorBackend:
    """Whole-circuit and block runs in ngspice at the sign-off corner."""

    def __init__(self, folder, header, netlist, logic_rail, supply):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.logic_rail = logic_rail
        self.supply = supply

    def loop(self, name, current, code_p, code_n, clocks, temperature, ramp=(0.0, 0.0, 0.0)):
        """Whole loop at a faradaic current, plus a ramp (start, rate, duration)."""
        stop = RELEASE + (READY_CLOCKS + clocks + 2) * PERIOD
        body = f"""* trim loop run {name}
.param i_f={current:g} code_p={code_p} code_n={code_n}
.param pd_release={RELEASE:g} pd_enter=1 pd_wake=2 vref_time=1 vref_step=0
.param ramp_start={ramp[0]:g} ramp_rate={ramp[1]:g} ramp_time={ramp[2]:g} hold_level=0.3
.include benches/drivers.spice
.include benches/options.spice
.control
save v(clk) v(pd) v(re) v(refpin) i(vwe) v(dp) v(dn) v(xmacro.ready)
tran 0.5u {stop:g} 0 1u
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(clk) v(pd) v(re) v(refpin) i(vwe) v(dp) v(dn) v(xmacro.ready)
.endc
.end
"""
        spice.run(self.folder / name, name, body, spice.header_text(self.header, temperature), self.netlist)
        return loopbench.Waveforms(self.folder / name / f"{name}.dat")

    def table(self, temperature):
        """Packet current against code for both arrays, from the output-stage bench."""
        name = f"table_{temperature:g}".replace("-", "m")
        body = (spice.ROOT / "benches" / "outstage.spice").read_text()
        log = spice.run(self.folder / name, name, body, spice.header_text(self.header, temperature), self.netlist)
        found = spice.figures(log)
        try:
            source = {code: found[f"ip_code_{code}"] * 1e-9 for code in CODES}
            sink = {code: found[f"in_code_{code}"] * 1e-9 for code in CODES}
        except KeyError as missing:
            raise TrimError(f"output-stage bench printed no {missing}") from None
        return source, sink


def calibrate(backend, temperature):
    """Source and sink packet currents of the loop at the nominal codes."""
    jobs = {"calibrate_source": (CALIBRATION_CURRENT, "source"), "calibrate_sink": (-CALIBRATION_CURRENT, "sink")}
    counts = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(backend.loop, name, current, NOMINAL_CODE, NOMINAL_CODE,
                                     SETTLE_CLOCKS + COUNT_CLOCKS + 40, temperature)
                   for name, (current, _) in jobs.items()}
        for name, (_, polarity) in jobs.items():
            counts[polarity] = count_window(futures[name].result(), polarity, backend.logic_rail, backend.supply)
    return counts["source"], counts["sink"]


def find_codes(backend):
    positive, negative = calibrate(backend, TRIM_TEMPERATURE)
    source_current, sink_current = packet_currents(positive, negative)
    print(f"trim: loop packet currents at the nominal codes {source_current * 1e9:.3f} nA source, "
          f"{sink_current * 1e9:.3f} nA sink", flush=True)
    source_table, sink_table = backend.table(TRIM_TEMPERATURE)
    code_p = search(source_table, source_current / source_table[NOMINAL_CODE])
    code_n = search(sink_table, sink_current / sink_table[NOMINAL_CODE])
    print(f"trim: codes {code_p} source, {code_n} sink", flush=True)
    untrimmed = [measure.count_error_pct(count.counted(), count.applied) for count in (positive, negative)]
    return code_p, code_n, untrimmed, (source_table, sink_table)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise TrimError("no values to choose from")
    return max(values, key=abs)


def trim_bench(backend):
    code_p, code_n, untrimmed, (source_table, sink_table) = find_codes(backend)

    # Verify with the found codes
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {polarity: pool.submit(backend.loop, f"verify_{polarity}", sign * VERIFICATION_CURRENT,
                                         code_p, code_n, SETTLE_CLOCKS + COUNT_CLOCKS + 40, TRIM_TEMPERATURE)
                   for polarity, sign in (("source", 1), ("sink", -1))}
        for polarity, future in futures.items():
            count = count_window(future.result(), polarity, backend.logic_rail, backend.supply)
            errors.append(measure.count_error_pct(count.counted(), count.applied))

    # Drift of the packet currents from 0 C to 60 C with the found codes
    cold_source, cold_sink = backend.table(0.0)
    hot_source, hot_sink = backend.table(60.0)
    drift = [100 * (hot_source[code_p] - cold_source[code_p]) / source_table[code_p],
             100 * (hot_sink[code_n] - cold_sink[code_n]) / sink_table[code_n]]
    return {
        "gain_error_pct": worst(errors),
        "gain_error_source_pct": errors[0],
        "gain_error_sink_pct": errors[1],
        "untrimmed_error_pct": worst(untrimmed),
        "drift_pct": worst(drift),
        "code_p": code_p,
        "code_n": code_n,
    }


def largest_current(waves, logic_rail, supply, ramp_start, rate, limit):
    """Applied current at the last clock before |RE - VREF| first exceeds the limit."""
    timing, error = re_error_by_clock(waves, logic_rail)
    ready = timing.edge(loopbench.ready_clock(waves, timing, supply))
    if ready > ramp_start:
        raise measure.MeasureError(f"ready comes {(ready - ramp_start) * 1e6:.0f} us after the ramp starts")
    times = timing.edges
    inside_ramp = times >= ramp_start
    beyond = np.nonzero(inside_ramp & (np.abs(error) > limit))[0]
    current = measure.sample(waves.time, waves.column("i(vwe)"), times)
    if beyond.size == 0:
        return float(np.max(np.abs(current[inside_ramp]))), True
    if beyond[0] == 0 or not inside_ramp[beyond[0] - 1]:
        raise measure.MeasureError("RE is outside the limit when the ramp starts")
    return float(abs(current[beyond[0] - 1])), False


def range_bench(backend, temperature, limit=20e-3, top=30e-9, clocks=150):
    code_p, code_n, _, _ = find_codes(backend)
    start = RELEASE + (READY_CLOCKS + SETTLE_CLOCKS) * PERIOD
    rate = (top - CALIBRATION_CURRENT) / (clocks * PERIOD)
    figures = {"code_p": code_p, "code_n": code_n}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {polarity: pool.submit(backend.loop, f"range_{polarity}", sign * CALIBRATION_CURRENT,
                                         code_p, code_n, SETTLE_CLOCKS + clocks + 8, temperature,
                                         (start, sign * rate, clocks * PERIOD))
                   for polarity, sign in (("source", 1), ("sink", -1))}
        for polarity, future in futures.items():
            reach, held = largest_current(future.result(), backend.logic_rail, backend.supply, start, rate, limit)
            figures[f"{polarity}_na"] = reach * 1e9
            figures[f"{polarity}_held_to_end"] = int(held)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["trim", "range"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        backend = TransistorBackend(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                    float(os.environ["SIGNOFF_VDDL"]), float(os.environ["SIGNOFF_VDD"]))
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise TrimError(f"{missing} is not set; run this under the sign-off tool") from None
    figures = trim_bench(backend) if args.bench == "trim" else range_bench(backend, temperature)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, measure.MeasureError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
