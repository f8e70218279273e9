#!/usr/bin/env python3
"""Decimator logic bench in Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/decimator.sv"]
MAIN = "decimator_tb"
RESET = "decimator_reset_tb"
SUMMARY = re.compile(r"^summary: (\w+)(?: (\S+))?\s*$")


class BenchError(Exception):
    pass


def progress(text):
    print(f"decimator: {text}", flush=True)


def summary(log, names):
    """Read the bench's summary lines into {name: int}; every name must be there once."""
    found = {}
    done = False
    for line in log.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        if name == "done" and value is None:
            done = True
        elif name == "timeout":
            raise BenchError(f"the bench hit its clock limit ({line.strip()})")
        elif name in names:
            if name in found:
                raise BenchError(f"'{name}' is printed twice")
            if value is None or not re.fullmatch(r"[-+]?\d+", value):
                raise BenchError(f"'{name}' has no integer value: {line.strip()!r}")
            found[name] = int(value)
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the log has no {', '.join(missing)}")
    if not done:
        raise BenchError("the bench did not reach its end")
    return found


def figures(main_log, reset_log):
    """The three figures from the main and reset bench logs."""
    main = summary(main_log, ["clocks", "mismatches", "first_valid_error"])
    reset = summary(reset_log, ["clocks", "checked", "reset_unknowns"])
    if main["clocks"] <= 0 or reset["checked"] <= 0:
        raise BenchError("a bench ran no clocks")
    return {
        "failures": main["mismatches"],
        "reset_unknowns": reset["reset_unknowns"],
        "first_valid_error": main["first_valid_error"],
    }


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(top, build, plusargs):
    """Compile one testbench with the RTL, run it and return its output."""
    image = build / f"{top}.vvp"
    sources = [str(ROOT / name) for name in RTL] + [str(ROOT / "tb" / f"{top}.sv")]
    progress(f"compiling {top}")
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *sources],
                          capture_output=True, text=True)
    (build / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")

    progress(f"running {top}")
    done = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (build / f"{top}.log").write_text(log)
    for line in log.splitlines():
        print(f"  {line}", flush=True)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {top}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, help="seed of the packet stream (the bench has a fixed default)")
    parser.add_argument("--build", type=Path, help="folder for the compiled benches and logs")
    options = parser.parse_args(argv)

    build = options.build or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "decimator")
    build.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+seed={options.seed}"] if options.seed is not None else []
    try:
        main_log = simulate(MAIN, build, plusargs)
        reset_log = simulate(RESET, build, [])
        values = figures(main_log, reset_log)
    except (BenchError, OSError) as error:
        print(f"decimator: bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
