# Model tests

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import lvb_model as model  # noqa: E402

T0 = model.REFERENCE_TEMPERATURE
F60 = skrf.Frequency.from_f([60e9], unit="hz")
OMEGA = 2 * np.pi * F60.f


def simple_hbt(**changes):
    values = dict(units=1, ic=1e-3, vce=1.2, gm=0.04, beta=100.0, cpi=30e-15, cmu=0.0,
                  rb=0.0, re=0.0, tau=0.0, go=1e-3, ccs=0.0, knee=0.3, breakdown=2.8,
                  drive=[1e-5, 1e-3], current_gain=[4.0, 4.0])
    values.update(changes)
    return model.Hbt(**values)


def stage_network(hbt, temp_k=T0):
    admittance, _, _ = model.hbt_y(hbt, OMEGA)
    abcd = model.y_to_abcd(admittance)
    noise = model.noise_z_to_abcd(abcd, model.hbt_noise_z(hbt, temp_k, OMEGA))
    return model.network(F60, abcd, noise, "stage")


def tt_parameters():
    # Typed in from the model bench at tt on the extracted core (signoff run of
    # commit 5ef0118), rounded
    stage1 = dict(units=8, ic=2.827e-3, vce=1.182, gm=0.09396, beta=701.9, cpi=51.71e-15,
                  cmu=14.27e-15, rb=6.442, re=3.777, tau=0.2386e-12, go=2.418e-4, ccs=6.006e-15,
                  knee=0.1043, breakdown=2.847,
                  drive=[x * 1e-3 for x in (0.05651, 0.7063, 1.413, 2.119, 2.825, 4.238, 5.651, 8.476)],
                  current_gain=[3.53, 3.495, 3.43, 3.398, 3.399, 3.413, 3.344, 3.208])
    stage2 = dict(units=3, ic=1.671e-3, vce=1.187, gm=0.05242, beta=626.1, cpi=24.61e-15,
                  cmu=5.371e-15, rb=17.15, re=9.965, tau=0.2223e-12, go=0.6642e-4, ccs=1.909e-15,
                  knee=0.1259, breakdown=2.840,
                  drive=[x * 1e-3 for x in (0.03341, 0.4176, 0.8353, 1.253, 1.671, 2.506, 3.341, 5.012)],
                  current_gain=[4.223, 4.122, 3.948, 3.86, 3.779, 3.656, 3.5, 3.067])
    capacitance = {"cin": 93.69, "cc2": 102.17, "cc3": 102.17, "ct1": 53.16, "ct2": 9.77, "ct3": 13.08,
                   "cb1": 513.52, "cb2": 538.7, "cb3": 572.28, "cout": 24.04, "cd": 1949.76}
    resistance = {"rb1": 1976.5, "rb2": 1976.5, "rb3": 1976.5, "rs1": 242.7, "rs2": 1592.2, "rs3": 1310.8,
                  "rpd": 999.5, "rf1": 4.08, "rf2": 4.59, "rf3": 4.59}
    nets = {"RFIN": 13.87, "INAC": 4.98, "B1": 16.24, "E1": 10.09, "C1": 14.01, "B2": 11.82, "C2": 10.32,
            "B3": 12.1, "C3": 9.73, "RFOUT": 4.31, "VC1": 34.68, "VC2": 17.01, "VC3": 16.95}
    couplings = {"B1-C1": 0.428, "B1-E1": 2.822, "C1-E1": 3.859, "C1-VC1": 6.282,
                 "C2-VC2": 3.792, "C2-B2": 0.15, "C3-VC3": 3.848, "C3-B3": 0.158}
    straps = {"RFIN": 42.408, "RFIN_DOWN": 1.695, "INAC": 2.862, "B1": 5.648, "E1": 4.123,
              "C1": 3.015, "VC1": 2.908, "VF1": 15.212, "VF1_BAR": 1.375, "C2": 3.015,
              "VC2": 2.908, "VF2": 15.212, "G2": 2.362, "VF2_BAR": 1.375, "C3": 3.015,
              "VC3": 2.908, "VF3": 15.212, "G3": 2.541, "VF3_BAR": 1.375, "RFOUT": 1.846,
              "GIN_G1": 5.625, "VSS_G1": 0.008, "G1_CHANNEL": 11.314, "G1_G2": 0.008, "G2_CHANNEL": 13.767,
              "G2_G3": 1.239, "GT2": 2.459, "GT2_MESH": 2.362, "GT3": 2.379, "GT3_MESH": 2.541,
              "G3OUT": 14.229, "G3_GOUT": 4.077}
    return {
        "corner": "tt", "temp_c": 27.0,
        "stages": [stage1, stage2, {**stage2, "drive": list(stage2["drive"]),
                                    "current_gain": list(stage2["current_gain"])}],
        "capacitors": {name: {"c": value * 1e-15, "r": 0.055} for name, value in capacitance.items()},
        "resistors": {name: {"r": value, "c": 0.25e-15} for name, value in resistance.items()},
        "net_capacitance": {name: value * 1e-15 for name, value in nets.items()},
        "coupling_capacitance": {name: value * 1e-15 for name, value in couplings.items()},
        "straps": {name: value * 1e-12 for name, value in straps.items()},
    }


def write_parameters(path, data):
    path.write_text(json.dumps(data))
    return path


# Hand-computed stage

def test_stage_gain_by_hand():
    hbt = simple_hbt()
    y_in = hbt.gm / hbt.beta + 1j * OMEGA[0] * hbt.cpi
    z_in = 1 / y_in
    load = 1 / (hbt.go + 1 / model.Z0)
    expected = -2 * hbt.gm * load * z_in / (z_in + model.Z0)
    assert stage_network(hbt).s[0, 1, 0] == pytest.approx(expected, rel=1e-9)


def test_stage_noise_by_hand():
    hbt = simple_hbt()
    y_in = hbt.gm / hbt.beta + 1j * OMEGA[0] * hbt.cpi
    source = model.Z0
    base = 2 * model.CHARGE * hbt.ic / hbt.beta * source**2
    collector = 2 * model.CHARGE * hbt.ic * abs(1 + source * y_in) ** 2 / hbt.gm**2
    expected = 1 + (base + collector) / (4 * model.BOLTZMANN * T0 * source)
    assert model.noise_factor(stage_network(hbt), source) == pytest.approx(expected, rel=1e-9)


def test_base_resistance_adds_its_thermal_noise():
    plain = model.noise_factor(stage_network(simple_hbt()), model.Z0)
    with_rb = model.noise_factor(stage_network(simple_hbt(rb=50.0)), model.Z0)
    assert with_rb - plain > 0.5


def fundamental_of_clip(amplitude, low, high):
    # Fourier coefficient of a sine clipped at -low and +high, over the amplitude
    phase = np.linspace(0, 2 * np.pi, 200001)[:-1]
    wave = np.clip(amplitude * np.sin(phase), -low, high)
    return 2 * np.mean(wave * np.sin(phase)) / amplitude


@pytest.mark.parametrize("amplitude", [0.5, 1.0, 1.5, 2.0, 4.0])
@pytest.mark.parametrize("low, high", [(1.0, 1.0), (0.6, 1.6), (1.6, 0.6), (1.0, 100.0)])
def test_clip_against_fourier(amplitude, low, high):
    assert model.clip_function(amplitude, low, high) == pytest.approx(
        fundamental_of_clip(amplitude, low, high), abs=1e-5)


def test_current_gain_table_by_hand():
    # Halfway between two points, then a power law past the last one
    hbt = simple_hbt(drive=[1e-4, 1e-3, 2e-3], current_gain=[4.0, 3.6, 3.2])
    assert model.current_gain_function(hbt, 5e-5) == pytest.approx(1.0)
    assert model.current_gain_function(hbt, 1.5e-3) == pytest.approx(0.85)
    slope = math.log(3.2 / 3.6) / math.log(2)
    assert model.current_gain_function(hbt, 4e-3) == pytest.approx(0.8 * 2**slope)


def linear_front(data):
    # Stages 1 and 2 without compression and with headroom to spare
    for stage in data["stages"][:2]:
        stage.update(drive=[1e-6, 1.0], current_gain=[1.0, 1.0], knee=1e-6, breakdown=50.0)
    return data


def test_single_stage_compression_by_hand():
    # Only the last stage compresses, by its knee alone, and it is made
    # unilateral: the gain falls as the clipped sine's fundamental, taken at
    # the collector swing of small signal.
    data = linear_front(tt_parameters())
    data["stages"][2].update(drive=[1e-6, 1.0], current_gain=[1.0, 1.0], breakdown=50.0, cmu=1e-21)
    data["coupling_capacitance"]["C3-B3"] = 0.0
    lna = model.Lna(model.parameters_from_dict(data))
    compression = lna.compression()
    states = compression.states([1.0, 1.0, 1.0])
    _, swing = compression.device_amplitudes(2, states, 1.0)
    hbt = lna.parameters.stages[2]
    for level in (-30.0, -20.0, -15.0):
        amplitude = swing * model.source_emf(level)
        expected = 20 * math.log10(model.clip_function(amplitude, hbt.vce - hbt.knee, 50.0 - hbt.vce))
        assert lna.gain_compression_db(level) == pytest.approx(expected, abs=0.05)


def test_last_stage_limits_the_cascade():
    # With the last stage's headroom halved, the input P1dB falls by 6 dB
    data = linear_front(tt_parameters())
    stage = data["stages"][2]
    stage.update(drive=[1e-6, 1.0], current_gain=[1.0, 1.0])
    full = model.Lna(model.parameters_from_dict(data)).ip1db_dbm()
    stage["knee"] = stage["vce"] - (stage["vce"] - stage["knee"]) / 2
    stage["breakdown"] = stage["vce"] + (stage["breakdown"] - stage["vce"]) / 2
    half = model.Lna(model.parameters_from_dict(data)).ip1db_dbm()
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.2)


@pytest.mark.parametrize("level", [-10.0, 0.0, 10.0, 20.0])
def test_nothing_swings_past_the_device(level):
    # Every collector stays between its knee and its breakdown, and the output saturates
    lna = model.Lna(model.parameters_from_dict(tt_parameters()))
    compression = lna.compression()
    result = compression.solve(model.source_emf(level))
    for hbt, (lowest, highest) in zip(lna.parameters.stages, result["collector_range"]):
        assert hbt.knee - 1e-12 <= lowest <= highest <= hbt.breakdown + 1e-12
    last = lna.parameters.stages[2]
    assert result["output_dbm"] < compression.solve(model.source_emf(30.0))["output_dbm"] + 0.5
    assert result["scales"][2] <= 1.0


# Friis both ways round

def resistor_sections():
    series = model.series_network(F60, np.array([50.0 + 0j]), T0, "series 50")
    shunt = model.shunt_network(F60, np.array([1 / 100.0 + 0j]), T0, "shunt 100")
    return series, shunt


def section_pairs(first, second):
    source = model.Z0
    pairs = [(model.noise_factor(first, source), model.available_gain(first, source))]
    source = model.output_impedance(first.a[0], source)
    pairs.append((model.noise_factor(second, source), model.available_gain(second, source)))
    return pairs


def test_friis_series_then_shunt():
    series, shunt = resistor_sections()
    pairs = section_pairs(series, shunt)
    assert pairs[0] == pytest.approx((2.0, 0.5))
    assert pairs[1] == pytest.approx((2.0, 0.5))
    assert model.friis(pairs) == pytest.approx(4.0)
    assert model.noise_factor(series ** shunt, model.Z0) == pytest.approx(4.0)


def test_friis_shunt_then_series():
    series, shunt = resistor_sections()
    pairs = section_pairs(shunt, series)
    assert pairs[0] == pytest.approx((1.5, 2 / 3))
    assert pairs[1] == pytest.approx((2.5, 0.4))
    assert model.friis(pairs) == pytest.approx(3.75)
    assert model.noise_factor(shunt ** series, model.Z0) == pytest.approx(3.75)


def test_friis_of_sections_equals_cascade():
    lna = model.Lna(model.parameters_from_dict(tt_parameters()))
    budget = lna.noise_budget()
    total = model.friis([(factor, gain) for _, factor, gain in budget])
    assert 10 * math.log10(total) == pytest.approx(lna.nf_db(), abs=1e-6)


# Model error

@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_model_error_of_either_sign_exceeds_one_db(offset):
    error = model.model_error_db(23.0 + offset, 23.0)
    assert error == pytest.approx(2.0)
    assert error > 1.0


def test_model_error_zero():
    assert model.model_error_db(23.0, 23.0) == 0.0


# Whole model

def test_lna_gain_peak_in_band():
    lna = model.Lna(model.parameters_from_dict(tt_parameters()))
    frequency = skrf.Frequency(40, 80, 81, unit="ghz")
    gain = lna.network(frequency).s_db[:, 1, 0]
    assert 57e9 <= frequency.f[np.argmax(gain)] <= 64e9
    assert lna.s21_db() == pytest.approx(23.77, abs=0.3)


def test_compression_is_one_db_at_ip1db():
    lna = model.Lna(model.parameters_from_dict(tt_parameters()))
    level = lna.ip1db_dbm()
    assert lna.gain_compression_db(level) == pytest.approx(-1.0, abs=1e-6)
    assert abs(lna.gain_compression_db(level - 30)) < 0.02


def test_tt_compression_against_typed_in_run():
    # The model bench at tt on the extracted core gave -25.66 dBm with these parameters
    lna = model.Lna(model.parameters_from_dict(tt_parameters()))
    assert lna.ip1db_dbm() == pytest.approx(-25.66, abs=0.3)


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_p1db_error_of_either_sign_fails_the_row(offset):
    # The row model_p1db allows 1 dB between the model's and the transistors' input P1dB
    transistors = -25.98
    assert model.model_error_db(transistors + offset, transistors) == pytest.approx(2.0)
    assert model.model_error_db(transistors + offset, transistors) > 1.0


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    path = write_parameters(tmp_path / "parameters.json", tt_parameters())
    parameters = model.load_parameters(path)
    assert parameters.stages[0].units == 8
    assert parameters.stages[1].gm == pytest.approx(0.05242)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"stages": [1, 2,')
    with pytest.raises(model.ParameterError, match="not a JSON parameter file"):
        model.load_parameters(path)


def test_missing_parameter(tmp_path):
    data = tt_parameters()
    del data["stages"][1]["gm"]
    with pytest.raises(model.ParameterError, match="stage 2 has no 'gm'"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_parameter_not_a_number(tmp_path):
    data = tt_parameters()
    data["capacitors"]["cin"]["c"] = "84f"
    with pytest.raises(model.ParameterError, match="capacitors cin c is not a finite number"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_missing_net(tmp_path):
    data = tt_parameters()
    del data["net_capacitance"]["C2"]
    with pytest.raises(model.ParameterError, match="'net_capacitance' has no 'C2'"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_unknown_coupling(tmp_path):
    data = tt_parameters()
    data["coupling_capacitance"]["C1-C3"] = 1e-15
    with pytest.raises(model.ParameterError, match="C1-C3 is not a pair"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


@pytest.mark.parametrize("change, words", [
    ({"drive": [1e-3]}, "two values or more"),
    ({"drive": [1e-3, 1e-4], "current_gain": [4.0, 3.9]}, "drive must rise"),
    ({"current_gain": [4.0, 3.9]}, "differ in length"),
    ({"current_gain": "4.0"}, "two values or more"),
])
def test_bad_drive_table(tmp_path, change, words):
    data = tt_parameters()
    data["stages"][2].update(change)
    with pytest.raises(model.ParameterError, match=words):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_bias_outside_its_limits():
    data = tt_parameters()
    data["stages"][1]["breakdown"] = 1.0
    with pytest.raises(model.ParameterError, match="outside its knee"):
        model.Lna(model.parameters_from_dict(data)).ip1db_dbm()


def test_negative_capacitance(tmp_path):
    data = tt_parameters()
    data["stages"][0]["cpi"] = -1e-15
    with pytest.raises(model.ParameterError, match="stage 1 cpi must be positive"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_command_line_fails_on_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("stages = 3\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "lvb_model.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a JSON parameter file" in result.stderr


def test_command_line_prints_figures(tmp_path):
    path = write_parameters(tmp_path / "parameters.json", tt_parameters())
    result = subprocess.run([sys.executable, str(ROOT / "model" / "lvb_model.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["s21_db", "nf_db", "ip1db_dbm"]


# Tone deck

def test_tone_deck_solves_each_level_with_klu():
    # Reset drops the option, so it must come between reset and tran in the loop
    lines = [line.strip() for line in bench.tone_deck("header.lib", "core.spice").splitlines()]
    start = next(index for index, line in enumerate(lines) if line.startswith("foreach level"))
    loop = lines[start:lines.index("end", start)]
    tran = next(index for index, line in enumerate(loop) if line.startswith("tran "))
    assert loop.index("reset") + 1 == loop.index("option klu") < tran


@pytest.mark.parametrize("text, wanted", [("1", True), ("1.0", True), ("0", False), ("0.0", False)])
def test_tones_wanted(text, wanted):
    assert bench.tones_wanted(text) is wanted


@pytest.mark.parametrize("text", ["2", "0.5", "yes", ""])
def test_tones_wanted_garbled(text):
    with pytest.raises(bench.BenchError, match="not 0 or 1"):
        bench.tones_wanted(text)


def test_bench_stops_on_garbled_compression(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="core.spice", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_COMPRESSION="yes")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not 0 or 1" in result.stderr
    assert not list(tmp_path.iterdir())


# Kit passives

def test_passives_at_every_design_size(tmp_path, monkeypatch):
    # Each capacitor and resistor of the design goes into the deck at its drawn size
    decks = []

    def fake_ngspice(folder, name, deck):
        decks.append(deck)
        names = list(model.DESIGN["capacitors"]) + list(model.DESIGN["resistors"])
        return "\n".join(f"passive_{name} = -1e-3\npassive_{name}_im = -1e-2" for name in names)

    monkeypatch.setattr(bench, "ngspice", fake_ngspice)
    capacitors, resistors = bench.passives(tmp_path, "header.spice", 60e9)
    for name, (width, length) in model.DESIGN["capacitors"].items():
        print(f"capacitor {name}: {width * 1e6:.2f} by {length * 1e6:.2f} um")
        assert f"X{name} n{name} 0 cap_cmim w={width} l={length}" in decks[0]
    for name, (width, length) in model.DESIGN["resistors"].items():
        device = model.DESIGN["resistor_devices"].get(name, "rppd")
        assert f"X{name} n{name} 0 0 {device} w={width} l={length} b=0" in decks[0]
    assert {"cb1", "cb2", "cb3"} <= set(capacitors)
    assert "Xrf1 nrf1 0 0 rsil" in decks[0]
    assert resistors["rf2"]["r"] == pytest.approx(1000.0)


# Extracted capacitance

def test_read_capacitance(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt lvb_core B1 E1 C1 C2 VSS\n"
                    "Cw0 B1 E1 3.5e-15\n"
                    "Cw1 B1 VSS 2f\n"
                    "Cw2 b2 VSS 1.5e-15\n"
                    "Cw3 E1 B1 0.5e-15\n"
                    "X1 C1 b2 cap_cmim l=8u w=8u\n"
                    ".ends\n")
    nets, couplings = bench.read_capacitance(path)
    assert nets["B1"] == pytest.approx(2e-15)
    assert nets["B2"] == pytest.approx(1.5e-15)
    assert couplings["B1-E1"] + couplings["E1-B1"] == pytest.approx(4e-15)


def test_read_capacitance_garbled(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("Cw0 B1 E1 three\n")
    with pytest.raises(bench.BenchError, match="not a SPICE number"):
        bench.read_capacitance(path)


@pytest.mark.parametrize("text,value", [("2.5f", 2.5e-15), ("1e-15", 1e-15), ("3meg", 3e6), ("4u", 4e-6)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


# Straps

def tank_admittance(data, index):
    lna = model.Lna(model.parameters_from_dict(data))
    return lna.tank(index, F60).a[0, 1, 0]


def mim(data, name):
    entry = data["capacitors"][name]
    return entry["r"] + 1 / (1j * OMEGA[0] * entry["c"])


def resistor(data, name):
    entry = data["resistors"][name]
    return 1 / (1 / entry["r"] + 1j * OMEGA[0] * entry["c"])


def coil(data, index):
    inductance = model.DESIGN["coils"][f"lc{index + 1}"]
    strap = data["straps"][f"C{index + 1}"]
    return 2 * math.pi * 60e9 * inductance / 15 + 1j * OMEGA[0] * (inductance + strap)


def across(data, index):
    name = str(index + 1)
    capacitance = data["coupling_capacitance"].get(f"C{name}-VC{name}", 0.0)
    return 1 / mim(data, "ct" + name) + 1 / resistor(data, "rs" + name) + 1j * OMEGA[0] * capacitance


def inductance(data, *names):
    return 1j * OMEGA[0] * sum(data["straps"][name] for name in names)


def without_supply_path(data):
    for name in ("rf1", "rf2", "rf3"):
        data["resistors"][name] = {"r": 1e30, "c": 1e-45}
    return data


def test_tank_without_bypass_is_the_series_form():
    # An open bypass leaves the coil across the MIM and loss resistor on their
    # pin, in series with the cold end's straps and the filter MIM
    data = without_supply_path(tt_parameters())
    data["capacitors"]["cb1"]["c"] = 1e-30
    data["net_capacitance"]["VC1"] = 0.0
    data["straps"].update(C1=12e-12, VC1=5e-12, VF1=7e-12, VF1_BAR=1e-12, GIN_G1=2e-12)
    tank = 1 / coil(data, 0) + 1 / (1 / across(data, 0) + inductance(data, "VC1"))
    filter_arm = mim(data, "cd") + inductance(data, "VF1", "VF1_BAR", "GIN_G1")
    expected = 1 / (1 / tank + filter_arm) + 1j * OMEGA[0] * data["net_capacitance"]["C1"]
    print(f"open bypass: tank 1 admittance {expected:.6g} S")
    assert tank_admittance(data, 0) == pytest.approx(expected, rel=1e-9)


def test_tank_with_ideal_bypass():
    # A shorted bypass grounds the pin, so the MIM and loss resistor and the
    # coil are in parallel at the collector, the coil through the pin strap
    # and the filter side by side
    data = without_supply_path(tt_parameters())
    data["capacitors"]["cb2"] = {"c": 1e6, "r": 1e-18}
    data["straps"].update(GT2=0.0, GT2_MESH=0.0)
    filter_arm = mim(data, "cd") + inductance(data, "VF2", "VF2_BAR", "G2")
    cold = 1 / (1 / inductance(data, "VC2") + 1 / filter_arm)
    expected = across(data, 1) + 1 / (coil(data, 1) + cold) + 1j * OMEGA[0] * data["net_capacitance"]["C2"]
    print(f"ideal bypass: tank 2 admittance {expected:.6g} S")
    assert tank_admittance(data, 1) == pytest.approx(expected, rel=1e-9)


def test_tank_by_star_transform():
    # The triangle of MIM and loss resistor, coil and pin strap turned into a
    # star, then the bypass of two MIMs and the pin's wiring on one far end,
    # and the filter strap, the filter MIM and the supply path on the other
    data = tt_parameters()
    omega = OMEGA[0]
    pin_side = 1 / across(data, 0)
    cold_side = coil(data, 0)
    strap = inductance(data, "VC1")
    total = pin_side + cold_side + strap
    bypass = 1 / (2 / mim(data, "cb1") + 1j * omega * data["net_capacitance"]["VC1"])
    others = [resistor(data, name) + mim(data, "cd") for name in ("rf2", "rf3")]
    supply = resistor(data, "rf1") + 1 / (1 / others[0] + 1 / others[1])
    filter_mim = mim(data, "cd") + inductance(data, "GIN_G1")
    filter_arm = inductance(data, "VF1", "VF1_BAR") + 1 / (1 / filter_mim + 1 / supply)
    pin_leg = pin_side * strap / total + bypass
    cold_leg = cold_side * strap / total + filter_arm
    impedance = pin_side * cold_side / total + 1 / (1 / pin_leg + 1 / cold_leg)
    expected = 1 / impedance + 1j * omega * data["net_capacitance"]["C1"]
    print(f"star transform: tank 1 admittance {expected:.6g} S")
    assert tank_admittance(data, 0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("index, names", [(1, ["GIN_G1", "G1_CHANNEL", "G1_G2"]),
                                          (2, ["G2_CHANNEL", "G2_G3"])])
def test_base_returns_under_the_channel(index, names):
    data = tt_parameters()
    lna = model.Lna(model.parameters_from_dict(data))
    series = lna.coupling_network(index, F60).a[0, 0, 1]
    assert series == pytest.approx(mim(data, f"cc{index + 1}") + inductance(data, *names), rel=1e-9)


def test_placed_links_are_straps():
    for table in (model.BYPASS_LINKS, model.FILTER_STRAPS, model.FILTER_RETURNS, model.BASE_RETURNS):
        for names in table:
            assert set(names) <= set(model.STRAPS)


@pytest.mark.parametrize("name", ["VC3", "VF2"])
def test_zero_tank_strap(tmp_path, name):
    data = tt_parameters()
    data["straps"][name] = 0.0
    with pytest.raises(model.ParameterError, match=f"strap {name} must be positive"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_strap_moves_the_gain():
    data = tt_parameters()
    plain = model.Lna(model.parameters_from_dict(data)).s21_db()
    data["straps"]["E1"] = 10e-12
    assert model.Lna(model.parameters_from_dict(data)).s21_db() != pytest.approx(plain, abs=0.1)


@pytest.mark.parametrize("name", ["VC2", "GIN_G1", "G1_CHANNEL", "GT2", "GT2_MESH", "G2_CHANNEL",
                                  "GT3", "GT3_MESH"])
def test_missing_strap(tmp_path, name):
    data = tt_parameters()
    del data["straps"][name]
    with pytest.raises(model.ParameterError, match=f"'straps' has no '{name}'"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_old_return_strap_is_unknown(tmp_path):
    data = tt_parameters()
    data["straps"]["G1"] = 9.925e-12
    with pytest.raises(model.ParameterError, match="straps G1 are not placed"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_unknown_strap(tmp_path):
    data = tt_parameters()
    data["straps"]["B4"] = 1e-12
    with pytest.raises(model.ParameterError, match="straps B4 are not placed"):
        model.load_parameters(write_parameters(tmp_path / "parameters.json", data))


def test_read_straps(tmp_path):
    path = tmp_path / "straps.spice"
    lines = [".subckt lvb_straps A B"]
    for index, name in enumerate(model.STRAPS):
        lines += [f"* {name}: TopMetal2, 10.00 um long, 4.00 um wide", f"L{name} a{index} b{index} {index + 1}.5p"]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    straps = bench.read_straps(path)
    assert straps["RFIN"] == pytest.approx(1.5e-12)
    assert straps["RFOUT"] == pytest.approx((model.STRAPS.index("RFOUT") + 1.5) * 1e-12)


def test_read_scaled_links(tmp_path):
    straps = tmp_path / "straps.spice"
    lines = [f"L{name} a{index} b{index} {index + 1}.5p" for index, name in enumerate(model.STRAPS)
             if name != "G2_G3"]
    straps.write_text("\n".join(lines) + "\n")
    ground = tmp_path / "ground.spice"
    ground.write_text("LG2_G3 G2 G3 {4.25p*scale}\n")
    assert bench.read_straps(straps, ground)["G2_G3"] == pytest.approx(4.25e-12)


def test_read_straps_missing_ground_link(tmp_path):
    straps = tmp_path / "straps.spice"
    lines = [f"L{name} a{index} b{index} {index + 1}.5p" for index, name in enumerate(model.STRAPS)
             if name not in ("GT3", "GT3_MESH")]
    straps.write_text("\n".join(lines) + "\n")
    ground = tmp_path / "ground.spice"
    ground.write_text("LGT3 GT3 gt3_frame {2.379p*scale}\n")
    with pytest.raises(bench.BenchError, match="no strap GT3_MESH"):
        bench.read_straps(straps, ground)


def test_read_straps_missing(tmp_path):
    path = tmp_path / "straps.spice"
    path.write_text(".subckt lvb_straps A B\nLRFIN a b 2p\nLRFIN_DOWN b c 1p\nLINAC c d 2p\n.ends\n")
    with pytest.raises(bench.BenchError, match="no strap B1"):
        bench.read_straps(path)
