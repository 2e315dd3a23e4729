"""Waveforms written by ngspice's wrdata, and the few operations the benches need on them."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name appears twice")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed sample ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def need(waves, *names):
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise WaveformError(f"missing vectors: {', '.join(missing)}")
    return [waves[name.lower()] for name in names]


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated; direction is rise, fall or both."""
    above = value > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        edges = edges[above[edges + 1]]
    elif direction == "fall":
        edges = edges[~above[edges + 1]]
    elif direction != "both":
        raise ValueError(f"direction {direction!r}")
    y0, y1 = value[edges], value[edges + 1]
    return time[edges] + (level - y0) / (y1 - y0) * (time[edges + 1] - time[edges])


def at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def extremes(time, value, start=-math.inf, stop=math.inf):
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise WaveformError("no sample in the window")
    return float(value[window].min()), float(value[window].max())
