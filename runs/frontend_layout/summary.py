# ---------------------------------------------------------------------------
# summary.py   rows, faults and wiring of the front-end sign-off runs
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from wimtherm.extract import wiring

NETS  = ("VBE1", "VBE2", "VP", "VPC")
WHERE = re.compile(r"\) at (.*?)(?:;|$)")


class SummaryError(RuntimeError):
    pass


def report(folder):
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SummaryError(f"{path}: {error}") from None


def rows(run):
    """Row name to (worst figure, where, status) from the spec check of one run."""
    try:
        items = run["checks"]["spec"]["items"]
        figures = run["figures"]
    except KeyError as error:
        raise SummaryError(f"the report has no {error.args[0]}") from None
    found = {}
    for item in items:
        name = item["name"]
        if "/" in name or name == "corners":
            continue
        key = f"spec.{name}"
        if key not in figures:
            raise SummaryError(f"row {name} has no figure")
        where = WHERE.search(item["text"])
        found[name] = (figures[key], where.group(1) if where else "", item["status"])
    for note in run["checks"]["spec"].get("notes", []):
        stretch = re.match(r"stretch row (\w+), (met|missed): (\S+) .*?\) at (.*?);", note)
        if stretch:
            name, verdict, value, where = stretch.groups()
            found[name] = (float(value), where, f"stretch, {verdict}")
    return found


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
