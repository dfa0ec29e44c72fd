# ============================================================================
# model_fit.py: block runs and parameter fit of the Verilog-A model
# ============================================================================
"""Parameters of model/housewren.va from short block runs at one corner, and
their model card. fit_parameters(header, netlist, work) returns the parameters
by their Verilog-A names, and model_card(parameters) writes the card."""

import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

import waveforms
from command_bench import run_ngspice

MODULE       = "housewren_model"
CARD         = "housewren"
RESET_CODE   = 8
TEMP_STEP    = 5.0
SUPPLY_STEP  = 0.1
SUPPLY_RANGE = (1.62, 1.98)
VSS_MEM_FIT  = 0.3
FOOTER_HOLD  = 0.02
SWEEP_US     = 16
OTA_SWEEP    = (-0.08, 0.08)
SINK_SWEEP   = (0.0, 1.4)

# sink currents over which each fit must hold, and how well
SINK_FIT_RANGE  = (2e-8, 5e-4)
WORKING_RANGE   = (5e-7, 2e-4)
SINK_FIT_LIMIT  = 0.25
OTA_FIT_LIMIT   = 1e-3

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TEMP  = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)
VDD   = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)

# the guesses of shunt_entry, which every corner converges from
BANDGAP_NODESET = """\
.nodeset v(xbandgap.pgate)={vdd-1.15} v(pbias)={vdd-1.15}
.nodeset v(xbandgap.va)=0.765 v(xbandgap.vb)=0.765 v(vtap)=0.34
.nodeset v(xbandgap.xamp.vx)=0.55 v(xbandgap.xamp.da)=0.52 v(vset)=0.305
.nodeset v(xbandgap.xstartup.skew)=0 v(xbandgap.xstartup.timer)={vdd}"""

REFERENCE_POINTS = ("nominal", "code4", "code12", "cooler", "warmer", "supply")
REFERENCE_VALUES = ("vtap", "vset", "pbias", "ref_ok", "vcc", "current")
REGULATOR_VALUES = ("bleed_net", "boost_net", "replica_leak", "footer_volts",
                    "footer_off_current", "ota_supply", "sink_supply")


# ---------------------------------------------------------------- corner
def corner_conditions(header_text):
    """Temperature in C and supply in V that the header sets."""
    temps = [float(match.group(1)) for match in map(TEMP.match, header_text.splitlines()) if match]
    vdds = [float(match.group(1)) for match in map(VDD.match, header_text.splitlines()) if match]
    if len(temps) != 1 or len(vdds) != 1:
        raise ValueError(f"the header sets .temp {len(temps)} times and vdd {len(vdds)} times, not once each")
    return temps[0], vdds[0]


def second_supply(vdd):
    """A supply SUPPLY_STEP away from vdd, inside the rail's range."""
    lower = vdd - SUPPLY_STEP
    return lower if lower >= SUPPLY_RANGE[0] - 1e-9 else vdd + SUPPLY_STEP


# ---------------------------------------------------------------- output readers
def printed_values(log, names):
    """Values that ngspice printed as 'name = number', for every name asked for."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable value: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"values not printed: {' '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"values not finite: {' '.join(bad)}")
    return values


def read_table(path, scale, required=()):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames,
    whose scale rises at every point."""
    return waveforms.read_table(path, required, scale=scale, strict=True)


# ---------------------------------------------------------------- measures
def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def half_rise_time(time, values, start):
    """Time after start until values first reach half their last value."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    final = values[-1]
    if final <= 0:
        raise ValueError(f"final value {final:.4g} does not rise")
    after = np.nonzero((time >= start) & (values >= 0.5 * final))[0]
    if after.size == 0:
        raise ValueError("never reaches half its final value")
    index = after[0]
    if index == 0 or time[index - 1] < start:
        return float(time[index] - start)
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (0.5 * final - v0) * (t1 - t0) / (v1 - v0) - start)


def pole_frequency(frequency, gain_db):
    """Frequency where the gain first falls 3 dB below its value at the lowest frequency."""
    frequency, gain_db = np.asarray(frequency, dtype=float), np.asarray(gain_db, dtype=float)
    level = gain_db[0] - 3.0
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB")
    index = below[0]
    if index == 0:
        raise ValueError("the gain is already 3 dB down at the lowest frequency")
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return float(np.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0)))


def settled_level(time, values, start, stop, drift_limit):
    """Mean over [start, stop]; the two halves of the window must agree within drift_limit."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")

    # a run may end a rounding error short of its stop time
    stop = min(stop, float(time[-1]))
    middle = 0.5 * (start + stop)
    early = waveforms.mean_between(time, values, start, middle)
    late = waveforms.mean_between(time, values, middle, stop)
    if abs(late - early) > drift_limit:
        raise ValueError(f"not settled: {early:.6g} then {late:.6g} over the window")
    return waveforms.mean_between(time, values, start, stop)


# ---------------------------------------------------------------- transfer functions
def softplus(x):
    return np.logaddexp(0.0, x)


def ota_transfer(parameters, difference, vdd):
    """OTA output against vss_mem less vset at the fit's supply, as model/housewren.va writes it."""
    gain, offset, low, headroom, knee = parameters
    high = vdd - headroom
    linear = 0.5 * (low + high) + gain * (difference - offset)
    return low + knee * softplus((linear - low) / knee) - knee * softplus((linear - high) / knee)


def sink_transfer(parameters, gate):
    """Sink current against its gate, as model/housewren.va writes it."""
    ispec, vth, slope = parameters
    drive = softplus((np.asarray(gate, dtype=float) - vth) / (2 * slope))
    return ispec * drive * drive


# ---------------------------------------------------------------- fits
def fit_reference(points, temp, vdd, supply):
    """vtap at the corner, its quadratic in temperature about it, and its supply slope.

    points maps 'nominal', 'cooler' and 'warmer' (TEMP_STEP either side) and
    'supply' (at the supply given) to their vtap."""
    nominal, cooler, warmer = points["nominal"], points["cooler"], points["warmer"]
    if supply == vdd:
        raise ValueError("the second supply equals the corner's")
    return {
        "temp_fit":  temp,
        "vcc_fit":   vdd,
        "vtap_fit":  nominal,
        "vtap_tc1":  (warmer - cooler) / (2 * TEMP_STEP),
        "vtap_tc2":  (warmer + cooler - 2 * nominal) / (2 * TEMP_STEP ** 2),
        "vtap_line": (points["supply"] - nominal) / (supply - vdd),
    }


def fit_tap(levels):
    """vset at the reset code and its step a code, by least squares over the codes given."""
    if len(levels) < 2 or RESET_CODE not in levels:
        raise ValueError(f"the tap needs code {RESET_CODE} and at least one more, got {sorted(levels)}")
    codes = np.array(sorted(levels), dtype=float)
    volts = np.array([levels[code] for code in sorted(levels)])
    step, _ = np.polyfit(codes - RESET_CODE, volts, 1)
    if step <= 0:
        raise ValueError(f"vset falls with the code ({step * 1e3:.3f} mV a code)")
    return {"vset8": levels[RESET_CODE], "tap_step": float(step)}


def fit_sink(gate, current):
    """Exponential-to-square-law fit of the sink current against its gate, in log
    current over SINK_FIT_RANGE; its worst error in WORKING_RANGE must stay
    within SINK_FIT_LIMIT."""
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    used = (current > SINK_FIT_RANGE[0]) & (current < SINK_FIT_RANGE[1])
    working = (current > WORKING_RANGE[0]) & (current < WORKING_RANGE[1])
    if used.sum() < 6 or working.sum() < 3:
        raise ValueError(f"the sink sweep holds {used.sum()} points in the fit range, too few")
    if np.any(np.diff(current[used]) <= 0):
        raise ValueError("the sink current does not rise with its gate")

    # the decade slope at the lowest currents gives the start
    low = np.nonzero(used)[0][:3]
    slope = (gate[low[-1]] - gate[low[0]]) / np.log(current[low[-1]] / current[low[0]])
    vth = float(np.interp(np.log(1e-5), np.log(current[used]), gate[used]))
    start = [np.log(1e-5), vth, max(slope, 0.01)]

    def residual(p):
        return np.log(sink_transfer((np.exp(p[0]), p[1], p[2]), gate[used])) - np.log(current[used])

    result = least_squares(residual, start, bounds=([-30, -2, 1e-3], [0, 3, 0.5]))
    parameters = (float(np.exp(result.x[0])), float(result.x[1]), float(result.x[2]))
    error = worst_error(sink_transfer(parameters, gate[working]) / current[working] - 1)
    if abs(error) > SINK_FIT_LIMIT:
        raise ValueError(f"the sink fit misses by {100 * error:.1f} % in the working range")
    return {"sink_ispec": parameters[0], "sink_vth": parameters[1], "sink_slope": parameters[2]}, error


def fit_ota(difference, output, vdd, working):
    """Gain, offset and smooth rails of the OTA against its input difference.

    working is the output range that the sink uses; the fit's worst error
    there, referred to the input, must stay within OTA_FIT_LIMIT."""
    difference, output = np.asarray(difference, dtype=float), np.asarray(output, dtype=float)
    if np.any(np.diff(output) <= 0):
        raise ValueError("the OTA output does not rise with vss_mem")
    inside = (output > working[0]) & (output < working[1])
    if inside.sum() < 3:
        raise ValueError("the OTA sweep holds fewer than three points in the working range")

    low, high = float(output[0]), float(output[-1])
    middle = 0.5 * (low + high)
    gain = float(np.max(np.diff(output) / np.diff(difference)))
    offset = float(np.interp(middle, output, difference))
    start = [gain, offset, max(low, 1e-3), vdd - high, 0.05]

    # the working range carries the weight, the rails only shape the knees
    weight = np.where(inside, 1.0, 0.2)

    def residual(p):
        return weight * (ota_transfer(p, difference, vdd) - output)

    result = least_squares(residual, start,
                           bounds=([1, -0.2, 0, 0, 1e-3], [1e3, 0.2, vdd, vdd, 0.5]))
    parameters = [float(value) for value in result.x]
    error = worst_error((ota_transfer(parameters, difference[inside], vdd) - output[inside]) / parameters[0])
    if abs(error) > OTA_FIT_LIMIT:
        raise ValueError(f"the OTA fit misses by {1e3 * error:.3f} mV at its input in the working range")
    names = ("ota_gain", "ota_offset", "ota_low", "ota_headroom", "ota_knee")
    return dict(zip(names, parameters)), error


# ---------------------------------------------------------------- decks
def reference_deck(header, netlist, root, temp, vdd):
    """Operating points of the bandgap and tap: the corner, codes 4 and 12,
    TEMP_STEP either side, and a second supply."""
    supply = second_supply(vdd)
    steps = [
        ("nominal", []),
        ("code4",   ["alter vtrim3 dc = 0", f"alter vtrim2 dc = {vdd}"]),
        ("code12",  [f"alter vtrim3 dc = {vdd}"]),
        ("cooler",  ["alter vtrim2 dc = 0", f"option temp = {temp - TEMP_STEP}"]),
        ("warmer",  [f"option temp = {temp + TEMP_STEP}"]),
        ("supply",  [f"option temp = {temp}", f"alter vvcc dc = {supply}"]),
    ]
    control = []
    for name, changes in steps:
        control += changes + [
            "op",
            f"let {name}_vtap = v(vtap)",
            f"let {name}_vset = v(vset)",
            f"let {name}_pbias = v(pbias)",
            f"let {name}_ref_ok = v(ref_ok)",
            f"let {name}_vcc = v(vcc)",
            f"let {name}_current = -i(vvcc)",
            f"print {name}_vtap {name}_vset {name}_pbias {name}_ref_ok {name}_vcc {name}_current",
            "",
        ]
    return "\n".join([
        "housewren model fit, reference and tap",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/parents/wire_loads.sp",
        f".include {root}/cells/parents/bandgap.sp",
        "",
        "* The default tolerances leave about 0.3 mV of noise on vset. This deck has",
        "* no replica, so gmin stays at its default. At 1e-15 the start-up's and the",
        "* preset's idle nodes, which only leakage defines, kept Newton from",
        "* converging at these tolerances, and the fallback transient ended before",
        "* ref_ok at ss_cold.",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-14",
        "",
        "vvcc   vcc   0 {vdd}",
        "vtrim3 trim3 0 {vdd}",
        "vtrim2 trim2 0 0",
        "vtrim1 trim1 0 0",
        "vtrim0 trim0 0 0",
        "xbandgap vcc 0 vtap pbias ref_ok bandgap",
        "xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap",
        "cwire_vtap vtap 0 {wire_vtap}",
        BANDGAP_NODESET,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        *control,
        ".endc",
        ".end",
        "",
    ])


def regulator_deck(header, netlist, root, vdd, pbias, vset):
    """Operating points, transfer ramps, the OTA's AC run and the footer's
    turn-on, each block biased from the reference's pbias and vset."""
    ramp = f"{SWEEP_US}u"
    return "\n".join([
        "housewren model fit, regulator blocks",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/parents/wire_loads.sp",
        "",
        "* the replica copies one cell's current, and gmin would be copied with it",
        ".option gmin=1e-15",
        "",
        "vvcc   vcc   0 {vdd}",
        f"vpbias pbias 0 {pbias!r}",
        f"vvset  vset  0 {vset!r}",
        "",
        "* OTA with its sink as load, vss_mem held near the set point",
        f"vdiff inp vset dc 0 ac 1 pwl(0 {OTA_SWEEP[0]} {ramp} {OTA_SWEEP[1]})",
        "vota  vcc vcc_ota 0",
        "xota  vcc_ota 0 inp vset gate pbias shunt_ota",
        "vsink vcc vcc_sink 0",
        "xsink vcc_sink 0 mem gate pbias vcc shunt_sink",
        "cwire_gate gate 0 {wire_gate}",
        f"vmem  mem 0 {VSS_MEM_FIT}",
        "",
        "* sink, bleed and boost with the gate driven",
        "xdriven vcc 0 mem_driven gate_driven pbias boost_driven shunt_sink",
        f"vgate   gate_driven  0 dc 0 pwl(0 {SINK_SWEEP[0]} {ramp} {SINK_SWEEP[1]})",
        f"vdriven mem_driven   0 {VSS_MEM_FIT}",
        "vboost  boost_driven 0 {vdd}",
        "",
        "* replica leakage",
        "xreplica vcc mem_replica 0 leakage_replica",
        f"vreplica mem_replica 0 {VSS_MEM_FIT}",
        "",
        "* footer on at 1 mA, footer off, and its turn-on into a held vss_mem",
        "xfooter_on vcc 0 mem_on footer_high footer",
        "vfooter_high footer_high 0 {vdd}",
        "ifooter 0 mem_on 1m",
        "xfooter_off vcc 0 mem_off 0 footer",
        f"vfooter_off mem_off 0 {VSS_MEM_FIT}",
        "xfooter_step vcc 0 mem_step footer_step footer",
        "vstep step_drive 0 pwl(0 0 2n 0 3n {vdd})",
        "rstep step_drive footer_step 1k",
        f"vfooter_step mem_step 0 {FOOTER_HOLD}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "op",
        "let bleed_net = i(vdriven)",
        "let replica_leak = i(vreplica)",
        "let footer_volts = v(mem_on)",
        "let footer_off_current = -i(vfooter_off)",
        "let ota_supply = i(vota)",
        "let sink_supply = i(vsink)",
        "print bleed_net replica_leak footer_volts footer_off_current ota_supply sink_supply",
        "alter vboost dc = 0",
        "op",
        "let boost_net = i(vdriven)",
        "print boost_net",
        f"alter vboost dc = {vdd}",
        "",
        "ac dec 20 1e4 1e9",
        "let gain_db = vdb(gate)",
        "wrdata ota_ac.txt gain_db",
        "",
        "* Slow ramps stand in for DC sweeps, which restart every point from",
        "* scratch under ngbehavior=hs and took 200 iterations a point at sf_cold.",
        f"tran 20n {ramp} 0 50n",
        "let difference = v(inp) - v(vset)",
        "wrdata transfers.txt difference v(gate) v(gate_driven) i(vdriven)",
        "",
        "tran 0.02n 40n",
        f"let footer_conductance = -i(vfooter_step) / {FOOTER_HOLD}",
        "wrdata footer_step.txt v(footer_step) footer_conductance",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- fit
def project_root():
    return os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def reference_points(values, vdd):
    """vtap, vset and the rest of each reference point; a point off the
    running state or off the rails fails."""
    points = {}
    for name in REFERENCE_POINTS:
        point = {quantity: values[f"{name}_{quantity}"] for quantity in REFERENCE_VALUES}
        if point["ref_ok"] < 0.5 * point["vcc"]:
            raise ValueError(f"{name}: ref_ok is low, the reference is not running")
        if not 0.2 < point["vtap"] < 0.5 or not 0.1 < point["vset"] < point["vtap"]:
            raise ValueError(f"{name}: vtap {point['vtap']:.4f} V and vset {point['vset']:.4f} V "
                             f"are not a running reference")
        if not 0 < point["pbias"] < point["vcc"]:
            raise ValueError(f"{name}: pbias at {point['pbias']:.4f} V is off the rails")
        points[name] = point
    return points


def fit_blocks(header, netlist, work):
    """Model parameters and the block figures behind them, from runs in work."""
    root = project_root()
    with open(header) as handle:
        temp, vdd = corner_conditions(handle.read())

    # ------------------------------------------------------------ reference and tap
    path = os.path.join(work, "model_reference.sp")
    with open(path, "w") as handle:
        handle.write(reference_deck(header, netlist, root, temp, vdd))
    names = [f"{point}_{quantity}" for point in REFERENCE_POINTS for quantity in REFERENCE_VALUES]
    points = reference_points(printed_values(run_ngspice(path, work, "model_reference.log"), names), vdd)
    supply = second_supply(vdd)
    if abs(points["supply"]["vcc"] - supply) > 1e-6:
        raise ValueError(f"the second supply point ran at {points['supply']['vcc']} V, not {supply} V")

    parameters = fit_reference({name: point["vtap"] for name, point in points.items()}, temp, vdd, supply)
    parameters.update(fit_tap({4: points["code4"]["vset"], RESET_CODE: points["nominal"]["vset"],
                               12: points["code12"]["vset"]}))

    # ------------------------------------------------------------ regulator blocks
    nominal = points["nominal"]
    path = os.path.join(work, "model_regulator.sp")
    tables = ("transfers.txt", "ota_ac.txt", "footer_step.txt")
    for table in tables:
        if os.path.exists(os.path.join(work, table)):
            os.remove(os.path.join(work, table))
    with open(path, "w") as handle:
        handle.write(regulator_deck(header, netlist, root, vdd, nominal["pbias"], nominal["vset"]))
    values = printed_values(run_ngspice(path, work, "model_regulator.log"), REGULATOR_VALUES)

    bleed = values["bleed_net"]
    if bleed <= 0:
        raise ValueError(f"the bleed delivers {bleed:.4g} A")
    parameters["bleed"] = bleed
    parameters["boost"] = values["boost_net"] - bleed
    if parameters["boost"] <= 0:
        raise ValueError(f"the boost delivers {parameters['boost']:.4g} A")
    parameters["footer_resistance"] = values["footer_volts"] / 1e-3
    # the off footer can read a few femtoamperes either way
    parameters["footer_leak"] = max(values["footer_off_current"], 0.0) / VSS_MEM_FIT
    parameters["quiescent"] = nominal["current"] + values["ota_supply"] + values["sink_supply"] - bleed

    # sink
    table = read_table(os.path.join(work, "transfers.txt"), "time",
                       ("difference", "v(gate)", "v(gate_driven)", "i(vdriven)"))
    if table["time"][-1] < SWEEP_US * 1e-6 * (1 - 1e-6):
        raise ValueError(f"the transfer ramps end at {table['time'][-1] * 1e6:.3f} us")
    sink_gate, sink_current = table["v(gate_driven)"], bleed - table["i(vdriven)"]
    sink, sink_error = fit_sink(sink_gate, sink_current)
    parameters.update(sink)

    # OTA, judged where the sink works
    if sink_current.max() < WORKING_RANGE[1]:
        raise ValueError(f"the sink reaches only {sink_current.max() * 1e6:.1f} uA in its ramp")
    working = (sink_gate[np.argmax(sink_current > WORKING_RANGE[0])],
               sink_gate[np.argmax(sink_current > WORKING_RANGE[1])])
    ota, ota_error = fit_ota(table["difference"], table["v(gate)"], vdd, working)
    parameters.update(ota)

    table = read_table(os.path.join(work, "ota_ac.txt"), "frequency", ("gain_db",))
    parameters["ota_pole"] = pole_frequency(table["frequency"], table["gain_db"])

    # footer turn-on as a first-order lag
    table = read_table(os.path.join(work, "footer_step.txt"), "time",
                       ("v(footer_step)", "footer_conductance"))
    time, conductance = table["time"], table["footer_conductance"]
    late = conductance[time >= 0.875 * time[-1]]
    if np.ptp(late) > 0.02 * conductance[-1]:
        raise ValueError("the footer has not settled by the end of its step")
    start = time[np.argmax(table["v(footer_step)"] >= 0.5 * vdd)]
    parameters["footer_delay"] = half_rise_time(time, conductance, start) / math.log(2)

    figures = {
        "replica_leak": values["replica_leak"],
        "sink_fit_error": sink_error,
        "ota_fit_error": ota_error,
        "follower": values["sink_supply"] - bleed,
    }
    return parameters, figures


def fit_parameters(header, netlist, work):
    """Model parameters by their Verilog-A names, fitted from block runs in work."""
    return fit_blocks(header, netlist, work)[0]


# ---------------------------------------------------------------- model card
def model_parameter_names(source=None):
    """Parameter names that model/housewren.va declares."""
    source = source or os.path.join(project_root(), "model", "housewren.va")
    with open(source) as handle:
        names = re.findall(r"^\s*parameter\s+real\s+(\w+)", handle.read(), re.MULTILINE)
    if not names:
        raise ValueError(f"{source}: no parameters")
    return names


def model_card(parameters, name=CARD, source=None):
    """A .model card of the OSDI device with the parameters given; the rest keep
    their typical defaults."""
    known = model_parameter_names(source)
    unknown = [key for key in parameters if key not in known]
    if unknown:
        raise ValueError(f"not parameters of {MODULE}: {' '.join(unknown)}")
    lines = [f".model {name} {MODULE}"]
    for key in known:
        if key in parameters:
            value = float(parameters[key])
            if not math.isfinite(value):
                raise ValueError(f"{key} is {value}")
            lines.append(f"+ {key:<18} = {value:.9g}")
    return "\n".join(lines) + "\n"
