# ============================================================================
# test_bandgap_tc.py: scaled sheet resistance and figures of bandgap_tc
# ============================================================================
import os

import pytest

import bandgap_tc

CASES = os.path.join(os.path.dirname(__file__), "cases")
SHEET = ".param sw_sky130_fd_pr__res_xhigh_po_rs"


def kit_text():
    with open(os.path.join(CASES, "res_parameters.spice")) as handle:
        return handle.read()


def test_only_the_xhigh_sheet_carries_the_scale():
    lines = bandgap_tc.scaled_parameters(kit_text()).splitlines()
    assert lines[0] == ".param rsheet_scale = 1"
    assert SHEET + " = {(2000.0+corner_factor*300.0)*rsheet_scale}" in lines
    assert any(line.startswith(".param sw_sky130_fd_pr__res_high_po_rs = {319.8") and "GAUSS" in line
               for line in lines)
    assert ".param sw_poly_head_res = 1.0" in lines


def test_missing_twice_or_unbraced_sheet_fails():
    text = kit_text()
    sheet_line = [line for line in text.splitlines() if line.startswith(SHEET)][0]
    with pytest.raises(ValueError):
        bandgap_tc.scaled_parameters(text.replace(sheet_line, ""))
    with pytest.raises(ValueError):
        bandgap_tc.scaled_parameters(text + sheet_line + "\n")
    with pytest.raises(ValueError):
        bandgap_tc.scaled_parameters(text.replace(sheet_line, SHEET + " = 2000"))


def test_header_points_at_the_scaled_copy(tmp_path):
    kit = tmp_path / "parameters_res_high.spice"
    kit.write_text(kit_text())
    header = f".lib models.spice tt\n.include {kit}\n.include cells.spice\n"
    text = bandgap_tc.scaled_header(header, str(tmp_path))
    copy = tmp_path / "parameters_res_scaled.spice"
    assert f".include {copy}" in text.splitlines()
    assert f".include {kit}" not in text
    assert "rsheet_scale" in copy.read_text()


def test_header_without_resistor_parameters_fails(tmp_path):
    with pytest.raises(ValueError):
        bandgap_tc.scaled_header(".include cells.spice\n", str(tmp_path))


def test_figures_are_read_and_a_failed_run_fails():
    log = "step 27 C\ntc_ppm = 1.056e+01\nvset_mv = 3.0574e+02\npbias_unit_ua = 1.01\nbias_ua = 9.3\n"
    values = bandgap_tc.figures(log)
    assert values["tc_ppm"] == "1.056e+01" and values["vset_mv"] == "3.0574e+02"
    with pytest.raises(ValueError):
        bandgap_tc.figures(log.replace("bias_ua = 9.3\n", ""))
    with pytest.raises(ValueError):
        bandgap_tc.figures("Error: no such vector vset\n" + log)
    with pytest.raises(ValueError):
        bandgap_tc.figures("tc_ppm = 1e1 vset_mv 305\n")
