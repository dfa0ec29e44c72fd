#!/usr/bin/env python3
# ============================================================================
# model_records.py: long records of the Verilog-A model
# ============================================================================
"""Runs the model bench at each corner for its fitted card, then the
records that are too long for CI with the model: every trim code, a long run
of entries and exits, and supply rejection from 1 kHz to 100 MHz. Results and
failures go to build/model/records."""

import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

import model_fit
import waveforms
from command_bench import run_ngspice

CORNERS      = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
CONFIG       = "signoff/housewren.toml"
RUN_FOLDER   = os.path.join("build", "signoff", "housewren.sim.model")
OSDI         = os.path.join("build", "model", "housewren.osdi")
CYCLES       = 20
FIRST_US     = 1.0
CYCLE_US     = 10.0
BOOST_US     = 2.2
HOLD_US      = 7.0
WINDOW_US    = 0.5
BAND_MV      = 5.0
EXIT_MV      = 20.0
EXIT_LIMIT_US = 1.0
PSRR_POINTS  = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)


# ---------------------------------------------------------------- stimulus
def cycle_times_us(cycles=CYCLES):
    """Entry and exit times of each cycle in us."""
    entries = [FIRST_US + index * CYCLE_US for index in range(cycles)]
    return entries, [entry + HOLD_US for entry in entries]


def pin_pwl(cycles=CYCLES):
    """PWL points of footer_on and boost_n, 1 ns edges."""
    footer, boost = [(0.0, 1)], [(0.0, 1)]
    for entry, exit_ in zip(*cycle_times_us(cycles)):
        footer += [(entry, 1), (entry + 0.001, 0), (exit_, 0), (exit_ + 0.001, 1)]
        boost += [(entry, 1), (entry + 0.001, 0), (entry + BOOST_US, 0), (entry + BOOST_US + 0.001, 1)]

    def text(points):
        return " ".join(f"{time:.4f}u {{{level}*vdd}}" for time, level in points)
    return text(footer), text(boost)


# ---------------------------------------------------------------- measures
def cycle_figures(time, vss, cycles=CYCLES):
    """Settled level, settling time and exit time of each cycle, in mV, us and ns.

    The level is the mean over the last WINDOW_US of the hold. Settling runs
    from the entry until vss_mem stays within BAND_MV of that level, and the
    exit from the footer_on edge until vss_mem is below EXIT_MV."""
    figures = []
    for entry, exit_ in zip(*cycle_times_us(cycles)):
        start, stop = entry * 1e-6, exit_ * 1e-6
        level = waveforms.mean_between(time, vss, stop - WINDOW_US * 1e-6, stop)
        settle = waveforms.settle_time(time, vss, start, stop, level, BAND_MV * 1e-3)
        fall = waveforms.fall_time_below(time, vss, stop + 0.5e-9, EXIT_MV * 1e-3)
        if fall > EXIT_LIMIT_US * 1e-6:
            raise ValueError(f"cycle at {entry:.1f} us: vss_mem does not fall below {EXIT_MV} mV "
                             f"within {EXIT_LIMIT_US} us")
        figures.append({"level_mv": 1e3 * level, "settle_us": 1e6 * settle, "exit_ns": 1e9 * fall})
    if len(figures) != cycles:
        raise ValueError(f"{len(figures)} cycles measured, not {cycles}")
    return figures


def worst(figures, key):
    """Largest value of key over the cycles."""
    if not figures:
        raise ValueError("no cycles")
    return max(figure[key] for figure in figures)


def rejection_db(frequency, gain, points=PSRR_POINTS):
    """Supply rejection in dB at each frequency asked for, from the vss_mem over vcc gain."""
    frequency, gain = np.asarray(frequency, dtype=float), np.abs(np.asarray(gain, dtype=float))
    if frequency[0] > points[0] * 1.0001 or frequency[-1] < points[-1] * 0.9999:
        raise ValueError(f"the sweep covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    if np.any(gain <= 0):
        raise ValueError("a gain of zero has no rejection")
    rejection = -20 * np.log10(gain)
    return {point: float(np.interp(np.log(point), np.log(frequency), rejection)) for point in points}


# ---------------------------------------------------------------- decks
def model_deck(title, header, netlist, card, osdi, body):
    return "\n".join([
        title,
        ".control", f"pre_osdi {osdi}", ".endc",
        f".include {header}",
        f".include {netlist}",
        f".include {card}",
        f".include {model_fit.project_root()}/cells/parents/wire_loads.sp",
        "",
        "* the replica copies one cell's current, and gmin would be copied with it",
        ".option gmin=1e-15",
        "vvcc vcc 0 dc {vdd} ac 1",
        "nbias vcc 0 vss_mem footer_on boost_n trim3 trim2 trim1 trim0 ref_ok housewren",
        "xreplica vcc vss_mem 0 leakage_replica",
        "xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5",
        "cwire_boost_n   boost_n   0 {wire_boost_n}",
        "cwire_footer_on footer_on 0 {wire_footer_on}",
        "cwire_vss_mem   vss_mem   0 {wire_vss_mem}",
        "rtrim3 trim_drive3 trim3 1k",
        "rtrim2 trim_drive2 trim2 1k",
        "rtrim1 trim_drive1 trim1 1k",
        "rtrim0 trim_drive0 trim0 1k",
        body,
        ".end",
        "",
    ])


def codes_body(vdd):
    """Settled drowsy vss_mem at every code, footer off and boost off."""
    lines = ["* the default reltol leaves 0.2 mV of scatter between the codes",
             ".option reltol=1e-6 vntol=1e-9",
             "vfooter footer_on 0 0", "vboost boost_n 0 {vdd}"]
    lines += [f"vtrim{bit} trim_drive{bit} 0 0" for bit in range(4)]
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)]
        lines += ["op", f"let code{code}_mv = 1e3 * v(vss_mem)", f"print code{code}_mv"]
    return "\n".join(lines + [".endc"])


def entries_body():
    footer, boost = pin_pwl()
    stop = FIRST_US + CYCLES * CYCLE_US
    return "\n".join([
        "vtrim3 trim_drive3 0 {vdd}",
        "vtrim2 trim_drive2 0 0",
        "vtrim1 trim_drive1 0 0",
        "vtrim0 trim_drive0 0 0",
        f"vfooter footer_drive 0 pwl({footer})",
        "rfooter footer_drive footer_on 1k",
        f"vboost boost_drive 0 pwl({boost})",
        "rboost boost_drive boost_n 1k",
        f".tran 10n {stop}u",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(vss_mem)", "run", "wrdata entries.txt v(vss_mem)", ".endc",
    ])


def rejection_body():
    return "\n".join([
        "vtrim3 trim_drive3 0 {vdd}",
        "vtrim2 trim_drive2 0 0",
        "vtrim1 trim_drive1 0 0",
        "vtrim0 trim_drive0 0 0",
        "vfooter footer_on 0 0",
        "vboost boost_n 0 {vdd}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "ac dec 20 1e3 1e8",
        "let supply_gain = mag(v(vss_mem))",
        "wrdata rejection.txt supply_gain", ".endc",
    ])


# ---------------------------------------------------------------- one corner
def fitted_card(root, corner, out):
    """Runs the model bench at the corner and keeps its header, netlist and card in out."""
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner],
                            cwd=root, capture_output=True, text=True)
    with open(os.path.join(out, "model_bench.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    folder = os.path.join(root, RUN_FOLDER, "spec", "model", corner)
    names = ("header.spice", "cells.spice", "housewren.card")
    for name in names:
        source = os.path.join(folder, name)
        if not os.path.isfile(source):
            raise ValueError(f"the model bench left no {name} at {corner}; see model_bench.log")
        shutil.copy(source, os.path.join(out, name))
    return [os.path.join(out, name) for name in names]


def record_corner(root, corner, out):
    header, netlist, card = fitted_card(root, corner, out)
    with open(header) as handle:
        _, vdd = model_fit.corner_conditions(handle.read())
    osdi = os.path.join(root, OSDI)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(root, RUN_FOLDER, "spice"))
    lines = [f"corner {corner}"]

    def run(name, title, body):
        path = os.path.join(out, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(model_deck(f"housewren model, {title}", header, netlist, card, osdi, body))
        return run_ngspice(path, out, f"{name}.log", env=env)

    # every trim code
    names = [f"code{code}_mv" for code in range(16)]
    levels = model_fit.printed_values(run("codes", "every trim code", codes_body(vdd)), names)
    steps = np.diff([levels[name] for name in names])
    with open(os.path.join(out, "codes.csv"), "w") as handle:
        handle.write("code,vss_mv\n" + "".join(f"{code},{levels[f'code{code}_mv']:.4f}\n" for code in range(16)))
    lines.append(f"codes: {levels['code0_mv']:.2f} to {levels['code15_mv']:.2f} mV, "
                 f"steps {steps.min():.3f} to {steps.max():.3f} mV")

    # entries and exits
    run("entries", "entries and exits", entries_body())
    table = waveforms.read_table(os.path.join(out, "entries.txt"), required=("v(vss_mem)",))
    figures = cycle_figures(table["time"], table["v(vss_mem)"])
    with open(os.path.join(out, "entries.csv"), "w") as handle:
        handle.write("cycle,level_mv,settle_us,exit_ns\n")
        for index, figure in enumerate(figures):
            handle.write(f"{index},{figure['level_mv']:.4f},{figure['settle_us']:.4f},{figure['exit_ns']:.3f}\n")
    spread = worst(figures, "level_mv") - min(figure["level_mv"] for figure in figures)
    lines.append(f"entries: {CYCLES} cycles, settle at most {worst(figures, 'settle_us'):.3f} us, "
                 f"exit at most {worst(figures, 'exit_ns'):.2f} ns, level spread {spread:.4f} mV")

    # supply rejection
    run("rejection", "supply rejection", rejection_body())
    table = model_fit.read_table(os.path.join(out, "rejection.txt"), "frequency", ("supply_gain",))
    rejection = rejection_db(table["frequency"], table["supply_gain"])
    lines.append("rejection: " + ", ".join(f"{value:.1f} dB at {point:.0e} Hz" for point, value in rejection.items()))
    return lines


# ---------------------------------------------------------------- run
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join("build", "model", "records"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args()

    root = model_fit.project_root()
    failures, summary = 0, []
    for corner in arguments.corners:
        out = os.path.abspath(os.path.join(root, arguments.out, corner))
        os.makedirs(out, exist_ok=True)
        try:
            summary += record_corner(root, corner, out)
        except (OSError, ValueError) as error:
            failures += 1
            summary += [f"corner {corner}", f"FAILED: {error}"]
    with open(os.path.join(root, arguments.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
