# ---------------------------------------------------------------------------
# cost.py   CPU seconds of each bench on the extracted netlist
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

from wimtherm import design

TEMP = re.compile(r"^\.temp (\S+)$", re.MULTILINE)
VDD  = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)


class CostError(RuntimeError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rerun(bench, run):
    """CPU seconds of one run of a bench, repeated on the header and cells signoff gave it."""
    header = (run / "header.spice").read_text()
    temp, vdd = TEMP.search(header), VDD.search(header)
    if not (temp and vdd):
        raise CostError(f"{run}: no temperature or supply in header.spice")
    with tempfile.TemporaryDirectory(prefix="wimtherm-cost-") as folder:
        environment = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"),
                           SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_TEMP=temp.group(1),
                           SIGNOFF_VDD=vdd.group(1), SIGNOFF_DIR=folder)
        before = children_cpu()
        done = subprocess.run([sys.executable, "-m", f"wimtherm.benches.{bench}"], cwd=design.ROOT,
                              env=environment, capture_output=True, text=True)
        spent = children_cpu() - before
    if done.returncode != 0:
        raise CostError(f"{run}: the bench exited with {done.returncode}: {done.stderr.strip()}")
    return spent


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU of each bench, from a few repeated runs of a signoff run")
    parser.add_argument("folder", help="signoff folder of the run, such as build/signoff/thermal_frontend")
    parser.add_argument("--runs", type=int, default=3, help="runs repeated per bench")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    args = parser.parse_args(argv)

    spec = Path(args.folder) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} holds no bench runs")
    total = 0.0
    print("| bench | runs | CPU s per run (median of repeated) | CPU min |")
    print("|---|---:|---:|---:|")
    for bench in sorted(path.name for path in spec.iterdir() if path.is_dir()):
        if args.bench and bench not in args.bench:
            continue
        runs = sorted(path for path in (spec / bench).iterdir() if path.is_dir())
        if not runs:
            raise CostError(f"{spec / bench} holds no runs")
        step = max(1, len(runs) // args.runs)
        chosen = runs[::step][:args.runs]
        each = statistics.median(rerun(bench, run) for run in chosen)
        total += each * len(runs)
        print(f"| {bench} | {len(runs)} | {each:.2f} | {each * len(runs) / 60:.1f} |")
    print(f"| all benches | | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        sys.exit(1)
