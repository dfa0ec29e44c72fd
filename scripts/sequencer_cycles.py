#!/usr/bin/env python3
# ============================================================================
# sequencer_cycles.py: boost length and acknowledge delay in clock cycles
# ============================================================================
"""Read the table that benches/sequencer_cycles.sp writes and print, for each
drowsy entry and for the worst of them, the boost length and the drowsy_ack
delay in clock cycles as "name = number". Runs as the bench's post script in
SIGNOFF_DIR, or on a table named on the command line:

    sequencer_cycles.py [TABLE]
"""

import sys

import numpy as np

import waveforms

VECTORS       = ["v(vccd)", "v(clk)", "v(drowsy_req)", "v(boost_n)", "v(drowsy_ack)"]
TABLE         = "sequencer_cycles.txt"
ENTRIES       = 2
BOOST_CYCLES  = 22.0
ACK_CYCLES    = 32.5
MIN_EDGES     = 10
PERIOD_SPREAD = 0.01


# ---------------------------------------------------------------- edges
def half_supply(table):
    return 0.5 * float(np.median(table["v(vccd)"]))


def clock_period(table):
    """Median spacing of the rising clock edges; fails on a clock that is not periodic."""
    edges = waveforms.crossings(table["time"], table["v(clk)"], half_supply(table), rising=True)
    if len(edges) < MIN_EDGES:
        raise ValueError(f"{len(edges)} rising clock edges, at least {MIN_EDGES} needed")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > PERIOD_SPREAD * period):
        raise ValueError("the clock period varies by more than 1 %")
    return period


def request_edges(table):
    """Entry and exit times of drowsy_req; exactly ENTRIES of each, in order."""
    time = table["time"]
    half = half_supply(table)
    entries = waveforms.crossings(time, table["v(drowsy_req)"], half, rising=True)
    exits = waveforms.crossings(time, table["v(drowsy_req)"], half, rising=False)
    if len(entries) != ENTRIES or len(exits) != ENTRIES:
        raise ValueError(f"expected {ENTRIES} entries and exits, found {len(entries)} and {len(exits)}")
    for index, (entry, exit_) in enumerate(zip(entries, exits)):
        if not entry < exit_:
            raise ValueError("an exit comes before its entry")
        if index + 1 < ENTRIES and not exit_ < entries[index + 1]:
            raise ValueError("an entry comes before the previous exit")
    return entries, exits


# ---------------------------------------------------------------- one entry
def inside(edges, start, stop):
    return [edge for edge in edges if start <= edge <= stop]


def entry_cycles(table, entry, exit_, end, period):
    """Boost length and acknowledge delay of one entry, in clock periods.

    The boost spans from the first fall of boost_n after the entry to its last
    rise before end, so a second boost in the same entry lengthens it. It reads
    zero if boost_n never falls and runs to end if boost_n is still low there.
    The acknowledge delay runs to the first rise of drowsy_ack, and reads the
    whole request if drowsy_ack never rises or falls again before the exit."""
    time = table["time"]
    half = half_supply(table)
    boost_n = table["v(boost_n)"]
    ack = table["v(drowsy_ack)"]

    falls = inside(waveforms.crossings(time, boost_n, half, rising=False), entry, end)
    rises = inside(waveforms.crossings(time, boost_n, half, rising=True), entry, end)
    if not falls:
        boost = 0.0
    else:
        stop = end if np.interp(end, time, boost_n) < half else rises[-1]
        boost = (stop - falls[0]) / period

    ack_rises = inside(waveforms.crossings(time, ack, half, rising=True), entry, exit_)
    ack_falls = inside(waveforms.crossings(time, ack, half, rising=False), entry, exit_)
    if ack_rises and not [fall for fall in ack_falls if fall > ack_rises[0]]:
        delay = (ack_rises[0] - entry) / period
    else:
        delay = (exit_ - entry) / period
    return boost, delay


# ---------------------------------------------------------------- figures
def worst(values, target):
    """The value farthest from target; the earlier one on a tie."""
    return max(values, key=lambda value: abs(value - target))


def figures(table):
    period = clock_period(table)
    entries, exits = request_edges(table)
    ends = entries[1:] + [float(table["time"][-1])]
    boosts = []
    acks = []
    for entry, exit_, end in zip(entries, exits, ends):
        boost, delay = entry_cycles(table, entry, exit_, end, period)
        boosts.append(boost)
        acks.append(delay)

    result = {}
    for index, (boost, ack) in enumerate(zip(boosts, acks), start=1):
        result[f"boost_cycles_entry{index}"] = boost
        result[f"ack_cycles_entry{index}"] = ack
    result["boost_cycles"] = worst(boosts, BOOST_CYCLES)
    result["ack_cycles"] = worst(acks, ACK_CYCLES)
    result["clock_ns"] = period * 1e9
    return result


def main(argv):
    path = waveforms.post_table(argv, TABLE, "sequencer_cycles")
    table = waveforms.read_table(path, VECTORS)
    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
