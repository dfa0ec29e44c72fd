# ============================================================================
# test_macro_figures.py: whole-circuit measures on known waveforms
# ============================================================================
import os

import numpy as np
import pytest

import macro_figures
import waveforms

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 1e-9
VDD = 1.8


def synthetic(settle=(1.5e-6, 1.5e-6), exit_tau=(5e-9, 5e-9), level=(0.302, 0.302),
              idle_ua=1.2, hold_ua=0.3, bias_ua=25.0, digital_ua=2.0, ack=(3.25e-6, 3.25e-6)):
    """Two entries at 2 and 10 us and exits at 7 and 15 us. vss_mem rises
    linearly to its level in 'settle' seconds and decays exponentially on exit;
    drowsy_ack rises 'ack' seconds after each request and falls at its exit."""
    time = np.arange(0, 18e-6, STEP)
    request = np.zeros_like(time)
    vss = np.zeros_like(time)
    cells = np.full_like(time, -idle_ua * 1e-6)
    bias = np.full_like(time, -40e-6)
    digital = np.full_like(time, -30e-6)
    acknowledge = np.zeros_like(time)
    for index, (entry, exit_) in enumerate(((2e-6, 7e-6), (10e-6, 15e-6))):
        on = (time >= entry) & (time < exit_)
        request[on] = VDD
        ramp = np.clip((time - entry) / settle[index], 0, 1)
        vss[on] = level[index] * ramp[on]
        after = (time >= exit_) & (time < exit_ + 1e-6)
        vss[after] = level[index] * np.exp(-(time[after] - exit_) / exit_tau[index])
        cells[on & (time > entry + 3e-6)] = -hold_ua * 1e-6
        bias[on & (time > entry + 3e-6)] = -bias_ua * 1e-6
        digital[on & (time > entry + 3e-6)] = -digital_ua * 1e-6
        acknowledge[on & (time >= entry + ack[index])] = VDD
    return {"time": time, "v(vcc)": np.full_like(time, VDD), "v(drowsy_req)": request,
            "v(vss_mem)": vss, "i(vcells)": cells, "i(vbias)": bias,
            "i(vdigital)": digital, "v(ref_ok)": np.full_like(time, VDD),
            "v(drowsy_ack)": acknowledge}


def test_known_figures():
    result = macro_figures.figures(synthetic())
    assert result["vss_mv"] == pytest.approx(302.0, abs=0.01)
    # within 5 mV of 302 mV once the ramp passes 297 mV
    assert result["settle_us"] == pytest.approx(1.5 * 297 / 302, abs=0.01)
    # 302 mV decays below 20 mV after tau ln(302/20); the sampled request
    # edge crosses half the supply half a step before the decay starts
    assert result["exit_ns"] == pytest.approx(5 * np.log(302 / 20) + 0.5, abs=0.1)
    assert result["leak_ratio"] == pytest.approx(4.0, rel=1e-3)
    assert result["iq_ua"] == pytest.approx(27.0, rel=1e-3)
    # the sampled acknowledge crosses half the supply half a step before its rise
    assert result["ack_us"] == pytest.approx(3.25, abs=0.002)


def test_slowest_acknowledge_in_both_orders():
    assert macro_figures.figures(synthetic(ack=(3.4e-6, 1.9e-6)))["ack_us"] == pytest.approx(3.4, abs=0.002)
    assert macro_figures.figures(synthetic(ack=(1.9e-6, 3.4e-6)))["ack_us"] == pytest.approx(3.4, abs=0.002)


def test_acknowledge_high_at_request_missing_or_twice_fails():
    table = synthetic()
    table["v(drowsy_ack)"][(table["time"] > 9e-6) & (table["time"] <= 10e-6)] = VDD
    with pytest.raises(ValueError, match="high at the request"):
        macro_figures.figures(table)
    table = synthetic(ack=(3.25e-6, 6e-6))
    with pytest.raises(ValueError, match="rises 0 times"):
        macro_figures.figures(table)
    table = synthetic()
    table["v(drowsy_ack)"][(table["time"] > 6e-6) & (table["time"] < 6.5e-6)] = 0
    with pytest.raises(ValueError, match="rises 2 times"):
        macro_figures.figures(table)


def test_quiescent_sums_both_bias_pins():
    assert macro_figures.figures(synthetic(bias_ua=20.0, digital_ua=8.0))["iq_ua"] == pytest.approx(28.0, rel=1e-3)
    assert macro_figures.figures(synthetic(bias_ua=8.0, digital_ua=20.0))["iq_ua"] == pytest.approx(28.0, rel=1e-3)
    table = synthetic()
    del table["i(vdigital)"]
    with pytest.raises(KeyError):
        macro_figures.figures(table)


def test_worst_entry_and_exit_in_both_orders():
    slow_first = macro_figures.figures(synthetic(settle=(2.5e-6, 1.0e-6), exit_tau=(12e-9, 4e-9)))
    slow_last = macro_figures.figures(synthetic(settle=(1.0e-6, 2.5e-6), exit_tau=(4e-9, 12e-9)))
    assert slow_first["settle_us"] == pytest.approx(2.5 * 297 / 302, abs=0.01)
    assert slow_last["settle_us"] == pytest.approx(slow_first["settle_us"], abs=1e-6)
    assert slow_first["exit_ns"] == pytest.approx(12 * np.log(302 / 20) + 0.5, abs=0.2)
    assert slow_last["exit_ns"] == pytest.approx(slow_first["exit_ns"], abs=1e-6)


def test_setpoint_is_the_first_hold():
    result = macro_figures.figures(synthetic(level=(0.290, 0.320)))
    assert result["vss_mv"] == pytest.approx(290.0, abs=0.01)


def test_leakage_ratio_is_idle_over_hold():
    result = macro_figures.figures(synthetic(idle_ua=0.5, hold_ua=2.0))
    assert result["leak_ratio"] == pytest.approx(0.25, rel=1e-3)


def creeping(table, creep, farad):
    """The first hold's last microsecond creeps by 'creep', and the cells
    carry the displacement current of 'farad' to vss_mem up to the exit."""
    time = table["time"]
    hold = (time > 6e-6) & (time < 7e-6)
    after = (time >= 7e-6) & (time < 8e-6)
    level = table["v(vss_mem)"]
    # the exit's decay starts from the crept level, so that vss_mem is continuous
    level = np.where(after, level * (1 + creep(1e-6) / 0.302), level)
    table["v(vss_mem)"] = np.where(hold, 0.302 + creep(time - 6e-6), level)
    # The exit's first sample is a step in this record, so the displacement
    # stops a sample before it, where the circuit's footer has not yet moved.
    displacement = farad * np.gradient(table["v(vss_mem)"], time)
    table["i(vcells)"] = table["i(vcells)"] - np.where(time < 6.999e-6, displacement, 0.0)
    return table


def test_leakage_ratio_ignores_the_displacement_of_a_creeping_level():
    # 1 pF from the cells to a node that creeps by 3 mV/us against 1 nA of
    # leakage, after an entry that rises at 1 V/us
    def wavy(span):
        return 3e-3 * span / 1e-6 + 1e-3 * np.sin(2 * np.pi * span / 0.4e-6)

    def straight(span):
        return 3e-3 * span / 1e-6

    for creep in (wavy, straight):
        table = creeping(synthetic(settle=(0.3e-6, 1.5e-6), idle_ua=0.004, hold_ua=0.001), creep, 1e-12)
        plain_mean = waveforms.mean_between(table["time"], table["i(vcells)"], 6e-6, 7e-6)
        assert abs(plain_mean / -1e-9 - 1) > 1
        assert macro_figures.figures(table)["leak_ratio"] == pytest.approx(4.0, rel=0.02)


def trapezoidal_hold(leak, farad, ringing):
    """A pin current as trapezoidal integration gives it for 'leak' and
    'farad' to a node that creeps by 1.5 mV/us and alternates by 0.2 mV from
    one 20 ns point to the next, ringing by 'ringing' from its first point."""
    step = 20e-9
    time = np.arange(0.0, 2e-6 + step / 2, step)
    level = 0.296 + 1.5e-3 * time / 1e-6 + 0.2e-3 * (-1.0) ** np.arange(time.size)
    current = np.empty_like(time)
    current[0] = leak + ringing
    for index in range(time.size - 1):
        change = level[index + 1] - level[index]
        current[index + 1] = 2 * farad * change / step - current[index] + 2 * leak
    return time, current, level


def test_hold_current_through_ringing_and_an_alternating_node():
    start, stop = 0.51e-6, 1.51e-6
    for leak in (0.4e-9, 0.8e-9):
        time, current, level = trapezoidal_hold(leak, 0.8e-12, 3e-6)
        assert macro_figures.hold_current(time, current, level, 0.8e-12, start, stop) == pytest.approx(leak, rel=0.02)
        assert macro_figures.hold_current(time, -current, level, -0.8e-12, start, stop) == pytest.approx(-leak, rel=0.02)
    # the mean less the displacement of the end points is swamped by the ringing
    time, current, level = trapezoidal_hold(0.4e-9, 0.8e-12, 3e-6)
    creep = (np.interp(stop, time, level) - np.interp(start, time, level)) / (stop - start)
    plain = waveforms.mean_between(time, current, start, stop) - 0.8e-12 * creep
    assert abs(plain / 0.4e-9 - 1) > 1


def test_hold_current_needs_points_inside_the_run():
    time, current, level = trapezoidal_hold(0.4e-9, 0.8e-12, 3e-6)
    with pytest.raises(ValueError, match="too few points"):
        macro_figures.hold_current(time, current, level, 0.8e-12, 1.0e-6, 1.1e-6)
    with pytest.raises(ValueError, match="outside the run"):
        macro_figures.hold_current(time, current, level, 0.8e-12, 1.5e-6, 2.5e-6)
    with pytest.raises(ValueError, match="outside the run"):
        macro_figures.hold_current(time, current, level, 0.8e-12, 1.5e-6, 1.0e-6)


def test_rise_capacitance_of_known_signals():
    time = np.linspace(0, 4e-6, 4001)
    level = np.clip(0.3 * (time - 1e-6) / 2e-6, 0, 0.3)
    current = 1e-9 + 2e-12 * np.gradient(level, time)
    assert waveforms.rise_capacitance(time, current, level, 0, 0.18, 0.27) == pytest.approx(2.0e-12, rel=0.01)
    assert waveforms.rise_capacitance(time, -current, level, 0, 0.18, 0.27) == pytest.approx(-2.0e-12, rel=0.01)
    assert waveforms.rise_capacitance(time, 2 * current, level, 0, 0.18, 0.27) == pytest.approx(4.0e-12, rel=0.01)
    with pytest.raises(ValueError):
        waveforms.rise_capacitance(time, current, level, 0, 0.27, 0.18)
    with pytest.raises(ValueError):
        waveforms.rise_capacitance(time, current, level, 0, 0.18, 0.35)
    with pytest.raises(ValueError):
        waveforms.rise_capacitance(time, current, level, 3.5e-6, 0.18, 0.27)


def test_steady_current_of_known_signals():
    time = np.linspace(0, 1e-6, 2001)
    level = 0.3 + 1e-3 * (time / 1e-6) ** 2
    current = 5e-9 + 2e-12 * np.gradient(level, time) + 3e-8 * np.cos(2 * np.pi * time / 2e-9)
    assert waveforms.steady_current(time, current, level, 0, 1e-6) == pytest.approx(5e-9, rel=0.01)
    assert waveforms.steady_current(time, -current, level, 0, 1e-6) == pytest.approx(-5e-9, rel=0.01)
    flat = np.full_like(time, 0.3)
    assert waveforms.steady_current(time, np.full_like(time, 2e-9), flat, 0.2e-6, 0.8e-6) == pytest.approx(2e-9)
    with pytest.raises(ValueError):
        waveforms.steady_current(time, current, level, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        waveforms.steady_current(time, current, level, 0.5e-6, 0.5001e-6)


def test_never_settled_or_never_discharged_gives_the_whole_window():
    table = synthetic()
    time = table["time"]
    stuck = ((time >= 7e-6) & (time < 8.5e-6)) | (time >= 15e-6)
    table["v(vss_mem)"] = np.where(table["v(drowsy_req)"] > 0, 0.3 + 0.02 * np.sin(time * 2e7),
                                   np.where(stuck, 0.1, 0.0))
    result = macro_figures.figures(table)
    assert result["settle_us"] == pytest.approx(5.0, abs=0.01)
    assert result["exit_ns"] > 1000


def test_missing_edge_fails():
    table = synthetic()
    table["v(drowsy_req)"][table["time"] > 9e-6] = 0
    with pytest.raises(ValueError):
        macro_figures.figures(table)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        waveforms.read_table(os.path.join(CASES, "macro_garbled.txt"), macro_figures.VECTORS)
    with pytest.raises(FileNotFoundError):
        waveforms.read_table(str(tmp_path / "absent.txt"))
    path = tmp_path / "short.txt"
    path.write_text("time v(vcc)\n0 1.8\n1e-9\n")
    with pytest.raises(ValueError):
        waveforms.read_table(str(path))
    path.write_text("time v(vcc)\n0 1.8\n1e-9 nan\n")
    with pytest.raises(ValueError):
        waveforms.read_table(str(path))


def test_crossings_and_mean():
    time = np.linspace(0, 4, 401)
    values = np.sin(np.pi * time / 2)
    assert waveforms.crossings(time, values, 0.5, rising=True) == pytest.approx([1 / 3], abs=1e-3)
    assert waveforms.crossings(time, values, 0.5, rising=False) == pytest.approx([5 / 3], abs=1e-3)
    assert waveforms.mean_between(time, time, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        waveforms.mean_between(time, time, 3.0, 5.0)


def test_reference_down_or_footer_off_fails():
    table = synthetic()
    table["v(ref_ok)"][(table["time"] > 9e-6) & (table["time"] < 10e-6)] = 0
    with pytest.raises(ValueError, match="ref_ok"):
        macro_figures.figures(table)
    table = synthetic()
    table["v(vss_mem)"][table["time"] < 2e-6] = 0.3
    with pytest.raises(ValueError, match="held down"):
        macro_figures.figures(table)
