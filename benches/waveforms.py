"""Readers for ngspice wrdata tables and the edge arithmetic the benches share."""

import math
import re

import numpy as np


class WaveformError(ValueError):
    """The table is missing, garbled or lacks a signal that a figure needs."""


def read_wrdata(path):
    """Columns of a table written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path} has a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path} has rows of another width than its {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveformError(f"{path} does not run forward in time")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"the table has no signal {name}") from None


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level upward (rising) or downward, interpolated."""
    above = signal > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if bool(above[index + 1]) != rising:
            continue
        v0, v1 = signal[index], signal[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, signal))


def average(time, signal, start, stop):
    """Mean of the signal between start and stop, by the trapezoid rule over the solver's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:g} s to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def figure(name, value):
    """One figure as signoff reads it."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        raise WaveformError(f"the figure {name} has no value")
    print(f"{name} = {value:.6g}")
