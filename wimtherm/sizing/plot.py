# ---------------------------------------------------------------------------
# plot.py   area against supply current of feasible trials
# ---------------------------------------------------------------------------

from pathlib import Path

import optuna

WIDTH, HEIGHT, MARGIN = 640, 420, 60


def supply_ua(trial):
    """Largest supply current of the trial over the corners and mean plus three sigma of the Monte Carlo."""
    figures = trial.user_attrs["figures"]
    values = [figures[corner]["current_ua"] for corner in ("tt", "ss", "ff")]
    values += [value for name, value in figures["monte_carlo"].items() if name.endswith("current_3sigma_ua")]
    return max(values)


def points(study):
    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    return [(supply_ua(trial), trial.value, trial.number) for trial in complete]


def scale(value, low, high, start, length):
    span = high - low or 1.0
    return start + (value - low) / span * length


def svg(data, chosen_number, title):
    """A scatter plot as SVG text; the chosen trial is drawn as a ring."""
    xs = [x for x, _, _ in data]
    ys = [y for _, y, _ in data]
    x_low, x_high = min(xs) * 0.95, max(xs) * 1.05
    y_low, y_high = min(ys) * 0.95, max(ys) * 1.05
    inner_w, inner_h = WIDTH - 2 * MARGIN, HEIGHT - 2 * MARGIN
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{WIDTH / 2}" y="20" text-anchor="middle">{title}</text>',
             f'<rect x="{MARGIN}" y="{MARGIN}" width="{inner_w}" height="{inner_h}" fill="none" stroke="black"/>',
             f'<text x="{WIDTH / 2}" y="{HEIGHT - 15}" text-anchor="middle">supply current, worst corner or sample (uA)</text>',
             f'<text x="15" y="{HEIGHT / 2}" transform="rotate(-90 15 {HEIGHT / 2})" text-anchor="middle">drawn area (um2)</text>']

    # axis ticks
    for step in range(5):
        x_value = x_low + (x_high - x_low) * step / 4
        y_value = y_low + (y_high - y_low) * step / 4
        x = scale(x_value, x_low, x_high, MARGIN, inner_w)
        y = HEIGHT - scale(y_value, y_low, y_high, MARGIN, inner_h)
        lines.append(f'<text x="{x:.1f}" y="{HEIGHT - MARGIN + 16}" text-anchor="middle">{x_value:.2f}</text>')
        lines.append(f'<text x="{MARGIN - 6}" y="{y + 4:.1f}" text-anchor="end">{y_value:.0f}</text>')

    # trials
    for x_value, y_value, number in data:
        x = scale(x_value, x_low, x_high, MARGIN, inner_w)
        y = HEIGHT - scale(y_value, y_low, y_high, MARGIN, inner_h)
        if number == chosen_number:
            lines.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="8" fill="none" stroke="red" stroke-width="2"/>')
            lines.append(f'<text x="{x + 10:.1f}" y="{y - 10:.1f}" fill="red">trial {number}</text>')
        lines.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3" fill="black"/>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def write(study, chosen_trial, path):
    data = points(study)
    Path(path).write_text(svg(data, chosen_trial.number, f"study {study.study_name}: feasible trials"))
    return path
