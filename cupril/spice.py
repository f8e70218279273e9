"""Run ngspice decks for the command benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def header_text(path, temperature=None):
    """The corner's header, with its temperature replaced if asked."""
    text = Path(path).read_text()
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", text)
        if count != 1:
            raise SimulationError(f"{path}: expected one .temp line, found {count}")
    return text


def run(folder, name, body, header, netlist, timeout_minutes=60):
    """Write HEADER + NETLIST + body as folder/name.sp, run it, return its log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {kit / file}" for file in OSDI),
            f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    title, _, rest = body.partition("\n")
    deck = "\n".join([title, header, f".include {Path(netlist).resolve()}", rest])
    (folder / f"{name}.sp").write_text(deck)
    print(f"spice: running {name} in {folder}", flush=True)
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout_minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice did not finish") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)
              or "simulation(s) aborted" in line or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")
    return log


def figures(log):
    """Lines 'name = number' of a log, as a dict."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
