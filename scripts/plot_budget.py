#!/usr/bin/env python3
"""Plot the period model's terms at each corner from the model bench's run folders."""
import re
import sys
from pathlib import Path

TERMS = ["plates", "parasitic", "comparator", "leak", "wake", "mirror", "latch"]
LINE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")


class BudgetError(ValueError):
    """A run folder without the figures that the plot needs."""


def read_figures(log):
    """{name: value} from the "name = value" lines of a model bench's command.log."""
    log = Path(log)
    if not log.is_file():
        raise BudgetError(f"{log}: no such file")
    figures = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    wanted = [f"share_{term}_pct" for term in TERMS] + ["period_err_pct", "period_model_us", "jitter_pct"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BudgetError(f"{log}: no {', '.join(missing)}")
    return figures


def main(runs, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = ["tt", "slow", "fast"]
    figures = {corner: read_figures(Path(runs) / corner / "command.log") for corner in corners}
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100, gridspec_kw={"width_ratios": [1, 2.2]})
    for index, corner in enumerate(corners):
        left.bar(index, figures[corner]["share_plates_pct"], color="tab:blue")
    left.set_xticks(range(3), corners)
    left.set_ylim(90, 100)
    left.set_ylabel("share of the period (%)")
    left.set_title("cap_cmim plates", fontsize=9)
    width = 0.25
    for index, corner in enumerate(corners):
        values = [figures[corner][f"share_{term}_pct"] for term in TERMS[1:]]
        positions = [term + (index - 1) * width for term in range(len(values))]
        right.bar(positions, values, width, label=f"{corner}: model within {figures[corner]['period_err_pct']:.2f}%")
    right.set_xticks(range(len(TERMS) - 1), ["parasitic\nC", "comparator\ndelay", "leakage", "comparator\nwake", "mirror\nslope", "latch"],
                     fontsize=7)
    right.set_ylabel("share of the period (%)")
    right.axhline(0, color="black", linewidth=0.5)
    right.legend(fontsize=7)
    figure.suptitle("BADRO period model terms at the nominal code (benches/model.py, analog blocks extracted)",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_budget.py RUNS/spec/model PICTURE")
    try:
        main(sys.argv[1], sys.argv[2])
    except BudgetError as error:
        sys.exit(f"plot_budget: {error}")
