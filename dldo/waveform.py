"""Waveforms written by ngspice's wrdata, and the few operations the benches need."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise WaveformError(f"no column {name} (have {', '.join(data)})")
    return data[name]


def window(time, start, stop):
    """Index mask of start <= time < stop, which must hold at least two samples."""
    mask = (time >= start) & (time < stop)
    if np.count_nonzero(mask) < 2:
        raise WaveformError(f"the window {start:.3g} s to {stop:.3g} s holds fewer than two samples")
    return mask


def mean(time, value, start, stop):
    """Time average over a window, by the trapezoid rule."""
    mask = window(time, start, stop)
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_outside(time, value, center, band, start, stop, hold):
    """Time after which value stays within center +- band in [start, stop); start if it always did.

    None unless it then stays inside for at least hold before the window ends."""
    mask = window(time, start, stop)
    outside = np.abs(value[mask] - center) > band
    if not outside.any():
        return start
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(outside):
        return None
    settled = float(time[mask][last + 1])
    return settled if stop - settled >= hold else None


def rate(edges, start, stop):
    """Mean rate of the edges in [start, stop), in Hz."""
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) >= 3:
        return (len(inside) - 1) / (inside[-1] - inside[0])
    return len(inside) / (stop - start)


def peak_rate(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < 2:
        return math.nan
    return float(1 / np.min(np.diff(inside)))
