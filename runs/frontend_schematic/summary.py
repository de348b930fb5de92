# ---------------------------------------------------------------------------
# summary.py   tables of one signoff run of the front-end schematic
# ---------------------------------------------------------------------------

import json
import re
import statistics
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
RUN     = ROOT / "build" / "signoff" / "thermal_frontend"
BENCHES = {"accuracy": "error_c", "supply": "current_ua"}
CORNERS = ("tt", "ss", "ff")

FOLDER = re.compile(r"^(tt|ss|ff)_temp_(\d+)(?:_sample_(\d+))?$")


class SummaryError(RuntimeError):
    pass


def figures(bench):
    """(corner, temp, sample or None) to the figure printed by each run of a bench."""
    folder = RUN / "spec" / bench
    if not folder.is_dir():
        raise SummaryError(f"{folder}: no runs of bench {bench}")
    pattern = re.compile(rf"^{BENCHES[bench]} = (\S+)$")
    found = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise SummaryError(f"{run}: unexpected run folder")
        log = run / "command.log"
        lines = [pattern.match(line.strip()) for line in log.read_text().splitlines()] if log.is_file() else []
        values = [float(line.group(1)) for line in lines if line]
        if len(values) != 1:
            raise SummaryError(f"{log}: {len(values)} figures, one expected")
        corner, temp, sample = match.groups()
        found[(corner, int(temp), None if sample is None else int(sample))] = values[0]
    return found


def corner_table(values, unit):
    temps = sorted({temp for _corner, temp, sample in values if sample is None})
    lines = ["| temp (C) | " + " | ".join(f"{corner} ({unit})" for corner in CORNERS) + " |",
             "|---:|" + "---:|" * len(CORNERS)]
    for temp in temps:
        lines.append(f"| {temp} | " + " | ".join(f"{values[(corner, temp, None)]:.4f}" for corner in CORNERS) + " |")
    return lines


def monte_carlo_table(values, unit):
    temps = sorted({temp for corner, temp, sample in values if sample is not None})
    lines = [f"| temp (C) | samples | mean ({unit}) | sigma ({unit}) | mean - 3 sigma | mean + 3 sigma | least | greatest |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for temp in temps:
        samples = [value for (corner, at, sample), value in values.items() if sample is not None and at == temp]
        mean, sigma = statistics.mean(samples), statistics.stdev(samples)
        lines.append(f"| {temp} | {len(samples)} | {mean:.4f} | {sigma:.4f} | {mean - 3 * sigma:.4f} | "
                     f"{mean + 3 * sigma:.4f} | {min(samples):.4f} | {max(samples):.4f} |")
    return lines


def main():
    report = RUN / "report.json"
    if not report.is_file():
        raise SummaryError(f"{report}: no signoff report")
    verdict = json.loads(report.read_text())
    spec = verdict["checks"]["spec"]["items"]

    print(f"verdict: {verdict['verdict']}")
    for item in spec:
        if item["name"].endswith("/schematic"):
            print(f"- {item['name']}: {item['status']}, {item['text']}")
    for item in verdict["checks"]["faults"]["items"]:
        print(f"- fault {item['name']}: {item['status']}, {item['text']}")

    accuracy, supply = figures("accuracy"), figures("supply")
    print(f"\nngspice runs: {len(accuracy)} accuracy, {len(supply)} supply\n")
    for title, lines in (("reading error at the corners", corner_table(accuracy, "C")),
                         ("reading error in the Monte Carlo at tt", monte_carlo_table(accuracy, "C")),
                         ("supply current at the corners", corner_table(supply, "uA")),
                         ("supply current in the Monte Carlo at tt", monte_carlo_table(supply, "uA"))):
        print(f"{title}\n")
        print("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (SummaryError, OSError, KeyError, ValueError) as failure:
        sys.exit(f"summary: {failure}")
