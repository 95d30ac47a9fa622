"""Model against transistors, one corner and mode"""

import argparse
import math
import sys
import time

import numpy as np

from measure import MeasureError
from measure import noise
from model import ModelError, blocks, circuit, equations, extract, spice

NOISE_TEMP = 105.0
SFDR_SAMPLES = 1024
SFDR_CYCLES = 509


class Progress:
    def __init__(self):
        self.start = time.monotonic()

    def __call__(self, text):
        print(f"[{time.monotonic() - self.start:6.1f} s] {text}", flush=True)


def simulate(setting, name, deck, output, progress):
    folder = setting.folder / name
    progress(f"running {name} in {folder}")
    spice.run(deck, folder, [output])
    return folder


def block_parameters(setting, mode, progress):
    """Run the block testbenches of one mode and set the model's parameters from them."""
    includes = setting.includes()
    netlist = blocks.Netlist(setting.netlist)

    folder = simulate(setting, f"switch_{mode}", blocks.switch_deck(mode, includes, netlist), "switch.dat", progress)
    resistance = np.array(blocks.switch_result(folder, mode))
    middle = float(np.interp(0.8, circuit.LEVELS, resistance))

    folder = simulate(setting, f"ota_dc_{mode}", blocks.ota_dc_deck(mode, includes, netlist), "ota_dc.dat", progress)
    vout_table, x_table, x_track = blocks.ota_dc_result(folder)

    deck = blocks.sampler_deck(mode, includes, netlist, middle)
    folder = simulate(setting, f"sampler_{mode}", deck, "sampler.dat", progress)
    sampler = blocks.sampler_result(folder, mode)
    share = float(np.mean(sampler["share"]))
    capacitance = float(np.median(sampler["capacitance"]))
    pedestal = -np.array(sampler["jump"]) / np.array(sampler["share"])

    deck = blocks.leakage_deck(mode, includes, netlist, x_track)
    folder = simulate(setting, f"leakage_{mode}", deck, "leakage.dat", progress)
    leakage = np.array(blocks.leakage_result(folder))

    deck = blocks.ota_step_deck(mode, includes, netlist, middle)
    folder = simulate(setting, f"ota_step_{mode}", deck, "ota_step.dat", progress)
    responses = blocks.ota_step_result(folder, mode)

    def droop_rate(vout):
        return -float(np.interp(vout, circuit.LEVELS, leakage)) / capacitance

    settling = extract.settling_parameters(responses, droop_rate)
    return equations.Parameters(
        vout_table=vout_table,
        x_table=x_table,
        x_track=x_track,
        levels=np.array(circuit.LEVELS),
        pedestal=pedestal,
        share=share,
        capacitance=capacitance,
        release=float(np.mean(sampler["release"])),
        flip=float(np.mean(sampler["flip"])),
        leakage=leakage,
        resistance=resistance,
        period=circuit.MODES[mode]["period"],
        settle=circuit.MODES[mode]["settle"],
        **settling,
    ).check()


def gain_db(parameters):
    """DC gain of the OTA at mid-scale from its transfer in the hold loop."""
    slope = np.gradient(parameters.x_table, parameters.vout_table)
    middle = abs(float(np.interp(0.8, parameters.vout_table, slope)))
    return 20 * math.log10(1 / middle) if middle > 0 else math.inf


def report_parameters(parameters):
    """Print each parameter with its name and unit."""
    rows = [
        ("dc_gain", gain_db(parameters), "dB", "OTA gain at 0.8 V in the hold loop"),
        ("x_track", parameters.x_track, "V", "X in track"),
        ("x_hold_0p4", np.interp(0.4, parameters.vout_table, parameters.x_table), "V", "X holding 0.4 V"),
        ("x_hold_1p2", np.interp(1.2, parameters.vout_table, parameters.x_table), "V", "X holding 1.2 V"),
        ("slew_rise", parameters.slew_rise * 1e-6, "V/us", "rising slew rate"),
        ("slew_fall", parameters.slew_fall * 1e-6, "V/us", "falling slew rate"),
        ("tau", parameters.tau * 1e9, "ns", "linear settling time constant of small steps"),
        ("tau_rise", parameters.tau_rise * 1e9, "ns", "the same after a large rise has slewed"),
        ("tau_fall", parameters.tau_fall * 1e9, "ns", "the same after a large fall has slewed"),
        ("tail_share", parameters.tail_share * 1e6, "ppm", "share of the step in the slow doublet"),
        ("tail_tau", parameters.tail_tau * 1e9, "ns", "doublet time constant"),
        ("share", parameters.share, "", "Cs/(Cs+Cp), share of a vb step that reaches X"),
        ("capacitance", parameters.capacitance * 1e12, "pF", "Cs and vb's own capacitance in track"),
        ("release", parameters.release * 1e9, "ns", "clk fall to p1e fall"),
        ("flip", parameters.flip * 1e9, "ns", "clk fall to p2 rise, start of the hold"),
    ]
    print("Model parameters:")
    for name, value, unit, about in rows:
        print(f"  {name:14s} {value:12.6g} {unit:5s} {about}")
    print(f"  {'level':>8s} {'pedestal':>10s} {'ron':>8s} {'leakage':>10s}")
    print(f"  {'V':>8s} {'mV':>10s} {'ohm':>8s} {'pA':>10s}")
    for level, pedestal, resistance, leakage in zip(parameters.levels, parameters.pedestal,
                                                    parameters.resistance, parameters.leakage):
        print(f"  {level:8.2f} {pedestal * 1e3:10.4f} {resistance:8.2f} {leakage * 1e12:10.4g}")


def noise_figure(setting, mode, progress):
    """Output noise estimate from the product's noise testbench, in uV rms."""
    folder = setting.folder / f"noise_{mode}"
    progress(f"running noise_{mode} in {folder}")
    spice.run(blocks.noise_deck(mode, setting.includes()), folder, ["noise_hold.raw", "noise_track.raw"])
    try:
        hold = noise.read_raw(folder / "noise_hold.raw")
        track = noise.read_raw(folder / "noise_track.raw")
        result = noise.estimate(hold, track, circuit.MODES[mode]["settle"])
        # each extracted finger under its schematic device, as the noise testbench prints them
        body = (blocks.ROOT / "benches" / "noise.body.sp").read_text()
        devices = noise.grouped(result["devices"], noise.schematic_names(body, setting.netlist.read_text()))
    except MeasureError as error:
        raise ModelError(str(error)) from error
    print(f"Noise estimate from .noise of the hold and track loops with kT/C, at {setting.temp:g} C:")
    print(f"  hold {result['hold'] * 1e6:.1f} uV, track {result['track'] * 1e6:.1f} uV, largest contributions:")
    for device, power in list(devices.items())[:6]:
        print(f"    {device:32s} {math.sqrt(power) * 1e6:7.1f} uV")
    if setting.temp != NOISE_TEMP:
        print(f"note: noise_uv is estimated at {setting.temp:g} C, the temperature of this run, "
              f"while the specification states noise at {NOISE_TEMP:g} C")
    return result["total"] * 1e6


def run(mode):
    progress = Progress()
    setting = spice.Setting()
    progress(f"model_{mode} at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C")

    # set the parameters and predict the nine levels
    parameters = block_parameters(setting, mode, progress)
    report_parameters(parameters)
    about = {"corner": setting.corner, "process": setting.process, "vdd": setting.vdd, "temp": setting.temp,
             "mode": mode}
    equations.save(parameters, setting.folder / f"parameters_{mode}.json", about)
    predicted = equations.held(parameters, np.array(circuit.LEVELS))

    # simulate the transistors at the same levels
    ports = circuit.top_ports()
    deck = circuit.deck(mode, setting.includes(), ports)
    folder = simulate(setting, f"circuit_{mode}", deck, circuit.RECORD, progress)
    measured = circuit.held(folder / circuit.RECORD, mode)

    print(f"Held values {circuit.MODES[mode]['settle'] * 1e9:g} ns into hold:")
    print(f"  {'level V':>8s} {'model mV':>10s} {'circuit mV':>11s} {'diff mV':>8s}")
    for level, model_value, circuit_value in zip(circuit.LEVELS, predicted, measured):
        print(f"  {level:8.2f} {(model_value - level) * 1e3:10.4f} {(circuit_value - level) * 1e3:11.4f} "
              f"{(model_value - circuit_value) * 1e3:8.4f}")
    agree = equations.worst(np.array(predicted) - np.array(measured)) * 1e3
    noise_uv = noise_figure(setting, mode, progress)

    figures = {"agree_mv": agree, "noise_uv": noise_uv}
    if mode == "fast":
        progress(f"model record of {SFDR_SAMPLES} samples, {SFDR_CYCLES} cycles")
        values = equations.sine_record(parameters, SFDR_SAMPLES, SFDR_CYCLES)
        figures["sfdr_dbc"] = equations.sfdr(values, SFDR_CYCLES)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("mode", choices=sorted(circuit.MODES))
    args = parser.parse_args(argv)
    try:
        run(args.mode)
    except (ModelError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
