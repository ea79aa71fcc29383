"""Edges, pulses and interval averages on piecewise-linear waveforms."""

import numpy as np

from .errors import MeasureError


def crossings(time, signal, threshold, direction):
    """Times at which signal crosses threshold, by linear interpolation.

    direction is "rise" or "fall". threshold may be a scalar or an array on
    the same time points (a ramping supply, for one).
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(signal, dtype=float) - threshold
    before, after = level[:-1], level[1:]
    if direction == "fall":
        index = np.flatnonzero((before >= 0) & (after < 0))
    elif direction == "rise":
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        raise ValueError(f"unknown direction {direction!r}")

    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return crossings(time, signal, threshold, "fall")


def rising_edges(time, signal, threshold):
    return crossings(time, signal, threshold, "rise")


def sample_at_falling_edges(time, valid, signal, threshold):
    """Value of signal at each falling crossing of valid through threshold."""
    edges = falling_edges(time, valid, threshold)
    return np.interp(edges, time, signal)


def high_pulses(time, signal, threshold):
    """(start, end) of every complete high pulse, in order."""
    rises = rising_edges(time, signal, threshold)
    falls = falling_edges(time, signal, threshold)
    following = np.searchsorted(falls, rises, side="right")
    complete = following < falls.size
    return np.column_stack((rises[complete], falls[following[complete]]))


def interval_mean(time, signal, start, end):
    """Time average of signal over [start, end], trapezoid rule."""
    if not end > start:
        raise MeasureError(f"empty averaging interval {start:.6g} s to {end:.6g} s")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"averaging interval {start:.6g} s to {end:.6g} s leaves the waveform")

    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return np.trapezoid(values, points) / (end - start)
