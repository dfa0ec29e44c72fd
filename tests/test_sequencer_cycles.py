# ============================================================================
# test_sequencer_cycles.py: sequencer cycle counts on known waveforms
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

import sequencer_cycles
import waveforms

CASES   = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT  = os.path.join(os.path.dirname(__file__), "..", "scripts", "sequencer_cycles.py")
STEP    = 1e-9
EDGE    = 1e-9
VDD     = 1.8
PERIOD  = 100e-9
FIRST   = 50e-9
STOP    = 10.5e-6
ENTRIES = ((1.0e-6, 5.0e-6), (6.0e-6, 10.0e-6))


# ---------------------------------------------------------------- helpers
def high(time, start, stop):
    """VDD between start and stop, with linear edges that cross half VDD there."""
    return VDD * np.clip(np.minimum(time - start, stop - time) / EDGE + 0.5, 0.0, 1.0)


def rising_edge(entry, number):
    """Time of the numbered rising clock edge after entry, the first being 1."""
    first = FIRST + PERIOD * np.ceil((entry - FIRST) / PERIOD)
    return first + (number - 1) * PERIOD


def synthetic(boost=(22, 22), ack_edge=(33, 33), period=PERIOD, again=None, ack_drop=None):
    """Two entries at 1 and 6 us, 50 ns before a rising clock edge. boost_n is
    low from the third rising edge for 'boost' periods, and drowsy_ack rises
    on the numbered edge, so the RTL's 22 and 33 read 22 and 32.5 cycles. A
    boost of None never starts and an ack_edge of None never comes. 'again'
    restarts the second entry's boost on that edge for two periods, and
    'ack_drop' drops the second entry's acknowledge on that edge."""
    time = np.arange(0.0, STOP, STEP)
    clock = np.zeros_like(time)
    for start in np.arange(FIRST, STOP, period):
        clock = np.maximum(clock, high(time, start, start + period / 2))
    request = np.zeros_like(time)
    boost_n = np.full_like(time, VDD)
    ack = np.zeros_like(time)
    for index, (entry, exit_) in enumerate(ENTRIES):
        request = np.maximum(request, high(time, entry, exit_))
        if boost[index] is not None:
            start = rising_edge(entry, 3) + 0.3e-9
            stop = min(start + boost[index] * period, exit_ + 0.2e-9)
            boost_n = np.minimum(boost_n, VDD - high(time, start, stop))
        if index == 1 and again is not None:
            start = rising_edge(entry, again) + 0.3e-9
            boost_n = np.minimum(boost_n, VDD - high(time, start, start + 2 * period))
        if ack_edge[index] is not None:
            rise = rising_edge(entry, ack_edge[index]) + 0.4e-9
            fall = exit_ + 0.2e-9
            if index == 1 and ack_drop is not None:
                fall = rising_edge(entry, ack_drop) + 0.4e-9
            if rise < exit_:
                ack = np.maximum(ack, high(time, rise, fall))
    return {"time": time, "v(vccd)": np.full_like(time, VDD), "v(clk)": clock,
            "v(drowsy_req)": request, "v(boost_n)": boost_n, "v(drowsy_ack)": ack}


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


# ---------------------------------------------------------------- measurement
def test_known_cycles():
    result = sequencer_cycles.figures(synthetic())
    assert result["clock_ns"] == pytest.approx(100.0, abs=0.01)
    for name in ("boost_cycles", "boost_cycles_entry1", "boost_cycles_entry2"):
        assert result[name] == pytest.approx(22.0, abs=0.01)
    for name in ("ack_cycles", "ack_cycles_entry1", "ack_cycles_entry2"):
        assert result[name] == pytest.approx(32.5 + 0.004, abs=0.01)


def test_counts_follow_the_clock_period():
    table = synthetic(period=50e-9)
    result = sequencer_cycles.figures(table)
    assert result["clock_ns"] == pytest.approx(50.0, abs=0.01)
    assert result["boost_cycles"] == pytest.approx(22.0, abs=0.01)


def test_worst_entry_in_both_orders():
    for boost, ack_edge in (((21, 22), (33, 34)), ((22, 21), (34, 33))):
        result = sequencer_cycles.figures(synthetic(boost=boost, ack_edge=ack_edge))
        assert result["boost_cycles"] == pytest.approx(21.0, abs=0.01)
        assert result["ack_cycles"] == pytest.approx(33.5, abs=0.01)


def test_worst_is_farthest_from_the_rtl_on_either_side():
    for boost in ((20, 25), (25, 20)):
        result = sequencer_cycles.figures(synthetic(boost=boost))
        assert result["boost_cycles"] == pytest.approx(25.0, abs=0.01)
    for ack_edge in ((32, 35), (35, 32)):
        result = sequencer_cycles.figures(synthetic(ack_edge=ack_edge))
        assert result["ack_cycles"] == pytest.approx(34.5, abs=0.01)


def test_acknowledge_at_once_on_the_second_entry():
    result = sequencer_cycles.figures(synthetic(ack_edge=(33, 1)))
    assert result["ack_cycles_entry1"] == pytest.approx(32.5, abs=0.01)
    assert result["ack_cycles"] == pytest.approx(0.5, abs=0.01)


def test_missing_boost_or_acknowledge():
    result = sequencer_cycles.figures(synthetic(boost=(22, None), ack_edge=(None, 33)))
    assert result["boost_cycles"] == pytest.approx(0.0, abs=1e-9)
    # an acknowledge that never comes reads the whole 40-cycle request
    assert result["ack_cycles"] == pytest.approx(40.0, abs=0.01)


def test_second_boost_or_dropped_acknowledge_in_one_entry():
    result = sequencer_cycles.figures(synthetic(again=30, ack_drop=36))
    assert result["boost_cycles_entry1"] == pytest.approx(22.0, abs=0.01)
    # from the third edge to two periods past the thirtieth
    assert result["boost_cycles"] == pytest.approx(29.0, abs=0.01)
    assert result["ack_cycles_entry1"] == pytest.approx(32.5, abs=0.01)
    assert result["ack_cycles"] == pytest.approx(40.0, abs=0.01)


def test_boost_that_ends_only_at_exit():
    result = sequencer_cycles.figures(synthetic(boost=(22, 60)))
    # from the third edge after the entry until the exit, 37.5 periods
    assert result["boost_cycles"] == pytest.approx(37.5, abs=0.01)


# ---------------------------------------------------------------- broken input
def test_missing_entry_fails():
    table = synthetic()
    table["v(drowsy_req)"][table["time"] > 5.5e-6] = 0.0
    with pytest.raises(ValueError, match="entries"):
        sequencer_cycles.figures(table)


def test_irregular_or_missing_clock_fails():
    table = synthetic()
    table["v(clk)"][(table["time"] > 3.0e-6) & (table["time"] < 3.2e-6)] = 0.0
    with pytest.raises(ValueError, match="period"):
        sequencer_cycles.figures(table)
    table["v(clk)"][:] = 0.0
    with pytest.raises(ValueError, match="clock"):
        sequencer_cycles.figures(table)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        waveforms.read_table(os.path.join(CASES, "sequencer_garbled.txt"), sequencer_cycles.VECTORS)
    with pytest.raises(ValueError, match="missing"):
        waveforms.read_table(os.path.join(CASES, "sequencer_no_ack.txt"), sequencer_cycles.VECTORS)
    with pytest.raises(FileNotFoundError):
        sequencer_cycles.main(["sequencer_cycles.py", str(tmp_path / "absent.txt")])


def test_command_line(tmp_path):
    path = write_table(tmp_path / "sequencer_cycles.txt", synthetic(ack_edge=(33, 34)))
    run = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert run.returncode == 0
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["boost_cycles"]) == pytest.approx(22.0, abs=0.01)
    assert float(lines["ack_cycles"]) == pytest.approx(33.5, abs=0.01)

    for case in ("sequencer_garbled.txt", "sequencer_no_ack.txt"):
        run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case)],
                             capture_output=True, text=True)
        assert run.returncode != 0
        assert " = " not in run.stdout
    run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "empty")})
    assert run.returncode != 0


def test_post_table_takes_the_named_table_first(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    assert waveforms.post_table(["script", "given.txt"], "table.txt", "script") == "given.txt"


def test_post_table_falls_back_to_the_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    assert waveforms.post_table(["script"], "table.txt", "script") == "/run/table.txt"


def test_post_table_fails_without_either(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="no table named"):
        waveforms.post_table(["script"], "table.txt", "script")
