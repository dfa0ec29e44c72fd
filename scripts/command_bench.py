# ============================================================================
# command_bench.py: what the project's command benches share
# ============================================================================
"""The paths that signoff gives a command bench, and one ngspice run whose
exit code and log must show no failure."""

import os
import re
import subprocess

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|^undefined parameter|no such vector", re.IGNORECASE)


def signoff_paths(script):
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST; a missing one stops the script."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    for name in names:
        if not os.environ.get(name):
            raise SystemExit(f"{script}: {name} is not set")
    return tuple(os.environ[name] for name in names)


def check_log(text, failure=FAILURE):
    """Raise on any line of the ngspice output that voids the run."""
    for line in text.splitlines():
        if failure.search(line):
            raise ValueError(f"ngspice: {line.strip()}")


def run_ngspice(deck_path, work, log_name, failure=FAILURE, env=None):
    """Run ngspice in batch in work, keep its output as log_name there, and
    return it; a non-zero exit or a failure line raises ValueError."""
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=work, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, log_name), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode}")
    check_log(log, failure)
    return log
