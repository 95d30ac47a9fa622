"""Behavioural model"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ModelError, bench, blocks, circuit, equations, extract, linearity, spice

CASES = Path(__file__).parent / "cases"


def parameters(**changes):
    """A mid-scale parameter set with a linear OTA of gain 2000."""
    levels = np.array(circuit.LEVELS)
    vout = np.linspace(0.3, 1.3, 41)
    values = dict(
        vout_table=vout,
        x_table=0.6 - (vout - 0.6) / 2000,
        x_track=0.6,
        slew_rise=20e6,
        slew_fall=20e6,
        tau=5e-9,
        tau_rise=5e-9,
        tau_fall=5e-9,
        tail_share=0.0,
        tail_tau=100e-9,
        levels=levels,
        pedestal=np.full(levels.size, 3e-3),
        share=0.8,
        capacitance=2e-12,
        release=0.3e-9,
        flip=2e-9,
        leakage=np.zeros(levels.size),
        resistance=np.full(levels.size, 40.0),
        period=200e-9,
        settle=80e-9,
    )
    values.update(changes)
    # a time constant given alone holds for both directions of a large step as well, which then
    # hands over from slewing at an error of its slew rate times that time constant
    for name in ("tau_rise", "tau_fall"):
        if "tau" in changes and name not in changes:
            values[name] = changes["tau"]
    for direction in ("rise", "fall"):
        values.setdefault(f"residue_{direction}", values[f"slew_{direction}"] * values["tau"])
        values.setdefault(f"late_{direction}", 0.0)
    return equations.Parameters(**values).check()


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# settling

def test_single_pole_settles_exponentially():
    elapsed = np.array([0.0, 5e-9, 10e-9, 20e-9])
    output = equations.settling(0.6, 0.61, elapsed, 20e6, 20e6, 5e-9)
    expected = 0.61 - 0.01 * np.exp(-elapsed / 5e-9)
    print("single pole", output)
    assert output == pytest.approx(expected, abs=1e-9)


def test_slews_at_current_over_capacitance():
    current, capacitance = 100e-6, 5e-12
    rate = current / capacitance
    output = equations.settling(0.6, 1.2, np.array([0.0, 10e-9]), rate, rate, 5e-9)
    assert (output[1] - output[0]) / 10e-9 == pytest.approx(rate, rel=1e-6)

    # slewing hands over to the linear settle at an error of slew rate times tau
    handover = (0.6 - rate * 5e-9) / rate
    after = equations.settling(0.6, 1.2, handover + 5e-9, rate, rate, 5e-9)
    assert float(after) == pytest.approx(1.2 - rate * 5e-9 * math.exp(-1), abs=1e-9)

    # a fall uses its own rate
    fall = equations.settling(1.2, 0.6, 10e-9, rate, 2 * rate, 5e-9)
    assert (1.2 - float(fall)) / 10e-9 == pytest.approx(2 * rate, rel=1e-6)


def test_extraction_recovers_slew_and_tau():
    time = np.linspace(0, 600e-9, 60001)
    for rate, tau in ((20e6, 5e-9), (40e6, 2.5e-9)):
        large = equations.settling(0.6, 1.2, time, rate, rate, tau)
        small = equations.settling(0.6, 0.61, time, rate, rate, tau)
        print("slew", extract.slew_rate(time, large), "tau", extract.time_constant(time, small, 0.01))
        assert extract.slew_rate(time, large) == pytest.approx(rate, rel=0.01)
        assert extract.time_constant(time, small, 0.01) == pytest.approx(tau, rel=0.01)


def test_extraction_recovers_the_doublet():
    time = np.linspace(0, 600e-9, 6001)
    responses = []
    for size in (0.6, -0.6, 0.01, -0.01):
        final = 0.6 + size
        fast = equations.settling(0.6, final, time, 30e6, 30e6, 4e-9)
        responses.append((size, time, fast + 3e-4 * size * np.exp(-time / 120e-9) + 1e3 * time * 1e-3))
    found = extract.settling_parameters(responses, lambda vout: 1.0)
    print(found)
    assert found["tail_share"] == pytest.approx(3e-4, rel=0.05)
    assert found["tail_tau"] == pytest.approx(120e-9, rel=0.05)
    assert found["slew_rise"] == pytest.approx(30e6, rel=0.02)
    assert found["tau"] == pytest.approx(4e-9, rel=0.05)


def steps_with_tail(share, tau):
    time = np.linspace(0, 600e-9, 6001)
    responses = []
    for size in (0.6, -0.6, 0.01, -0.01):
        fast = equations.settling(0.6, 0.6 + size, time, 30e6, 30e6, 4e-9)
        responses.append((size, time, fast + share * size * np.exp(-time / tau)))
    return responses


def test_responses_without_a_slow_part_give_no_doublet():
    found = extract.settling_parameters(steps_with_tail(0.0, 120e-9), lambda vout: 0.0)
    print(found)
    assert found["tail_share"] == 0.0
    assert found["tau"] == pytest.approx(4e-9, rel=0.05)


def test_a_drift_that_moves_the_output_is_not_taken_as_none():
    # 2e-4 of a 0.6 V step over 100 us moves the output by about 0.6 uV a microsecond, 0.3 uV in the window
    assert extract.settling_parameters(steps_with_tail(2e-4, 100e-6), lambda vout: 0.0)["tail_share"] == 0.0
    # 0.1 of it over 100 us moves it by about 150 uV there, which no time constant of the range fits
    with pytest.raises(ModelError, match="end of its search range"):
        extract.settling_parameters(steps_with_tail(0.1, 100e-6), lambda vout: 0.0)


def test_each_direction_of_a_large_step_keeps_what_slewing_leaves():
    # the rise overshoots to 2 mV 10 ns after its hand-over and decays with 3 ns, the fall arrives with 6 ns
    time = np.linspace(0, 600e-9, 60001)
    rate, tau = 30e6, 5e-9
    after = ((-2e-3, 3e-9, 10e-9), (2e-3, 6e-9, 10e-9))
    responses = [(0.6, time, equations.settling(0.6, 1.2, time, rate, rate, tau, after)),
                 (-0.6, time, equations.settling(1.2, 0.6, time, rate, rate, tau, after)),
                 (0.01, time, equations.settling(0.6, 0.61, time, rate, rate, tau)),
                 (-0.01, time, equations.settling(0.61, 0.6, time, rate, rate, tau))]
    found = extract.settling_parameters(responses, lambda vout: 0.0)
    print(found)
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["tau_rise"] == pytest.approx(3e-9, rel=0.05)
    assert found["tau_fall"] == pytest.approx(6e-9, rel=0.05)
    for size, _, vout in responses[:2]:
        model = equations.settling(0.6 if size > 0 else 1.2, 1.2 if size > 0 else 0.6, time, rate, rate, tau,
                                   ((found["residue_rise"], found["tau_rise"], found["late_rise"]),
                                    (found["residue_fall"], found["tau_fall"], found["late_fall"])))
        late = time > 0.45 / rate + 12e-9
        assert np.max(np.abs(model - vout)[late]) < 2e-5

    # the overshoot puts the held value above 1.2 V, which a decay from below never does
    overshoot = parameters(slew_rise=rate, slew_fall=rate, residue_rise=-2e-3, tau_rise=3e-9, late_rise=10e-9)
    plain = parameters(slew_rise=rate, slew_fall=rate)
    instant = overshoot.flip + 0.45 / rate + 16e-9
    assert float(equations.held(overshoot, 1.2, instant) - equations.final_value(overshoot, 1.2)) > 1e-4
    assert float(equations.held(plain, 1.2, instant) - equations.final_value(plain, 1.2)) < 0

    # a step whose error never leaves the floor after slewing
    flat = [(size, time, np.where(time > 0.1e-9, 0.6 + size, 0.6)) for size, _, _ in responses]
    with pytest.raises(ModelError):
        extract.settling_parameters(flat, lambda vout: 0.0)


def test_a_small_stretch_after_an_overshoot_is_not_taken_for_its_decay():
    # a slow-mode rise overshoots by 3 mV 40 ns after its hand-over and decays with 30 ns, and a
    # slow part of 60 uV leaves a stretch of the other sign above the floor from about 450 ns
    time = np.linspace(0, 2000e-9, 20001)
    rate, tau = 2.6e6, 25e-9
    after = ((-3e-3, 30e-9, 40e-9), (3e-3, 30e-9, 40e-9))
    rise = equations.settling(0.6, 1.2, time, rate, rate, tau, after)
    slow = -60e-6 * np.exp(-time / 1.5e-6)
    residue, decay, late = extract.after_slewing(0.6, time, rise + slow, rate, tau)
    print("residue", residue, "decay", decay, "late", late)
    assert -5e-3 < residue < -2e-3
    assert decay == pytest.approx(30e-9, rel=0.2)
    assert late < 100e-9


def test_extraction_needs_every_kind_of_step():
    time = np.linspace(0, 600e-9, 601)
    rise = (0.6, time, equations.settling(0.6, 1.2, time, 30e6, 30e6, 4e-9))
    with pytest.raises(ModelError):
        extract.settling_parameters([rise], lambda vout: 0.0)


# held value

def test_finite_gain_and_pedestal():
    model = parameters(slew_rise=1e12, slew_fall=1e12, tau=1e-12)
    for level in (0.4, 1.2):
        final = equations.final_value(model, level)
        gain_error = -(final - 0.6) / 2000 / 0.8
        assert float(final) == pytest.approx(level + 3e-3 + gain_error, abs=1e-9)
        assert float(equations.held(model, level)) == pytest.approx(float(final), abs=1e-9)


def test_droop_follows_the_leakage():
    leak = np.full(len(circuit.LEVELS), 1e-9)
    still = parameters(slew_rise=1e12, slew_fall=1e12, tau=1e-12)
    drooping = parameters(slew_rise=1e12, slew_fall=1e12, tau=1e-12, leakage=leak)
    change = float(equations.held(drooping, 0.8) - equations.held(still, 0.8))
    assert change == pytest.approx(-1e-9 / 2e-12 * (80e-9 - 0.3e-9), rel=1e-6)


def test_doublet_adds_with_the_step():
    plain = parameters()
    tail = parameters(tail_share=1e-3)
    change = float(equations.held(tail, 1.2) - equations.held(plain, 1.2))
    step = float(equations.final_value(plain, 1.2)) - 0.6
    assert change == pytest.approx(1e-3 * step * math.exp(-(80e-9 - 2e-9) / 100e-9), rel=1e-6)


def test_tracking_lags_by_the_rc_products():
    model = parameters()
    slope = 1e6

    def ramp(time):
        return 0.8 + slope * time

    instants = np.array([1e-6, 2e-6])
    lag = ramp(instants) - equations.tracked(model, ramp, instants)
    expected = slope * (200 * (1e-12 + 2e-12) + 40 * 2e-12)
    print("lag", lag, "expected", expected)
    assert lag == pytest.approx(np.full(2, expected), rel=0.01)


def test_parameters_refuse_garbled_values():
    with pytest.raises(ModelError):
        parameters(tau=math.nan)
    with pytest.raises(ModelError):
        parameters(share=1.2)
    with pytest.raises(ModelError):
        parameters(pedestal=np.zeros(3))


def test_parameters_round_trip(tmp_path):
    model = parameters(tail_share=2e-4)
    equations.save(model, tmp_path / "parameters.json", {"corner": "tt"})
    again, about = equations.load(tmp_path / "parameters.json")
    assert about == {"corner": "tt"}
    assert float(equations.held(again, 0.7)) == float(equations.held(model, 0.7))
    (tmp_path / "bad.json").write_text('{"about": {}, "parameters": {"tau": 1}}')
    with pytest.raises(ModelError):
        equations.load(tmp_path / "bad.json")
    with pytest.raises(ModelError):
        equations.load(tmp_path / "missing.json")


# worst level and spectrum

def test_worst_of_unequal_levels_in_both_orders():
    differences = [0.1e-3, -0.3e-3, 0.2e-3]
    assert equations.worst(differences) == pytest.approx(0.3e-3)
    assert equations.worst(differences[::-1]) == pytest.approx(0.3e-3)
    assert equations.worst([0.25e-3, -0.05e-3]) == pytest.approx(0.25e-3)
    assert equations.worst([-0.05e-3, 0.25e-3]) == pytest.approx(0.25e-3)
    with pytest.raises(ModelError):
        equations.worst([])
    with pytest.raises(ModelError):
        equations.worst([0.1, math.nan])


def test_sfdr_of_a_known_spur():
    samples, cycles = 1024, 509
    phase = 2 * math.pi * np.arange(samples) / samples
    tone = 0.4 * np.sin(cycles * phase)
    for first, second in ((6, 503), (503, 6)):
        record = tone + 0.4e-3 * np.sin(first * phase) + 0.1e-3 * np.sin(second * phase)
        assert equations.sfdr(record, cycles) == pytest.approx(60.0, abs=0.01)
    assert equations.sfdr(tone, cycles) > 200
    with pytest.raises(ModelError):
        equations.sfdr(tone, 600)


def test_sine_record_of_an_ideal_hold_is_clean():
    model = parameters(slew_rise=1e12, slew_fall=1e12, tau=1e-12, vout_table=np.array([0.3, 1.3]),
                       x_table=np.array([0.6, 0.6]))
    values = equations.sine_record(model, 256, 127)
    assert equations.sfdr(values, 127) > 150
    with pytest.raises(ModelError):
        equations.sine_record(model, 256, 128)


# block results

def test_missing_block_results_fail(tmp_path):
    readers = [lambda: blocks.switch_result(tmp_path, "fast"), lambda: blocks.ota_dc_result(tmp_path),
               lambda: blocks.ota_track_result(tmp_path), lambda: blocks.sampler_hold_result(tmp_path),
               lambda: blocks.phases_result(tmp_path, "fast"), lambda: blocks.sampler_result(tmp_path, "fast"),
               lambda: blocks.ota_step_result(tmp_path, "fast")]
    for reader in readers:
        with pytest.raises(ModelError):
            reader()


def test_garbled_block_results_fail(tmp_path):
    shutil.copy(CASES / "model_switch_garbled.dat", tmp_path / "switch.dat")
    with pytest.raises(ModelError, match="could not convert"):
        blocks.switch_result(tmp_path, "fast")
    shutil.copy(CASES / "model_ota_dc_short.dat", tmp_path / "ota_dc.dat")
    with pytest.raises(ModelError, match="points"):
        blocks.ota_dc_result(tmp_path)
    shutil.copy(CASES / "model_leakage_no_column.dat", tmp_path / "leakage.dat")
    with pytest.raises(ModelError, match="leak"):
        blocks.sampler_hold_result(tmp_path)


def test_switch_resistance_from_both_currents(tmp_path):
    plan, stop = blocks.switch_plan("fast")
    time = np.linspace(0, stop, 400001)
    vin = np.full_like(time, 0.4)
    vout = np.full_like(time, 0.4)
    clock = np.zeros_like(time)
    clockb = np.zeros_like(time)
    for level, sign, start, end in plan:
        inside = (time >= start - blocks.SWITCH_OFF) & (time <= end)
        resistance = 30 + 10 * level
        vin[inside] = level
        vout[inside] = level - sign * blocks.SWITCH_CURRENT * resistance - 1e-4

        # 9 fF on clk and 6 fF on clkb, charged over each 0.5 ns edge
        for edge, sign_of_edge in ((start, 1), (end, -1)):
            ramp = (time >= edge) & (time < edge + blocks.EDGE)
            clock[ramp] = -sign_of_edge * 9e-15 * 1.8 / blocks.EDGE
            clockb[ramp] = sign_of_edge * 6e-15 * 1.8 / blocks.EDGE
    columns = {"time": time, "vin": vin, "vout": vout, "vdd": np.full_like(time, 1.8), "clock": clock, "clockb": clockb}
    write_columns(tmp_path / "switch.dat", columns)
    found, loads = blocks.switch_result(tmp_path, "fast")
    assert found == pytest.approx([30 + 10 * level for level in circuit.LEVELS], rel=1e-3)
    assert loads["clock"] == pytest.approx(9e-15, rel=0.02)
    assert loads["clockb"] == pytest.approx(6e-15, rel=0.02)


def test_ota_transfer_gives_the_track_point(tmp_path):
    vout = np.array(blocks.DC_LEVELS)
    x = 0.601 - (vout - 0.6) / 1000
    write_columns(tmp_path / "ota_dc.dat", {"v-sweep": vout - 0.6, "vout": vout, "x": x, "gate": np.zeros_like(x)})
    _, _, _, track = blocks.ota_dc_result(tmp_path)
    assert track == pytest.approx(0.601 - 0.001 / 1000, abs=1e-7)


def test_circuit_held_values(tmp_path):
    clock, vin, falls, stop = circuit.stimulus("fast")
    time = np.arange(0, stop, 0.5e-9)
    clk = np.interp(time, [t for t, _ in clock], [1.8 if v == "{vdd}" else 0.0 for _, v in clock])
    source = np.interp(time, [t for t, _ in vin], [v for _, v in vin])

    # vout keeps the input of the last clock fall through each hold
    level = source.copy()
    low = clk < 0.9
    for index in range(1, time.size):
        if low[index] and low[index - 1]:
            level[index] = level[index - 1]
    vout = level + 2e-3 + (level - 0.8) * 1e-3
    columns = {"time": time, "vout": vout, "clk": clk, "vdd": np.full_like(time, 1.8), "vin": source,
               "speed": np.full_like(time, 1.8), "fast": np.full_like(time, 1.8), "ready": np.full_like(time, 1.8)}
    write_columns(tmp_path / "circuit.dat", columns)
    values = circuit.held(tmp_path / "circuit.dat", "fast")
    expected = [level + 2e-3 + (level - 0.8) * 1e-3 for level in circuit.measured_levels("fast")]
    assert len(expected) == len(circuit.LEVELS) + len(circuit.FULL_SCALE)
    assert values == pytest.approx(expected, abs=1e-6)

    # slow holds in a fast record
    with pytest.raises(ModelError):
        circuit.held(tmp_path / "circuit.dat", "slow")

    # ready low for one measured hold
    columns["ready"] = np.where(np.abs(time - falls[4]) < 20e-9, 0.0, 1.8)
    write_columns(tmp_path / "unready.dat", columns)
    with pytest.raises(ModelError):
        circuit.held(tmp_path / "unready.dat", "fast")
    with pytest.raises(ModelError):
        circuit.held(tmp_path / "missing.dat", "fast")


# simulator runs

def test_spice_failures_are_caught(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    good = f"Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n{spice.FINISH}.end\n"
    output = spice.run(good, tmp_path / "good")
    assert "v(b) = 5.0000000000e-01" in output

    unknown = "Missing block\nx1 a b nothing\n.control\nop\n.endc\n" + spice.FINISH + ".end\n"
    with pytest.raises(ModelError):
        spice.run(unknown, tmp_path / "unknown")

    # a deck that ends early or writes nothing
    early = "No end marker\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError, match="before its end"):
        spice.run(early, tmp_path / "early")
    with pytest.raises(ModelError, match="no out.dat"):
        spice.run(good, tmp_path / "nothing", ["out.dat"])


def test_ports_are_connected_by_name():
    text = ".subckt sampler vb x vout\n+ p1e vdd vss\n.ends\n"
    ports = spice.subckt_ports(text, "sampler")
    assert ports == ["vb", "x", "vout", "p1e", "vdd", "vss"]
    nets = {port: port for port in ports}
    assert spice.instance("x1", "sampler", nets, ports) == "x1 vb x vout p1e vdd vss sampler"
    del nets["p1e"]
    with pytest.raises(ModelError, match="p1e"):
        spice.instance("x1", "sampler", nets, ports)
    with pytest.raises(ModelError):
        spice.subckt_ports(text, "ota")


def test_setting_needs_the_environment(tmp_path):
    with pytest.raises(ModelError, match="SIGNOFF_DIR"):
        spice.Setting({})
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(ModelError, match="does not exist"):
        spice.Setting(environ)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    assert spice.Setting(environ).temp == 27
    environ["SIGNOFF_TEMP"] = "hot"
    with pytest.raises(ModelError, match="number"):
        spice.Setting(environ)


# long records

def test_harmonics_fold_into_the_first_zone():
    bins = linearity.harmonic_bins(509, 1024)
    assert bins[2] == 6
    assert bins[3] == 3 * 509 - 1024


def test_linearity_writes_its_table(tmp_path, monkeypatch):
    model = parameters(vout_table=np.array([0.3, 0.8, 1.3]), x_table=np.array([0.6005, 0.6, 0.6005]))
    folder = tmp_path / "runs" / "tt"
    folder.mkdir(parents=True)
    equations.save(model, folder / "parameters_fast.json", {"corner": "tt", "vdd": 1.8, "temp": 27, "mode": "fast"})
    monkeypatch.setattr(linearity, "TABLE", tmp_path / "linearity.rst")
    monkeypatch.setattr(linearity, "PICTURE", tmp_path / "linearity.png")
    assert linearity.main([str(tmp_path / "runs")]) == 0
    text = (tmp_path / "linearity.rst").read_text()
    assert "tt, 1.8 V, 27 C" in text and "harmonic 2" in text

    # X bows by 0.4 mV at the ends of the range, which the share of 0.8 scales to 0.5 mV
    _, _, nonlinearity = linearity.level_sweep(model)
    assert np.max(np.abs(nonlinearity)) == pytest.approx(0.4e-3 / 0.8, rel=0.02)

    # no parameter files
    assert linearity.main([str(tmp_path / "empty")]) == 1


def test_gain_from_the_transfer():
    assert bench.gain_db(parameters()) == pytest.approx(20 * math.log10(2000), abs=0.01)


# block testbenches

def block_netlist(tmp_path):
    """A netlist with the port lines of the analog blocks and no devices."""
    names = ("bootswitch", "sampler", "ota", "bias", "phases")
    text = ""
    for name in names:
        header = next(line for line in (blocks.ROOT / "spice" / f"{name}.spice").read_text().splitlines()
                      if line.lower().startswith(".subckt"))
        text += f"{header}\n.ends {name}\n"
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return blocks.Netlist(path)


def phase_record():
    """Phases as the phase generator gives them, p1e falling 0.3 ns and p2 rising 2.4 ns after each clk fall."""
    period = blocks.PHASE_PERIOD
    stop = blocks.PHASE_CYCLES * period + period / 4
    time = np.arange(0, stop, 0.01e-9)

    def phase(high, delays, edge=0.2e-9):
        # each edge centred on its delay after the clk fall (first) or rise (second)
        points = [(0.0, 1.8 if high else 0.0)]
        level = high
        for cycle in range(blocks.PHASE_CYCLES + 1):
            for anchor, delay in zip((cycle * period + period / 2, (cycle + 1) * period), delays):
                centre = anchor + delay
                points += [(centre - edge / 2, 1.8 if level else 0.0), (centre + edge / 2, 0.0 if level else 1.8)]
                level = not level
        points.append((stop + period, 1.8 if level else 0.0))
        return np.interp(time, [point[0] for point in points], [point[1] for point in points])

    clock = phase(True, (0.25e-9, 0.25e-9), blocks.EDGE)
    p1e = phase(True, (0.3e-9, 1.0e-9))
    p1 = phase(True, (0.8e-9, 2.9e-9))
    p2 = phase(False, (2.4e-9, 0.5e-9))
    return time, {"clk": clock, "p1": p1, "p1b": 1.8 - p1, "p1e": p1e, "p1eb": 1.8 - p1e, "p2": p2, "p2b": 1.8 - p2,
                  "vdd": np.full_like(time, 1.8)}


def hold_values():
    return {"cs": 2e-12, "x_vout": 0.0, "x_ground": 30e-15, "vb_ground": 30e-15, "vout_ground": 20e-15,
            "leakage": [0.0] * len(circuit.LEVELS), "p1e": 15e-15, "p1eb": 9e-15}


def test_each_block_testbench_instances_one_block(tmp_path):
    netlist = block_netlist(tmp_path)
    includes = ".include header.spice\n.include cells.spice\n"
    network = {"series": 9.0, "inductance": 1.2e-6, "capacitance": 7e-12, "shunt": 220.0, "input": 0.33e-12}
    time, columns = phase_record()
    write_columns(tmp_path / "phases.dat", {"time": time, **columns})
    phases = blocks.phases_result(tmp_path, "fast")
    loads = dict.fromkeys(blocks.PHASE_OUTPUTS, 10e-15)
    for mode in circuit.MODES:
        decks = {
            "switch": blocks.switch_deck(mode, includes, netlist),
            "ota_dc": blocks.ota_dc_deck(mode, includes, netlist),
            "sampler_hold": blocks.sampler_hold_deck(mode, includes, netlist, 0.6),
            "phases": blocks.phases_deck(mode, includes, netlist, loads),
            "sampler": blocks.sampler_deck(mode, includes, netlist, 40.0, 0.6, network, phases),
            "ota_step": blocks.ota_step_deck(mode, includes, netlist, 40.0, hold_values()),
        }
        assert set(decks) == set(blocks.BLOCKS)
        for name, deck in decks.items():
            print(f"{mode} {name}: instances {sorted(blocks.BLOCKS[name])}")
            blocks.check_instances(name, deck)

    # the old sampling-network deck, with the phase generator and the OTA in it, is refused
    crowded = decks["sampler"] + "xphases clk p1 p1b p1e p1eb p2 p2b vdd 0 phases\n"
    with pytest.raises(ModelError, match="phases"):
        blocks.check_instances("sampler", crowded)
    with pytest.raises(ModelError, match="nothing"):
        blocks.check_instances("switch", "Empty\n.end\n")


def test_phase_delays_from_the_clock_edges(tmp_path):
    time, columns = phase_record()
    write_columns(tmp_path / "phases.dat", {"time": time, **columns})
    phases = blocks.phases_result(tmp_path, "fast")
    assert phases["release"] == pytest.approx(0.3e-9 - 0.25e-9, abs=0.02e-9)
    assert phases["flip"] == pytest.approx(2.4e-9 - 0.25e-9, abs=0.02e-9)
    assert phases["fall"]["p1_fall"] == pytest.approx(0.8e-9 - 0.25e-9, abs=0.02e-9)
    assert phases["rise"]["p1e_rise"] == pytest.approx(1.0e-9 - 0.25e-9, abs=0.02e-9)

    # the playback puts each recorded edge at its clk edge
    points = blocks.phase_source({kind: phases["shape"][kind]["p1e"] for kind in phases["shape"]},
                                 [(50e-9, "fall"), (150e-9, "rise")])
    instants = np.array([point[0] for point in points])
    values = np.array([float(point[1]) for point in points])
    assert np.all(np.diff(instants) > 0)
    assert np.interp(50e-9 + 0.05e-9, instants, values) == pytest.approx(0.9, abs=0.01)
    assert np.interp(150e-9 + 0.75e-9, instants, values) == pytest.approx(0.9, abs=0.01)
    assert np.interp(150e-9 + 0.70e-9, instants, values) == pytest.approx(0.45, abs=0.01)
    assert values[0] == pytest.approx(1.8)

    # a phase that never falls
    columns["p2"] = np.zeros_like(time)
    write_columns(tmp_path / "phases.dat", {"time": time, **columns})
    with pytest.raises(ModelError, match="p2_rise"):
        blocks.phases_result(tmp_path, "fast")


def test_capacitance_matrix_splits_into_branches(tmp_path):
    levels = np.array(circuit.LEVELS)
    write_columns(tmp_path / "leakage.dat", {"v-sweep": levels, "vout": levels, "leak": np.full(levels.size, 1e-12)})
    # cs 2 pF, X to vout 3 fF, X to ground 40 fF, vb to ground 30 fF, vout to ground 20 fF
    write_columns(tmp_path / "capacitance_x.dat", {"frequency": [1e7], "xx": [2.043e-12], "xb": [2e-12], "xo": [3e-15]})
    write_columns(tmp_path / "capacitance_vb.dat", {"frequency": [1e7], "bb": [2.03e-12]})
    write_columns(tmp_path / "capacitance_vout.dat", {"frequency": [1e7], "oo": [23e-15]})
    time = np.linspace(0, 25e-9, 2501)
    ramp = np.where((time > 5e-9) & (time < 5.5e-9), -15e-15 * 1.8 / 0.5e-9, 0.0)
    ramp += np.where((time > 15e-9) & (time < 15.5e-9), 15e-15 * 1.8 / 0.5e-9, 0.0)
    write_columns(tmp_path / "gate.dat", {"time": time, "p1e": np.zeros_like(time), "gate": ramp, "gateb": -ramp / 3,
                                          "vdd": np.full_like(time, 1.8)})
    hold = blocks.sampler_hold_result(tmp_path)
    assert hold["cs"] == pytest.approx(2e-12)
    assert hold["x_vout"] == pytest.approx(3e-15)
    assert hold["x_ground"] == pytest.approx(40e-15)
    assert hold["vb_ground"] == pytest.approx(30e-15)
    assert hold["vout_ground"] == pytest.approx(20e-15)
    assert hold["p1e"] == pytest.approx(15e-15, rel=0.01)
    assert hold["p1eb"] == pytest.approx(5e-15, rel=0.01)

    # a branch that comes out negative
    write_columns(tmp_path / "capacitance_vout.dat", {"frequency": [1e7], "oo": [1e-15]})
    with pytest.raises(ModelError, match="vout_ground"):
        blocks.sampler_hold_result(tmp_path)


def test_impedance_fit_recovers_a_known_network():
    frequency = np.geomspace(1e3, 10e9, 71)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / (9 + 1j * omega * 1.2e-6) + 1j * omega * 7e-12 + 1 / 220)
    network = blocks.fit_impedance(frequency, impedance)
    assert network["series"] == pytest.approx(9, rel=0.01)
    assert network["inductance"] == pytest.approx(1.2e-6, rel=0.01)
    assert network["capacitance"] == pytest.approx(7e-12, rel=0.01)
    assert network["shunt"] == pytest.approx(220, rel=0.01)
    assert network["fit_error"] < 1e-3


def test_simplified_keeps_the_corners_of_a_polyline():
    time = np.linspace(0, 10, 1001)
    signal = np.interp(time, [0, 2, 3, 10], [0, 0, 1.8, 1.8])
    points = blocks.simplified(time, signal, 1e-3)
    assert [round(point[0], 6) for point in points] == [0, 2, 3, 10]
    curve = np.exp(-time)
    points = blocks.simplified(time, curve, 1e-3)
    rebuilt = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    assert np.max(np.abs(rebuilt - curve)) <= 1e-3
    assert 5 < len(points) < 200
