# ---------------------------------------------------------------------------
# command.py   rule by top cell, and the command line
# ---------------------------------------------------------------------------

import argparse

from . import counts
from .bias import bias_nets, check_bias
from .common import BIAS, CAPACITORS, MIRROR, RESISTORS, MatchingError, Result
from .mirror import check_mirror
from .nets import StackNets
from .npn import check_npn, has_rule
from .passives import check_capacitors, check_resistors
from .placed import judge_placed, placements, tally
from .reading import read


def check(path, sizing=None):
    """sizing is the sizing file, design/sizing.toml by default."""
    layout, top = read(path)
    if top.name == BIAS:
        return check_bias(layout, top, counts.load(sizing))

    # Placed arrays are found before a rule flattens the cell.
    arrays = placements(layout, top)
    if top.name == MIRROR:
        result = check_mirror(layout, top, counts.load(sizing))
    elif top.name == RESISTORS:
        result = check_resistors(layout, top)
    elif top.name == CAPACITORS:
        result = check_capacitors(layout, top)
    elif arrays and not has_rule(top.name):
        result = Result(top.name)
        tally(arrays, result)
    else:
        result = check_npn(layout, top)
    if arrays:
        judge_arrays(layout, top, arrays, result)
    return result


def judge_arrays(layout, top, arrays, result):
    """Placed arrays, named by the parent's labels or through the bias generator that places them."""
    top.flatten(True)
    in_bias = [placement for placement in arrays if placement.parent == BIAS]
    labelled = [placement for placement in arrays if placement.parent != BIAS]
    if in_bias:
        nets, ports = bias_nets(layout, top)
        judge_placed(layout, top, in_bias, nets, result, ports)
    if labelled:
        judge_placed(layout, top, labelled, StackNets(layout, top), result)


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroid, pitch, dummy and ring rule")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--sizing", default=None, help="sizing file (default: design/sizing.toml)")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            result = check(path, args.sizing)
        except MatchingError as error:
            print(f"ERROR {error}")
            failed += 1
            continue
        except Exception as error:  # a crash is never a pass
            print(f"ERROR {path}: check crashed ({type(error).__name__}: {error})")
            failed += 1
            continue
        verdict = "PASS" if result.passed else "FAIL"
        figures = " ".join(f"{key}={value}" for key, value in result.figures.items())
        print(f"{verdict} {result.cell}: {figures}")
        for fault in result.faults:
            print(f"      {result.cell}: {fault}")
        failed += not result.passed
    print(f"matching: {len(args.gds) - failed} of {len(args.gds)} layouts pass")
    return 1 if failed else 0
