#!/usr/bin/env python3
# ============================================================================
# trim_search.py: trim code search of one mismatch sample
# ============================================================================

import os
import sys

import waveforms
from command_bench import check_log, run_ngspice, signoff_paths

# Codes step downward, because the sink pulls vss_mem down within a microsecond
# while only the 2 uA bleed charges it up. The first code is applied from the
# supply ramp, so the entry lands on it. The sweep runs from four codes above
# the reset code to four below, 24 mV either side, more than four times the
# untrimmed sigma (5.3 mV in the 40 samples at tt). A sample whose nearest code
# is an end of the sweep fails, because a code beyond it could be nearer.
CODES       = list(range(12, 3, -1))
RESET_CODE  = 8
TARGET_MV   = 300.0
ENTRY_US    = 20.0
SWEEP_US    = 26.0
CODE_US     = 1.5
WINDOW_US   = 0.4
SETTLE_MV   = 0.5
STEP_US     = 0.001
MAX_STEP_US = WINDOW_US / 2
WAVEFORM    = "vss_mem.txt"


# ---------------------------------------------------------------- stimulus
def code_levels(code):
    """Pin levels trim3..trim0 of a code, 1 for high."""
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def code_end_us(index):
    return SWEEP_US + (index + 1) * CODE_US


def stop_us():
    return code_end_us(len(CODES) - 1)


def trim_sources():
    """PWL drives of trim3..trim0: the first code from the supply ramp, then each code in turn.

    A pin gets corners only where its level changes, because every corner is
    a breakpoint that drops the step to a fraction of a nanosecond.
    """
    lines = []
    for position, bit in enumerate((3, 2, 1, 0)):
        points = [(0.0, 0), (10.0, code_levels(CODES[0])[position])]
        for index, code in enumerate(CODES):
            start = SWEEP_US + index * CODE_US
            level = code_levels(code)[position]
            if level != points[-1][1]:
                points.append((start, points[-1][1]))
                points.append((start + STEP_US, level))
        text = " ".join(f"{time:.4f}u {{{level}*vdd}}" for time, level in points)
        lines.append(f"vtrim{bit} trim_drive{bit} 0 pwl({text})")
    return "\n".join(lines)


def deck(header, netlist, root):
    return "\n".join([
        "* trim search of one sample",
        f".include {header}",
        f".include {netlist}",
        f".param entry_us={ENTRY_US}",
        f".include {root}/benches/common/regulator.sp",
        "",
        "vlink vcc supply 0",
        trim_sources(),
        "",
        "* The replica copies one cell's current, and the default gmin would be copied",
        "* with it. xmu damps the trapezoidal rule, which at long steps made vset",
        "* alternate from point to point. The step may grow to half a window, because",
        "* each level is a settled mean.",
        ".option gmin=1e-15 xmu=0.4",
        f".tran 20n {stop_us():.4f}u 0 {MAX_STEP_US * 1000:.0f}n",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vss_mem)",
        "run",
        f"wrdata {WAVEFORM} v(vss_mem)",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- measurement
def read_waveform(path, stop):
    """Time in us and vss_mem in mV; the run must reach the stop time in us."""
    table = waveforms.read_table(path, required=("v(vss_mem)",))
    time, volts = table["time"] * 1e6, table["v(vss_mem)"] * 1e3
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the run ends at {time[-1]:.4f} us, before {stop:.4f} us")
    return time, volts


def code_levels_mv(time, volts):
    """Settled vss_mem of each code, from the last window of its step.

    The window before it must agree within SETTLE_MV, otherwise the step has
    not settled and the level would carry the approach.
    """
    levels = {}
    for index, code in enumerate(CODES):
        end = code_end_us(index)
        level = waveforms.mean_between(time, volts, end - WINDOW_US, end)
        earlier = waveforms.mean_between(time, volts, end - 2 * WINDOW_US, end - WINDOW_US)
        if abs(level - earlier) > SETTLE_MV:
            raise ValueError(f"code {code} has not settled: {earlier:.3f} then {level:.3f} mV")
        levels[code] = level
    return levels


def pick_code(levels, target=TARGET_MV):
    """Code whose level is nearest the target; the lower code wins a tie."""
    if not levels:
        raise ValueError("no levels")
    return min(sorted(levels), key=lambda code: abs(levels[code] - target))


def check_inside(code):
    """A nearest code at an end of the sweep may not be the nearest of all."""
    if code in (CODES[0], CODES[-1]):
        raise ValueError(f"the nearest code, {code}, is an end of the sweep, and a code beyond it may be nearer")


# ---------------------------------------------------------------- run
def main():
    work, header, netlist = signoff_paths("trim_search")
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    path = os.path.join(work, "trim.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root))

    waveform = os.path.join(work, WAVEFORM)
    if os.path.exists(waveform):
        os.remove(waveform)
    try:
        run_ngspice(path, work, "trim.log", env=dict(os.environ, ROOT=root))
        levels = code_levels_mv(*read_waveform(waveform, stop_us()))
        code = pick_code(levels)
        check_inside(code)
    except (OSError, ValueError) as error:
        raise SystemExit(f"trim_search: {error}") from None

    print(f"untrimmed_mv = {levels[RESET_CODE] - TARGET_MV:.3f}")
    print(f"trim_code = {code}")
    print(f"residual_mv = {levels[code] - TARGET_MV:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
