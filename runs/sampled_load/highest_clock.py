# ---------------------------------------------------------------------------
# highest_clock.py   highest ADC clock at ss within 0.1 C
# ---------------------------------------------------------------------------

import argparse
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# The script lives outside the package, so the repository root is put on the path.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wimtherm.benches import common, sampled_load   # noqa: E402
from held_unit import own_rotation_current          # noqa: E402

FOLDER    = ROOT / "build" / "highest_clock"
SHORTEST  = 1.0e-6
LONGEST   = 5.0e-6
STEPS     = 8
WORKERS   = 3
SAMPLES   = 30
TEMPS     = (20, 50)
ADC_CLOCK = 214e3


@dataclass
class Die:
    name:   str
    corner: str
    temp:   float
    seed:   int = None


@dataclass
class Clock:
    die:      Die
    passing:  float
    failing:  float
    result:   sampled_load.Result
    adc:      sampled_load.Result
    runs:     int
    unit_a:   float

    @property
    def highest_khz(self):
        return 1e-3 / (2 * self.passing)


# ---------------------------------------------------------------------------
# Trials
# ---------------------------------------------------------------------------

def die_setup(die, tag):
    return common.own_setup(die.corner, FOLDER / die.name / tag, temp=die.temp, seed=die.seed)


def trial(die, phase, tag):
    """The bench at a clock of 1/(2 phase); a reading lost below 0.3 V fails the rule."""
    setup = die_setup(die, tag)
    try:
        result = sampled_load.run(setup, phase=phase, period=2 * phase)
    except common.CircuitFailure:
        return False, None
    return sampled_load.holds(result.errors), result


def bisect(die):
    """Shortest passing phase after STEPS halvings of the bracket SHORTEST to LONGEST."""
    holds, _ = trial(die, SHORTEST, "shortest")
    if holds:
        raise RuntimeError(f"{die.name} holds even at {SHORTEST * 1e6:g} us; widen the bracket")
    holds, result = trial(die, LONGEST, "longest")
    if not holds:
        raise RuntimeError(f"{die.name} fails even at {LONGEST * 1e6:g} us")

    failing, passing = SHORTEST, LONGEST
    for step in range(STEPS):
        middle = (failing + passing) / 2
        holds, candidate = trial(die, middle, f"step{step}")
        if holds:
            passing, result = middle, candidate
        else:
            failing = middle

    _, adc = trial(die, 1 / (2 * ADC_CLOCK), "adc")
    unit = own_rotation_current(die_setup(die, "unit"), result.rotation)
    return Clock(die, passing, failing, result, adc, STEPS + 3, unit)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "wimtherm", "design"], cwd=ROOT,
                             capture_output=True, text=True)
    paths = [line[3:] for line in changed.stdout.splitlines()]
    return head.stdout.strip() + (", uncommitted: " + " ".join(paths) if paths else "")


def adc_text(clock):
    return "lost" if clock.adc is None else f"{clock.adc.error_c:+.4f}"


def table(clocks):
    print(f"{'die':<10} {'temp':>4} {'rot':>3} {'unit nA':>8} {'VBE1 mV':>8} {'phase us':>9} "
          f"{'fails us':>9} {'clock kHz':>9} {'error C':>8} {'214k C':>8}")
    for clock in clocks:
        result = clock.result
        print(f"{clock.die.name:<10} {clock.die.temp:>4g} {result.rotation:>3} {clock.unit_a * 1e9:>8.2f} "
              f"{result.dc.vbe * 1e3:>8.2f} {clock.passing * 1e6:>9.4f} {clock.failing * 1e6:>9.4f} "
              f"{clock.highest_khz:>9.1f} {result.error_c:>+8.4f} {adc_text(clock):>8}")


def main():
    parser = argparse.ArgumentParser(description="Highest ADC clock at ss with every phase within 0.1 C.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="Monte Carlo seeds 1..N at ss")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()

    dies = [Die(f"ss_{temp}", "ss", temp) for temp in TEMPS]
    dies += [Die(f"ss_{temp}_s{seed}", "ss", temp, seed) for temp in TEMPS
             for seed in range(1, arguments.samples + 1)]

    print(f"commit {commit()}, {STEPS} steps from {SHORTEST * 1e6:g} us to {LONGEST * 1e6:g} us, "
          f"phase = half the period, {sampled_load.PHASES} phases")
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        clocks = list(pool.map(bisect, dies))

    nominal = [clock for clock in clocks if clock.die.seed is None]
    drawn = [clock for clock in clocks if clock.die.seed is not None]
    table(nominal)
    print()
    table(sorted(drawn, key=lambda clock: clock.passing, reverse=True))
    print()
    for temp in TEMPS:
        group = [clock for clock in drawn if clock.die.temp == temp]
        if group:
            slowest = max(group, key=lambda clock: clock.passing)
            print(f"ss {temp} C: weakest of {len(group)} dies is {slowest.die.name}, "
                  f"{slowest.highest_khz:.1f} kHz")
    slowest = max(clocks, key=lambda clock: clock.passing)
    print(f"highest clock at ss: {slowest.highest_khz:.1f} kHz ({slowest.die.name}, "
          f"phase {slowest.passing * 1e6:.4f} us)")

    # the CPU time includes the one operating point per die that gives its unit current
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = usage.ru_utime + usage.ru_stime
    runs = sum(clock.runs for clock in clocks)
    print(f"{runs} bench runs and {len(clocks)} operating points, {spent:.0f} s CPU, "
          f"{spent / runs:.2f} s per bench run")


if __name__ == "__main__":
    main()
