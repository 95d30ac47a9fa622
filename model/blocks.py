"""Block testbenches that set the model's parameters"""

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import spiceio
from measure import MeasureError
from measure.waveform import crossings, value_at
from measure.wrdata import column, read_wrdata
from model import ModelError
from model.circuit import LEVELS, MODES
from model.spice import FINISH, instance, subckt_ports

ROOT = Path(__file__).absolute().parent.parent
OPTIONS = ".options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear\n"
SUPPLY = "vsupply vsupply 0 {vdd}\nrsupply vsupply vdd 1\n"
WRITE = "set wr_singlescale\nset wr_vecnames\n"

# Each testbench instances one analog block of the circuit, the OTA with its bias, and stands
# the blocks around it as lumped elements taken from the other blocks' testbenches.
BLOCKS = {
    "switch": ("bootswitch",),
    "ota_dc": ("ota", "bias"),
    "sampler_hold": ("sampler",),
    "phases": ("phases",),
    "sampler": ("sampler",),
    "ota_step": ("ota", "bias"),
}

SWITCH_CURRENT = 50e-6
SWITCH_OFF = 50e-9
EDGE = 0.5e-9
DC_LEVELS = tuple(round(0.3 + 0.025 * step, 3) for step in range(41))
STEPS = (0.6, -0.2, 0.01)
TEST_STEP = 0.01
SAMPLER_HOLD = 40e-9
SAMPLER_TEST = 8e-9
BUS_CAPACITANCE = 1e-12
LOAD_CAPACITANCE = 1e-12
AC_FREQUENCY = 10e6
HOLD_LEVEL = 0.8
PHASE_CYCLES = 3
# The phase generator's delays do not depend on the clock period, so it runs at 20 MHz in either mode
PHASE_PERIOD = 50e-9
PHASE_WINDOW = (-1e-9, 5e-9)
PHASE_STEP = 0.01e-9
PHASE_TOLERANCE = 2e-3
IMPEDANCE_BAND = (1e3, 10e9)
INPUT_BAND = (1e6, 1e9)


def check_instances(name, deck):
    """Refuse a block testbench that instances any subcircuit but its own block's."""
    try:
        lines = spiceio.logical_lines(deck)
    except spiceio.SpiceRunError as error:
        raise ModelError(str(error)) from error
    found = sorted({line.split()[-1].lower() for _, line in lines if line[:1].lower() == "x"})
    if found != sorted(BLOCKS[name]):
        raise ModelError(f"the {name} testbench instances {', '.join(found) or 'nothing'}, "
                         f"not {' and '.join(BLOCKS[name])} alone")


class Netlist:
    """Port lists of the blocks in the netlist that the sign-off command wrote."""

    def __init__(self, path):
        try:
            self.text = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"{path}: {error.strerror}") from error

    def line(self, label, name, nets):
        return instance(label, name, nets, subckt_ports(self.text, name))


def sampler_nets(**nets):
    """The sampling network's ports, with the vcm filter in use (ready high)."""
    base = {"vb": "vb", "x": "x", "vout": "vout", "vcm": "vcm", "vcmf": "vcmf", "p1e": "p1e", "p1eb": "p1eb",
            "ready": "vdd", "vdd": "vdd", "vss": "0"}
    base.update(nets)
    return base


def ota_lines(netlist, inp="vcmf", inn="x", out="vout"):
    return (netlist.line("xota", "ota", {"inp": inp, "inn": inn, "out": out, "ibias": "ibias", "fast": "speed",
                                         "ready": "vdd", "vdd": "vdd", "vss": "0"}) + "\n"
            + netlist.line("xbias", "bias", {"ibias": "ibias", "fast": "speed", "vdd": "vdd", "vss": "0"}) + "\n")


def mode_pins(mode):
    speed = "{vdd}" if MODES[mode]["speed"] else "0"
    return f"vvcm vcms 0 0.6\nrvcm vcms vcm 1k\nvspeed speeds 0 {speed}\nrspeed speeds speed 1k\n"


def pwl(points):
    return " ".join(f"{time * 1e9:.6g}n {value}" for time, value in points)


def record(folder, name, rows=2):
    path = Path(folder) / name
    try:
        _, columns = read_wrdata(path, min_rows=rows)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    return path, columns


def at(time, signal, instant):
    try:
        return value_at(time, signal, instant)
    except MeasureError as error:
        raise ModelError(str(error)) from error


def named(columns, name, path):
    try:
        return column(columns, name, path)
    except MeasureError as error:
        raise ModelError(str(error)) from error


def edge_load(time, current, windows, vdd):
    """Capacitance that a source charges, from its branch current over each edge's window."""
    charges = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 5:
            raise ModelError(f"too few points between {start:.4g} and {stop:.4g} s")
        charges.append(abs(float(np.trapezoid(current[inside], time[inside]))))
    return float(np.mean(charges)) / vdd


# boosted switch

def switch_plan(mode):
    """Level, current sign and on-interval of each cycle of the switch testbench."""
    on = MODES[mode]["period"] / 2
    plan, time = [], 0.0
    for level in LEVELS:
        for sign in (1, -1):
            plan.append((level, sign, time + SWITCH_OFF, time + SWITCH_OFF + on))
            time += SWITCH_OFF + on
    return plan, time


def switch_deck(mode, includes, netlist):
    plan, stop = switch_plan(mode)
    clock, clockb, vin, load = [(0.0, 0)], [(0.0, "{vdd}")], [], [(0.0, 0.0)]
    for level, sign, start, end in plan:
        vin += [(start - SWITCH_OFF + 1e-9, level), (end, level)]
        clock += [(start, 0), (start + EDGE, "{vdd}"), (end, "{vdd}"), (end + EDGE, 0)]
        clockb += [(start, "{vdd}"), (start + EDGE, 0), (end, 0), (end + EDGE, "{vdd}")]
        current = sign * SWITCH_CURRENT
        load += [(start + 5e-9, 0.0), (start + 10e-9, current), (end - 1e-9, current), (end - 0.5e-9, 0.0)]
    vin.insert(0, (0.0, LEVELS[0]))
    switch = netlist.line("xswitch", "bootswitch", {"in": "in", "out": "out", "clk": "clk", "clkb": "clkb",
                                                    "vdd": "vdd", "vss": "0"})
    return f"""Boosted switch on-resistance at nine levels, {mode} mode

* The sampling switch alone. Its input is an ideal source at each level, its output the 2 pF
* sampling capacitor with {SWITCH_CURRENT * 1e6:g} uA drawn one way and then the other. clk and clkb
* are ideal sources with {EDGE * 1e9:g} ns edges, whose charge gives the load that the switch puts
* on the phase generator.
{includes}{SUPPLY}vin in 0 pwl({pwl(vin)})
vclk clk 0 pwl({pwl(clock)})
vclkb clkb 0 pwl({pwl(clockb)})
cout out 0 2p
iload out 0 pwl({pwl(load)})
{switch}

{OPTIONS}.control
tran 0.02n {stop * 1e9:.6g}n 0 0.5n
{WRITE}let vin = v(in)
let vout = v(out)
let vdd = v(vdd)
let clock = i(vclk)
let clockb = i(vclkb)
wrdata switch.dat vin vout vdd clock clockb
.endc
{FINISH}.end
"""


def switch_result(folder, mode):
    """On-resistance in ohms at each level, and the capacitance that clk and clkb each load."""
    path, columns = record(folder, "switch.dat")
    time = named(columns, "time", path)
    drop = named(columns, "vin", path) - named(columns, "vout", path)
    vdd = float(np.max(named(columns, "vdd", path)))
    plan, _ = switch_plan(mode)

    # drop with the current one way and the other
    drops = {}
    for level, sign, start, end in plan:
        drops[(level, sign)] = at(time, drop, end - 2e-9)
    resistance = []
    for level in LEVELS:
        value = (drops[(level, 1)] - drops[(level, -1)]) / (2 * SWITCH_CURRENT)
        if not 1 < value < 5e3:
            raise ModelError(f"{path}: on-resistance {value:.4g} ohm at {level} V, so the switch is not on")
        resistance.append(value)

    # charge of each clock edge at mid-scale
    level, sign, start, end = plan[len(plan) // 2]
    load = {}
    for name in ("clock", "clockb"):
        current = named(columns, name, path)
        load[name] = edge_load(time, current, [(start - 0.2e-9, start + 4e-9), (end - 0.2e-9, end + 4e-9)], vdd)
        if not 1e-15 < load[name] < 10e-12:
            raise ModelError(f"{path}: {name} loads {load[name]:.3g} F, which no switch pin does")
    return resistance, load


# OTA with its bias

def ota_dc_deck(mode, includes, netlist):
    return f"""OTA transfer, track impedance and input capacitance, {mode} mode

* The OTA and its bias as a follower whose feedback carries a source in series, which stands
* for the hold loop at DC, where no current flows into the sampling capacitor. Sweeping the
* source sets vout, and the inverting input gives X for each vout. With the source at zero the
* follower is the track loop: a current into vout gives its output impedance with the ADC's
* 1 pF, and the source's current gives the capacitance of the inverting input.
{includes}{SUPPLY}{mode_pins(mode)}vinp vcmf 0 0.6
vshift vout x dc 0 ac 0
cload vout 0 {LOAD_CAPACITANCE:.6g}
iinject 0 vout dc 0 ac 1
{ota_lines(netlist)}
{OPTIONS}.control
dc vshift {DC_LEVELS[0] - 0.6:.4f} {DC_LEVELS[-1] - 0.6 + 1e-4:.4f} {DC_LEVELS[1] - DC_LEVELS[0]:.4f}
{WRITE}let vout = v(vout)
let x = v(x)
let gate = i(vshift)
wrdata ota_dc.dat vout x gate

* impedance of the track loop
ac dec 10 {IMPEDANCE_BAND[0]:.6g} {IMPEDANCE_BAND[1]:.6g}
let real_part = real(v(vout))
let imaginary_part = imag(v(vout))
wrdata ota_impedance.dat real_part imaginary_part

* input capacitance
alter @iinject[acmag] = 0
alter @vshift[acmag] = 1
ac dec 10 {INPUT_BAND[0]:.6g} {INPUT_BAND[1]:.6g}
let admittance = i(vshift) / v(x)
let capacitance = imag(admittance) / (2 * pi * real(frequency))
wrdata ota_input.dat capacitance
.endc
{FINISH}.end
"""


def ota_dc_result(folder):
    """vout, X and the inverting input's current along the sweep, and the track point where X equals vout."""
    path, columns = record(folder, "ota_dc.dat")
    vout = named(columns, "vout", path)
    x = named(columns, "x", path)
    gate = named(columns, "gate", path)
    if vout.size != len(DC_LEVELS):
        raise ModelError(f"{path}: {vout.size} points, expected {len(DC_LEVELS)}")
    if np.any(np.diff(vout) <= 0) or np.max(np.abs(x - 0.6)) > 0.05:
        raise ModelError(f"{path}: the OTA does not follow over {DC_LEVELS[0]} to {DC_LEVELS[-1]} V")
    difference = vout - x
    if not difference[0] < 0 < difference[-1]:
        raise ModelError(f"{path}: no point with X equal to vout")
    track = float(np.interp(0.0, difference, x))
    return vout, x, gate, track


def fit_impedance(frequency, impedance):
    """Series R and L, with C and a resistance across them, that give an impedance over frequency.

    The follower's output impedance is flat at low frequency, rises as the loop gain falls and
    turns capacitive at the output node, which these four elements follow within a few percent.
    """
    omega = 2 * np.pi * frequency

    def network(values):
        series, inductance, capacitance, shunt = np.exp(values)
        return 1 / (1 / (series + 1j * omega * inductance) + 1j * omega * capacitance + 1 / shunt)

    def residual(values):
        ratio = np.log(network(values) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    # start from the low-frequency value, the inductive slope, the high-frequency capacitance and the peak
    series = abs(impedance[0])
    rising = np.argmin(np.abs(np.angle(impedance) - np.radians(45)))
    inductance = abs(impedance[rising].imag) / omega[rising]
    capacitance = 1 / (omega[-1] * abs(impedance[-1]))
    shunt = float(np.max(np.abs(impedance)))
    start = np.log([series, max(inductance, 1e-12), capacitance, shunt])
    result = least_squares(residual, start)
    values = np.exp(result.x)
    error = float(np.max(np.abs(network(result.x) / impedance - 1)))
    return {"series": values[0], "inductance": values[1], "capacitance": values[2], "shunt": values[3],
            "fit_error": error}


def ota_track_result(folder):
    """The track loop's output impedance as a lumped network, and the inverting input's capacitance."""
    path, columns = record(folder, "ota_impedance.dat")
    frequency = named(columns, "frequency", path)
    impedance = named(columns, "real_part", path) + 1j * named(columns, "imaginary_part", path)
    if frequency.size < 20 or not np.all(np.abs(impedance) > 0):
        raise ModelError(f"{path}: no impedance over the band")
    network = fit_impedance(frequency, impedance)
    if network["fit_error"] > 0.2:
        raise ModelError(f"{path}: the lumped network misses the impedance by {network['fit_error']:.0%}")
    path, columns = record(folder, "ota_input.dat")
    capacitance = named(columns, "capacitance", path)
    value = float(np.median(capacitance))
    if not 1e-15 < value < 10e-12:
        raise ModelError(f"{path}: input capacitance {value:.3g} F, which no OTA input has")
    network["input"] = value
    return network


# sampling network in hold

def gate_ramp():
    """p1e rising and falling once, the auto-zero switch's gate charge."""
    return [(0.0, 0), (5e-9, 0), (5e-9 + EDGE, "{vdd}"), (15e-9, "{vdd}"), (15e-9 + EDGE, 0), (25e-9, 0)]


def sampler_hold_deck(mode, includes, netlist, track):
    ramp = gate_ramp()
    complement = [(time, "{vdd}" if value == 0 else 0) for time, value in ramp]
    sampler = netlist.line("xsampler", "sampler", sampler_nets())
    return f"""Sampling network in hold, {mode} mode

* The sampling network alone, with X held by an ideal source at the OTA's track value and vout
* and vb by sources at the held value (vb on vout, as the flip switch puts it). The sweep gives
* the leakage into X, the AC runs the capacitance between X, vb and vout, and a ramp of p1e
* the charge that the auto-zero switch's gates draw.
{includes}{SUPPLY}vvcm vcm 0 0.6
vp1e p1e 0 pwl({pwl(ramp)})
vp1eb p1eb 0 pwl({pwl(complement)})
vx x 0 dc {track:.6f} ac 0
vvout vout 0 dc {HOLD_LEVEL} ac 0
vvb vb vout dc 0 ac 0
{sampler}

{OPTIONS}.control
dc vvout {LEVELS[0]} {LEVELS[-1] + 1e-4} 0.1
{WRITE}let vout = v(vout)
let leak = i(vx)
wrdata leakage.dat vout leak

* capacitance between X, vb and vout
alter @vx[acmag] = 1
ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}
let xx = -imag(i(vx)) / (2 * pi * {AC_FREQUENCY:.6g})
let xb = imag(i(vvb)) / (2 * pi * {AC_FREQUENCY:.6g})
let xo = imag(i(vvout) - i(vvb)) / (2 * pi * {AC_FREQUENCY:.6g})
wrdata capacitance_x.dat xx xb xo
alter @vx[acmag] = 0
alter @vvb[acmag] = 1
ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}
let bb = -imag(i(vvb)) / (2 * pi * {AC_FREQUENCY:.6g})
wrdata capacitance_vb.dat bb
alter @vvb[acmag] = 0
alter @vvout[acmag] = 1
ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}
let oo = -imag(i(vvout) - i(vvb)) / (2 * pi * {AC_FREQUENCY:.6g})
wrdata capacitance_vout.dat oo

* gate charge with X and vout at the track value
alter vvout = {track:.6f}
tran 0.01n 25n
let p1e = v(p1e)
let gate = i(vp1e)
let gateb = i(vp1eb)
let vdd = v(vdd)
wrdata gate.dat p1e gate gateb vdd
.endc
{FINISH}.end
"""


def sampler_hold_result(folder):
    """Leakage into X at each level, the capacitances at X, vb and vout, and the gate loads of p1e and p1eb."""
    path, columns = record(folder, "leakage.dat")
    vout = named(columns, "vout", path)
    leak = named(columns, "leak", path)
    if vout.size != len(LEVELS) or np.max(np.abs(vout - np.array(LEVELS))) > 1e-6:
        raise ModelError(f"{path}: the sweep does not cover the nine levels")
    if np.max(np.abs(leak)) > 1e-6:
        raise ModelError(f"{path}: {np.max(np.abs(leak)):.3g} A into X, which is not a leakage")
    result = {"leakage": [float(value) for value in leak]}

    # split the capacitance matrix into branches
    values = {}
    for end, names in (("x", ("xx", "xb", "xo")), ("vb", ("bb",)), ("vout", ("oo",))):
        path, columns = record(folder, f"capacitance_{end}.dat", rows=1)
        values.update({name: float(named(columns, name, path)[0]) for name in names})
    result["cs"] = values["xb"]
    result["x_vout"] = values["xo"]
    result["x_ground"] = values["xx"] - values["xb"] - values["xo"]
    result["vb_ground"] = values["bb"] - values["xb"]
    result["vout_ground"] = values["oo"] - values["xo"]
    if not 0.5e-12 < result["cs"] < 10e-12:
        raise ModelError(f"{path}: {result['cs']:.3g} F between X and vb, which is no sampling capacitor")
    # an off switch couples X to vout by well under an attofarad, which the AC run can read as slightly negative
    for name in ("x_vout", "x_ground", "vb_ground", "vout_ground"):
        if not -1e-17 <= result[name] < result["cs"]:
            raise ModelError(f"{path}: branch {name} of {result[name]:.3g} F")
        result[name] = max(result[name], 0.0)

    # charge of the gate edges
    path, columns = record(folder, "gate.dat")
    time = named(columns, "time", path)
    vdd = float(np.max(named(columns, "vdd", path)))
    for name, key in (("gate", "p1e"), ("gateb", "p1eb")):
        current = named(columns, name, path)
        result[key] = edge_load(time, current, [(4e-9, 14e-9), (14e-9, 24e-9)], vdd)
        if not 1e-15 < result[key] < 1e-12:
            raise ModelError(f"{path}: {key} loads {result[key]:.3g} F, which no switch gate does")
    return result


# phase generator

PHASE_OUTPUTS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b")


def phases_deck(mode, includes, netlist, loads):
    """The phase generator with each output loaded by the capacitance its block draws (`loads`, in F)."""
    period = PHASE_PERIOD
    clock = [(0.0, "{vdd}")]
    for cycle in range(PHASE_CYCLES):
        fall = cycle * period + period / 2
        clock += [(fall, "{vdd}"), (fall + EDGE, 0), ((cycle + 1) * period, 0), ((cycle + 1) * period + EDGE, "{vdd}")]
    stop = PHASE_CYCLES * period + period / 4
    phases = netlist.line("xphases", "phases", {name: name for name in ("clk", *PHASE_OUTPUTS, "vdd")} | {"vss": "0"})
    capacitors = "".join(f"cload_{name} {name} 0 {loads[name]:.6g}\n" for name in PHASE_OUTPUTS)
    vectors = " ".join(("clk", *PHASE_OUTPUTS, "vdd"))
    return f"""Phase generator, {mode} mode

* The phase generator alone, driven by an ideal clock with {EDGE * 1e9:g} ns edges through 100 ohm. Each
* output is loaded by the capacitance that the switch or the sampling network draws from it.
{includes}{SUPPLY}vclk clks 0 pwl({pwl(clock)})
rclk clks clk 100
{capacitors}{phases}

{OPTIONS}.control
tran 0.01n {stop * 1e9:.6g}n 0 0.01n
{WRITE}{"".join(f"let {name} = v({name})" + chr(10) for name in ("clk", *PHASE_OUTPUTS, "vdd"))}wrdata phases.dat {vectors}
.endc
{FINISH}.end
"""


def phases_result(folder, mode):
    """Delays from each clk edge to the phases, and p1e and p1eb around each edge to play back."""
    path, columns = record(folder, "phases.dat")
    time = named(columns, "time", path)
    vdd = float(np.max(named(columns, "vdd", path)))
    clock = named(columns, "clk", path)
    period = PHASE_PERIOD

    # edges of the last cycle
    falls = crossings(time, clock, vdd / 2, falling=True)
    rises = crossings(time, clock, vdd / 2, falling=False)
    if len(falls) < PHASE_CYCLES or len(rises) < PHASE_CYCLES:
        raise ModelError(f"{path}: {len(falls)} clk falls and {len(rises)} rises, expected {PHASE_CYCLES} each")
    fall, rise = falls[-1], rises[-1]
    result = {"fall": {}, "rise": {}, "shape": {}}
    for edge_name, edge in (("fall", fall), ("rise", rise)):
        for name in PHASE_OUTPUTS:
            signal = named(columns, name, path)
            for falling in (True, False):
                found = [value for value in crossings(time, signal, vdd / 2, falling=falling)
                         if 0 < value - edge < period / 4]
                if found:
                    result[edge_name][f"{name}_{'fall' if falling else 'rise'}"] = found[0] - edge
        offsets = np.arange(PHASE_WINDOW[0], PHASE_WINDOW[1] + PHASE_STEP / 2, PHASE_STEP)
        result["shape"][edge_name] = {name: simplified(offsets, np.interp(edge + offsets, time, named(columns, name, path)))
                                      for name in ("p1e", "p1eb")}
    needed = {"fall": ("p1e_fall", "p1eb_rise", "p1_fall", "p2_rise"), "rise": ("p2_fall", "p1e_rise", "p1_rise")}
    for edge_name, names in needed.items():
        missing = [name for name in names if name not in result[edge_name]]
        if missing:
            raise ModelError(f"{path}: no {', '.join(missing)} after the clk {edge_name}")
    for edge_name, shapes in result["shape"].items():
        for name, shape in shapes.items():
            ends = (shape[0][1], shape[-1][1])
            if min(ends) > 0.1 * vdd or max(ends) < 0.9 * vdd:
                raise ModelError(f"{path}: {name} does not cross the supply within the window of the clk {edge_name}")
    result["release"] = result["fall"]["p1e_fall"]
    result["flip"] = result["fall"]["p2_rise"]
    return result


def phase_source(shapes, edges):
    """Points of an ideal source that plays back a phase's recorded edges at each clk edge.

    `edges` holds (instant, "fall" or "rise") of each clk edge and `shapes` the phase's recorded
    edge as (time from the clk edge, volts), whose level before the first edge it starts at.
    """
    points = [(0.0, f"{shapes[edges[0][1]][0][1]:.6g}")]
    for instant, kind in edges:
        points += [(instant + offset, f"{value:.6g}") for offset, value in shapes[kind]]
    return points


def simplified(time, signal, tolerance=PHASE_TOLERANCE):
    """The fewest of a waveform's points whose straight lines stay within `tolerance` of every point."""
    kept = [0]
    while kept[-1] < time.size - 1:
        start, end = kept[-1], kept[-1] + 1
        while end + 1 < time.size:
            trial = end + 1
            line = np.interp(time[start:trial + 1], [time[start], time[trial]], [signal[start], signal[trial]])
            if np.max(np.abs(line - signal[start:trial + 1])) > tolerance:
                break
            end = trial
        kept.append(end)
    return [(float(time[index]), float(signal[index])) for index in kept]


# sampling network with lumped surroundings

def sampler_plan(mode):
    """Track start, clock fall and level of each cycle.

    Each track phase is as long as the mode's, and each hold only as long as the readings need.
    """
    track = MODES[mode]["period"] / 2
    length = track + SAMPLER_HOLD
    return [(index * length + SAMPLER_HOLD, index * length + SAMPLER_HOLD + track, level)
            for index, level in enumerate(LEVELS)]


def sampler_deck(mode, includes, netlist, resistance, track, network, phases):
    """The sampling network with the switch as `resistance` ohm, the OTA as `network` and the phases played back."""
    plan = sampler_plan(mode)
    edges = [(1e-9, "fall")]
    vin = [(0.0, LEVELS[0] - 0.1)]
    for start, fall, level in plan:
        edges += [(start, "rise"), (fall, "fall")]
        vin += [(start + 1e-9, vin[-1][1]), (start + 2e-9, level)]
        test = fall + SAMPLER_TEST
        vin += [(test, level), (test + 1e-9, round(level - TEST_STEP, 4))]
    stop = plan[-1][1] + SAMPLER_HOLD
    shape = phases["shape"]
    p1e = phase_source({kind: shape[kind]["p1e"] for kind in shape}, edges)
    p1eb = phase_source({kind: shape[kind]["p1eb"] for kind in shape}, edges)
    sampler = netlist.line("xsampler", "sampler", sampler_nets())
    return f"""Sampling network at nine levels, {mode} mode

* The sampling network alone. p1e and p1eb are ideal sources that play back the phase
* generator's edges at each clk edge. X is loaded by the OTA's input capacitance, and vout is
* the OTA's track loop as a lumped network: a source at the track point, which follows vcmf,
* behind series R and L with C and a resistance across them. That network holds the ADC's 1 pF.
* vb is driven from the input source (200 ohm and the 1 pF bus) through the sampling switch's
* on-resistance at mid-scale.
* Each level is set at the start of a track phase, which gives the charge that vb draws, and
* the input falls by {TEST_STEP * 1e3:g} mV after X is released, which gives the share of a vb
* step that reaches X.
{includes}{SUPPLY}vvcm vcms 0 0.6
rvcm vcms vcm 1k
vp1e p1e 0 pwl({pwl(p1e)})
vp1eb p1eb 0 pwl({pwl(p1eb)})
vvin vins 0 pwl({pwl(vin)})
rvin vins vin 200
cvin vin 0 {BUS_CAPACITANCE:.6g}
rsample vin vb {resistance:.4g}
cinput x 0 {network['input']:.6g}
efollow follow 0 vcmf 0 1
voffset thevenin follow {track - 0.6:.6g}
rseries thevenin series {network['series']:.6g}
lseries series vout {network['inductance']:.6g}
cacross vout thevenin {network['capacitance']:.6g}
racross vout thevenin {network['shunt']:.6g}
{sampler}

{OPTIONS}.control
tran 0.02n {stop * 1e9:.6g}n 0 0.1n
{WRITE}let x = v(x)
let vb = v(vb)
let p1e = v(p1e)
let vdd = v(vdd)
let source = i(vvin)
wrdata sampler.dat x vb p1e vdd source
.endc
{FINISH}.end
"""


def sampler_result(folder, mode):
    """Charge step at X and its share of a vb step, and vb's capacitance in track, for each level."""
    path, columns = record(folder, "sampler.dat")
    time = named(columns, "time", path)
    x = named(columns, "x", path)
    vb = named(columns, "vb", path)
    source = named(columns, "source", path)
    vdd = float(np.max(named(columns, "vdd", path)))
    releases = crossings(time, named(columns, "p1e", path), vdd / 2, falling=True)
    result = {"jump": [], "share": [], "track": [], "capacitance": []}
    previous = LEVELS[0] - 0.1
    for start, fall, level in sampler_plan(mode):
        release = [value for value in releases if 0 < value - fall < 3e-9]
        if not release:
            raise ModelError(f"{path}: p1e does not fall after the clk fall at {fall:.4g} s")
        release = release[0]

        # read X across the release, and the share of a vb step
        before = at(time, x, fall)
        after = at(time, x, release + 6e-9)
        test = fall + SAMPLER_TEST
        moved = at(time, x, test + 12e-9) - at(time, x, test - 0.5e-9)
        driven = at(time, vb, test + 12e-9) - at(time, vb, test - 0.5e-9)
        if abs(driven) < 0.5 * TEST_STEP:
            raise ModelError(f"{path}: vb does not follow the test step at {test:.4g} s")
        share = moved / driven
        if not 0.3 < share <= 1.0:
            raise ModelError(f"{path}: {share:.3g} of a vb step reaches X at {level} V")

        # integrate the charge that the input gives vb in track
        # X comes back from its released value over the same interval, so Cs sees the swing
        # less X's own move.
        settled = fall - 5e-9
        inside = (time >= start) & (time <= settled)
        swing = level - previous
        charge = float(np.trapezoid(-source[inside], time[inside])) - BUS_CAPACITANCE * swing
        result["capacitance"].append(charge / (swing - (at(time, x, settled) - at(time, x, start))))
        previous = level - TEST_STEP
        result["track"].append(before)
        result["jump"].append(after - before)
        result["share"].append(share)
    return result


# OTA in a lumped hold loop

def step_plan(mode):
    """Start of each step of the series source, its size, and the time it is held."""
    length = 600e-9 if mode == "fast" else 2000e-9
    plan, time = [], 5e-9
    for size in STEPS:
        plan.append((time, size, length))
        plan.append((time + length, -size, length))
        time += 2 * length
    return plan, time


def ota_step_deck(mode, includes, netlist, flip_ohm, hold):
    """The OTA and its bias in the hold loop, whose capacitors `hold` gives in F."""
    plan, stop = step_plan(mode)
    series = [(0.0, 0.0)]
    for start, size, _ in plan:
        before = series[-1][1]
        series += [(start, before), (start + 0.01e-9, round(before + size, 6))]
    step = "0.05n" if mode == "fast" else "0.1n"
    return f"""OTA steps in the hold loop, {mode} mode

* The OTA and its bias in a hold loop of ideal capacitors at the sampling network's values, with
* the flip switch as its on-resistance at mid-scale and the ADC's 1 pF on vout. An ideal switch
* sets X in unity gain and opens at 1 ns. The source in series with the sampling capacitor then
* steps vout as the flip of a new sample does.
{includes}{SUPPLY}{mode_pins(mode)}vinp vcmf 0 0.6
cs x vb {hold['cs']:.6g}
cxvout x vout {hold['x_vout']:.6g}
cx x 0 {hold['x_ground']:.6g}
cvb vb 0 {hold['vb_ground']:.6g}
cload vout 0 {LOAD_CAPACITANCE + hold['vout_ground']:.6g}
rflip vout flip {flip_ohm:.4g}
vstep flip vb pwl({pwl(series)})
vzero zero 0 pwl(0 1 1n 1 1.2n 0)
szero vout x zero 0 zeroing
.model zeroing sw vt=0.5 vh=0 ron=1 roff=1e15
{ota_lines(netlist)}
{OPTIONS}.control
tran {step} {stop * 1e9:.6g}n 0 {step}
{WRITE}let vout = v(vout)
wrdata ota_step.dat vout
.endc
{FINISH}.end
"""


def ota_step_result(folder, mode):
    """vout against time from each step, with the step's size."""
    path, columns = record(folder, "ota_step.dat")
    time = named(columns, "time", path)
    vout = named(columns, "vout", path)
    plan, _ = step_plan(mode)
    responses = []
    for start, size, length in plan:
        inside = (time >= start) & (time <= start + length)
        if np.count_nonzero(inside) < 100:
            raise ModelError(f"{path}: too few points in the step at {start:.4g} s")
        responses.append((size, time[inside] - start, vout[inside]))
    return responses


# noise

def noise_deck(mode, includes):
    fast = 1 if MODES[mode]["speed"] else 0
    return f"""Output noise of the track and hold loops, {mode} mode

* The product's noise testbench body, run at this corner and temperature.
{includes}.param fast={fast}
.include {ROOT / "benches" / "noise.body.sp"}
{FINISH}.end
"""
