#!/usr/bin/env python3
# ============================================================================
# bandgap_tc.py: temperature bench with a scalable sheet resistance
# ============================================================================

import os
import re
import subprocess
import sys

SHEET   = "sw_sky130_fd_pr__res_xhigh_po_rs"
SCALE   = "rsheet_scale"
DECK    = "benches/bandgap_tc.sp"
FIGURES = ("tc_ppm", "vset_mv", "pbias_unit_ua", "bias_ua")

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|^undefined parameter|no such vector|not found,",
                     re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S*parameters_res_\w+\.spice)\s*$", re.IGNORECASE)
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------- kit parameters
def scaled_parameters(text):
    """The kit's resistor parameters, with the xhigh_po sheet resistance times SCALE.

    The GAUSS term of the kit's line is dropped. It draws only in a process
    Monte Carlo run, which this bench never makes, but ngspice substitutes any
    parameter that holds one while parsing, and alterparam then finds no line
    to change.
    """
    lines, found = [f".param {SCALE} = 1"], 0
    for line in text.splitlines():
        if re.match(rf"^\s*\.param\s+{SHEET}\s*=", line, re.IGNORECASE):
            nominal = re.search(r"\{([^}]*)\}", line)
            if nominal is None:
                raise ValueError(f"no braced value for {SHEET}: {line.strip()}")
            line = f".param {SHEET} = {{({nominal.group(1)})*{SCALE}}}"
            found += 1
        lines.append(line)
    if found != 1:
        raise ValueError(f"{SHEET} is defined {found} times in the kit's parameters")
    return "\n".join(lines) + "\n"


def scaled_header(text, work):
    """The header with its resistor parameter file replaced by a scaled copy in work."""
    lines, found = [], 0
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            with open(match.group(1)) as handle:
                copy = os.path.join(work, "parameters_res_scaled.spice")
                with open(copy, "w") as out:
                    out.write(scaled_parameters(handle.read()))
            line = f".include {copy}"
            found += 1
        lines.append(line)
    if found != 1:
        raise ValueError(f"the header includes {found} resistor parameter files")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- deck
def deck(bench, header, netlist, root):
    """The bench deck with the header and netlist after its title line."""
    title, _, body = bench.partition("\n")
    body = body.replace("$ROOT", root)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def figures(log):
    values = {}
    for line in log.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"figures not printed: {' '.join(missing)}")
    return values


# ---------------------------------------------------------------- run
def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise SystemExit(f"bandgap_tc: {name} is not set")
    work = os.environ["SIGNOFF_DIR"]
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = scaled_header(handle.read(), work)
        header_path = os.path.join(work, "header_scaled.spice")
        with open(header_path, "w") as handle:
            handle.write(header)
        with open(os.path.join(root, DECK)) as handle:
            text = deck(handle.read(), header_path, os.environ["SIGNOFF_NETLIST"], root)
        path = os.path.join(work, "bandgap_tc.sp")
        with open(path, "w") as handle:
            handle.write(text)

        result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(work, "bandgap_tc.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise ValueError(f"ngspice exited with {result.returncode}")
        values = figures(log)
    except (OSError, ValueError) as error:
        raise SystemExit(f"bandgap_tc: {error}") from None

    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
