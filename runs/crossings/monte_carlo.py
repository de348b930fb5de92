# ---------------------------------------------------------------------------
# monte_carlo.py   reading-error mismatch at the ff MOS, wcs crossing
# ---------------------------------------------------------------------------

import argparse
import csv
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from wimtherm import readout
from wimtherm.benches import accuracy, common
from wimtherm.sizing import stages
from wimtherm.spice import deck, runner

from runs.crossings.crossings import ROOT, cpu_seconds, provenance

FOLDER    = ROOT / "build" / "crossings" / "monte_carlo"
EXTRACTED = ROOT / "build" / "crossings" / "extracted" / "thermal_frontend.spice"
WORKERS   = 3
TEMPS     = (20, 50)
LIMIT_C   = 0.5

CROSSING = deck.Corner("ff_wcs_hot", "ff", 1.32, 50, "wcs", "wcs", "wcs")
CORNERS  = {CROSSING.name: CROSSING, **deck.CORNERS}
VIEWS    = ("schematic", "extracted")


class MonteCarloError(RuntimeError):
    pass


@dataclass
class Sample:
    seed:    object
    errors:  dict = field(default_factory=dict)
    note:    str = ""
    failure: str = ""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def setup_for(view, corner, folder, seed, netlist_text):
    setup = common.own_setup(corner, folder, seed=seed)
    return replace(setup, netlist=netlist_text) if view == "extracted" else setup


def extracted_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing. Write it with `PDK=ihp-sg13g2 signoff extract "
                              f"signoff/thermal_frontend.toml thermal_frontend --to {path.parent}`")
    text = path.read_text()
    if ".subckt thermal_frontend " not in text.lower():
        raise MonteCarloError(f"{path} holds no thermal_frontend subcircuit")
    return text


def run_sample(view, corner, seed, temps, netlist_text, folder):
    """Reading error of one die at each temperature, trim included, in one ngspice process.

    A die that gives no reading gets the accuracy bench's failing figure at every temperature.
    """
    sample = Sample(seed)
    setup = setup_for(view, corner, folder, seed, netlist_text)
    try:
        sample.errors = accuracy.errors(setup, temps)
    except readout.OutOfRange as error:
        sample.errors = {temp: common.ABSOLUTE_ZERO_C - temp for temp in temps}
        sample.note = f"no reading: {error}"
    except (runner.SimulationError, common.BenchError, readout.ReadoutError) as error:
        sample.failure = f"{type(error).__name__}: {str(error).splitlines()[0]}"
    return sample


def run_all(view, corner, seeds, temps, netlist_text, folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_sample, view, corner, seed, temps, netlist_text,
                               folder / ("nominal" if seed is None else f"sample{seed}"))
                   for seed in seeds]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    mean:    float
    sigma:   float
    low:     float
    high:    float
    worst:   float
    lowest:  float
    highest: float
    below:   int
    above:   int


def past(values, low, high):
    """How many values lie below low and how many above high. A value on a limit is within."""
    values = common.finite(values)
    return sum(value < low for value in values), sum(value > high for value in values)


def summarise(values, limit=LIMIT_C):
    values = common.finite(values)
    low, high = stages.three_sigma_bounds(values)
    below, above = past(values, -limit, limit)
    return Summary(statistics.mean(values), statistics.stdev(values), low, high,
                   stages.three_sigma_worst(values), min(values), max(values), below, above)


def sample_errors(samples, temp):
    """Errors of every sample at one temperature. A failed sample leaves no statistic."""
    failed = [sample for sample in samples if sample.failure]
    if failed:
        raise MonteCarloError(f"{len(failed)} of {len(samples)} samples failed, first seed "
                              f"{failed[0].seed}: {failed[0].failure}")
    missing = [sample.seed for sample in samples if temp not in sample.errors]
    if missing:
        raise MonteCarloError(f"no error at {temp} C for seeds {missing}")
    return [sample.errors[temp] for sample in samples]


def correlation(samples, first, second):
    """Correlation of the errors of the same samples at two temperatures."""
    try:
        return statistics.correlation(sample_errors(samples, first), sample_errors(samples, second))
    except statistics.StatisticsError as error:
        raise MonteCarloError(f"no correlation of {first} C and {second} C: {error}") from None


def largest_split_difference(joined, apart):
    """Largest difference between samples run at every temperature at once and, per temperature, apart."""
    differences = []
    for temp, alone in apart.items():
        for together, single in zip(joined, alone, strict=True):
            if together.seed != single.seed or together.failure or single.failure or temp not in single.errors:
                raise MonteCarloError(f"split check of seed {together.seed} at {temp} C has no pair of results")
            differences.append(abs(together.errors[temp] - single.errors[temp]))
    return max(common.finite(differences))


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def write_values(path, samples, temps):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed"] + [f"error_{temp}c" for temp in temps] + ["note"])
        for sample in samples:
            writer.writerow([sample.seed] + [f"{sample.errors[temp]:.6f}" for temp in temps] + [sample.note])


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(description="reading-error Monte Carlo at ff MOS, wcs R, C and HBT, 1.32 V")
    parser.add_argument("--view", choices=VIEWS, default="schematic")
    parser.add_argument("--corner", choices=sorted(CORNERS), default=CROSSING.name)
    parser.add_argument("--samples", type=int, default=30, help="seeds 1 to N, or 0 for the nominal die alone")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted netlist for --view extracted")
    parser.add_argument("--split", type=int, default=2,
                        help="seeds rerun with one process per temperature, to show the same dice")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        raise MonteCarloError(f"{args.samples} samples give no sigma")
    if not 1 <= args.workers <= WORKERS:
        raise MonteCarloError(f"{args.workers} workers; at most {WORKERS} ngspice runs may be active")

    start_wall, start_cpu = time.perf_counter(), cpu_seconds()
    before = provenance()
    corner = CORNERS[args.corner]
    netlist_text = extracted_netlist(args.netlist) if args.view == "extracted" else None
    folder = FOLDER / f"{corner.name}_{args.view}_{args.samples}"

    # nominal die and samples
    seeds = [None] + list(range(1, args.samples + 1))
    results = run_all(args.view, corner, seeds, TEMPS, netlist_text, folder, args.workers)
    nominal, samples = results[0], results[1:]
    if nominal.failure or nominal.note:
        raise MonteCarloError(f"nominal die: {nominal.failure or nominal.note}")

    # same dice, one process per temperature
    split_seeds = list(range(1, min(args.split, args.samples) + 1))
    apart = {temp: run_all(args.view, corner, split_seeds, (temp,), netlist_text, folder / f"split{temp}",
                           args.workers)
             for temp in TEMPS}
    joined = [sample for sample in samples if sample.seed in split_seeds]

    after = provenance()
    if after != before:
        print(f"the tree changed during the run, from commit {before} to commit {after}\n")
    else:
        print(f"commit {after}\n")
    print(f"{args.view}, {corner.name}: {corner.process} MOS, {corner.res}/{corner.cap}/{corner.hbt} R/C/HBT, "
          f"{corner.vdd:.2f} V, " + (f"seeds 1 to {args.samples}\n" if samples else "nominal die\n"))

    if samples:
        write_values(folder / "values.csv", samples, TEMPS)
        rows = []
        for temp in TEMPS:
            summary = summarise(sample_errors(samples, temp))
            rows.append([f"{temp}", f"{nominal.errors[temp]:+.4f}", f"{summary.mean:+.4f}", f"{summary.sigma:.4f}",
                         f"{summary.low:+.4f}", f"{summary.high:+.4f}", f"{summary.worst:+.4f}",
                         f"{summary.lowest:+.4f}", f"{summary.highest:+.4f}", f"{summary.below}", f"{summary.above}"])
        print(table(["temp (C)", "nominal (C)", "mean (C)", "sigma (C)", "mean - 3 sigma (C)", "mean + 3 sigma (C)",
                     "3 sigma, worse side (C)", "lowest (C)", "highest (C)", f"below -{LIMIT_C:g} C",
                     f"above +{LIMIT_C:g} C"], rows))
        for sample in samples:
            if sample.note:
                print(f"seed {sample.seed}: {sample.note}")
        print(f"\nerrors at {TEMPS[0]} C and {TEMPS[-1]} C correlate at "
              f"{correlation(samples, TEMPS[0], TEMPS[-1]):+.3f} over the samples")
    else:
        print(table(["temp (C)", "nominal (C)"], [[f"{temp}", f"{nominal.errors[temp]:+.5f}"] for temp in TEMPS]))

    if split_seeds:
        print(f"\nseeds {split_seeds[0]} to {split_seeds[-1]} with one process per temperature differ from the "
              f"joint run by at most {largest_split_difference(joined, apart):.2e} C")

    runs = len(seeds) + len(split_seeds) * len(TEMPS)
    print(f"\n{runs} ngspice run{'s' if runs != 1 else ''}, {time.perf_counter() - start_wall:.0f} s wall, "
          f"{cpu_seconds() - start_cpu:.0f} s CPU, run folders in {folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MonteCarloError as error:
        print(f"monte_carlo: {error}", file=sys.stderr)
        sys.exit(1)
