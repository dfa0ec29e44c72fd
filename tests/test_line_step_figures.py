# ============================================================================
# test_line_step_figures.py: supply-step measures on known waveforms
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

import line_step_figures

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "line_step_figures.py")
STEP = 5e-9
LOW, HIGH = 1.62, 1.98
VSS_LEVEL, VSET_LEVEL = 0.300, 0.306
STOP = 60.2e-6

# start, length and direction of each edge, as the bench steps vcc
BENCH_EDGES = ((6e-6, 1e-6, True), (20e-6, 1e-6, False), (34e-6, 100e-9, True), (47.1e-6, 100e-9, False))


def bump(time, start, end, amplitude, hold, back):
    """Zero until start, amplitude by the end of the edge, held for hold
    seconds, then back to zero in back seconds."""
    return np.interp(time, [start, end, end + hold, end + hold + back], [0, amplitude, amplitude, 0],
                     left=0, right=0)


def synthetic(vss=(0, 0, 0, 0), vset=(0, 0, 0, 0), hold=(1e-6,) * 4, back=(2e-6,) * 4,
              ref_low=(0, 0, 0, 0), edges=BENCH_EDGES, vss_level=VSS_LEVEL):
    """vcc steps through the edges. Each edge moves vss_mem and vset by its
    amplitudes, holds them for hold seconds after the edge and brings them
    back linearly in back seconds. ref_ok drops for ref_low seconds from
    1 us after the edge's end."""
    time = np.round(np.arange(0, STOP + STEP / 2, STEP), 12)
    points = [(0.0, LOW)]
    for start, length, rising in edges:
        points += [(start, LOW if rising else HIGH), (start + length, HIGH if rising else LOW)]
    points.append((STOP, points[-1][1]))
    vcc = np.interp(time, *zip(*points))

    vss_mem = np.full_like(time, vss_level)
    vset_line = np.full_like(time, VSET_LEVEL)
    ref_ok = vcc.copy()
    for index, (start, length, _) in enumerate(edges):
        end = start + length
        vss_mem += bump(time, start, end, vss[index], hold[index], back[index])
        vset_line += bump(time, start, end, vset[index], hold[index], back[index])
        low = (time >= end + 1e-6 - STEP / 2) & (time < end + 1e-6 + ref_low[index] - STEP / 2)
        ref_ok[low] = 0.0
    return {"time": time, "v(vcc)": vcc, "v(vss_mem)": vss_mem, "v(vset)": vset_line, "v(ref_ok)": ref_ok}


def write_table(path, table, names=tuple(line_step_figures.VECTORS)):
    columns = ["time"] + list(names)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<16}" for name in columns) + "\n")
        for row in zip(*(table[name] for name in columns)):
            handle.write(" " + "  ".join(f"{value: .10e}" for value in row) + "\n")


def recovery(amplitude, hold, back):
    """Time after the edge until a bump stays within 5 mV of the level."""
    return hold + back * (1 - 0.005 / abs(amplitude))


# ---------------------------------------------------------------- known answers
def test_quiet_run():
    result = line_step_figures.figures(synthetic())
    assert result["vss_level_mv"] == pytest.approx(300.0, abs=1e-6)
    assert result["vset_level_mv"] == pytest.approx(306.0, abs=1e-6)
    for speed in ("slow", "fast"):
        # the low supply less the level, before each rise and after each fall
        assert result[f"cell_min_v_{speed}"] == pytest.approx(1.32, abs=1e-6)
        assert result[f"vset_dev_mv_{speed}"] == pytest.approx(0.0, abs=1e-6)
        assert result[f"vss_dev_mv_{speed}"] == pytest.approx(0.0, abs=1e-6)
        assert result[f"recover_us_{speed}"] == 0.0
        assert result[f"ref_ok_low_us_{speed}"] == 0.0


def test_known_figures():
    result = line_step_figures.figures(synthetic(
        vss=(0.40, -0.10, 0.05, -0.02), vset=(0.030, -0.012, 0.008, -0.004),
        hold=(1e-6, 2e-6, 0.5e-6, 0.3e-6), back=(4e-6, 3e-6, 2e-6, 1e-6),
        ref_low=(0, 2.5e-6, 0, 0.4e-6)))

    # the rise ends with vcc at 1.98 V and vss_mem 400 mV up
    assert result["cell_min_v_slow"] == pytest.approx(1.98 - 0.70, abs=1e-4)
    assert result["vss_dev_mv_slow"] == pytest.approx(400.0, abs=0.01)
    assert result["vset_dev_mv_slow"] == pytest.approx(30.0, abs=0.01)
    # edge ends are placed 0.1 % of the swing short of the level
    assert result["recover_us_slow"] == pytest.approx(1e6 * recovery(0.40, 1e-6, 4e-6), abs=0.005)
    assert result["ref_ok_low_us_slow"] == pytest.approx(2.5, abs=0.001)

    assert result["cell_min_v_fast"] == pytest.approx(1.32, abs=1e-4)
    assert result["vss_dev_mv_fast"] == pytest.approx(50.0, abs=0.01)
    assert result["vset_dev_mv_fast"] == pytest.approx(8.0, abs=0.01)
    assert result["recover_us_fast"] == pytest.approx(1e6 * recovery(0.05, 0.5e-6, 2e-6), abs=0.005)
    assert result["ref_ok_low_us_fast"] == pytest.approx(0.4, abs=0.001)


def test_level_is_the_settled_mean():
    result = line_step_figures.figures(synthetic(vss=(0.02, 0, 0, 0), vss_level=0.330))
    assert result["vss_level_mv"] == pytest.approx(330.0, abs=1e-3)
    assert result["vss_dev_mv_slow"] == pytest.approx(20.0, abs=0.01)
    assert result["cell_min_v_slow"] == pytest.approx(1.62 - 0.33, abs=1e-4)


def test_missed_recovery_reads_the_hold():
    # back within 5 mV only after the next edge has started, which then
    # carries the rest of the recovery
    result = line_step_figures.figures(synthetic(vss=(0, -0.2, 0, 0), hold=(1e-6, 12e-6, 1e-6, 1e-6)))
    assert result["recover_us_slow"] == pytest.approx(13.0, abs=0.005)
    assert result["recover_us_fast"] == pytest.approx(1e6 * (21e-6 + recovery(0.2, 12e-6, 2e-6) - 34.1e-6),
                                                      abs=0.005)


def test_edges_found_by_length_not_by_place():
    # the 100 ns edges first, so that their place in the run is the slow edges' one
    edges = ((6e-6, 100e-9, True), (19.1e-6, 100e-9, False), (32.2e-6, 1e-6, True), (46.2e-6, 1e-6, False))
    result = line_step_figures.figures(synthetic(vss=(0.08, 0, 0.03, 0), edges=edges))
    assert result["vss_dev_mv_fast"] == pytest.approx(80.0, abs=0.01)
    assert result["vss_dev_mv_slow"] == pytest.approx(30.0, abs=0.01)


def test_dips_of_ref_ok_add_up():
    table = synthetic(ref_low=(0, 0, 0, 1e-6))
    time = table["time"]
    table["v(ref_ok)"][(time >= 55e-6 - STEP / 2) & (time < 55.5e-6 - STEP / 2)] = 0.0
    assert line_step_figures.figures(table)["ref_ok_low_us_fast"] == pytest.approx(1.5, abs=0.001)


# ---------------------------------------------------------------- worst edge in both orders
@pytest.mark.parametrize("rise, fall, worst", [
    ((0.5, 0.02), (0.1, 0.01), 1.98 - 0.8),
    ((0.1, 0.01), (0.2, 0.02), 1.62 - 0.5),
])
def test_lowest_cell_voltage_in_both_orders(rise, fall, worst):
    result = line_step_figures.figures(synthetic(vss=(rise[0], fall[0], rise[1], fall[1])))
    assert result["cell_min_v_slow"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("rise, fall", [(0.020, -0.012), (0.012, -0.020), (-0.020, 0.012)])
def test_largest_deviation_in_both_orders(rise, fall):
    result = line_step_figures.figures(synthetic(vss=(0, 0, rise, fall), vset=(0, 0, rise, fall)))
    assert result["vss_dev_mv_fast"] == pytest.approx(20.0, abs=0.01)
    assert result["vset_dev_mv_fast"] == pytest.approx(20.0, abs=0.01)
    # the slow fall's window ends where vcc leaves its band, 0.1 ns into the fast rise
    assert result["vss_dev_mv_slow"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("holds, worst", [((4e-6, 1e-6), 4e-6), ((1e-6, 4e-6), 4e-6)])
def test_slowest_recovery_in_both_orders(holds, worst):
    hold = (holds[0], holds[1], 1e-6, 1e-6)
    result = line_step_figures.figures(synthetic(vss=(0.1, -0.1, 0, 0), hold=hold))
    assert result["recover_us_slow"] == pytest.approx(1e6 * recovery(0.1, worst, 2e-6), abs=0.005)


@pytest.mark.parametrize("lows, worst", [((3e-6, 1e-6), 3.0), ((1e-6, 3e-6), 3.0)])
def test_longest_ref_ok_dip_in_both_orders(lows, worst):
    result = line_step_figures.figures(synthetic(ref_low=(0, 0) + lows))
    assert result["ref_ok_low_us_fast"] == pytest.approx(worst, abs=0.001)
    assert result["ref_ok_low_us_slow"] == 0.0


# ---------------------------------------------------------------- runs that must fail
def test_wrong_number_of_edges_fails():
    with pytest.raises(ValueError, match="found 2 and 1"):
        line_step_figures.figures(synthetic(edges=BENCH_EDGES[:3]))


def test_edges_of_one_speed_fail():
    edges = ((6e-6, 1e-6, True), (20e-6, 1e-6, False), (34e-6, 1e-6, True), (48e-6, 1e-6, False))
    with pytest.raises(ValueError, match="one rising and one falling edge at each speed"):
        line_step_figures.figures(synthetic(edges=edges))


def test_edge_of_another_length_fails():
    edges = BENCH_EDGES[:3] + ((47.1e-6, 400e-9, False),)
    with pytest.raises(ValueError, match="neither 1 us nor 100 ns"):
        line_step_figures.figures(synthetic(edges=edges))


def test_unsettled_level_fails():
    table = synthetic()
    time = table["time"]
    table["v(vss_mem)"] += 2e-3 * np.clip((time - 4.5e-6) / 1.5e-6, 0, 1)
    with pytest.raises(ValueError, match="not settled"):
        line_step_figures.figures(table)


@pytest.mark.parametrize("level", [0.240, 0.360])
def test_level_out_of_range_fails(level):
    with pytest.raises(ValueError, match="outside 250 to 350 mV"):
        line_step_figures.figures(synthetic(vss_level=level))


def test_ref_ok_low_before_the_first_edge_fails():
    table = synthetic()
    table["v(ref_ok)"][table["time"] < 5.5e-6] = 0.0
    with pytest.raises(ValueError, match="ref_ok is low"):
        line_step_figures.figures(table)


# ---------------------------------------------------------------- command line
def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    path = tmp_path / "line_step.txt"
    write_table(path, synthetic(vss=(0.1, -0.05, 0.02, -0.01)))
    finished = run_script(path)
    assert finished.returncode == 0, finished.stderr
    printed = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert float(printed["vss_dev_mv_slow"]) == pytest.approx(100.0, abs=0.01)
    assert float(printed["vss_dev_mv_fast"]) == pytest.approx(20.0, abs=0.01)
    assert len(printed) == 12


def test_missing_table_fails(tmp_path):
    finished = run_script(tmp_path / "line_step.txt")
    assert finished.returncode != 0
    assert "line_step.txt" in finished.stderr


def test_missing_column_fails(tmp_path):
    path = tmp_path / "line_step.txt"
    names = [name for name in line_step_figures.VECTORS if name != "v(vset)"]
    write_table(path, synthetic(), names)
    finished = run_script(path)
    assert finished.returncode != 0
    assert "v(vset)" in finished.stderr


def test_garbled_line_fails():
    finished = run_script(os.path.join(CASES, "line_step_garbled.txt"))
    assert finished.returncode != 0
    assert "unreadable number" in finished.stderr
