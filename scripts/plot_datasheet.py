#!/usr/bin/env python3
"""Plot the datasheet's curves and tabulate their figures from the runs of `make datasheet`."""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from step_post import COLUMNS as STEP_COLUMNS, cycle_periods, supply_steps  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
SUPPLY_STYLES = {1.08: "--", 1.2: "-", 1.32: ":"}
SOURCE = "ngspice, every analog block extracted"
WAKE_COLUMNS = ["v(pd)", "v(xdut.bias_ok)", "v(clk)", "v(clk_ok)"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CONDITION = re.compile(r"_(code|temp|vdd|phase)_(-?\d+(?:\.\d+)?)")


@dataclass
class Run:
    corner: str
    conditions: dict
    values: dict
    folder: Path


# RUN FOLDERS
def run_conditions(name):
    """Corner and swept conditions of a run folder that signoff sim named (tt_code_23.0_temp_-20.0)."""
    first = CONDITION.search(name)
    corner = name[:first.start()] if first else name
    rest = name[len(corner):]
    pairs = CONDITION.findall(rest)
    if (not re.fullmatch(r"[A-Za-z]\w*", corner) or re.search(r"_(code|temp|vdd|phase)(_|$)", corner)
            or "".join(f"_{key}_{value}" for key, value in pairs) != rest):
        raise MeasureError(f"run folder {name!r} is not CORNER followed by _NAME_VALUE conditions")
    return corner, {key: float(value) for key, value in pairs}


def run_figures(folder):
    """Every name = number that a run printed, in its ngspice log and its post script's log."""
    folder = Path(folder)
    logs = [folder / "run.log", *[log for log in [folder / "post.log"] if log.is_file()]]
    if not logs[0].is_file():
        raise MeasureError(f"{folder}: no run.log")
    printed = {}
    for log in logs:
        for line in log.read_text().splitlines():
            if match := FIGURE.match(line):
                printed.setdefault(match[1], []).append(match[2])
    return printed


def figure(printed, name, where=""):
    """One printed figure as a number; missing, repeated with other values, or unreadable fails."""
    words = set(printed.get(name, []))
    if len(words) != 1:
        raise MeasureError(f"{where}: figure {name} printed {len(words)} different values, expected one")
    try:
        value = float(words.pop())
    except ValueError:
        raise MeasureError(f"{where}: figure {name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: figure {name} is not finite")
    return value


def sweep(out, bench, names):
    """Every run of a bench under a signoff sim --out folder, with the figures named."""
    folder = Path(out) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise MeasureError(f"{folder}: no runs")
    found = []
    for run in runs:
        corner, conditions = run_conditions(run.name)
        printed = run_figures(run)
        found.append(Run(corner, conditions, {name: figure(printed, name, str(run)) for name in names}, run))
    return found


def grid(runs, across, name):
    """{group: [(x, value)]} with x the condition across, and every group over the same x values."""
    groups = {}
    for run in runs:
        if across not in run.conditions:
            raise MeasureError(f"the run {run.folder} has no condition {across}")
        key = (run.corner, *sorted((other, value) for other, value in run.conditions.items() if other != across))
        groups.setdefault(key, []).append((run.conditions[across], run.values[name]))
    points = [sorted(x for x, _ in pairs) for pairs in groups.values()]
    if any(len(set(xs)) != len(xs) for xs in points) or any(xs != points[0] for xs in points):
        raise MeasureError(f"the runs do not fill a grid of {across}: {points}")
    return {key: sorted(pairs) for key, pairs in groups.items()}


def condition(key, name):
    conditions = dict(key[1:])
    if name not in conditions:
        raise MeasureError(f"the runs of {key} have no condition {name}")
    return conditions[name]


def common(runs, name):
    """The one value of a condition that every run shares."""
    values = {run.conditions.get(name) for run in runs}
    if len(values) != 1 or None in values:
        raise MeasureError(f"the runs do not share one {name}: {values}")
    return values.pop()


# PLOTS
def figure_axes(rows=1, height=4):
    return plt.subplots(rows, 1, figsize=(6, height), dpi=100, sharex=True, squeeze=False)


def save(picture, path):
    picture.tight_layout()
    picture.savefig(path)
    plt.close(picture)


def plot_freq_temp(out, pictures, lines):
    _, axes = figure_axes()
    axis = axes[0][0]
    lines += ["## Frequency against temperature", "", "kHz at the corner's own trimmed code.", "",
              "| corner | code | supply (V) | -20 C | 5 C | 27 C | 55 C | 85 C | drift (%) |", "|---" * 9 + "|"]
    for corner in CORNERS:
        runs = sweep(Path(out) / f"freq_{corner}", "sheet_osc", ["f_khz"])
        if {run.corner for run in runs} != {corner}:
            raise MeasureError(f"freq_{corner} holds runs of other corners")
        table = grid(runs, "temp", "f_khz")
        reference = None
        for key in sorted(table, key=lambda key: condition(key, "vdd")):
            vdd, code = condition(key, "vdd"), condition(key, "code")
            temps, freqs = zip(*table[key])
            if list(temps) != [-20, 5, 27, 55, 85]:
                raise MeasureError(f"freq_{corner}: temperatures {temps}")
            if vdd == 1.2:
                reference = freqs[2]
            label = f"{corner}, code {code:g}" if vdd == 1.2 else None
            axis.plot(temps, freqs, SUPPLY_STYLES[vdd], marker="o", markersize=3, color=COLOURS[corner], label=label)
        if reference is None:
            raise MeasureError(f"freq_{corner}: no run at 1.2 V")
        for key in sorted(table, key=lambda key: condition(key, "vdd")):
            freqs = [value for _, value in table[key]]
            drift = max(abs(value / reference - 1) * 100 for value in freqs)
            lines.append(f"| {corner} | {condition(key, 'code'):g} | {condition(key, 'vdd'):g} | "
                         + " | ".join(f"{value:.3f}" for value in freqs) + f" | {drift:.2f} |")
    axis.axhline(32.768, color="grey", linewidth=0.8)
    axis.plot([], [], "k--", label="1.08 V")
    axis.plot([], [], "k-", label="1.2 V")
    axis.plot([], [], "k:", label="1.32 V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (kHz)")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Trimmed frequency ({SOURCE})", fontsize=9)
    save(axis.figure, Path(pictures) / "freq_temp.png")
    lines += ["", "Drift is the largest change from the corner's 27 C, 1.2 V figure over its row.", ""]


def plot_freq_code(out, pictures, lines):
    runs = sweep(Path(out) / "freq_code", "sheet_osc", ["f_khz"])
    table = grid(runs, "code", "f_khz")
    if len(table) != 1 or next(iter(table))[0] != "tt":
        raise MeasureError(f"freq_code: expected one tt sweep, found {list(table)}")
    codes, freqs = zip(*next(iter(table.values())))
    _, axes = figure_axes()
    axis = axes[0][0]
    axis.plot(codes, freqs, marker="o", markersize=3, color=COLOURS["tt"])
    axis.axhline(32.768, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (kHz)")
    axis.set_title(f"Frequency against trim code at tt, 1.2 V, 27 C\n({SOURCE})", fontsize=9)
    save(axis.figure, Path(pictures) / "freq_code.png")
    lines += ["## Frequency against trim code", "", "tt, 1.2 V, 27 C.", "", "| code | kHz | period (us) |", "|---|---|---|"]
    lines += [f"| {code:g} | {freq:.3f} | {1e3 / freq:.3f} |" for code, freq in zip(codes, freqs)]
    lines += [""]


def plot_current(out, pictures, lines):
    runs = sweep(Path(out) / "current", "sheet_current", ["idd_ua"])
    table = grid(runs, "temp", "idd_ua")
    code = common(runs, "code")
    _, axes = figure_axes()
    axis = axes[0][0]
    lines += ["## Supply current", "", f"uA over one period at code {code:g}.", "",
              "| corner | supply (V) | -20 C | 27 C | 85 C |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        keys = sorted((key for key in table if key[0] == corner), key=lambda key: condition(key, "vdd"))
        if [condition(key, "vdd") for key in keys] != [1.08, 1.32]:
            raise MeasureError(f"current: {corner} supplies {[condition(key, 'vdd') for key in keys]}")
        for key in keys:
            temps, currents = zip(*table[key])
            if list(temps) != [-20, 27, 85]:
                raise MeasureError(f"current: temperatures {temps}")
            vdd = condition(key, "vdd")
            axis.plot(temps, currents, SUPPLY_STYLES[vdd], marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, {vdd:g} V")
            lines.append(f"| {corner} | {vdd:g} | " + " | ".join(f"{value:.3f}" for value in currents) + " |")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply current (uA)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7, ncol=3)
    axis.set_title(f"Active supply current at code {code:g} ({SOURCE})", fontsize=9)
    save(axis.figure, Path(pictures) / "current.png")
    lines += [""]


def plot_wake(out, pictures, lines):
    names = ["t_ok_us", "edges", "first_err_pct", "settled_us"]
    found = sweep(Path(out) / "wake", "wake_wave", names)
    code = common(found, "code")
    runs = {run.corner: run for run in found}
    if sorted(runs) != sorted(CORNERS) or len(found) != len(CORNERS):
        raise MeasureError(f"wake: corners {sorted(runs)}")
    _, axes = figure_axes(3, 4.5)
    lines += ["## Wake-up", "", f"From pd falling, at code {code:g}.", "",
              "| corner | clk_ok after (us) | edges to clk_ok | first period error (%) | period (us) |",
              "|---|---|---|---|---|"]
    for axis, corner in zip(axes[:, 0], CORNERS):
        values = runs[corner].values
        data = read_wrdata(runs[corner].folder / "wake_wave.dat", WAKE_COLUMNS)
        vdd = np.max(data["v(pd)"])
        release = crossings(data["time"], data["v(pd)"], vdd / 2, "fall")
        if release.size != 1:
            raise MeasureError(f"wake {corner}: pd falls {release.size} times")
        time = (data["time"] - release[0]) * 1e6
        for offset, name, label in zip([4.5, 3, 1.5, 0], WAKE_COLUMNS, ["pd", "bias_ok", "clk", "clk_ok"]):
            axis.plot(time, data[name] / vdd + offset, color="black", linewidth=0.7)
            axis.text(time[0] - 5, offset + 0.3, label, fontsize=7, ha="right")
        axis.axvline(values["t_ok_us"], color=COLOURS[corner], linewidth=0.8)
        axis.set_yticks([])
        axis.set_xlim(time[0], time[-1])
        axis.set_title(f"{corner}: clk_ok {values['t_ok_us']:.0f} us after pd falls", fontsize=8, loc="right")
        lines.append(f"| {corner} | {values['t_ok_us']:.1f} | {values['edges']:.0f} | {values['first_err_pct']:.4f} | "
                     f"{values['settled_us']:.3f} |")
    axes[-1][0].set_xlabel("time from pd falling (us)")
    axes[0][0].figure.suptitle(f"Wake-up at code {code:g} ({SOURCE})", fontsize=9)
    save(axes[0][0].figure, Path(pictures) / "wake.png")
    lines += [""]


def step_trace(data, level):
    """Running steps, and each period's change from the last period before the first of them."""
    rises = crossings(data["time"], data["v(clk)"], level, "rise")
    ends, period = cycle_periods(rises)
    steps = [step for step in supply_steps(data["time"], data["v(src)"]) if step.before != 0.0]
    if not steps:
        raise MeasureError("no supply step while running")
    before = period[ends <= steps[0].start]
    if before.size == 0:
        raise MeasureError("no period before the first step")
    return steps, ends, (period / before[-1] - 1) * 100


def plot_supply_step(out, pictures, lines):
    names = ["period_us", "step1_peak_pct", "step1_settled_pct", "step2_peak_pct", "step2_settled_pct", "pin_dip_mv"]
    runs = sweep(Path(out) / "supply_step", "supply_step", names)
    if sorted(run.corner for run in runs) != sorted(CORNERS):
        raise MeasureError(f"supply_step: corners {[run.corner for run in runs]}")
    code = common(runs, "code")
    _, axes = figure_axes(2)
    top, bottom = axes[:, 0]
    lines += ["## Supply step", "", f"Code {code:g}, VDD through 100 Ohm, 1.2 V to 1.08 V and on to 1.32 V, 1 us edges. "
              "Changes are of one period against the last period before the step.", "",
              "| corner | period (us) | 1.08 V: largest (%) | 1.08 V: settled (%) | 1.32 V: largest (%) | "
              "1.32 V: settled (%) | dip at the pin (mV) |", "|---" * 7 + "|"]
    for run in sorted(runs, key=lambda run: CORNERS.index(run.corner)):
        corner = run.corner
        if "vdd" not in run.conditions:
            raise MeasureError(f"{run.folder}: the supply step runs from a vdd set with --at")
        data = read_wrdata(run.folder / "step.dat", STEP_COLUMNS)
        steps, ends, change = step_trace(data, run.conditions["vdd"] / 2)
        start = steps[0].start - 60e-6
        shown = data["time"] > start
        top.plot(data["time"][shown] * 1e6, data["v(vdd)"][shown], color=COLOURS[corner], linewidth=0.7, label=corner)
        later = ends > start
        bottom.plot(ends[later] * 1e6, change[later], marker="o", markersize=3, color=COLOURS[corner], label=corner)
        lines.append(f"| {corner} | " + " | ".join(f"{run.values[name]:.4g}" for name in names) + " |")
    top.set_ylabel("VDD at the pin (V)")
    top.legend(fontsize=7)
    bottom.set_ylabel("period change (%)")
    bottom.set_xlabel("time (us)")
    bottom.axhline(0, color="grey", linewidth=0.8)
    top.set_title(f"Supply step at code {code:g}, 100 Ohm source ({SOURCE})", fontsize=9)
    save(top.figure, Path(pictures) / "supply_step.png")
    lines += [""]


def table_supply_phase(out, pictures, lines):
    """The supply step at tt with its edges moved through the cycle: a table, no plot."""
    names = ["step1_peak_pct", "step1_settled_pct", "step2_peak_pct", "step2_settled_pct"]
    runs = sweep(Path(out) / "supply_phase", "supply_step", names)
    if {run.corner for run in runs} != {"tt"} or any("phase" not in run.conditions for run in runs):
        raise MeasureError("supply_phase: expected tt runs swept in phase")
    lines += ["## Supply step against its phase in the cycle", "",
              "tt, code {:g}, both steps moved by the share of a period given. Largest change of one period "
              "after each step.".format(common(runs, "code")), "",
              "| phase | 1.08 V: largest (%) | 1.08 V: settled (%) | 1.32 V: largest (%) | 1.32 V: settled (%) |",
              "|---" * 5 + "|"]
    for run in sorted(runs, key=lambda run: run.conditions["phase"]):
        lines.append(f"| {run.conditions['phase']:g} | " + " | ".join(f"{run.values[name]:.4g}" for name in names) + " |")
    lines += [""]


def main(out, pictures):
    lines = ["# Datasheet figures", "", f"From the runs under {out} ({SOURCE}).", ""]
    for plot in (plot_freq_temp, plot_freq_code, plot_current, plot_wake, plot_supply_step, table_supply_phase):
        plot(out, pictures, lines)
    (Path(out) / "figures.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUNS PICTURES")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")
