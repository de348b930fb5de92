# ---------------------------------------------------------------------------
# counts.py   device and instance counts given by the sizing
# ---------------------------------------------------------------------------

from wimtherm import design

from .common import MatchingError

# p1, p2 and p3 (branch 1, branch 2 and the NMOS cascode bias) are in every sizing.
BIAS_COPIES = 3


def load(path=None):
    """The [sizing] table of path, design/sizing.toml by default."""
    try:
        return design.sizing(path)
    except design.DesignError as error:
        raise MatchingError(str(error)) from None


def whole(sizing, *keys):
    value = sizing
    for key in keys:
        value = value.get(key) if isinstance(value, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise MatchingError(f"the sizing gives {'.'.join(keys)} = {value!r}, where the rule needs a positive integer")
    return value


def references(sizing):
    return whole(sizing, "reference", "k")


def mirror_units(sizing):
    return whole(sizing, "p") + 1
