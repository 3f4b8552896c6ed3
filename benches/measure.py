"""Waveform measurements for the PLL benches"""

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector a column pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found {data.shape[1]} and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, interpolated linearly: direction +1 rising, -1 falling, 0 both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(times):
    """Frequency from a run of same-direction crossing times, by a straight-line fit of edge number against time."""
    times = np.asarray(times, dtype=float)
    if len(times) < 3:
        raise MeasureError(f"{len(times)} edges are too few to measure a frequency")
    period = np.polyfit(np.arange(len(times)), times, 1)[0]
    if period <= 0:
        raise MeasureError("edges do not advance in time")
    return 1.0 / period


def cycles_between(edges, start, stop):
    """Whole cycles of a clock, as rising edges, between two instants, with the fractions at both ends."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two edges between {start:g} and {stop:g} s")
    before = edges[edges < start]
    after = edges[edges > stop]
    if not len(before) or not len(after):
        raise MeasureError("the clock does not run on both sides of the window")
    head = (inside[0] - start) / (inside[0] - before[-1])
    tail = (stop - inside[-1]) / (after[0] - inside[-1])
    return len(inside) - 1 + head + tail


def sample(time, value, at):
    """Value at given instants, interpolated linearly."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(at, time, value)


def held_phase_error(held, amplitude, frequency_hz):
    """Timing error at a sampler that holds -2 A sin(2 pi f e) about a falling zero crossing."""
    held = np.asarray(held, dtype=float)
    if amplitude <= 0:
        raise MeasureError("amplitude must be positive")
    ratio = -held / (2 * amplitude)
    if np.any(np.abs(ratio) > 1):
        raise MeasureError("a held value exceeds the sampled swing")
    return np.arcsin(ratio) / (2 * np.pi * frequency_hz)


def correction(errors):
    """Share of the first error removed by the last one."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or errors[0] == 0:
        raise MeasureError("needs a nonzero starting error and a later one")
    return 1 - abs(errors[-1]) / abs(errors[0])


def worst(values, pick=max):
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return pick(values)
