# ---------------------------------------------------------------------------
# crossings.py   benches at the corner crossings beside the locked corners
# ---------------------------------------------------------------------------

import importlib
import math
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wimtherm.benches import accuracy, common
from wimtherm.spice.deck import CORNERS, Corner

ROOT    = Path(__file__).resolve().parents[2]
FOLDER  = ROOT / "build" / "crossings"
WORKERS = 3
SWEEP   = (20, 35, 50)

TROUBLE = re.compile(r"doAnalyses: (\w+):\s+(.*?)[;:] trouble with ([\w.]+)")
LOST    = re.compile(r"vector result_(\w+) is not available")


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: Corner
    role:   str


POINTS = [
    Point(CORNERS["tt"],         "locked"),
    Point(CORNERS["ss"],         "locked, crossing 1"),
    Point(CORNERS["ff"],         "locked"),
    Point(CORNERS["ff_hbt_wcs"], "locked"),
    Point(CORNERS["ss_hbt_bcs"], "locked"),
    Point(Corner("ff_1v08",     "ff", 1.08, 50, "bcs", "bcs", "bcs"), "crossing 2"),
    Point(Corner("ss_bcs_cold", "ss", 1.08, 20, "bcs", "bcs", "bcs"), "crossing 3"),
    Point(Corner("ss_bcs_hot",  "ss", 1.32, 50, "bcs", "bcs", "bcs"), "crossing 3"),
    Point(Corner("ff_wcs_cold", "ff", 1.08, 20, "wcs", "wcs", "wcs"), "crossing 3"),
    Point(Corner("ff_wcs_hot",  "ff", 1.32, 50, "wcs", "wcs", "wcs"), "crossing 3"),
]


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name:    str
    figure:  str
    low:     float
    high:    float
    form:    str
    stretch: bool = False


BENCHES = [
    Bench("accuracy",     "error_c",    -0.5,      0.5,  ".4f"),
    Bench("supply",       "current_ua", -math.inf, 6.0,  ".3f"),
    Bench("vdd_shift",    "shift_c",    -0.5,      0.5,  ".4f"),
    Bench("settling",     "time_us",    -math.inf, 50.0, ".2f"),
    Bench("sampled_load", "error_c",    -0.1,      0.1,  ".2e"),
    Bench("noise",        "reading_c",  -math.inf, 0.1,  ".4f"),
    Bench("powerdown",    "leakage_na", -math.inf, 10.0, ".3f", stretch=True),
    Bench("dvbe",         "error_pct",  -1.0,      1.0,  ".3f", stretch=True),
]
ACCURACY = BENCHES[0]


@dataclass
class Result:
    value:   object = None
    failure: str = ""


def measurer(bench):
    """The bench's measure function, or None while its module is not written yet."""
    try:
        module = importlib.import_module(f"wimtherm.benches.{bench.name}")
    except ModuleNotFoundError as error:
        if error.name != f"wimtherm.benches.{bench.name}":
            raise
        return None
    return getattr(module, "measure", None)


def sweep(setup):
    return accuracy.errors(setup, SWEEP)


def describe(error):
    """First line of the message, with the failed analysis and the first lost value from the log."""
    text = str(error).splitlines()[0] if str(error) else ""
    parts = [f"{type(error).__name__}: {text}"]
    lines = getattr(error, "lines", [])
    trouble = next((match for match in map(TROUBLE.search, lines) if match), None)
    if trouble:
        analysis, reason, device = trouble.groups()
        parts.append(f"{analysis} {reason.lower()} at {device}")
    lost = next((match for match in map(LOST.search, lines) if match), None)
    if lost:
        parts.append(f"first lost value {lost.group(1)}")
    return ", ".join(parts).replace("|", "/")


def run(function, point, name):
    folder = FOLDER / point.corner.name / name
    setup = common.own_setup(point.corner, folder)
    # Every exception, a crash included, becomes the result of its cell, so that a run
    # that did not finish can never be read as a pass.
    try:
        return Result(function(setup))
    except Exception as error:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "failure.txt").write_text(f"{type(error).__name__}: {error}\n")
        return Result(failure=describe(error))


# ---------------------------------------------------------------------------
# Judgement and formatting
# ---------------------------------------------------------------------------

def met(bench, value):
    return bench.low <= value <= bench.high


def badness(bench, value):
    """How far a figure leans toward its limit; a failed run ranks above every figure."""
    if value is None:
        return math.inf
    if bench.low == -math.inf:
        return value / bench.high
    return abs(value) / bench.high


def worst_point(bench, points, results):
    """The point whose figure leans farthest toward the limit. A tie keeps the first."""
    if not points:
        raise ValueError(f"no points to judge {bench.name} on")
    return max(points, key=lambda point: badness(bench, results[point.corner.name, bench.name].value))


def limit(bench):
    text = f"<= {bench.high:g}" if bench.low == -math.inf else f"+/-{bench.high:g}"
    return text + (" (stretch)" if bench.stretch else "")


def cell(bench, result):
    if result is None:
        return "not run"
    if result.failure:
        return "failed: " + result.failure
    mark = "" if met(bench, result.value) else " MISS"
    return f"{result.value:{bench.form}}{mark}"


def sweep_cells(result):
    if result.failure:
        return ["no value"] * len(SWEEP) + ["failed: " + result.failure]
    return [cell(ACCURACY, Result(result.value[temp])) for temp in SWEEP] + ["complete"]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "wimtherm", "design"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.splitlines()
    changed = sorted(line[3:] for line in status if line[3:].endswith((".py", ".toml")))
    listed = ", ".join(f"{path} ({blob(path)})" for path in changed)
    return commit + (" with uncommitted files " + listed if changed else "")


def blob(path):
    if not (ROOT / path).is_file():
        return "deleted"
    return "blob " + subprocess.run(["git", "hash-object", path], cwd=ROOT, capture_output=True, text=True,
                                    check=True).stdout.strip()[:7]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    start_wall, start_cpu = time.perf_counter(), cpu_seconds()
    before = provenance()
    functions = {bench.name: measurer(bench) for bench in BENCHES}
    jobs = [(point, bench.name, functions[bench.name]) for point in POINTS for bench in BENCHES
            if functions[bench.name] is not None]
    jobs += [(point, "accuracy_sweep", sweep) for point in POINTS]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(point.corner.name, name): pool.submit(run, function, point, name)
                   for point, name, function in jobs}
        results = {key: future.result() for key, future in futures.items()}

    after = provenance()
    if after != before:
        print(f"the tree changed during the run, from commit {before} to commit {after}\n")
    else:
        print(f"commit {after}\n")

    # corners
    rows = [[point.corner.name, point.role, point.corner.process,
             f"{point.corner.res}/{point.corner.cap}/{point.corner.hbt}",
             f"{point.corner.vdd:.2f}", f"{point.corner.temp:g}"] for point in POINTS]
    print("\n".join(table(["corner", "role", "MOS", "R/C/HBT", "VDD (V)", "temp (C)"], rows)) + "\n")

    # figures per corner
    header = ["corner"] + [f"{bench.name}.{bench.figure} ({limit(bench)})" for bench in BENCHES]
    rows = [[point.corner.name] + [cell(bench, results.get((point.corner.name, bench.name)))
                                   for bench in BENCHES] for point in POINTS]
    print("\n".join(table(header, rows)) + "\n")

    # accuracy at three temperatures
    header = ["corner"] + [f"error at {temp} C ({limit(ACCURACY)})" for temp in SWEEP] + ["run"]
    rows = [[point.corner.name] + sweep_cells(results[point.corner.name, "accuracy_sweep"]) for point in POINTS]
    print("\n".join(table(header, rows)) + "\n")

    # worst locked corner and worst crossing
    rows = []
    for bench in BENCHES:
        if functions[bench.name] is None:
            rows.append([bench.name, limit(bench), "not run", "not run"])
            continue
        worst = []
        for role in ("locked", "crossing"):
            group = [point for point in POINTS if role in point.role]
            point = worst_point(bench, group, results)
            worst.append(f"{cell(bench, results[point.corner.name, bench.name])} at {point.corner.name}")
        rows.append([bench.name, limit(bench), *worst])
    print("\n".join(table(["bench", "limit", "worst locked corner", "worst crossing"], rows)))

    missing = [bench.name for bench in BENCHES if functions[bench.name] is None]
    if missing:
        print("\nnot run, no measure function yet: " + ", ".join(missing))

    print(f"\n{len(jobs)} bench runs, {time.perf_counter() - start_wall:.0f} s wall, "
          f"{cpu_seconds() - start_cpu:.0f} s CPU")


if __name__ == "__main__":
    main()
