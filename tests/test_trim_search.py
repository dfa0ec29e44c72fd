# ============================================================================
# test_trim_search.py: trim code search on known sweeps
# ============================================================================
import os
import re
import stat

import numpy as np
import pytest

import trim_search

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------- helpers
def ramp_levels(step_mv=6.0, offset_mv=0.0):
    return {code: 300.0 + offset_mv + step_mv * (code - 8) for code in range(16)}


def sweep(levels_mv, tau_us=0.15, ripple_mv=2.0):
    """vss_mem in us and mV: each code approaches its level exponentially from
    the last one, with a ripple of two whole periods in every window."""
    time = np.arange(0.0, trim_search.stop_us() + 1e-9, 0.005)
    volts = np.full_like(time, levels_mv[trim_search.CODES[0]])
    for index, code in enumerate(trim_search.CODES):
        start = trim_search.SWEEP_US + index * trim_search.CODE_US
        previous = levels_mv[trim_search.CODES[index - 1]] if index else levels_mv[code]
        after = time >= start
        volts[after] = levels_mv[code] + (previous - levels_mv[code]) * np.exp(-(time[after] - start) / tau_us)
    volts += ripple_mv * np.sin(2 * np.pi * time / (trim_search.WINDOW_US / 2))
    return time, volts


def write_wrdata(path, time_us, volts_mv):
    with open(path, "w") as handle:
        handle.write(" time              v(vss_mem)\n")
        for time, volts in zip(time_us, volts_mv):
            handle.write(f" {time * 1e-6:.10e}  {volts * 1e-3:.10e}\n")
    return path


def pwl_level(line, time_us):
    """Level of a trim drive, 0 or 1, at a time inside a step."""
    pairs = re.findall(r"([\d.]+)u \{(\d)\*vdd\}", line)
    times = [float(time) for time, _ in pairs]
    assert times == sorted(times) and len(set(times)) == len(times)
    levels = [int(level) for _, level in pairs]
    return int(round(np.interp(time_us, times, levels)))


# ---------------------------------------------------------------- measurement
def test_levels_of_a_known_sweep(tmp_path):
    path = write_wrdata(tmp_path / "vss_mem.txt", *sweep(ramp_levels(offset_mv=13.0)))
    levels = trim_search.code_levels_mv(*trim_search.read_waveform(path, trim_search.stop_us()))
    expected = ramp_levels(offset_mv=13.0)
    assert sorted(levels) == sorted(trim_search.CODES)
    for code in trim_search.CODES:
        assert levels[code] == pytest.approx(expected[code], abs=0.02)


def test_pick_corrects_an_offset_in_the_right_direction():
    levels = ramp_levels(offset_mv=13.0)
    code = trim_search.pick_code(levels)
    assert code == 6
    assert levels[code] - 300.0 == pytest.approx(1.0)

    levels = ramp_levels(offset_mv=-13.0)
    code = trim_search.pick_code(levels)
    assert code == 10
    assert levels[code] - 300.0 == pytest.approx(-1.0)


def test_pick_is_independent_of_order():
    forward = {3: 297.0, 4: 302.5, 5: 309.0}
    backward = dict(reversed(list(forward.items())))
    assert trim_search.pick_code(forward) == 4
    assert trim_search.pick_code(backward) == 4

    below_nearer = {6: 298.5, 7: 303.0}
    assert trim_search.pick_code(below_nearer) == 6
    assert trim_search.pick_code(dict(reversed(list(below_nearer.items())))) == 6
    assert trim_search.pick_code({1: 301.0, 2: 299.0}) == 1


def test_unsettled_step_fails(tmp_path):
    path = write_wrdata(tmp_path / "vss_mem.txt", *sweep(ramp_levels(), tau_us=1.0))
    with pytest.raises(ValueError, match="not settled"):
        trim_search.code_levels_mv(*trim_search.read_waveform(path, trim_search.stop_us()))


def test_missing_short_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(OSError):
        trim_search.read_waveform(tmp_path / "absent.txt", trim_search.stop_us())
    with pytest.raises(ValueError):
        trim_search.read_waveform(os.path.join(CASES, "trim_garbled.txt"), 0.02)

    time, volts = sweep(ramp_levels())
    cut = time < trim_search.stop_us() - 5.0
    short = write_wrdata(tmp_path / "short.txt", time[cut], volts[cut])
    with pytest.raises(ValueError, match="before"):
        trim_search.read_waveform(short, trim_search.stop_us())

    volts[100] = np.nan
    with pytest.raises(ValueError):
        trim_search.read_waveform(write_wrdata(tmp_path / "nan.txt", time, volts), trim_search.stop_us())

    with pytest.raises(ValueError):
        trim_search.pick_code({})


def test_log_errors_fail():
    with open(os.path.join(CASES, "trim_aborted.txt")) as handle:
        text = handle.read()
    with pytest.raises(ValueError, match="Timestep too small"):
        trim_search.check_log(text)
    with pytest.raises(ValueError):
        trim_search.check_log("Error: unknown subckt: xtap vcc 0 vtap trim_tap\n")
    trim_search.check_log("Note: Simulation executed from .control section\n")


# ---------------------------------------------------------------- stimulus
def test_codes_step_down_through_four_codes_either_side_of_reset():
    assert trim_search.CODES == list(range(trim_search.RESET_CODE + 4, trim_search.RESET_CODE - 5, -1))


def test_nearest_code_at_an_end_of_the_sweep_fails():
    for code in trim_search.CODES[1:-1]:
        trim_search.check_inside(code)
    for code in (trim_search.CODES[0], trim_search.CODES[-1]):
        with pytest.raises(ValueError, match="end of the sweep"):
            trim_search.check_inside(code)


def test_code_levels_bit_order():
    assert trim_search.code_levels(8) == [1, 0, 0, 0]
    assert trim_search.code_levels(1) == [0, 0, 0, 1]
    assert trim_search.code_levels(6) == [0, 1, 1, 0]


def test_sources_apply_each_code_in_its_step():
    lines = {line.split()[0]: line for line in trim_search.trim_sources().splitlines()}
    assert set(lines) == {"vtrim3", "vtrim2", "vtrim1", "vtrim0"}
    for index, code in enumerate(trim_search.CODES):
        middle = trim_search.SWEEP_US + (index + 0.5) * trim_search.CODE_US
        pins = [pwl_level(lines[f"vtrim{bit}"], middle) for bit in (3, 2, 1, 0)]
        assert pins == trim_search.code_levels(code)

    # the first code is on the pins from the end of the supply ramp
    first = [pwl_level(lines[f"vtrim{bit}"], 20.0) for bit in (3, 2, 1, 0)]
    assert first == trim_search.code_levels(trim_search.CODES[0])


def test_deck_runs_the_whole_sweep():
    text = trim_search.deck("/run/header.spice", "/run/cells.spice", "/project")
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert ".include /project/benches/common/regulator.sp" in text
    assert ".option gmin=1e-15 xmu=0.4" in text
    assert "set num_threads=1" in text
    tran = re.search(r"^\.tran \S+ (\S+)u 0 (\S+)n$", text, re.MULTILINE)
    assert float(tran.group(1)) == pytest.approx(trim_search.stop_us())
    assert float(tran.group(2)) == pytest.approx(200.0)


def test_sources_break_only_where_a_pin_changes():
    lines = {line.split()[0]: line for line in trim_search.trim_sources().splitlines()}
    for position, bit in enumerate((3, 2, 1, 0)):
        levels = [trim_search.code_levels(code)[position] for code in trim_search.CODES]
        changes = sum(before != after for before, after in zip(levels, levels[1:]))
        corners = re.findall(r"([\d.]+)u \{\d\*vdd\}", lines[f"vtrim{bit}"])
        assert len(corners) == 2 + 2 * changes

    # the first code is already on the pins when the sweep starts
    start = f"{trim_search.SWEEP_US:.4f}u"
    assert not any(start in line for line in lines.values())


# ---------------------------------------------------------------- command
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that copies a prepared waveform and prints a log."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\n'
                       '[ -n "$FAKE_WAVEFORM" ] && cp "$FAKE_WAVEFORM" vss_mem.txt\n'
                       'cat "$FAKE_LOG"\n'
                       'exit "$FAKE_CODE"\n')
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    log = tmp_path / "clean.log"
    log.write_text("Note: Simulation executed from .control section\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("FAKE_LOG", str(log))
    monkeypatch.setenv("FAKE_CODE", "0")
    monkeypatch.setenv("FAKE_WAVEFORM", str(write_wrdata(tmp_path / "good.txt", *sweep(ramp_levels(offset_mv=-13.0)))))
    return monkeypatch


def test_command_prints_the_residual(fake_ngspice, capsys):
    assert trim_search.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["untrimmed_mv"]) == pytest.approx(-13.0, abs=0.02)
    assert int(printed["trim_code"]) == 10
    assert float(printed["residual_mv"]) == pytest.approx(-1.0, abs=0.02)


@pytest.mark.parametrize("failure", ["exit code", "aborted", "no waveform", "high end", "low end"])
def test_command_fails_when_the_simulation_fails(fake_ngspice, failure, tmp_path):
    if failure == "exit code":
        fake_ngspice.setenv("FAKE_CODE", "1")
    elif failure == "aborted":
        fake_ngspice.setenv("FAKE_LOG", os.path.join(CASES, "trim_aborted.txt"))
    elif failure == "no waveform":
        fake_ngspice.setenv("FAKE_WAVEFORM", "")
    else:
        # 25 mV off puts the nearest code of the sweep at its end
        offset = -25.0 if failure == "high end" else 25.0
        path = write_wrdata(tmp_path / "far.txt", *sweep(ramp_levels(offset_mv=offset)))
        fake_ngspice.setenv("FAKE_WAVEFORM", str(path))
    with pytest.raises(SystemExit) as raised:
        trim_search.main()
    assert raised.value.code not in (0, None)
