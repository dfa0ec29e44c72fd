# ============================================================================
# waveforms.py: readers and measures for ngspice transient tables
# ============================================================================
"""Measures on tables that ngspice writes with wrdata, wr_singlescale and
wr_vecnames set: a header of vector names, then one row a time point."""

import os

import numpy as np


def post_table(argv, name, script):
    """The table named on the command line, else NAME in SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise SystemExit(f"{script}: no table named and SIGNOFF_DIR is not set")
    return os.path.join(work, name)


def read_table(path, required=(), scale="time", strict=False):
    """Columns of a wrdata table by vector name; fails on anything malformed.
    The first column is the scale (time, or frequency of an AC run), which
    may not fall, and with strict may not repeat either."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise ValueError(f"{path}: no wrdata header that starts with {scale}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise ValueError(f"{path}: {scale} does not increase")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in table]
    if missing:
        raise ValueError(f"{path}: missing vectors {missing}")
    return table


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values >= level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def mean_between(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def cumulative_charge(time, current):
    """Charge through a pin from the first point, by the trapezoidal rule on
    the given points."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))


def steady_current(time, current, voltage, start, stop):
    """DC part of a pin current over [start, stop], with the displacement
    current of a capacitance to a moving node taken out.

    The charge through the pin is fitted as q0 + I t + C v(t) by least
    squares, which leaves out ringing as well, and I is returned. Where the
    node moves by less than a microvolt the C term is dropped."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    if grid.size < 8:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    flow = np.interp(grid, time, current)
    level = np.interp(grid, time, voltage)
    charge = cumulative_charge(grid, flow)
    span = grid - start
    columns = [np.ones_like(grid), span / (stop - start)]
    if np.ptp(level) > 1e-6:
        columns.append((level - level.mean()) / np.ptp(level))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), charge, rcond=None)
    return float(solution[1] / (stop - start))


def rise_capacitance(time, current, voltage, start, low, high):
    """Charge through a pin while a node first rises from low to high after
    start, over high - low. Where the pin's own DC current is small against
    its displacement current, this is the capacitance from the pin to the
    node."""
    if not low < high:
        raise ValueError(f"rise from {low:.4g} V to {high:.4g} V does not rise")
    after = time >= start
    starts = crossings(time[after], voltage[after], low, rising=True)
    if not starts:
        raise ValueError(f"the node never rises through {low:.4g} V after {start:.4g} s")
    # from the sample before the first crossing, so that one step may pass both
    tail = time >= time[max(int(np.searchsorted(time, starts[0])) - 1, 0)]
    ends = crossings(time[tail], voltage[tail], high, rising=True)
    if not ends:
        raise ValueError(f"the node never rises through {high:.4g} V after {starts[0]:.4g} s")
    charge = mean_between(time, current, starts[0], ends[0]) * (ends[0] - starts[0])
    return charge / (high - low)


def settle_time(time, values, start, stop, target, band):
    """Time after start from which values stay within band of target, up to stop.
    A signal still outside the band at stop gives stop - start."""
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & (np.abs(values - target) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        return stop - start
    # interpolate the band edge between the last point outside and the next
    edge = target + band * np.sign(values[last] - target)
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - start)


def fall_time_below(time, values, start, level):
    """Time after start until values first fall below level; the rest of the run if never."""
    after = np.nonzero((time >= start) & (values < level))[0]
    if after.size == 0:
        return float(time[-1] - start)
    index = after[0]
    if index == 0 or time[index - 1] < start:
        return float(time[index] - start)
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)
