#!/usr/bin/env python3
# ============================================================================
# bandgap_tc.py: temperature bench with a scalable sheet resistance
# ============================================================================

import os
import re
import sys

import command_bench

SHEET   = "sw_sky130_fd_pr__res_xhigh_po_rs"
SCALE   = "rsheet_scale"
DECK    = "benches/bandgap_tc.sp"
FIGURES = ("tc_ppm", "vset_mv", "pbias_unit_ua", "bias_ua")

# alterparam reports a parameter that it can't find as "not found," and goes on
FAILURE = re.compile(command_bench.FAILURE.pattern + r"|not found,", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S*parameters_res_\w+\.spice)\s*$", re.IGNORECASE)
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------- kit parameters
def replace_one_line(text, pattern, replace, what):
    """text with the one line that matches pattern put through replace(match);
    no match or more than one is an error that names 'what'."""
    lines, found = [], 0
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            line = replace(match)
            found += 1
        lines.append(line)
    if found != 1:
        raise ValueError(f"{what}: {found} lines, not one")
    return "\n".join(lines) + "\n"


def scaled_parameters(text):
    """The kit's resistor parameters, with the xhigh_po sheet resistance times SCALE.

    The GAUSS term of the kit's line is dropped. It draws only in a process
    Monte Carlo run, which this bench never makes, but ngspice substitutes any
    parameter that holds one while parsing, and alterparam then finds no line
    to change.
    """
    def scale(match):
        nominal = re.search(r"\{([^}]*)\}", match.string)
        if nominal is None:
            raise ValueError(f"no braced value for {SHEET}: {match.string.strip()}")
        return f".param {SHEET} = {{({nominal.group(1)})*{SCALE}}}"

    pattern = re.compile(rf"^\s*\.param\s+{SHEET}\s*=", re.IGNORECASE)
    return f".param {SCALE} = 1\n" + replace_one_line(text, pattern, scale, f"{SHEET} in the kit's parameters")


def scaled_header(text, work):
    """The header with its resistor parameter file replaced by a scaled copy in work."""
    copy = os.path.join(work, "parameters_res_scaled.spice")

    def point_at_copy(match):
        with open(match.group(1)) as handle:
            scaled = scaled_parameters(handle.read())
        with open(copy, "w") as out:
            out.write(scaled)
        return f".include {copy}"

    return replace_one_line(text, INCLUDE, point_at_copy, "resistor parameter files in the header")


# ---------------------------------------------------------------- deck
def deck(bench, header, netlist, root):
    """The bench deck with the header and netlist after its title line."""
    title, _, body = bench.partition("\n")
    body = body.replace("$ROOT", root)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def figures(log):
    command_bench.check_log(log, FAILURE)
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"figures not printed: {' '.join(missing)}")
    return values


# ---------------------------------------------------------------- run
def main():
    work, header, netlist = command_bench.signoff_paths("bandgap_tc")
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

    try:
        with open(header) as handle:
            scaled = scaled_header(handle.read(), work)
        header_path = os.path.join(work, "header_scaled.spice")
        with open(header_path, "w") as handle:
            handle.write(scaled)
        with open(os.path.join(root, DECK)) as handle:
            text = deck(handle.read(), header_path, netlist, root)
        path = os.path.join(work, "bandgap_tc.sp")
        with open(path, "w") as handle:
            handle.write(text)
        values = figures(command_bench.run_ngspice(path, work, "bandgap_tc.log", FAILURE))
    except (OSError, ValueError) as error:
        raise SystemExit(f"bandgap_tc: {error}") from None

    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
