# ---------------------------------------------------------------------------
# command.py   rule by top cell, and the command line
# ---------------------------------------------------------------------------

import argparse

from . import counts, frontend
from .bias import PARENT_STACK, BiasNets, check_bias
from .common import BIAS, MatchingError, Result
from .npn import check_npn
from .placed import PLACED_RULES, Rule, count_placements, family, judge_placed, placements, tally
from .reading import flattened, read

RULES = {**PLACED_RULES, BIAS: Rule(BIAS, check_bias, ("Metal1", "Metal2", "Metal3"), True)}


def check(path, sizing=None):
    """sizing is the sizing file, design/sizing.toml by default."""
    layout, top = read(path)
    found = placements(layout, top, RULES)
    own = family(top.name, RULES)
    if own is None and not found:
        return check_npn(layout, top)

    kinds = [own] + [placement.family for placement in found]
    needed = top.name == frontend.NAME or any(key and RULES[key].sized for key in kinds)
    table = counts.load(sizing) if needed else None
    if own == BIAS:
        return check_bias(layout, top, table)

    # A rule flattens its cell, so it is handed a copy when placed cells are judged as well.
    if own:
        judged = layout.dup() if found else layout
        result = RULES[own].judge(judged, judged.cell(top.cell_index()), table, ())
    else:
        result = Result(top.name)
    if found:
        judge_parent(layout, top, found, table, result)
    return result


def judge_parent(layout, top, found, sizing, result):
    """Placed cells, named by the parent's labels and, in the front end, by the nets traced for VP and SELBk."""
    flat, flat_top = flattened(layout, top)
    nets = BiasNets(flat, flat_top, PARENT_STACK)
    ports, bindings = {}, {}
    if top.name == frontend.NAME:
        count_placements(found, frontend.expected(sizing), top.name, result)
        ports = frontend.inner_ports(nets.transistors(), frontend.net_labels(nets), found, sizing, result)
        bindings = frontend.BINDINGS
    else:
        tally(found, result)
    judge_placed(layout, top, found, nets, result, RULES, sizing, ports, bindings)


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
