"""Fine-step record of the loop benches"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FINE_OPTIONS = """* simulator options of the fine-step record (written by cupril/fine_record.py)
.options method=gear reltol=1e-4 chgtol=1e-16
"""
COARSE_STEP = re.compile(r"^(tran 0\.5u \S+ 0 )1u$", re.M)
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
BENCHES = ("loop", "ripple", "step", "wake", "power")


class RecordError(Exception):
    pass


def rows(text):
    """Row name, verdict and figure text of every row line that signoff sim printed."""
    found = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line.strip())
        if not match:
            raise RecordError(f"unreadable row line: {line.strip()}")
        found.append(match.groups())
    if not found:
        raise RecordError("signoff sim printed no row")
    return found


def fine_deck(text):
    """The deck with its first loop transient limited to 0.1 us steps."""
    fine, count = COARSE_STEP.subn(r"\g<1>0.1u", text, count=1)
    if count != 1:
        raise RecordError("no 'tran 0.5u STOP 0 1u' line to refine")
    return fine


def allow_minutes(config, bench, minutes):
    """The configuration with one bench's time-out set, for runs longer than CI's."""
    match = re.search(rf'^\[\[bench\]\]\nname = "{re.escape(bench)}"\ndeck = "[^"\n]+"\n', config, flags=re.M)
    if not match:
        raise RecordError(f"no bench entry {bench} in the configuration")
    start, head = match.start(), match.group(0)
    end = config.find("\n\n", start)
    end = len(config) if end < 0 else end + 1
    body = re.sub(r"^minutes = \d+\n", "", config[start + len(head):end], flags=re.M)
    return config[:start] + head + f"minutes = {minutes}\n" + body + config[end:]


def prepare(tree):
    """Copy the project without its build and history, then refine the copy's options and decks."""
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    shutil.copytree(ROOT / "build" / "cosim", tree / "build" / "cosim")
    (tree / "benches" / "options.spice").write_text(FINE_OPTIONS)
    config = tree / "signoff" / "cupril.toml"
    text = config.read_text()
    for bench in BENCHES:
        deck = tree / "benches" / f"{bench}.spice"
        deck.write_text(fine_deck(deck.read_text()))
        text = allow_minutes(text, bench, 240)
    config.write_text(text)


def sim_rows(command, cwd, log, keys):
    """Run one signoff sim, keep its output in a log, and return its rows under the given keys."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    try:
        return [(*keys, *row) for row in rows(result.stdout)]
    except RecordError as error:
        return [(*keys, "-", "run failed", str(error))]


def run(tree, bench, corner, out):
    """One bench at one corner through signoff sim in the refined copy."""
    folder = out / f"{bench}_{corner}"
    print(f"fine record: {bench} at {corner} started", flush=True)
    found = sim_rows(["signoff", "sim", "signoff/cupril.toml", bench, "--corner", corner, "--out", str(folder), "-j", "1"],
                     tree, out / f"{bench}_{corner}.log", (bench, corner))
    print(f"fine record: {bench} at {corner} done", flush=True)
    return found


def write_table(path, title, keys, results, name):
    """Write the rows of every run under a title line, and return 1 if a run failed."""
    table = ROOT / path
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as handle:
        handle.write(title + "\n")
        writer = csv.writer(handle)
        writer.writerow([*keys, "row", "verdict", "figure"])
        for result in results:
            writer.writerows(result)
    print(f"{name}: {sum(len(result) for result in results)} rows written to {path}")
    failed = [row for result in results for row in result if row[len(keys) + 1] == "run failed"]
    for row in failed:
        print(f"{name}: {' at '.join(row[:len(keys)])} failed: {row[-1]}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=",".join([f"{bench}@slow_cold" for bench in BENCHES] + ["loop@typical", "loop@fast_hot"]),
                        help="BENCH@CORNER, with commas between them")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", default="doc/records/fine_loop.csv")
    args = parser.parse_args(argv)

    jobs = [tuple(run.split("@")) for run in args.runs.split(",")]
    if any(len(job) != 2 or job[0] not in BENCHES for job in jobs):
        raise RecordError(f"runs must be BENCH@CORNER with a bench of {', '.join(BENCHES)}: {args.runs}")

    build = ROOT / "build" / "fine"
    tree = build / "tree"
    out = build / "runs"
    prepare(tree)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(tree, job[0], job[1], out), jobs))

    return write_table(args.table, "# Generated by cupril/fine_record.py (make fine-loop): schematic, reltol 1e-4, "
                       "chgtol 1e-16, 0.1 us steps", ["bench", "corner"], results, "fine record")


if __name__ == "__main__":
    sys.exit(main())
