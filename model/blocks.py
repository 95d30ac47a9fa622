"""Block testbenches that set the model's parameters"""

from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.waveform import crossings, value_at
from measure.wrdata import column, read_wrdata
from model import ModelError
from model.circuit import LEVELS, MODES
from model.spice import FINISH, instance, subckt_ports

ROOT = Path(__file__).absolute().parent.parent
OPTIONS = ".options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear\n"
SUPPLY = "vsupply vsupply 0 {vdd}\nrsupply vsupply vdd 1\n"

SWITCH_CURRENT = 50e-6
SWITCH_OFF = 50e-9
DC_LEVELS = tuple(round(0.3 + 0.025 * step, 3) for step in range(41))
STEPS = (0.6, -0.2, 0.01)
TEST_STEP = 0.01
SAMPLER_HOLD = 40e-9
SAMPLER_TEST = 8e-9
BUS_CAPACITANCE = 1e-12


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
                                         "vdd": "vdd", "vss": "0"}) + "\n"
            + netlist.line("xbias", "bias", {"ibias": "ibias", "fast": "speed", "vdd": "vdd", "vss": "0"}) + "\n")


def mode_pins(mode):
    speed = "{vdd}" if MODES[mode]["speed"] else "0"
    return f"vvcm vcms 0 0.6\nrvcm vcms vcm 1k\nvspeed speeds 0 {speed}\nrspeed speeds speed 1k\n"


def pwl(points):
    return " ".join(f"{time * 1e9:.6g}n {value}" for time, value in points)


def record(folder, name):
    path = Path(folder) / name
    try:
        _, columns = read_wrdata(path)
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
        clock += [(start, 0), (start + 0.5e-9, "{vdd}"), (end, "{vdd}"), (end + 0.5e-9, 0)]
        clockb += [(start, "{vdd}"), (start + 0.5e-9, 0), (end, 0), (end + 0.5e-9, "{vdd}")]
        current = sign * SWITCH_CURRENT
        load += [(start + 5e-9, 0.0), (start + 10e-9, current), (end - 1e-9, current), (end - 0.5e-9, 0.0)]
    vin.insert(0, (0.0, LEVELS[0]))
    switch = netlist.line("xswitch", "bootswitch", {"in": "in", "out": "out", "clk": "clk", "clkb": "clkb",
                                                    "vdd": "vdd", "vss": "0"})
    return f"""Boosted switch on-resistance at nine levels, {mode} mode

* The sampling switch alone in track. Its input is an ideal source at each level, its output
* the 2 pF sampling capacitor with {SWITCH_CURRENT * 1e6:g} uA drawn one way and then the other, and
* p1 and p1b are ideal sources with 0.5 ns edges that keep it on for a track phase.
{includes}{SUPPLY}vin in 0 pwl({pwl(vin)})
vclk clk 0 pwl({pwl(clock)})
vclkb clkb 0 pwl({pwl(clockb)})
cout out 0 2p
iload out 0 pwl({pwl(load)})
{switch}

{OPTIONS}.control
tran 0.1n {stop * 1e9:.6g}n 0 0.5n
set wr_singlescale
set wr_vecnames
let vin = v(in)
let vout = v(out)
wrdata switch.dat vin vout
.endc
{FINISH}.end
"""


def switch_result(folder, mode):
    """On-resistance in ohms at each level, from the drop with the current one way and the other."""
    path, columns = record(folder, "switch.dat")
    time = named(columns, "time", path)
    drop = named(columns, "vin", path) - named(columns, "vout", path)
    plan, _ = switch_plan(mode)
    drops = {}
    for level, sign, start, end in plan:
        drops[(level, sign)] = at(time, drop, end - 2e-9)
    resistance = []
    for level in LEVELS:
        value = (drops[(level, 1)] - drops[(level, -1)]) / (2 * SWITCH_CURRENT)
        if not 1 < value < 5e3:
            raise ModelError(f"{path}: on-resistance {value:.4g} ohm at {level} V, so the switch is not on")
        resistance.append(value)
    return resistance


# OTA, DC transfer

def ota_dc_deck(mode, includes, netlist):
    return f"""OTA transfer in the hold loop, {mode} mode

* The OTA and its bias as a follower whose feedback carries a source in series, which stands
* for the hold loop at DC, where no current flows into the sampling capacitor. Sweeping the
* source sets vout, and the inverting input gives X for each vout.
{includes}{SUPPLY}{mode_pins(mode)}vinp vcmf 0 0.6
vshift vout x dc 0
cload vout 0 1p
{ota_lines(netlist)}
{OPTIONS}.control
dc vshift {DC_LEVELS[0] - 0.6:.4f} {DC_LEVELS[-1] - 0.6 + 1e-4:.4f} {DC_LEVELS[1] - DC_LEVELS[0]:.4f}
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let x = v(x)
wrdata ota_dc.dat vout x
.endc
{FINISH}.end
"""


def ota_dc_result(folder):
    """vout and X along the sweep, and the track point where the follower has X equal to vout."""
    path, columns = record(folder, "ota_dc.dat")
    vout = named(columns, "vout", path)
    x = named(columns, "x", path)
    if vout.size != len(DC_LEVELS):
        raise ModelError(f"{path}: {vout.size} points, expected {len(DC_LEVELS)}")
    if np.any(np.diff(vout) <= 0) or np.max(np.abs(x - 0.6)) > 0.05:
        raise ModelError(f"{path}: the OTA does not follow over {DC_LEVELS[0]} to {DC_LEVELS[-1]} V")
    difference = vout - x
    if not difference[0] < 0 < difference[-1]:
        raise ModelError(f"{path}: no point with X equal to vout")
    track = float(np.interp(0.0, difference, x))
    return vout, x, track


# OTA, hold-loop steps

def step_plan(mode):
    """Start of each step of the series source, its size, and the time it is held."""
    length = 600e-9 if mode == "fast" else 2000e-9
    plan, time = [], 5e-9
    for size in STEPS:
        plan.append((time, size, length))
        plan.append((time + length, -size, length))
        time += 2 * length
    return plan, time


def ota_step_deck(mode, includes, netlist, flip_ohm):
    plan, stop = step_plan(mode)
    series = [(0.0, 0.0)]
    for start, size, _ in plan:
        before = series[-1][1]
        series += [(start, before), (start + 0.01e-9, round(before + size, 6))]
    sampler = netlist.line("xsampler", "sampler", sampler_nets())
    step = "0.05n" if mode == "fast" else "0.1n"
    return f"""OTA steps in the hold loop, {mode} mode

* The OTA and its bias in the hold loop with the sampling network in hold. The flip switch
* stands as its on-resistance at mid-scale, and the ADC's 1 pF loads vout. X is set in unity
* gain through the auto-zero switch, which opens at 1 ns. The source in series with the
* sampling capacitor then steps vout as the flip of a new sample does.
{includes}{SUPPLY}{mode_pins(mode)}cload vout 0 1p
vp1e p1e 0 pwl(0 {{vdd}} 1n {{vdd}} 1.2n 0)
vp1eb p1eb 0 pwl(0 0 1n 0 1.2n {{vdd}})
rflip vout flip {flip_ohm:.4g}
vstep flip vb pwl({pwl(series)})
{sampler}
{ota_lines(netlist)}
{OPTIONS}.control
tran {step} {stop * 1e9:.6g}n 0 {step}
set wr_singlescale
set wr_vecnames
let vout = v(vout)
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


# sampling network

def sampler_plan(mode):
    """Track start, clock fall and level of each cycle.

    Each track phase is as long as the mode's, and each hold only as long as the readings
    need, because the OTA runs open with X released.
    """
    track = MODES[mode]["period"] / 2
    length = track + SAMPLER_HOLD
    return [(index * length + SAMPLER_HOLD, index * length + SAMPLER_HOLD + track, level)
            for index, level in enumerate(LEVELS)]


def sampler_deck(mode, includes, netlist, resistance):
    """Testbench of the sampling network, with the sampling switch as `resistance` ohm."""
    plan = sampler_plan(mode)
    clock = [(0.0, "{vdd}"), (1e-9, "{vdd}"), (1.5e-9, 0)]
    vin = [(0.0, LEVELS[0] - 0.1)]
    for start, fall, level in plan:
        clock += [(start, 0), (start + 0.5e-9, "{vdd}"), (fall, "{vdd}"), (fall + 0.5e-9, 0)]
        vin += [(start + 1e-9, vin[-1][1]), (start + 2e-9, level)]
        test = fall + SAMPLER_TEST
        vin += [(test, level), (test + 1e-9, round(level - TEST_STEP, 4))]
    stop = plan[-1][1] + SAMPLER_HOLD
    sampler = netlist.line("xsampler", "sampler", sampler_nets())
    phases = netlist.line("xphases", "phases", {"clk": "clk", "p1": "p1", "p1b": "p1b", "p1e": "p1e", "p1eb": "p1eb",
                                               "p2": "p2", "p2b": "p2b", "vdd": "vdd", "vss": "0"})
    return f"""Sampling network at nine levels, {mode} mode

* The sampling network with the OTA closing the track loop through the auto-zero switch, so
* that the switch's charge splits as it does in the circuit. The phase generator is driven by
* an ideal clock through 100 ohm. vb is driven from the input source (200 ohm and the 1 pF bus)
* through the sampling switch's on-resistance at mid-scale.
* Each level is set at the start of a track phase, which gives the charge that vb draws, and
* the input falls by {TEST_STEP * 1e3:g} mV after X is released, which gives the share of a vb
* step that reaches X.
{includes}{SUPPLY}{mode_pins(mode)}cload vout 0 1p
vclk clks 0 pwl({pwl(clock)})
rclk clks clk 100
vvin vins 0 pwl({pwl(vin)})
rvin vins vin 200
cvin vin 0 1p
rsample vin vb {resistance:.4g}
{phases}
{sampler}
{ota_lines(netlist)}
{OPTIONS}.control
tran 0.02n {stop * 1e9:.6g}n 0 0.1n
set wr_singlescale
set wr_vecnames
let x = v(x)
let vb = v(vb)
let clk = v(clk)
let p1e = v(p1e)
let p2 = v(p2)
let vdd = v(vdd)
let source = i(vvin)
wrdata sampler.dat x vb clk p1e p2 vdd source
.endc
{FINISH}.end
"""


def sampler_result(folder, mode):
    """Charge step at X and its share of a vb step, for each level, and the phase timing."""
    path, columns = record(folder, "sampler.dat")
    time = named(columns, "time", path)
    x = named(columns, "x", path)
    vb = named(columns, "vb", path)
    source = named(columns, "source", path)
    vdd = float(np.max(named(columns, "vdd", path)))
    clock_falls = crossings(time, named(columns, "clk", path), vdd / 2, falling=True)
    releases = crossings(time, named(columns, "p1e", path), vdd / 2, falling=True)
    flips = crossings(time, named(columns, "p2", path), vdd / 2, falling=False)
    result = {"jump": [], "share": [], "track": [], "capacitance": [], "release": [], "flip": []}
    previous = LEVELS[0] - 0.1
    for start, fall, level in sampler_plan(mode):
        edge = [value for value in clock_falls if abs(value - fall) < 2e-9]
        release = [value for value in releases if 0 < value - fall < 3e-9]
        flip = [value for value in flips if 0 < value - fall < 10e-9]
        if not edge or not release or not flip:
            raise ModelError(f"{path}: the phases do not follow the clock fall at {fall:.4g} s")
        edge, release, flip = edge[0], release[0], flip[0]
        if at(time, named(columns, "p1e", path), edge) < 0.95 * vdd:
            raise ModelError(f"{path}: p1e has left the supply by the clock fall at {edge:.4g} s")

        # read X across the release, and the share of a vb step
        before = at(time, x, edge)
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
        result["release"].append(release - edge)
        result["flip"].append(flip - edge)
    return result


# leakage at X

def leakage_deck(mode, includes, netlist, track):
    sampler = netlist.line("xsampler", "sampler", sampler_nets(vb="vout"))
    return f"""Leakage into X in hold, {mode} mode

* The sampling network in hold with X held by an ideal source at its track value and vout
* swept over the input range. vb is on vout, as the flip switch puts it.
{includes}{SUPPLY}{mode_pins(mode)}vp1e p1e 0 0
vp1eb p1eb 0 {{vdd}}
vx x 0 {track:.6f}
vvout vout 0 0.8
{sampler}
{ota_lines(netlist, out="spare")}cspare spare 0 1p

{OPTIONS}.control
dc vvout {LEVELS[0]} {LEVELS[-1] + 1e-4} 0.1
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let leak = i(vx)
wrdata leakage.dat vout leak
.endc
{FINISH}.end
"""


def leakage_result(folder):
    """Current into X from its switches and the OTA's input, at each level."""
    path, columns = record(folder, "leakage.dat")
    vout = named(columns, "vout", path)
    leak = named(columns, "leak", path)
    if vout.size != len(LEVELS) or np.max(np.abs(vout - np.array(LEVELS))) > 1e-6:
        raise ModelError(f"{path}: the sweep does not cover the nine levels")
    if np.max(np.abs(leak)) > 1e-6:
        raise ModelError(f"{path}: {np.max(np.abs(leak)):.3g} A into X, which is not a leakage")
    return [float(value) for value in leak]


# noise

def noise_deck(mode, includes):
    fast = 1 if MODES[mode]["speed"] else 0
    return f"""Output noise of the track and hold loops, {mode} mode

* The product's noise testbench body, run at this corner and temperature.
{includes}.param fast={fast}
.include {ROOT / "benches" / "noise.body.sp"}
{FINISH}.end
"""

