import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names=None):
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names on the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    vectors = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
    return vectors


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, found by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if edge == "fall":
        above = -above
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, after=0.0, minimum_cycles=3):
    """Mean frequency over whole cycles of rising crossings after a time."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= after]
    if len(edges) < minimum_cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges after {after:g} s, need {minimum_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, after=0.0, minimum_cycles=3):
    """Mean share of each whole cycle, rising edge to rising edge, spent above level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= after]
    if len(rises) < minimum_cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges after {after:g} s, need {minimum_cycles + 1}")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {start:g} s")
        high += inside[0] - start
    return high / (rises[-1] - rises[0])


# PHASE

def edge_errors(reference_edges, feedback_edges):
    """Feedback edge time less the nearest reference edge, for each reference edge.

    A positive error means that the feedback lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(reference_edges) < 2 or len(feedback_edges) < 1:
        raise MeasureError("too few edges to pair")
    period = np.median(np.diff(reference_edges))
    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of {edge:g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def peak_error(errors, last):
    """Largest magnitude among the last few errors."""
    if len(errors) < last:
        raise MeasureError(f"{len(errors)} errors, need {last}")
    return float(np.max(np.abs(np.asarray(errors)[-last:])))


def drift(errors, last):
    """Change of the error across the last few errors, last less first."""
    if len(errors) < last + 1:
        raise MeasureError(f"{len(errors)} errors, need {last + 1}")
    errors = np.asarray(errors)
    return float(errors[-1] - errors[-last - 1])


# FIGURES

def figure(name, value):
    """Print a figure as signoff reads it, refusing a value that is not a number."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
