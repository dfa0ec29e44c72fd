#!/usr/bin/env python3
# ============================================================================
# model_bench.py: Verilog-A model against the transistor entry
# ============================================================================

import os
import resource
import sys

import model_fit
import waveforms
from command_bench import run_ngspice, signoff_paths

OSDI         = os.path.join("build", "model", "housewren.osdi")
BEFORE_US    = (0.3, 0.5)
SETTLED_US   = (5.5, 6.0)
STOP_US      = 6.0
DRIFT_MV     = 1.0
FOOTER_ON_MV = 20.0


# ---------------------------------------------------------------- decks
def entry_deck(header, netlist, root, circuit, title, preamble=""):
    """The drowsy entry of shunt_entry (reset code, no array current) around
    the circuit given, with the replica and array load."""
    return "\n".join([
        title,
        preamble,
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/parents/wire_loads.sp",
        "",
        "* the replica copies one cell's current, and gmin would be copied with it",
        ".option gmin=1e-15",
        "",
        "* ---------------------------------------------------------------- supplies",
        "vvcc  vcc  0 {vdd}",
        "vvccd vccd 0 {vdd}",
        "",
        "* ---------------------------------------------------------------- pins",
        "* reset code 8 through 1 kOhm, footer off and boost on at 0.5 us for 2.2 us",
        "vtrim3 trim_drive3 0 {vdd}",
        "rtrim3 trim_drive3 trim3 1k",
        "rtrim2 0 trim2 1k",
        "rtrim1 0 trim1 1k",
        "rtrim0 0 trim0 1k",
        "vfooter footer_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)",
        "rfooter footer_drive footer_on 1k",
        "vboost boost_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.7u 0 2.701u {vdd})",
        "rboost boost_drive boost_n 1k",
        "",
        "* ---------------------------------------------------------------- bias",
        circuit,
        "",
        "* ---------------------------------------------------------------- load",
        "xreplica vcc vss_mem 0 leakage_replica",
        "xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5",
        "",
        "* wire estimates, as in housewren_bias",
        "cwire_boost_n   boost_n   0 {wire_boost_n}",
        "cwire_footer_on footer_on 0 {wire_footer_on}",
        "cwire_vss_mem   vss_mem   0 {wire_vss_mem}",
        "",
        f".tran 10n {STOP_US}u",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vss_mem) v(ref_ok)",
        "run",
        "wrdata entry.txt v(vss_mem) v(ref_ok)",
        ".endc",
        ".end",
        "",
    ])


def transistor_circuit(root):
    return "\n".join([
        f".include {root}/cells/parents/bandgap.sp",
        f".include {root}/cells/parents/shunt_regulator.sp",
        "xbandgap vcc  0 vtap pbias ref_ok bandgap",
        "xtap     vcc  0 vtap trim3 trim2 trim1 trim0 vset trim_tap",
        "xshunt   vcc  0 vset vss_mem pbias boost_n shunt_regulator",
        "xfooter  vccd 0 vss_mem footer_on footer",
        "cwire_vtap  vtap  0 {wire_vtap}",
        "cwire_vset  vset  0 {wire_vset}",
        "cwire_pbias pbias 0 {wire_pbias}",
        model_fit.BANDGAP_NODESET,
        ".nodeset v(vss_mem)=0 v(xshunt.gate)=0 v(xshunt.xota.mgate)=0.62",
        "+ v(xshunt.xota.mirror)=0.62 v(xshunt.xsink.drive)=0.1",
    ])


def model_circuit(parameters):
    return (model_fit.model_card(parameters)
            + f"nbias vcc 0 vss_mem footer_on boost_n trim3 trim2 trim1 trim0 ref_ok {model_fit.CARD}")


def osdi_preamble(path):
    return "\n".join([".control", f"pre_osdi {path}", ".endc"])


# ---------------------------------------------------------------- measurement
def entry_level_mv(path, vdd):
    """Settled vss_mem of an entry run in mV; the footer must hold vss_mem
    before the entry and ref_ok must stay high."""
    table = waveforms.read_table(path, required=("v(vss_mem)", "v(ref_ok)"))
    time, vss = table["time"], table["v(vss_mem)"]
    if time[-1] < STOP_US * 1e-6 * (1 - 1e-6):
        raise ValueError(f"{path}: the run ends at {time[-1] * 1e6:.4f} us")
    before = 1e3 * waveforms.mean_between(time, vss, BEFORE_US[0] * 1e-6, BEFORE_US[1] * 1e-6)
    if before > FOOTER_ON_MV:
        raise ValueError(f"{path}: vss_mem at {before:.2f} mV before the entry, footer not on")
    if table["v(ref_ok)"].min() < 0.5 * vdd:
        raise ValueError(f"{path}: ref_ok falls below half the supply")
    return 1e3 * model_fit.settled_level(time, vss, SETTLED_US[0] * 1e-6, SETTLED_US[1] * 1e-6,
                                         DRIFT_MV * 1e-3)


def run_entry(text, work, name, vdd):
    path = os.path.join(work, f"{name}.sp")
    waveform = os.path.join(work, "entry.txt")
    if os.path.exists(waveform):
        os.remove(waveform)
    with open(path, "w") as handle:
        handle.write(text)
    run_ngspice(path, work, f"{name}.log")
    table = os.path.join(work, f"{name}.txt")
    os.replace(waveform, table)
    return entry_level_mv(table, vdd)


# ---------------------------------------------------------------- run
def main():
    work, header, netlist = signoff_paths("model_bench")
    root = model_fit.project_root()
    osdi = os.path.join(root, OSDI)

    try:
        if not os.path.isfile(osdi):
            raise ValueError(f"{osdi} is missing; make build compiles it")
        with open(header) as handle:
            _, vdd = model_fit.corner_conditions(handle.read())
        parameters, figures = model_fit.fit_blocks(header, netlist, work)
        with open(os.path.join(work, "housewren.card"), "w") as handle:
            handle.write(model_fit.model_card(parameters))

        transistors = run_entry(entry_deck(header, netlist, root, transistor_circuit(root),
                                           "housewren transistor entry"), work, "entry_transistors", vdd)
        model = run_entry(entry_deck(header, netlist, root, model_circuit(parameters),
                                     "housewren model entry", osdi_preamble(osdi)), work, "entry_model", vdd)
    except (OSError, ValueError) as error:
        raise SystemExit(f"model_bench: {error}") from None

    cpu = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"setpoint_delta_mv = {abs(model - transistors):.4f}")
    print(f"vss_mv = {model:.4f}")
    print(f"transistor_vss_mv = {transistors:.4f}")
    print(f"vset_mv = {1e3 * parameters['vset8']:.4f}")
    print(f"tap_step_mv = {1e3 * parameters['tap_step']:.4f}")
    print(f"ota_gain = {parameters['ota_gain']:.3f}")
    print(f"ota_offset_mv = {1e3 * parameters['ota_offset']:.3f}")
    print(f"ota_pole_mhz = {1e-6 * parameters['ota_pole']:.2f}")
    print(f"sink_vth_mv = {1e3 * parameters['sink_vth']:.2f}")
    print(f"sink_slope_mv = {1e3 * parameters['sink_slope']:.3f}")
    print(f"sink_fit_error_pct = {100 * figures['sink_fit_error']:.2f}")
    print(f"ota_fit_error_mv = {1e3 * figures['ota_fit_error']:.4f}")
    print(f"bleed_ua = {1e6 * parameters['bleed']:.4f}")
    print(f"boost_ua = {1e6 * parameters['boost']:.3f}")
    print(f"follower_ua = {1e6 * figures['follower']:.3f}")
    print(f"replica_leak_ua = {1e6 * figures['replica_leak']:.4f}")
    print(f"quiescent_ua = {1e6 * parameters['quiescent']:.3f}")
    print(f"footer_ohm = {parameters['footer_resistance']:.4f}")
    print(f"footer_delay_ns = {1e9 * parameters['footer_delay']:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
