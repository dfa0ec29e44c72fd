#!/usr/bin/env python3
# ============================================================================
# sequencer_model.py: sequencer RTL against the Verilog-A model
# ============================================================================
"""Usage:

    sequencer_model.py            command bench, in SIGNOFF_DIR
    sequencer_model.py TABLE      checks alone, on a table that the bench wrote

A failed check prints a FAIL line and counts in "failures". A run that can't
be checked exits non-zero.
"""

import collections
import os
import re
import subprocess
import sys

import numpy as np

import command_bench
import model_fit
import waveforms

MODEL_OSDI = "build/model/housewren.osdi"
WRAPPER    = "tb/sequencer_cosim.sv"
RTL        = "rtl/sequencer.sv"
TABLE      = "sequencer_model.txt"
VECTORS    = ["v(vcc)", "v(clk)", "v(rst_n)", "v(drowsy_req)", "v(ref_ok)",
              "v(footer_on)", "v(boost_n)", "v(drowsy_ack)", "v(vss_mem)"]

# The Icarus bridge reports its own faults in words that the project's
# pattern does not know.
FAILURE = re.compile(command_bench.FAILURE.pattern + r"|shim failed|no ports", re.IGNORECASE)

# ---------------------------------------------------------------- schedule, ns
# Rising clock edges at 50 + 100 k ns. Every request edge falls midway between
# two of them, on a multiple of 100 ns, except the glitch, which lies wholly
# between two rising edges.
PERIOD       = 100.0
FIRST_EDGE   = 50.0
EDGE         = 1.0
RAMP         = 10000.0
POWERUP_EXIT = 40000.0
NORMAL_ENTRY = 42000.0
CLOCK_STOP   = 47000.0
STOPPED_EXIT = 48000.0
CLOCK_START  = 49000.0
DROP_ENTRY   = 50000.0
DROP_FALL    = 51000.0
DROP_RISE    = 51200.0
DROP_EXIT    = 56000.0
GLITCH_ENTRY = 58000.0
GLITCH_FALL  = 62000.0
GLITCH_RISE  = 62040.0
RESET_FALL   = 67000.0
STOP         = 68000.0

BOOST_CYCLES  = 22
SETTLE_CYCLES = 8
REQUEST_RISES = [NORMAL_ENTRY, DROP_ENTRY, DROP_RISE, GLITCH_ENTRY, GLITCH_RISE]
REQUEST_FALLS = [POWERUP_EXIT, STOPPED_EXIT, DROP_FALL, DROP_EXIT, GLITCH_FALL]

# ---------------------------------------------------------------- limits
# The boost starts on the third rising clock edge after the request, 2 to 3
# periods later, and the bridges add about 3 ns. Logic levels are judged
# against half the supply once it passes SUPPLY_UP_V.
SYNC_CYCLES  = (2.0, 3.1)
CYCLE_SLACK  = 0.1
GATE_NS      = 10.0
EXIT_NS      = 50.0
EXIT_MV      = 20.0
SETTLE_MV    = 5.0
SETTLED_NS   = 500.0
LEVEL_MV     = (250.0, 350.0)
QUIET_NS     = 1000.0
SUPPLY_UP_V  = 0.5


# ---------------------------------------------------------------- stimulus
def ramp_share(time):
    return min(1.0, time / RAMP)


def clock_points():
    """Corners of the clock, in ns and shares of the supply. Its level follows
    the supply ramp, and it stops low between CLOCK_STOP and CLOCK_START."""
    points = [(0.0, 0.0)]
    rise = FIRST_EDGE
    while rise + PERIOD / 2 + EDGE <= STOP:
        fall = rise + PERIOD / 2
        if not CLOCK_STOP <= rise < CLOCK_START:
            points += [(rise, 0.0), (rise + EDGE, ramp_share(rise + EDGE)),
                       (fall, ramp_share(fall)), (fall + EDGE, 0.0)]
        rise += PERIOD
    return points


def level_points(changes):
    """Corners of a pin that follows the supply ramp from 0, then steps
    between levels at the given times with EDGE-long edges."""
    points = [(0.0, 0.0), (RAMP, 1.0)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def request_points():
    changes = [(time, 0.0) for time in REQUEST_FALLS] + [(time, 1.0) for time in REQUEST_RISES]
    return level_points(sorted(changes))


def reset_points():
    return level_points([(RESET_FALL, 0.0)])


def supply_points():
    return [(0.0, 0.0), (RAMP, 1.0)]


def pwl_source(name, node, points):
    """A PWL source of points in ns and shares of vdd, four corners a line."""
    corners = [f"{time:g}n {{{share:.6g}*vdd}}" for time, share in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(corners), 4):
        lines.append("+ " + " ".join(corners[index:index + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


# ---------------------------------------------------------------- deck
def deck(header, netlist, root, osdi, vvp, parameters=None):
    boost_bits = [(BOOST_CYCLES >> bit) & 1 for bit in range(5, -1, -1)]
    boost_ties = [f"rboost{5 - index} {'supply' if bit else '0'} boost_cycles{5 - index} 1k"
                  for index, bit in enumerate(boost_bits)]
    return "\n".join([
        "sequencer RTL in Icarus against the Verilog-A model",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/common/transient.sp",
        f".include {root}/cells/parents/wire_loads.sp",
        "",
        "* ---------------------------------------------------------------- supply",
        pwl_source("vsupply", "supply", supply_points()),
        "rsupply supply vcc 10",
        "",
        "* ---------------------------------------------------------------- bench inputs",
        pwl_source("vclk", "clk_source", clock_points()),
        pwl_source("vrst", "rst_source", reset_points()),
        pwl_source("vreq", "req_source", request_points()),
        "rclk clk_source clk       50",
        "rrst rst_source rst_n     50",
        "rreq req_source drowsy_req 50",
        "cclk clk        0 5f",
        "crst rst_n      0 5f",
        "creq drowsy_req 0 5f",
        "* boost_cycles, tied through 1 kOhm",
        *boost_ties,
        "",
        "* ---------------------------------------------------------------- sequencer",
        "* One input threshold at half the supply, so that the RTL never reads an",
        "* unknown level while a pin ramps with the supply.",
        ".model pin_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n",
        ".model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n",
        f'.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "ain [clk rst_n drowsy_req ref_ok boost_cycles5 boost_cycles4 boost_cycles3",
        "+ boost_cycles2 boost_cycles1 boost_cycles0]",
        "+ [clk_d rst_n_d drowsy_req_d ref_ok_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d] pin_in",
        "aseq [clk_d rst_n_d drowsy_req_d ref_ok_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d]",
        "+ [footer_on_d boost_n_d drowsy_ack_d] sequencer_rtl",
        "aout [footer_on_d boost_n_d drowsy_ack_d] [footer_on boost_n drowsy_ack] pin_out",
        "cack drowsy_ack 0 5f",
        "",
        "* ---------------------------------------------------------------- model",
        "* reset code 8, trim pins through 1 kOhm",
        "rtrim3 vcc trim3 1k",
        "rtrim2 0   trim2 1k",
        "rtrim1 0   trim1 1k",
        "rtrim0 0   trim0 1k",
        "nbias vcc 0 vss_mem footer_on boost_n trim3 trim2 trim1 trim0 ref_ok housewren",
        model_fit.model_card(parameters),
        "cref ref_ok 0 5f",
        "",
        "* ---------------------------------------------------------------- load",
        "* The replica copies its devices' currents, displacement currents included,",
        "* from its supply pin, so it hangs on the ramp itself, as in powerup_entry.",
        "xreplica supply vss_mem 0 leakage_replica",
        "xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5",
        "",
        "* ---------------------------------------------------------------- wire estimates",
        "* as in housewren_bias",
        "cwire_ref_ok    ref_ok    0 {wire_ref_ok}",
        "cwire_boost_n   boost_n   0 {wire_boost_n}",
        "cwire_footer_on footer_on 0 {wire_footer_on}",
        "cwire_vss_mem   vss_mem   0 {wire_vss_mem}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        f"save {' '.join(VECTORS)}",
        f"tran $&tran_step {STOP:g}n 0 $&tran_max",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TABLE} {' '.join(VECTORS)}",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- waveform
class Waveform:
    """The bench's table in ns and volts, with logic levels judged against
    half the model's supply at each point."""

    def __init__(self, table):
        self.time = table["time"] * 1e9
        self.half = 0.5 * table["v(vcc)"]
        self.signals = {name[2:-1]: table[name] for name in VECTORS}
        if self.time[-1] < STOP * (1 - 1e-6):
            raise ValueError(f"the run ends at {self.time[-1]:.1f} ns, before {STOP:g} ns")

    def edges(self, name, rising, start=0.0, stop=None):
        """Crossings of half the supply in [start, stop], where the supply is up."""
        stop = self.time[-1] if stop is None else stop
        found = waveforms.crossings(self.time, self.signals[name] - self.half, 0.0, rising)
        return [time for time in found
                if start <= time <= stop and 2 * np.interp(time, self.time, self.half) >= SUPPLY_UP_V]

    def span(self, name, start, stop):
        """Samples of a signal over the half-supply level in [start, stop], ends included."""
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        return np.interp(times, self.time, self.signals[name] - self.half)

    def high_over(self, name, start, stop):
        return start >= stop or bool(np.all(self.span(name, start, stop) > 0))

    def low_over(self, name, start, stop):
        return start >= stop or bool(np.all(self.span(name, start, stop) < 0))

    def volts(self, name):
        return self.signals[name]

    def period(self):
        """Median spacing of the rising clock edges after the ramp."""
        rises = self.edges("clk", True, RAMP)
        if len(rises) < 10:
            raise ValueError(f"{len(rises)} rising clock edges after the ramp, at least 10 needed")
        period = float(np.median(np.diff(rises)))
        if abs(period - PERIOD) > 0.01 * PERIOD:
            raise ValueError(f"the clock period is {period:.2f} ns, not {PERIOD:g} ns")
        return period


def check_schedule(wave):
    """The run must follow the schedule that the checks assume."""
    rises = wave.edges("drowsy_req", True, RAMP)
    falls = wave.edges("drowsy_req", False, RAMP)
    for label, found, expected in (("rising", rises, REQUEST_RISES), ("falling", falls, REQUEST_FALLS)):
        if len(found) != len(expected) or any(abs(a - b) > GATE_NS for a, b in zip(found, expected)):
            raise ValueError(f"{label} request edges at {[round(t) for t in found]} ns, "
                             f"the schedule has {expected}")
    resets = wave.edges("rst_n", False, RAMP)
    if len(resets) != 1 or abs(resets[0] - RESET_FALL) > GATE_NS:
        raise ValueError(f"reset falls at {[round(t) for t in resets]} ns, the schedule has {RESET_FALL:g}")
    quiet = [time for time in wave.edges("clk", True) + wave.edges("clk", False)
             if CLOCK_STOP + 2 * EDGE <= time <= CLOCK_START]
    if quiet:
        raise ValueError(f"the clock has an edge at {quiet[0]:.1f} ns, while it should be stopped")


# ---------------------------------------------------------------- checks
Check = collections.namedtuple("Check", "name passed detail value")


class Checks:
    """Every check of a run in order, each with the figure it judged where it has one."""

    def __init__(self):
        self.results = []

    def add(self, name, passed, detail, value=None):
        self.results.append(Check(name, bool(passed), detail, value))

    def failures(self):
        return [check for check in self.results if not check.passed]

    def value(self, name):
        return next(check.value for check in self.results if check.name == name)


def full_entry(checks, wave, label, start, stop, period):
    """An entry from start (the request, or ref_ok at power-up) held until stop."""
    falls = wave.edges("boost_n", False, start, stop)
    rises = wave.edges("boost_n", True, start, stop)

    began = (falls[0] - start) / period if falls else None
    checks.add(f"{label}: boost starts after the synchroniser",
               began is not None and SYNC_CYCLES[0] <= began <= SYNC_CYCLES[1],
               "the boost never starts" if began is None
               else f"the boost starts {began:.2f} cycles after the entry", began)

    boost = None
    if len(falls) == 1 and len(rises) == 1 and rises[0] > falls[0]:
        boost = (rises[0] - falls[0]) / period
    checks.add(f"{label}: boost runs {BOOST_CYCLES} cycles",
               boost is not None and abs(boost - BOOST_CYCLES) <= CYCLE_SLACK,
               f"{len(falls)} falls and {len(rises)} rises of boost_n in the hold" if boost is None
               else f"the boost lasts {boost:.2f} cycles", boost)

    footer_from = (falls[0] if falls else start + SYNC_CYCLES[1] * period) + GATE_NS
    checks.add(f"{label}: footer off throughout the hold",
               wave.low_over("footer_on", footer_from, stop),
               f"footer_on is high between {footer_from:.0f} and {stop:.0f} ns")

    ack_rises = wave.edges("drowsy_ack", True, start, stop)
    ack_falls = wave.edges("drowsy_ack", False, start, stop)
    checks.add(f"{label}: drowsy_ack rises once",
               len(ack_rises) == 1 and not ack_falls,
               f"{len(ack_rises)} rises and {len(ack_falls)} falls of drowsy_ack in the hold")

    delay = (ack_rises[0] - rises[0]) / period if ack_rises and boost is not None else None
    checks.add(f"{label}: drowsy_ack {SETTLE_CYCLES} cycles after the boost",
               delay is not None and abs(delay - SETTLE_CYCLES) <= CYCLE_SLACK,
               "no boost or no drowsy_ack to time" if delay is None
               else f"drowsy_ack rises {delay:.2f} cycles after the boost", delay)

    level = waveforms.mean_between(wave.time, wave.volts("vss_mem"), stop - SETTLED_NS, stop) * 1e3
    checks.add(f"{label}: vss_mem settles in its drowsy range",
               LEVEL_MV[0] <= level <= LEVEL_MV[1], f"vss_mem settles at {level:.1f} mV", level)

    away = None
    if ack_rises:
        inside = (wave.time > ack_rises[0]) & (wave.time < stop)
        times = np.concatenate(([ack_rises[0]], wave.time[inside]))
        away = float(np.max(np.abs(np.interp(times, wave.time, wave.volts("vss_mem")) * 1e3 - level)))
    checks.add(f"{label}: vss_mem settled at drowsy_ack",
               away is not None and away <= SETTLE_MV,
               "no drowsy_ack" if away is None
               else f"vss_mem is {away:.1f} mV from its settled level after drowsy_ack", away)


def exit_(checks, wave, label, exit_time):
    """An exit at exit_time: footer on and vss_mem down within EXIT_NS, then
    active mode for QUIET_NS."""
    after = exit_time + EXIT_NS
    quiet = exit_time + QUIET_NS
    rises = wave.edges("footer_on", True, exit_time, after)
    checks.add(f"{label}: footer on within {EXIT_NS:g} ns",
               rises and wave.high_over("footer_on", rises[0] + EDGE, quiet),
               f"footer_on does not rise within {EXIT_NS:g} ns, or falls again before {quiet:.0f} ns",
               rises[0] - exit_time if rises else None)

    fall = waveforms.fall_time_below(wave.time, wave.volts("vss_mem"), exit_time, EXIT_MV * 1e-3)
    checks.add(f"{label}: vss_mem below {EXIT_MV:g} mV within {EXIT_NS:g} ns",
               fall <= EXIT_NS, f"vss_mem falls below {EXIT_MV:g} mV {fall:.1f} ns after the exit", fall)

    checks.add(f"{label}: drowsy_ack falls", wave.low_over("drowsy_ack", after, quiet),
               f"drowsy_ack is high between {after:.0f} and {quiet:.0f} ns")
    checks.add(f"{label}: boost off", wave.high_over("boost_n", after, quiet),
               f"boost_n is low between {after:.0f} and {quiet:.0f} ns")


def active(checks, wave, label, start, stop):
    """Footer on, boost off and drowsy_ack low throughout [start, stop]."""
    checks.add(f"{label}: footer on", wave.high_over("footer_on", start, stop),
               f"footer_on is low between {start:.0f} and {stop:.0f} ns")
    checks.add(f"{label}: boost off", wave.high_over("boost_n", start, stop),
               f"boost_n is low between {start:.0f} and {stop:.0f} ns")
    checks.add(f"{label}: drowsy_ack low", wave.low_over("drowsy_ack", start, stop),
               f"drowsy_ack is high between {start:.0f} and {stop:.0f} ns")


def evaluate(table):
    """Every check of one run; a run that can't be checked raises ValueError."""
    wave = Waveform(table)
    check_schedule(wave)
    period = wave.period()
    checks = Checks()

    # power-up with drowsy_req high
    ref_rises = wave.edges("ref_ok", True)
    ref_falls = wave.edges("ref_ok", False)
    if not ref_rises or ref_rises[0] >= POWERUP_EXIT - QUIET_NS:
        raise ValueError("ref_ok does not rise before the power-up hold")
    reference = ref_rises[0]
    checks.add("power-up: ref_ok rises once", len(ref_rises) == 1 and not ref_falls,
               f"{len(ref_rises)} rises and {len(ref_falls)} falls of ref_ok", reference)
    supply_up = wave.time[np.argmax(2 * wave.half >= SUPPLY_UP_V)]
    checks.add("power-up: no entry before ref_ok",
               wave.high_over("footer_on", supply_up, reference)
               and wave.high_over("boost_n", supply_up, reference),
               f"footer_on or boost_n is low before ref_ok rises at {reference:.0f} ns")
    full_entry(checks, wave, "power-up", reference, POWERUP_EXIT, period)
    exit_(checks, wave, "exit after power-up", POWERUP_EXIT)

    # normal entry, then exit with the clock stopped
    full_entry(checks, wave, "normal entry", NORMAL_ENTRY, STOPPED_EXIT, period)
    exit_(checks, wave, "exit with the clock stopped", STOPPED_EXIT)

    # request low for two cycles during the boost
    checks.add("drop in the boost: boost running",
               wave.low_over("boost_n", DROP_FALL - GATE_NS, DROP_FALL),
               "the boost is not running when the request falls")
    active(checks, wave, "drop in the boost", DROP_FALL + GATE_NS, DROP_RISE)
    full_entry(checks, wave, "entry after the drop", DROP_RISE, DROP_EXIT, period)
    exit_(checks, wave, "exit after the drop", DROP_EXIT)

    # glitch shorter than a clock period in settled drowsy
    full_entry(checks, wave, "entry before the glitch", GLITCH_ENTRY, GLITCH_FALL, period)
    rises = wave.edges("footer_on", True, GLITCH_FALL, GLITCH_FALL + GATE_NS)
    entries = wave.edges("boost_n", False, GLITCH_RISE, RESET_FALL)
    restart = entries[0] - GATE_NS if entries else RESET_FALL
    checks.add("glitch: footer on until the next entry",
               rises and wave.high_over("footer_on", rises[0] + EDGE, restart),
               "footer_on does not rise at the glitch, or falls before the next boost")
    checks.add("glitch: drowsy_ack falls",
               wave.low_over("drowsy_ack", GLITCH_FALL + GATE_NS, GLITCH_RISE),
               "drowsy_ack stays high through the glitch")
    full_entry(checks, wave, "entry after the glitch", GLITCH_RISE, RESET_FALL, period)

    # reset in drowsy
    active(checks, wave, "reset in drowsy", RESET_FALL + GATE_NS, STOP)
    return checks


# ---------------------------------------------------------------- run
def compile_rtl(root, work):
    vvp = os.path.join(work, "sequencer_cosim.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "sequencer_cosim", "-o", vvp,
               os.path.join(root, WRAPPER), os.path.join(root, RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(work, "iverilog.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return vvp


def simulate(root, work, header, netlist):
    """The deck with the model fitted from block runs at this corner."""
    osdi = os.path.join(root, MODEL_OSDI)
    if not os.path.isfile(osdi):
        raise ValueError(f"{MODEL_OSDI} is missing (make builds it)")
    parameters = model_fit.fit_parameters(header, netlist, work)
    vvp = compile_rtl(root, work)
    path = os.path.join(work, "sequencer_model.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root, osdi, vvp, parameters))
    table = os.path.join(work, TABLE)
    if os.path.exists(table):
        os.remove(table)
    command_bench.run_ngspice(path, work, "sequencer_model.log", FAILURE)
    return table


def report(checks):
    for check in checks.failures():
        print(f"FAIL {check.name}: {check.detail}")
    print(f"failures = {len(checks.failures())}")
    print(f"checks = {len(checks.results)}")


def main(argv):
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    try:
        if len(argv) > 1:
            table = argv[1]
        else:
            work, header, netlist = command_bench.signoff_paths("sequencer_model")
            table = simulate(root, work, header, netlist)
        checks = evaluate(waveforms.read_table(table, VECTORS))
    except (OSError, ValueError) as error:
        raise SystemExit(f"sequencer_model: {error}") from None
    report(checks)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
