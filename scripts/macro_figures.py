#!/usr/bin/env python3
# ============================================================================
# macro_figures.py: whole-circuit figures from the macro run
# ============================================================================
"""Read the tables that benches/macro.sp writes and print vss_mv, settle_us,
exit_ns, leak_ratio, iq_ua, ack_us and bit_errors as "name = number". Runs as the
bench's post script in SIGNOFF_DIR, or on tables named on the command line:

    macro_figures.py [TABLE [RECORD]]
"""

import os
import sys

import numpy as np

import bit_errors
import waveforms

VECTORS = ["v(vcc)", "v(drowsy_req)", "v(vss_mem)", "i(vcells)", "i(vbias)", "i(vdigital)", "v(ref_ok)",
           "v(drowsy_ack)"]
ENTRIES = 2
SETPOINT_WINDOW = 0.5e-6
CURRENT_WINDOW = 1.0e-6
IDLE_WINDOW = 0.5e-6
SETTLE_BAND = 5e-3
RISE_SHARES = (0.6, 0.9)
MIN_HOLD_POINTS = 8
EXIT_LEVEL = 20e-3


def request_edges(table):
    """Entry and exit times of drowsy_req at half the supply; exactly ENTRIES of each."""
    time = table["time"]
    half = 0.5 * float(table["v(vcc)"].max())
    request = table["v(drowsy_req)"]
    entries = waveforms.crossings(time, request, half, rising=True)
    exits = waveforms.crossings(time, request, half, rising=False)
    if len(entries) != ENTRIES or len(exits) != ENTRIES:
        raise ValueError(f"expected {ENTRIES} entries and exits, found {len(entries)} and {len(exits)}")
    for entry, exit_ in zip(entries, exits):
        if not entry < exit_:
            raise ValueError("an exit comes before its entry")
    return entries, exits


def acknowledge_delays(table, entries, exits):
    """Time from each request to drowsy_ack rising through half the supply.
    The transistor sequencer must hold drowsy_ack low at the request and raise
    it exactly once before the exit; a flip-flop that settles wrong breaks one
    of the two."""
    time = table["time"]
    ack = table["v(drowsy_ack)"]
    half = 0.5 * float(table["v(vcc)"].max())
    rises = waveforms.crossings(time, ack, half, rising=True)
    delays = []
    for entry, exit_ in zip(entries, exits):
        if float(np.interp(entry, time, ack)) >= half:
            raise ValueError(f"drowsy_ack is high at the request at {entry * 1e6:.3f} us")
        inside = [rise for rise in rises if entry < rise < exit_]
        if len(inside) != 1:
            raise ValueError(f"drowsy_ack rises {len(inside)} times between the request at "
                             f"{entry * 1e6:.3f} us and its exit")
        delays.append(inside[0] - entry)
    return delays


def hold_current(time, current, voltage, coupling, start, stop):
    """DC part of a pin current over [start, stop], with the displacement
    current of a known capacitance to a moving node taken out.

    The charge through the pin, summed by the trapezoidal rule on the run's
    own time points, less coupling times the node voltage, is fitted with a
    line, whose slope is returned. Trapezoidal integration keeps that charge
    exact while its current rings from one point to the next, and the fit
    averages a node voltage that alternates at the time step."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_HOLD_POINTS:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    points = time[inside]
    residue = waveforms.cumulative_charge(points, current[inside]) - coupling * voltage[inside]
    span = points - points[0]
    slope, _ = np.polyfit(span, residue, 1)
    return float(slope)


def figures(table):
    time = table["time"]
    vss = table["v(vss_mem)"]
    entries, exits = request_edges(table)

    # The run means nothing if the reference is not up at entry or the footer
    # does not hold vss_mem down in active mode.
    half = 0.5 * float(table["v(vcc)"].max())
    for entry in entries:
        if waveforms.mean_between(time, table["v(ref_ok)"], entry - IDLE_WINDOW, entry) < half:
            raise ValueError(f"ref_ok is low before the entry at {entry * 1e6:.3f} us")
        if waveforms.mean_between(time, vss, entry - IDLE_WINDOW, entry) > EXIT_LEVEL:
            raise ValueError(f"vss_mem is not held down before the entry at {entry * 1e6:.3f} us")

    settle = []
    leave = []
    setpoints = []
    for entry, exit_ in zip(entries, exits):
        setpoint = waveforms.mean_between(time, vss, exit_ - SETPOINT_WINDOW, exit_)
        setpoints.append(setpoint)
        settle.append(waveforms.settle_time(time, vss, entry, exit_, setpoint, SETTLE_BAND))
        leave.append(waveforms.fall_time_below(time, vss, exit_, EXIT_LEVEL))

    # vss_mem still creeps by a millivolt or so in the hold window, and the
    # cells' displacement current would swamp their leakage at 27 C. A creep
    # that is close to linear can't be told from leakage by a fit, so the
    # cells' capacitance to vss_mem is taken from the charge of the entry's
    # rise, where displacement outweighs leakage by about 300 times.
    cells = table["i(vcells)"]
    idle = waveforms.steady_current(time, cells, vss, entries[0] - IDLE_WINDOW, entries[0])
    low, high = (share * setpoints[0] for share in RISE_SHARES)
    coupling = waveforms.rise_capacitance(time, cells, vss, entries[0], low, high)
    hold = hold_current(time, cells, vss, coupling, exits[0] - CURRENT_WINDOW, exits[0])
    if hold == 0:
        raise ValueError("no array current in the hold window")
    # The footer driver and the sequencer draw from vccd, so the bias is both pins.
    bias = sum(waveforms.mean_between(time, table[pin], exits[0] - CURRENT_WINDOW, exits[0])
               for pin in ("i(vbias)", "i(vdigital)"))

    return {
        "vss_mv": setpoints[0] * 1e3,
        "settle_us": max(settle) * 1e6,
        "exit_ns": max(leave) * 1e9,
        "leak_ratio": abs(idle / hold),
        "iq_ua": abs(bias) * 1e6,
        "ack_us": max(acknowledge_delays(table, entries, exits)) * 1e6,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
        record = argv[2] if len(argv) > 2 else None
    else:
        work = os.environ.get("SIGNOFF_DIR")
        if not work:
            raise SystemExit("macro_figures: no table named and SIGNOFF_DIR is not set")
        path = os.path.join(work, "macro.txt")
        record = os.path.join(work, bit_errors.RECORD_NAME)
    table = waveforms.read_table(path, VECTORS)
    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")
    if record is not None:
        errors, bits_read = bit_errors.count_errors(bit_errors.load_record(record))
        print(f"bits_read = {bits_read}")
        print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
