# ------------------------------------------------------------------------------
# waveform.py   edge times and phase of sampled waveforms
# ------------------------------------------------------------------------------

import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is rise or fall."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a non-finite point")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, skip=0):
    """Mean frequency from a run of edge times, after skipping the first ones."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        raise WaveformError("fewer than two edges to time a period")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_phase(edges, times):
    """Phase in cycles of a clock whose rising edges are given, at each of the times.

    The phase counts whole cycles from the first edge and interpolates linearly
    within a cycle. A time outside the edges has no phase.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise WaveformError("edges must rise strictly and hold two or more")
    if np.any(times < edges[0]) or np.any(times >= edges[-1]):
        raise WaveformError("a time lies outside the edges")
    index = np.searchsorted(edges, times, side="right") - 1
    return index + (times - edges[index]) / (edges[index + 1] - edges[index])


def slot_edges(time, phases):
    """Slot boundaries of an eight-phase clock and the phase index that starts each.

    Slot k begins where ph[k] crosses ph[k+4] upwards. The boundaries must come in
    the order 0, 1, ..., 7, 0, ... or the phases are not in order.
    """
    if len(phases) != 8:
        raise WaveformError("eight phases are needed")
    times, index = [], []
    for k in range(8):
        difference = np.asarray(phases[k], dtype=float) - np.asarray(phases[(k + 4) % 8], dtype=float)
        edges = crossings(time, difference, 0.0, "rise")
        times.append(edges)
        index.append(np.full(edges.size, k))
    times = np.concatenate(times)
    index = np.concatenate(index)
    order = np.argsort(times, kind="stable")
    times, index = times[order], index[order]
    if times.size < 9:
        raise WaveformError("fewer than nine slot boundaries")
    steps = np.diff(index) % 8
    if np.any(steps != 1):
        where = int(np.nonzero(steps != 1)[0][0])
        raise WaveformError(f"slot boundary {where + 1} follows phase {index[where]} with phase "
                            f"{index[where + 1]}; the phases are out of order")
    return times, index


def step_phase(boundaries, first_index, times):
    """Phase in TDC steps at each time, counted from slot 0 of the first period.

    boundaries are the slot boundary times of slot_edges, first_index the phase
    that starts the first of them. Within a slot the phase is interpolated.
    """
    return first_index + cycle_phase(boundaries, times)


def time_average(time, value, start, stop):
    """Mean of a sampled waveform between two times, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two or more points")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise WaveformError(f"the window {start:.4e} to {stop:.4e} is empty or outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def half_periods(rises, falls, start=None):
    """Alternate halves of a clock as (begin, end, high) rows, in time order.

    Every half lies between two consecutive edges, and the edges must alternate.
    Halves that begin before start are left out.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if edges.size < 2:
        raise WaveformError("fewer than two clock edges")
    if np.any(rising[1:] == rising[:-1]):
        raise WaveformError("the clock's rising and falling edges do not alternate")
    rows = [(edges[i], edges[i + 1], bool(rising[i])) for i in range(edges.size - 1)]
    if start is not None:
        rows = [row for row in rows if row[0] >= start]
    return rows
