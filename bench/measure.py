"""Edge, period, phase, count and power extraction from simulated waveforms."""

import re

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata: time then value, once for each vector. Returns (t, {name: v})."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * len(names)} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more samples")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    elif edge != "both":
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges or more")
    return np.diff(edges)


def frequency(time, value, level, skip=0.0, edge="rise"):
    """Mean frequency over the whole rising edges after time skip."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= skip]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges after {skip:g} s: no steady oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


def lag(early, late, period):
    """Delay of each edge of late behind the last edge of early before it, folded into [0, period)."""
    early, late = np.asarray(early, float), np.asarray(late, float)
    if early.size == 0 or late.size == 0:
        raise MeasureError("lag needs edges on both signals")
    index = np.searchsorted(early, late, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no edge of late follows an edge of early")
    return np.mod(late[keep] - early[index[keep]], period)


def count(edges, start, stop):
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply of fixed volts, where current flows out of the supply's positive node."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return volts * np.trapezoid(values, grid) / (stop - start)


def frequency_of_edges(edges):
    """Mean frequency over the whole periods between the first and last of three or more rising edges."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges: no steady oscillation")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def saved_state(text):
    """Moment and node voltages of a state that ngspice's wrnodev wrote as .ic lines under a header, with the node
    names in lower case and without v()."""
    moment = re.search(r"(?m)^\*\s*Recorded at simulation time:\s*(\S+)\s*$", text)
    values = {}
    for name, value in re.findall(r"(?m)^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"saved state: {value!r} of {name} is not a number") from None
    if not moment or not values:
        raise MeasureError("saved state has no recorded moment or no node voltage")
    try:
        return float(moment.group(1)), values
    except ValueError:
        raise MeasureError(f"saved state: moment {moment.group(1)!r} is not a number") from None
