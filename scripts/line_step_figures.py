#!/usr/bin/env python3
# ============================================================================
# line_step_figures.py: cell voltage and recovery through supply steps
# ============================================================================
"""Read the table that benches/line_step.sp writes and print the figures of
its full-range supply steps as "name = number". Each edge is judged from its
start to the start of the next edge (the last to the end of the run), and a
figure is the worse of the rising and the falling edge of one speed, with the
suffix _slow for the 1 us edges and _fast for the 100 ns edges. Runs as the
bench's post script in SIGNOFF_DIR, or on a table named on the command line:

    line_step_figures.py [TABLE]
"""

import sys

import numpy as np

import waveforms

VECTORS      = ["v(vcc)", "v(vss_mem)", "v(vset)", "v(ref_ok)"]
TABLE        = "line_step.txt"
SPEEDS       = {"slow": 1e-6, "fast": 100e-9}
SPEED_SPREAD = 0.25
# vss_mem follows the first millivolts of an edge almost one for one, so a
# band wider than 0.1 % of the swing would let the edge into the level window.
EDGE_BAND    = 0.001
LEVEL_WINDOW = 1e-6
SETTLED_BAND = 1e-3
VSS_RANGE    = (0.250, 0.350)
RECOVER_BAND = 5e-3
WORST        = {"cell_min_v": min, "vset_dev_mv": max, "vss_dev_mv": max, "recover_us": max,
                "ref_ok_low_us": max}


# ---------------------------------------------------------------- edges
def edge_bounds(time, vcc, crossing, rising, low, high, previous, following):
    """Start and end of the edge through crossing: where vcc leaves the band
    about its old level and reaches the band about its new one. Both must lie
    between the neighbouring mid-supply crossings."""
    band = EDGE_BAND * (high - low)
    leave, reach = (low + band, high - band) if rising else (high - band, low + band)
    starts = [t for t in waveforms.crossings(time, vcc, leave, rising) if previous < t <= crossing]
    ends = [t for t in waveforms.crossings(time, vcc, reach, rising) if crossing <= t < following]
    if not starts or not ends:
        raise ValueError(f"the edge through {crossing * 1e6:.3f} us does not run from one level of vcc "
                         f"to the other")
    return starts[-1], ends[0]


def supply_edges(table):
    """Every edge of vcc as (start, end, rising, speed); exactly one rising and
    one falling edge of each speed."""
    time = table["time"]
    vcc = table["v(vcc)"]
    low, high = float(vcc.min()), float(vcc.max())
    mid = 0.5 * (low + high)
    rises = waveforms.crossings(time, vcc, mid, rising=True)
    falls = waveforms.crossings(time, vcc, mid, rising=False)
    if len(rises) != 2 or len(falls) != 2:
        raise ValueError(f"expected 2 rising and 2 falling edges of vcc, found {len(rises)} and {len(falls)}")

    marks = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    bounds = [time[0]] + [t for t, _ in marks] + [time[-1]]
    edges = []
    for index, (crossing, rising) in enumerate(marks):
        start, end = edge_bounds(time, vcc, crossing, rising, low, high, bounds[index], bounds[index + 2])
        duration = end - start
        speed = [name for name, nominal in SPEEDS.items() if abs(duration - nominal) <= SPEED_SPREAD * nominal]
        if not speed:
            raise ValueError(f"the edge at {crossing * 1e6:.3f} us lasts {duration * 1e9:.1f} ns, "
                             f"neither 1 us nor 100 ns")
        edges.append((start, end, rising, speed[0]))

    found = sorted((speed, rising) for _, _, rising, speed in edges)
    expected = sorted((speed, rising) for speed in SPEEDS for rising in (True, False))
    if found != expected:
        raise ValueError("expected one rising and one falling edge at each speed")
    return edges


# ---------------------------------------------------------------- measures
def window(time, values, start, stop):
    """Samples over [start, stop] with both ends interpolated."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return grid, np.interp(grid, time, values)


def time_below(time, values, threshold, start, stop):
    """Total time in [start, stop] during which values lie below threshold,
    with each crossing placed by linear interpolation."""
    grid, difference = window(time, values - threshold, start, stop)
    total = 0.0
    for t0, t1, d0, d1 in zip(grid[:-1], grid[1:], difference[:-1], difference[1:]):
        if d0 < 0 and d1 < 0:
            total += t1 - t0
        elif (d0 < 0) != (d1 < 0):
            share = d0 / (d0 - d1)
            total += (t1 - t0) * (share if d0 < 0 else 1 - share)
    return total


def levels(table, first_start):
    """Settled vss_mem and vset over the window before the first edge."""
    time = table["time"]
    start = first_start - LEVEL_WINDOW
    vss = waveforms.mean_between(time, table["v(vss_mem)"], start, first_start)
    vset = waveforms.mean_between(time, table["v(vset)"], start, first_start)

    _, settling = window(time, table["v(vss_mem)"], start, first_start)
    if np.ptp(settling) > SETTLED_BAND:
        raise ValueError(f"vss_mem moves by {np.ptp(settling) * 1e3:.2f} mV before the first edge, "
                         f"so it has not settled")
    if not VSS_RANGE[0] <= vss <= VSS_RANGE[1]:
        raise ValueError(f"vss_mem sits at {vss * 1e3:.1f} mV before the first edge, "
                         f"outside {VSS_RANGE[0] * 1e3:.0f} to {VSS_RANGE[1] * 1e3:.0f} mV")
    half = 0.5 * table["v(vcc)"]
    if time_below(time, table["v(ref_ok)"], half, start, first_start) > 0:
        raise ValueError("ref_ok is low before the first edge")
    return vss, vset


def edge_figures(table, start, end, stop, vss_level, vset_level):
    time = table["time"]
    _, vcc = window(time, table["v(vcc)"], start, stop)
    _, vss = window(time, table["v(vss_mem)"], start, stop)
    _, vset = window(time, table["v(vset)"], start, stop)
    return {
        "cell_min_v": float(np.min(vcc - vss)),
        "vset_dev_mv": float(np.max(np.abs(vset - vset_level))) * 1e3,
        "vss_dev_mv": float(np.max(np.abs(vss - vss_level))) * 1e3,
        "recover_us": waveforms.settle_time(time, table["v(vss_mem)"], end, stop, vss_level, RECOVER_BAND) * 1e6,
        "ref_ok_low_us": time_below(time, table["v(ref_ok)"], 0.5 * table["v(vcc)"], start, stop) * 1e6,
    }


def figures(table):
    edges = sorted(supply_edges(table))
    vss_level, vset_level = levels(table, edges[0][0])

    stops = [edge[0] for edge in edges[1:]] + [float(table["time"][-1])]
    per_speed = {speed: [] for speed in SPEEDS}
    for (start, end, _, speed), stop in zip(edges, stops):
        per_speed[speed].append(edge_figures(table, start, end, stop, vss_level, vset_level))

    result = {"vss_level_mv": vss_level * 1e3, "vset_level_mv": vset_level * 1e3}
    for speed, measured in per_speed.items():
        for name, pick in WORST.items():
            result[f"{name}_{speed}"] = pick(item[name] for item in measured)
    return result


def main(argv):
    path = waveforms.post_table(argv, TABLE, "line_step_figures")
    try:
        table = waveforms.read_table(path, VECTORS)
        result = figures(table)
    except (OSError, ValueError) as error:
        raise SystemExit(f"line_step_figures: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
