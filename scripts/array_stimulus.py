#!/usr/bin/env python3
# ============================================================================
# array_stimulus.py: control-pin waveforms of the 16 x 16 array
# ============================================================================
"""Write the PWL sources that run the array through its read-write schedule.

    array_stimulus.py --schedule macro --out build/stimulus/macro.sp
    array_stimulus.py --schedule array --start-ns 1e6 --out build/stimulus/idle.sp
    array_stimulus.py --schedule macro --clock-only 49.5 10500 --out build/stimulus/sequencer_clock.sp
    array_stimulus.py --schedule macro --clock-only 10062 30000 --clock-ns 125 --out build/stimulus/powerup_clock.sp

Each pattern is written row by row with vss_mem grounded, left idle, held in
drowsy and read back. The checkerboard comes first and its inverse second. Bit c
of row r in the checkerboard is (r + c) mod 2.
"""

import argparse
import dataclasses
import os
import sys

ROWS = 16
COLUMNS = 16

# ---------------------------------------------------------------- row cycle, ns from the cycle start
# Edges that can coincide do, because every PWL corner is a breakpoint that
# restarts the time step from a tenth of the edge.
# A read opens its wordline 2 ns after the precharge turns off, so that the
# cell never sees the precharge through its pass gate.
ROW_OPEN = 0.0
READ_WORDLINE_ON = 2.0
SENSE_ON = 12.0
ROW_CLOSE = 22.0


@dataclasses.dataclass(frozen=True)
class Schedule:
    start_ns: float = 20.0
    row_ns: float = 50.0
    idle_ns: float = 600.0
    hold_ns: float = 1000.0
    recover_ns: float = 100.0
    edge_ns: float = 1.0
    source_ohm: float = 50.0
    footer_pin: bool = True
    hold_cells: bool = True
    first_entry_ns: float = 0.0
    reset_ns: float = 0.0
    clock_ns: float = 0.0
    clock_lead_ns: float = 225.0
    clock_cycles: int = 38
    clock_edge_ns: float = 1.0
    strobe_segments: int = 1


# Each clock edge is one straight 0.5 ns line. Its two corners are
# breakpoints, so no time step spans the start of an edge. With the charge
# tolerance of benches/common/transient.sp, the transistor sequencer follows
# its RTL with one, three and five pieces to the edge at every corner from -20
# to 85 C (sequencer_cycles). One piece takes the fewest points. The burst
# ends one cycle after the edge that raises drowsy_ack.
# The sense latch regenerates within its rising strobe edge, from a tail that
# floats near 0.9 V before it. At -20 C, 1.62 V, a 0.4 ns step there resolved
# every read inverted, so each rising strobe edge is written as five corners,
# which keep the step within 0.2 ns.
SCHEDULES = {
    "array": Schedule(),
    "macro": Schedule(start_ns=3000.0, idle_ns=1000.0, hold_ns=5000.0, footer_pin=False,
                      first_entry_ns=20000.0, reset_ns=500.0, clock_ns=100.0, clock_lead_ns=25.0,
                      clock_cycles=35, clock_edge_ns=0.5, strobe_segments=5),
}


def checkerboard(row, column, inverse=False):
    return ((row + column) % 2) ^ int(inverse)


class Pin:
    """Logic level of one pin as a list of (time_ns, level) changes."""

    def __init__(self, name, level):
        self.name = name
        self.changes = [(0.0, level)]

    def set(self, time_ns, level):
        if time_ns < self.changes[-1][0]:
            raise ValueError(f"{self.name}: change at {time_ns} ns comes before {self.changes[-1][0]} ns")
        if level != self.changes[-1][1]:
            self.changes.append((time_ns, level))

    def pwl_points(self, edge_ns, rising_pieces=1):
        """Corners of the waveform, each edge a straight line of edge_ns, a
        rising edge in 'rising_pieces' equal pieces; levels may be fractions
        of the supply."""
        points = [(0.0, float(self.changes[0][1]))]
        for time_ns, level in self.changes[1:]:
            start = points[-1][1]
            points.append((time_ns, start))
            pieces = rising_pieces if level > start else 1
            for piece in range(1, pieces + 1):
                share = piece / pieces
                points.append((time_ns + share * edge_ns, start + share * (level - start)))
        return points


def clock_cycles(pin, start_ns, cycles, period_ns):
    """Rising edges at start_ns + k period_ns, falling half a period later."""
    for cycle in range(cycles):
        pin.set(start_ns + cycle * period_ns, 1)
        pin.set(start_ns + (cycle + 0.5) * period_ns, 0)


def build_pins(schedule):
    """Run the schedule and return its pins and measurement windows in ns."""
    pins = {f"wl_n{row}": Pin(f"wl_n{row}", 1) for row in range(ROWS)}
    pins.update({name: Pin(name, 0) for name in ("pre_n", "we", "sae", "drowsy_req")})
    if schedule.footer_pin:
        pins["footer_on"] = Pin("footer_on", 1)
    pins.update({f"din{column}": Pin(f"din{column}", 0) for column in range(COLUMNS)})
    if schedule.reset_ns > 0:
        pins["rst_n"] = Pin("rst_n", 0)
        pins["rst_n"].set(schedule.reset_ns, 1)
    if schedule.clock_ns > 0:
        pins["clk"] = Pin("clk", 0)
    windows = {}
    time = schedule.start_ns

    def row_cycle(start, row, write_bits):
        pins["pre_n"].set(start + ROW_OPEN, 1)
        pins[f"wl_n{row}"].set(start + (ROW_OPEN if write_bits else READ_WORDLINE_ON), 0)
        if write_bits is None:
            pins["sae"].set(start + SENSE_ON, 1)
            pins["sae"].set(start + ROW_CLOSE, 0)
        else:
            # Data settles with the previous row's close, so that the write
            # driver holds it before the row opens.
            for column, bit in enumerate(write_bits):
                pins[f"din{column}"].set(max(start + ROW_CLOSE - schedule.row_ns, 0.0), bit)
            pins["we"].set(start + ROW_OPEN, 1)
            pins["we"].set(start + ROW_CLOSE, 0)
        pins[f"wl_n{row}"].set(start + ROW_CLOSE, 1)
        pins["pre_n"].set(start + ROW_CLOSE, 0)

    # The clock runs from shortly before each request until drowsy_ack,
    # because exit needs no clock edge.
    def clock_burst(request):
        if schedule.clock_ns > 0:
            clock_cycles(pins["clk"], request - schedule.clock_lead_ns, schedule.clock_cycles, schedule.clock_ns)

    for inverse in (False, True):
        for row in range(ROWS):
            row_cycle(time, row, [checkerboard(row, column, inverse) for column in range(COLUMNS)])
            time += schedule.row_ns

        # idle, then drowsy
        idle_ns = schedule.idle_ns
        if "idle" not in windows and schedule.first_entry_ns > 0:
            idle_ns = schedule.first_entry_ns - time
            if idle_ns < schedule.idle_ns:
                raise ValueError(f"first entry at {schedule.first_entry_ns:g} ns leaves less than the idle time")
        windows.setdefault("idle", (time + idle_ns - min(500.0, idle_ns / 2), time + idle_ns))
        time += idle_ns
        clock_burst(time)
        pins["drowsy_req"].set(time, 1)
        if schedule.footer_pin:
            pins["footer_on"].set(time, 0)
        time += schedule.hold_ns
        windows.setdefault("hold", (time - min(500.0, schedule.hold_ns / 2), time))
        pins["drowsy_req"].set(time, 0)
        if schedule.footer_pin:
            pins["footer_on"].set(time, 1)
        time += schedule.recover_ns

        for row in range(ROWS):
            row_cycle(time, row, None)
            time += schedule.row_ns
    windows["stop"] = time + schedule.row_ns
    return pins, windows


def level_text(level):
    if level == 0:
        return "0"
    if level == 1:
        return "{vdd}"
    return f"{{{level:g}*vdd}}"


def format_deck(pins, windows, schedule, command, instance):
    bar = "* " + "=" * 76
    lines = [
        bar,
        f"* written by scripts/array_stimulus.py {command}",
        bar,
        "",
        "* windows",
        f".param idle_from={windows['idle'][0]:g}n idle_to={windows['idle'][1]:g}n",
        f".param hold_from={windows['hold'][0]:g}n hold_to={windows['hold'][1]:g}n",
        f".param stop_time={windows['stop']:g}n",
        ".csparam stop_time={stop_time}",
        "",
        "* control pins",
    ]
    for name, pin in pins.items():
        edge = {"clk": (schedule.clock_edge_ns, 1),
                "sae": (schedule.edge_ns, schedule.strobe_segments)}.get(name, (schedule.edge_ns, 1))
        points = " ".join(f"{time:g}n {level_text(level)}" for time, level in pin.pwl_points(*edge))
        lines.append(f"vpin_{name} {name}_source 0 pwl({points})")
        lines.append(f"rpin_{name} {name}_source {name} {schedule.source_ohm:g}")
    # Start the cells in the inverse of the first pattern so that the first
    # write flips every one of them. A .nodeset alone lets the operating point
    # fall into the metastable state of every cell, so the state is held by .ic.
    if not schedule.hold_cells:
        return "\n".join(lines) + "\n"
    lines += ["", "* initial cell state"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            high = checkerboard(row, column, inverse=True)
            cell = f"{instance}.xcell{row}_{column}"
            lines.append(f".ic v({cell}.q)={'{vdd}' if high else '0'} v({cell}.qb)={'0' if high else '{vdd}'}")
    return "\n".join(lines) + "\n"


def clock_deck(schedule, first_edge_ns, stop_ns, command):
    """A free-running clock alone, with the edges of the schedule's clock."""
    pin = Pin("clk", 0)
    clock_cycles(pin, first_edge_ns, int((stop_ns - first_edge_ns) // schedule.clock_ns), schedule.clock_ns)
    points = " ".join(f"{time:g}n {level_text(level)}"
                      for time, level in pin.pwl_points(schedule.clock_edge_ns))
    bar = "* " + "=" * 76
    return "\n".join([bar, f"* written by scripts/array_stimulus.py {command}", bar, "",
                      f"vpin_clk clk_source 0 pwl({points})",
                      f"rpin_clk clk_source clk {schedule.source_ohm:g}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schedule", choices=sorted(SCHEDULES), default="array")
    parser.add_argument("--clock-only", nargs=2, type=float, metavar=("FIRST_EDGE_NS", "STOP_NS"),
                        help="write the schedule's clock alone, free running")
    parser.add_argument("--clock-ns", type=float, help="clock period in place of the schedule's")
    parser.add_argument("--start-ns", type=float, help="time before the first write")
    parser.add_argument("--instance", default="xarray", help="name of the sram_array instance in the deck")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    schedule = SCHEDULES[args.schedule]
    if args.start_ns is not None:
        schedule = dataclasses.replace(schedule, start_ns=args.start_ns)
    if args.clock_ns is not None:
        schedule = dataclasses.replace(schedule, clock_ns=args.clock_ns)
    pins, windows = build_pins(schedule)
    command = " ".join(["--schedule", args.schedule]
                       + ([f"--start-ns {args.start_ns:g}"] if args.start_ns is not None else [])
                       + ([f"--instance {args.instance}"] if args.instance != "xarray" else []))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    if args.clock_only:
        command += " --clock-only {:g} {:g}".format(*args.clock_only)
        if args.clock_ns is not None:
            command += f" --clock-ns {args.clock_ns:g}"
        with open(args.out, "w") as handle:
            handle.write(clock_deck(schedule, *args.clock_only, command))
        return 0
    with open(args.out, "w") as handle:
        handle.write(format_deck(pins, windows, schedule, command, args.instance))
    return 0


if __name__ == "__main__":
    sys.exit(main())
