# ============================================================================
# test_command_bench.py: signoff paths and log checks of the command benches
# ============================================================================
import pytest

import bandgap_tc
import command_bench


def test_paths_in_order_and_a_missing_one_stops(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert command_bench.signoff_paths("bench") == ("/run", "/run/header.spice", "/run/cells.spice")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SystemExit, match="bench: SIGNOFF_HEADER is not set"):
        command_bench.signoff_paths("bench")
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        command_bench.signoff_paths("bench")


def test_failure_lines_and_the_temperature_bench_pattern():
    command_bench.check_log("Note: Simulation executed from .control section\n")
    with pytest.raises(ValueError, match="Timestep too small"):
        command_bench.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    missing = "Warning: parameter rsheet_scale not found, skipped\n"
    command_bench.check_log(missing)
    with pytest.raises(ValueError, match="not found"):
        command_bench.check_log(missing, bandgap_tc.FAILURE)
