"""Waveform measurements for the BADRO benches: edges, periods, duty and edge counts."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"time": array, name: array ...} for the given vector names, in the file's order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold a waveform")
    header = lines[0].split()
    expected = ["time", *names]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise MeasureError(f"{path}: columns {header}, expected {expected}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(expected)}


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level, rising or falling."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is rise or fall, not {direction!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    below = value < level
    if direction == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Time between successive edges."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edges)


def duty(time, value, level):
    """High time over period, in percent, for each whole cycle from one rising edge to the next."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    result = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"cycle from {start:.4g} s has {inside.size} falling edges")
        result.append(100.0 * (inside[0] - start) / (end - start))
    if not result:
        raise MeasureError("no whole cycle")
    return np.array(result)


def count_until(edges, moment):
    """Number of edges at or before moment."""
    if not math.isfinite(moment):
        raise MeasureError("the moment is not a number")
    return int(np.sum(np.asarray(edges, float) <= moment))


def first_after(edges, moment):
    """The first edge after moment."""
    later = np.asarray(edges, float)
    later = later[later > moment]
    if later.size == 0:
        raise MeasureError(f"no edge after {moment:.4g} s")
    return float(later[0])


def settled_period(edges, start, end):
    """The last whole period inside a window: from its last edge but one to its last edge.

    A change at the window's start disturbs only the half period under way, so a period that
    begins at a rising edge after the start is clean.
    """
    edges = np.asarray(edges, float)
    inside = edges[(edges > start) & (edges < end)]
    if inside.size < 2:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s holds {inside.size} edges, fewer than 2")
    return float(inside[-1] - inside[-2])


def largest_step_pct(periods_by_code):
    """Largest frequency step, in percent, between adjacent codes that were both measured."""
    steps = [abs(periods_by_code[code] / periods_by_code[code + 1] - 1) * 100
             for code in sorted(periods_by_code) if code + 1 in periods_by_code]
    if not steps:
        raise MeasureError("no two adjacent codes")
    return max(steps)
