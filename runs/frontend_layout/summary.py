# ---------------------------------------------------------------------------
# summary.py   rows, faults and wiring of the front-end sign-off runs
# ---------------------------------------------------------------------------

import argparse
import json
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

from wimtherm.extract import wiring

NETS   = ("VBE1", "VBE2", "VP", "VPC")
WHERE  = re.compile(r"\) at (.*?)(?:;|$)")
SAMPLE = re.compile(r"^(\w+?)_temp_(\d+)_sample_(\d+)$")


class SummaryError(RuntimeError):
    pass


def report(folder):
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SummaryError(f"{path}: {error}") from None


def rows(run):
    """Row name to (worst figure, where, status) from the spec check of one run.

    A run on the schematic reports each row as ROW/schematic with the figure spec.ROW.schematic.
    """
    try:
        items = run["checks"]["spec"]["items"]
        figures = run["figures"]
    except KeyError as error:
        raise SummaryError(f"the report has no {error.args[0]}") from None
    found = {}
    for item in items:
        name = item["name"]
        if name.startswith("pending/") or name == "corners":
            continue
        if name.endswith("/schematic"):
            name, key = name[:-len("/schematic")], f"spec.{name[:-len('/schematic')]}.schematic"
        else:
            key = f"spec.{name}"
        if key not in figures:
            if f"spec.{name}.schematic" in figures or "has no layout yet" in item["text"]:
                continue
            raise SummaryError(f"row {name} has no figure")
        where = WHERE.search(item["text"])
        found[name] = (figures[key], where.group(1) if where else "", item["status"])
    for note in run["checks"]["spec"].get("notes", []):
        stretch = re.match(r"stretch row (\w+), (met|missed)(?: on the schematic)?: (\S+) .*?\) at (.*?);", note)
        if stretch:
            name, verdict, value, where = stretch.groups()
            found[name] = (float(value), where, f"stretch, {verdict}")
    return found


def monte_carlo(folder, bench="accuracy", figure="error_c"):
    """Corner to (temperature, mean - 3 sigma, mean + 3 sigma) of the bench's samples, worst temperature first."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise SummaryError(f"{runs}: no runs of {bench}")
    pattern = re.compile(rf"^{figure} = (\S+)$", re.MULTILINE)
    samples = defaultdict(list)
    for run in runs.iterdir():
        match = SAMPLE.match(run.name)
        if not match:
            continue
        found = pattern.findall((run / "command.log").read_text())
        if len(found) != 1:
            raise SummaryError(f"{run}: {len(found)} figures, one expected")
        samples[match.group(1), int(match.group(2))].append(float(found[0]))
    table = defaultdict(list)
    for (corner, temp), values in samples.items():
        if len(values) < 2:
            raise SummaryError(f"{corner} at {temp} C has {len(values)} sample")
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        table[corner].append((temp, mean - 3 * sigma, mean + 3 * sigma))
    return {corner: sorted(rows, key=lambda row: -max(abs(row[1]), abs(row[2])))
            for corner, rows in table.items()}


def faults(run):
    return {item["name"]: item["text"] for item in run["checks"].get("faults", {}).get("items", [])}


def wiring_table(folder, run):
    """Wiring capacitance (fF) of the named nets, after the netlist's total is checked against signoff's."""
    path = Path(folder) / "netlists" / "thermal_frontend.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SummaryError(f"{path}: {error}") from None
    total = sum(value for _, _, value in wiring.capacitors(text)) * 1e15
    reported = run["figures"].get("thermal_frontend.wiring_fF")
    if reported is None or abs(total / reported - 1) > 1e-3:
        raise SummaryError(f"the netlist holds {total:.4g} fF of wiring, signoff reports {reported}")
    totals = wiring.capacitance(text)
    return {net: wiring.of(totals, net) * 1e15 for net in NETS}, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the front-end sign-off runs")
    parser.add_argument("extracted", help="signoff folder of the run on the layout")
    parser.add_argument("schematic", help="signoff folder of the run on the schematic")
    args = parser.parse_args(argv)

    extracted, schematic = report(args.extracted), report(args.schematic)
    after, before = rows(extracted), rows(schematic)
    print("| row | schematic | at | extracted | at | verdict after extraction |")
    print("|---|---:|---|---:|---|---|")
    for name, (value, where, status) in after.items():
        old = before.get(name)
        old_text = (f"{old[0]:.4g}", old[1]) if old else ("", "")
        print(f"| {name} | {old_text[0]} | {old_text[1]} | {value:.4g} | {where} | {status} |")

    print()
    print("| fault | result |")
    print("|---|---|")
    for name, text in faults(extracted).items():
        print(f"| {name} | {text} |")

    print()
    print("| corner | temp_error, worst temperature | mean - 3 sigma (C) | mean + 3 sigma (C) | on the schematic |")
    print("|---|---:|---:|---:|---|")
    schematic_table = monte_carlo(args.schematic)
    for corner, entries in sorted(monte_carlo(args.extracted).items()):
        temp, low, high = entries[0]
        old = schematic_table.get(corner)
        old_text = f"{old[0][1]:+.3f} / {old[0][2]:+.3f} at {old[0][0]} C" if old else ""
        print(f"| {corner} | {temp} C | {low:+.3f} | {high:+.3f} | {old_text} |")

    nets, total = wiring_table(args.extracted, extracted)
    print()
    print("| net | wiring (fF) |")
    print("|---|---:|")
    for net, value in nets.items():
        print(f"| {net} | {value:.2f} |")
    print(f"| all nets | {total:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        sys.exit(1)
