# ============================================================================
# test_array_scripts.py: array stimulus and read-back error count
# ============================================================================
import dataclasses

import numpy as np
import pytest

import array_stimulus
import bit_errors

VDD = 1.8
STEP = 1e-9


def record(writes, reads):
    """Columns of a record with one 40 ns cycle for each (row, bits) write or read."""
    cycles = [("we", row, bits) for row, bits in writes] + [("sae", row, bits) for row, bits in reads]
    time = np.arange(0, 40e-9 * len(cycles) + 20e-9, STEP)
    columns = {"time": time, "we": np.zeros_like(time), "sae": np.zeros_like(time)}
    for row in range(bit_errors.ROWS):
        columns[f"wl_n{row}"] = np.full_like(time, VDD)
    for column in range(bit_errors.COLUMNS):
        columns[f"din{column}"] = np.zeros_like(time)
        columns[f"dout{column}"] = np.zeros_like(time)
    for index, (strobe, row, bits) in enumerate(cycles):
        cycle = (time >= index * 40e-9) & (time < (index + 1) * 40e-9)
        pulse = (time >= index * 40e-9 + 10e-9) & (time < index * 40e-9 + 30e-9)
        columns[f"wl_n{row}"][cycle] = 0
        columns[strobe][pulse] = VDD
        prefix = "din" if strobe == "we" else "dout"
        for column, bit in enumerate(bits):
            columns[f"{prefix}{column}"][cycle] = VDD * bit
    return columns


def pattern(row, inverse=False):
    return [array_stimulus.checkerboard(row, column, inverse) for column in range(bit_errors.COLUMNS)]


def test_clean_read_back_has_no_error():
    writes = [(row, pattern(row)) for row in (0, 1, 2)]
    assert bit_errors.count_errors(record(writes, writes)) == (0, 48)


def test_flipped_bits_are_counted_and_the_last_write_wins():
    writes = [(0, pattern(0)), (1, pattern(1)), (0, pattern(0, inverse=True))]
    flipped = pattern(1)
    flipped[3] ^= 1
    flipped[9] ^= 1
    reads = [(0, pattern(0)), (1, flipped)]
    # row 0 was rewritten with the inverse, so all 16 of its bits read wrong
    assert bit_errors.count_errors(record(writes, reads)) == (18, 32)


def test_read_before_write_and_two_wordlines_fail():
    with pytest.raises(bit_errors.RecordError):
        bit_errors.count_errors(record([(0, pattern(0))], [(1, pattern(1))]))
    columns = record([(0, pattern(0))], [(0, pattern(0))])
    columns["wl_n5"][:] = 0
    with pytest.raises(bit_errors.RecordError):
        bit_errors.count_errors(columns)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(bit_errors.RecordError):
        bit_errors.load_record(str(tmp_path / "absent.txt"))
    path = tmp_path / "garbled.txt"
    path.write_text("time v(we) v(sae)\n0 0 0\n1e-9 zero 0\n")
    with pytest.raises(bit_errors.RecordError):
        bit_errors.load_record(str(path))
    path.write_text("time v(we) v(sae)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(bit_errors.RecordError):
        bit_errors.load_record(str(path))


def test_checkerboard_alternates_and_inverts():
    assert [array_stimulus.checkerboard(0, column) for column in range(4)] == [0, 1, 0, 1]
    assert [array_stimulus.checkerboard(1, column) for column in range(4)] == [1, 0, 1, 0]
    assert array_stimulus.checkerboard(2, 3, inverse=True) == 0


def test_macro_schedule_windows_and_pins():
    schedule = array_stimulus.SCHEDULES["macro"]
    pins, windows = array_stimulus.build_pins(schedule)
    assert "footer_on" not in pins
    entry = schedule.first_entry_ns
    assert windows["idle"] == pytest.approx((entry - 500, entry))
    assert windows["hold"] == pytest.approx((entry + schedule.hold_ns - 500, entry + schedule.hold_ns))
    request = pins["drowsy_req"].changes
    assert request[1] == (pytest.approx(entry), 1)
    assert request[2] == (pytest.approx(entry + schedule.hold_ns), 0)
    second = entry + schedule.hold_ns + schedule.recover_ns + 32 * schedule.row_ns + schedule.idle_ns
    assert request[3] == (pytest.approx(second), 1)
    assert len(request) == 5
    assert pins["rst_n"].changes == [(0.0, 0), (schedule.reset_ns, 1)]


def test_clock_runs_only_around_each_request():
    schedule = array_stimulus.SCHEDULES["macro"]
    pins, _ = array_stimulus.build_pins(schedule)
    rising = [time for time, level in pins["clk"].changes[1:] if level == 1]
    falling = [time for time, level in pins["clk"].changes[1:] if level == 0]
    assert len(rising) == len(falling) == 2 * schedule.clock_cycles
    requests = [time for time, level in pins["drowsy_req"].changes[1:] if level == 1]
    for burst, request in enumerate(requests):
        edges = rising[burst * schedule.clock_cycles:(burst + 1) * schedule.clock_cycles]
        assert edges[0] == pytest.approx(request - schedule.clock_lead_ns)
        assert edges[1] - edges[0] == pytest.approx(schedule.clock_ns)
        # stopped before the exit, which needs no clock
        assert edges[-1] < request + schedule.hold_ns
    assert falling[0] - rising[0] == pytest.approx(schedule.clock_ns / 2)


def test_write_and_read_edges_coincide():
    pins, _ = array_stimulus.build_pins(array_stimulus.SCHEDULES["macro"])
    start = array_stimulus.SCHEDULES["macro"].start_ns
    assert (start, 0) in pins["wl_n0"].changes and (start, 1) in pins["we"].changes
    assert (start, 1) in pins["pre_n"].changes
    assert (start + array_stimulus.ROW_CLOSE, 1) in pins["wl_n0"].changes
    assert (start + array_stimulus.ROW_CLOSE, 0) in pins["we"].changes


def test_write_data_settles_before_its_row_opens():
    schedule = array_stimulus.SCHEDULES["macro"]
    pins, _ = array_stimulus.build_pins(schedule)
    lead = schedule.row_ns - array_stimulus.ROW_CLOSE
    start = schedule.start_ns
    # row 1 of the checkerboard starts with a 1 in column 0, row 0 with a 0
    assert (start + schedule.row_ns - lead, 1) in pins["din0"].changes
    assert (start + schedule.row_ns, 1) not in pins["din0"].changes


def test_first_entry_before_the_writes_end_fails():
    schedule = dataclasses.replace(array_stimulus.SCHEDULES["macro"], first_entry_ns=3500.0)
    with pytest.raises(ValueError):
        array_stimulus.build_pins(schedule)


def test_deck_holds_every_cell_in_the_inverse_pattern():
    schedule = array_stimulus.SCHEDULES["array"]
    pins, windows = array_stimulus.build_pins(schedule)
    text = array_stimulus.format_deck(pins, windows, schedule, "--schedule array", "xarray")
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 256
    assert ".ic v(xarray.xcell0_0.q)={vdd} v(xarray.xcell0_0.qb)=0" in lines
    assert ".ic v(xarray.xcell0_1.q)=0 v(xarray.xcell0_1.qb)={vdd}" in lines


def test_pin_changes_out_of_order_fail():
    pin = array_stimulus.Pin("we", 0)
    pin.set(10.0, 1)
    with pytest.raises(ValueError):
        pin.set(5.0, 0)


def test_rising_strobe_edges_alone_are_split():
    schedule = array_stimulus.SCHEDULES["macro"]
    pins, windows = array_stimulus.build_pins(schedule)
    text = array_stimulus.format_deck(pins, windows, schedule, "--schedule macro", "xarray")
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("vpin_")}
    first = pins["sae"].changes[1][0]
    assert f"{first:g}n 0 {first + 0.2:g}n {{0.2*vdd}}" in sources["vpin_sae"]
    assert f"{first + 0.8:g}n {{0.8*vdd}} {first + 1:g}n {{vdd}}" in sources["vpin_sae"]
    fall = pins["sae"].changes[2][0]
    assert f"{fall:g}n {{vdd}} {fall + 1:g}n 0 " in sources["vpin_sae"]
    assert "{0.2*vdd}" not in sources["vpin_we"]
    rise = pins["clk"].changes[1][0]
    assert f"{rise:g}n 0 {rise + 0.5:g}n {{vdd}} " in sources["vpin_clk"]
    assert "*vdd}" not in sources["vpin_clk"]
