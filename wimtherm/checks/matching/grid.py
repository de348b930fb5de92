# ---------------------------------------------------------------------------
# grid.py   grid lines, pitches and row fits
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from statistics import median

from .common import ARRAY_TOLERANCE_DBU, GRID_TOLERANCE_DBU, MANUFACTURING_GRID_DBU, MIRROR_TOLERANCE_DBU


def clusters(values, tolerance=GRID_TOLERANCE_DBU):
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def lines(values, tolerance=GRID_TOLERANCE_DBU):
    """Median of every cluster holding at least half as many devices as the fullest one.

    A lone moved device therefore makes no grid line of its own.
    """
    groups = clusters(values, tolerance)
    if not groups:
        return []
    fullest = max(len(group) for group in groups)
    return [median(group) for group in groups if 2 * len(group) >= fullest]


def pitch(values):
    """The most frequent step between grid lines, the least one on a tie."""
    centres = lines(values)
    steps = [b - a for a, b in zip(centres, centres[1:])]
    if not steps:
        return None
    groups = clusters(steps)
    commonest = max(len(group) for group in groups)
    return median(next(group for group in groups if len(group) == commonest))


def offset(distance, step):
    return distance - round(distance / step) * step


def fit_axis(values):
    """Origin and pitch along one axis, or None for a single line."""
    step = pitch(values)
    if step is None:
        return None
    centres = lines(values)

    # origin on the line most others agree with
    def agreeing(origin):
        return sum(abs(offset(centre - origin, step)) <= GRID_TOLERANCE_DBU for centre in centres)

    return max(centres, key=agreeing), step


@dataclass
class Grid:
    x: tuple  # origin, pitch
    y: tuple  # origin, pitch

    def index(self, device):
        (x0, step_x), (y0, step_y) = self.x, self.y
        return round((device.x - x0) / step_x), round((device.y - y0) / step_y)

    def position(self, column, row):
        (x0, step_x), (y0, step_y) = self.x, self.y
        return x0 + column * step_x, y0 + row * step_y

    def shift(self, device):
        x, y = self.position(*self.index(device))
        return device.x - x, device.y - y

    def holds(self, device):
        return max(abs(value) for value in self.shift(device)) <= GRID_TOLERANCE_DBU


def fit(found):
    x = fit_axis([device.x for device in found])
    y = fit_axis([device.y for device in found])
    if x is None or y is None:
        return None
    return Grid(x, y)


def consensus(values, tolerance=MIRROR_TOLERANCE_DBU):
    """The value that most of the others lie within the tolerance of, the least one on a tie."""
    return min(values, key=lambda value: (-sum(abs(other - value) <= tolerance for other in values), value))


def fit_row(values, tolerance=MIRROR_TOLERANCE_DBU):
    """Origin and pitch of one row of positions, or None when no pitch stands out."""
    values = sorted(values)
    if len(values) < 2:
        return None
    step = consensus([b - a for a, b in zip(values, values[1:])], tolerance)
    if step <= tolerance:
        return None

    def agreeing(origin):
        return sum(abs(offset(value - origin, step)) <= tolerance for value in values)

    return max(values, key=agreeing), step


def fit_lines(values, tolerance=ARRAY_TOLERANCE_DBU):
    """Origin and pitch of the grid lines along one axis, or None when no pitch stands out."""
    return fit_row(lines(values, tolerance), tolerance)


def fit_matched(values, tolerance=MIRROR_TOLERANCE_DBU):
    """Origin and pitch of a short row, or None when no pitch stands out.

    As in fit_row, most positions must agree with the fit. A row of a few devices ties whenever
    one of them moves, so among fits that agree with as many positions the one that leaves the
    least worst offset, and then the least total offset, is taken.
    """
    values = sorted(values)
    steps = [b - a for a, b in zip(values, values[1:])]

    # The mean step between devices further apart is tried where it lies on the grid, because
    # with three devices no step between neighbours is the pitch once the middle one moves.
    support = {step: sum(abs(other - step) <= tolerance for other in steps) for step in steps if step > tolerance}
    most = max(support.values(), default=0)
    candidates = {step for step, count in support.items() if count == most}
    for first, a in enumerate(values):
        for last in range(first + 2, len(values)):
            step = (values[last] - a) / (last - first)
            if step > tolerance and step % MANUFACTURING_GRID_DBU == 0:
                candidates.add(step)
    best = None
    for step in sorted(candidates):
        for origin in values:
            offsets = [abs(offset(value - origin, step)) for value in values]
            agreeing = sum(distance <= tolerance for distance in offsets)
            score = (-agreeing, max(offsets), sum(offsets))
            if best is None or score < best[0]:
                best = (score, origin, step)
    if best is None:
        return None
    return best[1], best[2]
