#!/usr/bin/env python3
"""Decimator layout figures from the stock flow."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = Path("reports/ihp-sg13g2/decimator/base")
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^figure (\w+) (\w+) (\S+)\s*$")
DERATE = re.compile(r"^\s*set_timing_derate\s+(.*)$")


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations in the detailed router's DRC report; an empty report means none."""
    return len(re.findall(r"(?m)^\s*violation type:", text))


def figures(text):
    """{(name, corner): value} from the 'figure NAME CORNER VALUE' lines of the report step."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key = (match[1], match[2])
        if key in found:
            raise FlowError(f"figure {key[0]} at {key[1]} is printed twice")
        try:
            value = float(match[3])
        except ValueError:
            raise FlowError(f"unreadable figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"figure {key[0]} at {key[1]} is {match[3]}")
        found[key] = value
    return found


def derate_pct(sdc):
    """The smallest derate, in percent, that covers cell and net delays both early and late.

    Lines restricted to rise, fall, clock, data, checks or some objects cover nothing here.
    """
    covered = {}
    for line in sdc.splitlines():
        match = DERATE.match(line)
        if not match:
            continue
        words = match[1].split()
        numbers = [word for word in words if re.fullmatch(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", word)]
        flags = {word.lstrip("-") for word in words if word.startswith("-")}
        if len(numbers) != 1 or len(words) != len(flags) + 1:
            continue
        if flags & {"rise", "fall", "clock", "data", "cell_check"}:
            continue
        kinds = flags & {"cell_delay", "net_delay"} or {"cell_delay", "net_delay"}
        for sense in flags & {"early", "late"}:
            factor = float(numbers[0])
            margin = (1 - factor) if sense == "early" else (factor - 1)
            for kind in kinds:
                covered[(kind, sense)] = 100 * margin
    needed = [(kind, sense) for kind in ("cell_delay", "net_delay") for sense in ("early", "late")]
    if any(key not in covered for key in needed):
        return 0.0
    return round(min(covered[key] for key in needed), 6)


def results(work):
    """The five figures from the reports of one flow run in work."""
    reports = work / REPORTS
    drc = route_violations(read(reports / "5_route_drc.rpt"))
    found = figures(read(reports / "figures.log"))
    wanted = [(name, corner) for name in ("setup_slack_s", "hold_slack_s") for corner in CORNERS]
    wanted += [("power_w", "typ"), ("antenna_nets", "final")]
    if missing := [f"{name} at {corner}" for name, corner in wanted if (name, corner) not in found]:
        raise FlowError(f"the report step printed no {', '.join(missing)}")
    antennas = found[("antenna_nets", "final")]
    if antennas != int(antennas) or antennas < 0:
        raise FlowError(f"antenna count {antennas} is not a count")
    return {
        "violations": drc + int(antennas),
        "setup_slack_ns": round(min(found[("setup_slack_s", corner)] for corner in CORNERS) * 1e9, 4),
        "hold_slack_ns": round(min(found[("hold_slack_s", corner)] for corner in CORNERS) * 1e9, 4),
        "derate_pct": derate_pct(read(reports / "figures.sdc")),
        "power_nw": round(found[("power_w", "typ")] * 1e9, 3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last flow/run.sh")
    options = parser.parse_args(argv)

    try:
        if not options.reports_only:
            log = WORK.parent / "flow.log"
            progress(f"running flow/run.sh, log in {log}")
            with open(log, "w") as stream:
                done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=stream,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            if done.returncode != 0:
                raise FlowError(f"flow/run.sh exited with {done.returncode}; see {log}")
        progress(f"reading reports in {WORK / REPORTS}")
        values = results(WORK)
    except (FlowError, OSError) as error:
        print(f"flow: bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
