#!/usr/bin/env python3
# LugVband gain, noise and compression model

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields

import numpy as np
import skrf
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
Z0 = 50.0
REFERENCE_TEMPERATURE = 290.0
F_CENTER = 60e9

# Drawn sizes and coil values of the design
# The corner bench simulates the kit's capacitor and resistor at each of these
# sizes, so a netlist that departs from them shows up as a model error.
DESIGN = {
    "coils": {"lb": 118e-12, "le": 8.5e-12, "k": 0.7,
              "lc1": 64e-12, "lc2": 100e-12, "lc3": 98e-12,
              "q": 15.0, "f_q": 60e9},
    "units": [8, 3, 3],
    # MIM width and length
    "capacitors": {"cin": (7.85e-6, 7.85e-6), "cc2": (8.2e-6, 8.2e-6), "cc3": (8.2e-6, 8.2e-6),
                   "ct1": (5.9e-6, 5.9e-6), "ct2": (2.5e-6, 2.5e-6), "ct3": (2.9e-6, 2.9e-6),
                   "cb1": (18.3e-6, 18.6e-6), "cb2": (19.2e-6, 18.6e-6), "cb3": (20.4e-6, 18.6e-6),
                   "cout": (3.95e-6, 3.95e-6), "cd": (36e-6, 36e-6)},
    # Equal capacitors in parallel, simulated once at their size
    "parallel": {"cb1": 2},
    "resistors": {"rb1": (0.5e-6, 3.62e-6), "rb2": (0.5e-6, 3.62e-6), "rb3": (0.5e-6, 3.62e-6),
                  "rs1": (1.65e-6, 1.28e-6), "rs2": (0.56e-6, 3.23e-6), "rs3": (0.74e-6, 3.52e-6),
                  "rpd": (1e-6, 3.62e-6), "rf1": (7e-6, 2.8e-6), "rf2": (5e-6, 2e-6), "rf3": (5e-6, 2e-6)},
    # Resistors drawn as a kit device other than rppd
    "resistor_devices": {"rf1": "rsil", "rf2": "rsil", "rf3": "rsil"},
    "pad_capacitance": 25e-15,
}

# Nets whose extracted capacitance the model places, to ground or between them
NETS = ["RFIN", "INAC", "B1", "E1", "C1", "B2", "C2", "B3", "C3", "RFOUT", "VC1", "VC2", "VC3"]
COUPLINGS = {frozenset(pair) for pair in
             [("B1", "E1"), ("B1", "C1"), ("C1", "E1"), ("B2", "C2"), ("B3", "C3"),
              ("C1", "VC1"), ("C2", "VC2"), ("C3", "VC3")]}

# Straps and ground links that the model places
# Each tank sits on its own pin (VC), whose bypass returns to the stage's
# ground, straight to GIN for stage 1 and through the plate (GT) and the mesh
# for stages 2 and 3. The coil's cold end reaches its filter MIM and supply
# resistor through the coil's terminal bar and the filter strap (VF), which
# for stages 2 and 3 holds the return through the mesh (G2, G3). Stage 1's
# filter MIM returns to GIN through G1's plate (GIN_G1). GIN holds Le's cold
# end and the input port's ground. Each stage's base current returns to the
# previous stage's ground under the channel between them. The output port's
# ground reaches stage 3 through G3OUT and G3_GOUT. The join between VSS and
# G1 carries only the supply and bias currents, which the cascade does not
# hold.
STRAPS = ["RFIN", "RFIN_DOWN", "INAC", "B1", "E1",
          "C1", "VC1", "VF1", "VF1_BAR", "GIN_G1", "G1_CHANNEL", "G1_G2",
          "C2", "VC2", "VF2", "VF2_BAR", "G2", "GT2", "GT2_MESH", "G2_CHANNEL", "G2_G3",
          "C3", "VC3", "VF3", "VF3_BAR", "G3", "GT3", "GT3_MESH",
          "RFOUT", "G3OUT", "G3_GOUT"]
UNPLACED = ["VSS_G1"]

# Each stage's bypass links, filter straps, filter return and base return
BYPASS_LINKS = [[], ["GT2", "GT2_MESH"], ["GT3", "GT3_MESH"]]
FILTER_STRAPS = [["VF1_BAR", "VF1"], ["VF2_BAR", "G2", "VF2"], ["VF3_BAR", "G3", "VF3"]]
FILTER_RETURNS = [["GIN_G1"], [], []]
BASE_RETURNS = [[], ["GIN_G1", "G1_CHANNEL", "G1_G2"], ["G2_CHANNEL", "G2_G3"]]

# Position of each stage's device in the list of sections
STAGE_SECTIONS = (1, 4, 7)


class ParameterError(Exception):
    pass


@dataclass
class Hbt:
    units: int
    ic: float
    vce: float
    gm: float
    beta: float
    cpi: float
    cmu: float
    rb: float
    re: float
    tau: float
    go: float
    ccs: float
    knee: float
    breakdown: float
    drive: list
    current_gain: list


@dataclass
class Parameters:
    corner: str
    temp_c: float
    stages: list
    capacitors: dict
    resistors: dict
    net_capacitance: dict
    coupling_capacitance: dict
    straps: dict


# Parameter file

def load_parameters(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a JSON parameter file ({error})")
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: the parameter file must hold one object")
    return parameters_from_dict(data, path)


def parameters_from_dict(data, path="parameters"):
    def need(mapping, key, where):
        if key not in mapping:
            raise ParameterError(f"{path}: {where} has no '{key}'")
        return mapping[key]

    def number(value, where, positive=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {where} is not a finite number")
        if positive and value <= 0:
            raise ParameterError(f"{path}: {where} must be positive, found {value:g}")
        return float(value)

    stages = need(data, "stages", "the file")
    if not isinstance(stages, list) or len(stages) != 3:
        raise ParameterError(f"{path}: 'stages' must list the three stages")
    hbts = []
    for index, stage in enumerate(stages, start=1):
        if not isinstance(stage, dict):
            raise ParameterError(f"{path}: stage {index} is not an object")
        values = {}
        for field in fields(Hbt):
            value = need(stage, field.name, f"stage {index}")
            if field.name == "units":
                if not isinstance(value, int) or value < 1:
                    raise ParameterError(f"{path}: stage {index} units must be a whole number")
                values["units"] = value
            elif field.name in ("drive", "current_gain"):
                if not isinstance(value, list) or len(value) < 2:
                    raise ParameterError(f"{path}: stage {index} {field.name} must list two values or more")
                values[field.name] = [number(item, f"stage {index} {field.name}") for item in value]
            else:
                values[field.name] = number(value, f"stage {index} {field.name}",
                                            positive=field.name not in ("go", "tau"))
        hbt = Hbt(**values)
        if len(hbt.drive) != len(hbt.current_gain):
            raise ParameterError(f"{path}: stage {index} drive and current_gain differ in length")
        if any(later <= earlier for earlier, later in zip(hbt.drive, hbt.drive[1:])):
            raise ParameterError(f"{path}: stage {index} drive must rise")
        hbts.append(hbt)

    def table(key, names, parts):
        entries = need(data, key, "the file")
        if not isinstance(entries, dict):
            raise ParameterError(f"{path}: '{key}' is not an object")
        result = {}
        for name in names:
            entry = need(entries, name, f"'{key}'")
            if not isinstance(entry, dict):
                raise ParameterError(f"{path}: {key} {name} is not an object")
            result[name] = {part: number(need(entry, part, f"{key} {name}"), f"{key} {name} {part}")
                            for part in parts}
        return result

    capacitors = table("capacitors", DESIGN["capacitors"], ("c", "r"))
    resistors = table("resistors", DESIGN["resistors"], ("r", "c"))

    def non_negative(key, names, label):
        entries = need(data, key, "the file")
        if not isinstance(entries, dict):
            raise ParameterError(f"{path}: '{key}' is not an object")
        values = {}
        for name in names:
            value = number(need(entries, name, f"'{key}'"), f"{label} {name}", positive=False)
            if value < 0:
                raise ParameterError(f"{path}: {label} {name} is negative")
            values[name] = value
        return entries, values

    # Every named net is written, with zero where the netlist has no wiring
    _, net_capacitance = non_negative("net_capacitance", NETS, "net_capacitance")
    couplings = need(data, "coupling_capacitance", "the file")
    if not isinstance(couplings, dict):
        raise ParameterError(f"{path}: 'coupling_capacitance' is not an object")
    coupling_capacitance = {}
    for key, value in couplings.items():
        if frozenset(key.split("-")) not in COUPLINGS:
            raise ParameterError(f"{path}: coupling_capacitance {key} is not a pair that the model places")
        coupling_capacitance[key] = number(value, f"coupling_capacitance {key}", positive=False)

    straps, strap_inductance = non_negative("straps", STRAPS, "strap")
    unknown = sorted(set(straps) - set(STRAPS) - set(UNPLACED))
    if unknown:
        raise ParameterError(f"{path}: straps {', '.join(unknown)} are not placed by the model")

    # Reject a tank strap of zero, which the tank takes as an admittance
    for name in ("VC1", "VC2", "VC3", "VF1", "VF2", "VF3"):
        if strap_inductance[name] == 0:
            raise ParameterError(f"{path}: strap {name} must be positive, as the tank takes its admittance")

    corner = need(data, "corner", "the file")
    temp_c = number(need(data, "temp_c", "the file"), "temp_c", positive=False)
    return Parameters(str(corner), temp_c, hbts, capacitors, resistors,
                      net_capacitance, coupling_capacitance, strap_inductance)


# Small-signal elements

def coil_impedance(inductance, omega):
    coils = DESIGN["coils"]
    resistance = 2 * math.pi * coils["f_q"] * inductance / coils["q"]
    return resistance + 1j * omega * inductance


def capacitor_impedance(entry, omega):
    return entry["r"] + 1 / (1j * omega * entry["c"])


def resistor_admittance(entry, omega):
    return 1 / entry["r"] + 1j * omega * entry["c"]


def coupling(parameters, first, second):
    pair = parameters.coupling_capacitance
    return pair.get(f"{first}-{second}", 0.0) + pair.get(f"{second}-{first}", 0.0)


def hbt_y(hbt, omega, scale=1.0):
    # Hybrid-pi between the internal nodes
    # scale is the stage's describing function, applied to the transfer
    # current and the base current alike.
    gm = hbt.gm * scale
    gpi = gm / hbt.beta
    internal = np.zeros((len(omega), 2, 2), dtype=complex)
    internal[:, 0, 0] = gpi + 1j * omega * (hbt.cpi + hbt.cmu)
    internal[:, 0, 1] = -1j * omega * hbt.cmu
    internal[:, 1, 0] = gm * np.exp(-1j * omega * hbt.tau) - 1j * omega * hbt.cmu
    internal[:, 1, 1] = hbt.go + 1j * omega * hbt.cmu

    # Base and emitter resistance in series
    impedance = np.linalg.inv(internal)
    impedance[:, 0, 0] += hbt.rb + hbt.re
    impedance[:, 0, 1] += hbt.re
    impedance[:, 1, 0] += hbt.re
    impedance[:, 1, 1] += hbt.re
    admittance = np.linalg.inv(impedance)

    # Collector to substrate
    admittance[:, 1, 1] += 1j * omega * hbt.ccs
    return admittance, internal, impedance


def hbt_noise_z(hbt, temp_k, omega):
    # Shot noise at the internal nodes, thermal noise of rb and re
    _, internal, _ = hbt_y(hbt, omega)
    internal_z = np.linalg.inv(internal)
    shot = np.zeros((len(omega), 2, 2), dtype=complex)
    shot[:, 0, 0] = 2 * CHARGE * hbt.ic / hbt.beta
    shot[:, 1, 1] = 2 * CHARGE * hbt.ic
    noise = internal_z @ shot @ np.conj(internal_z.transpose(0, 2, 1))
    thermal = 4 * BOLTZMANN * temp_k
    noise[:, 0, 0] += thermal * (hbt.rb + hbt.re)
    noise[:, 0, 1] += thermal * hbt.re
    noise[:, 1, 0] += thermal * hbt.re
    noise[:, 1, 1] += thermal * hbt.re
    return noise


def links(straps, names):
    return sum(straps[name] for name in names)


def driving_admittance(branches):
    # Admittance into node 0 with the other nodes eliminated, at each frequency
    # Each branch is its two nodes, None standing for the ground, and its admittance.
    size = 1 + max(max(first, second or 0) for first, second, _ in branches)
    points = len(branches[0][2])
    nodal = np.zeros((points, size, size), dtype=complex)
    for first, second, admittance in branches:
        nodal[:, first, first] += admittance
        if second is not None:
            nodal[:, second, second] += admittance
            nodal[:, first, second] -= admittance
            nodal[:, second, first] -= admittance
    inner = np.linalg.solve(nodal[:, 1:, 1:], nodal[:, 1:, :1])
    return nodal[:, 0, 0] - (nodal[:, :1, 1:] @ inner)[:, 0, 0]


def add_pi_capacitance(admittance, omega, base_emitter, base_collector, collector_emitter):
    admittance = admittance.copy()
    admittance[:, 0, 0] += 1j * omega * (base_emitter + base_collector)
    admittance[:, 0, 1] -= 1j * omega * base_collector
    admittance[:, 1, 0] -= 1j * omega * base_collector
    admittance[:, 1, 1] += 1j * omega * (base_collector + collector_emitter)
    return admittance


# Two-ports in ABCD form with their noise correlation

def series_abcd(impedance):
    abcd = np.zeros((len(impedance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 0, 1] = impedance
    abcd[:, 1, 1] = 1
    return abcd


def shunt_abcd(admittance):
    abcd = np.zeros((len(admittance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 0] = admittance
    abcd[:, 1, 1] = 1
    return abcd


def y_to_abcd(y):
    abcd = np.empty_like(y)
    abcd[:, 0, 0] = -y[:, 1, 1] / y[:, 1, 0]
    abcd[:, 0, 1] = -1 / y[:, 1, 0]
    abcd[:, 1, 0] = -(y[:, 0, 0] * y[:, 1, 1] - y[:, 0, 1] * y[:, 1, 0]) / y[:, 1, 0]
    abcd[:, 1, 1] = -y[:, 0, 0] / y[:, 1, 0]
    return abcd


def noise_z_to_abcd(abcd, noise_z):
    transform = np.zeros_like(abcd)
    transform[:, 0, 0] = 1
    transform[:, 0, 1] = -abcd[:, 0, 0]
    transform[:, 1, 1] = -abcd[:, 1, 0]
    return transform @ noise_z @ np.conj(transform.transpose(0, 2, 1))


def network(frequency, abcd, noise_abcd, name):
    result = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z0), z0=Z0, name=name)
    result.noise = noise_abcd
    result.noise_freq = frequency
    return result


def shunt_network(frequency, admittance, temp_k, name):
    abcd = shunt_abcd(admittance)
    noise = np.zeros_like(abcd)
    noise[:, 1, 1] = 4 * BOLTZMANN * temp_k * admittance.real
    return network(frequency, abcd, noise, name)


def series_network(frequency, impedance, temp_k, name):
    abcd = series_abcd(impedance)
    noise = np.zeros_like(abcd)
    noise[:, 0, 0] = 4 * BOLTZMANN * temp_k * impedance.real
    return network(frequency, abcd, noise, name)


# Stages

class Lna:
    def __init__(self, parameters):
        self.parameters = parameters
        self.temp_k = parameters.temp_c + 273.15

    def stage_y(self, index, omega, scale=1.0):
        # Device with the extracted capacitance between its own terminals
        hbt = self.parameters.stages[index]
        base = ["B1", "B2", "B3"][index]
        collector = ["C1", "C2", "C3"][index]
        emitter = "E1" if index == 0 else "VSS"
        admittance, _, _ = hbt_y(hbt, omega, scale)
        return add_pi_capacitance(admittance, omega,
                                  coupling(self.parameters, base, emitter),
                                  coupling(self.parameters, base, collector),
                                  coupling(self.parameters, collector, emitter))

    def input_stage_z(self, omega, scale=1.0):
        # Transformer feedback added in series to the device
        # Dots at INAC and E1: the base current and the emitter current both
        # enter a dotted end, so the mutual term adds in the input loop.
        coils = DESIGN["coils"]
        mutual = coils["k"] * math.sqrt(coils["lb"] * coils["le"])
        straps = self.parameters.straps
        z_base = coil_impedance(coils["lb"], omega) + 1j * omega * (straps["INAC"] + straps["B1"])
        z_emitter = coil_impedance(coils["le"], omega) + 1j * omega * straps["E1"]
        z_mutual = 1j * omega * mutual

        # Base bias resistor and base capacitance to ground taken at the device input
        admittance = self.stage_y(0, omega, scale)
        admittance[:, 0, 0] += resistor_admittance(self.parameters.resistors["rb1"], omega)
        admittance[:, 0, 0] += 1j * omega * self.parameters.net_capacitance["B1"]
        device_z = np.linalg.inv(admittance)

        feedback = np.zeros_like(device_z)
        feedback[:, 0, 0] = z_base + z_emitter + 2 * z_mutual
        feedback[:, 0, 1] = z_emitter + z_mutual
        feedback[:, 1, 0] = z_emitter + z_mutual
        feedback[:, 1, 1] = z_emitter
        return device_z + feedback, device_z, feedback

    def input_stage(self, frequency):
        omega = 2 * np.pi * frequency.f
        hbt = self.parameters.stages[0]
        impedance, device_z, feedback = self.input_stage_z(omega)

        # Noise of the device, the bias resistor and the coil losses
        noise_device = hbt_noise_z(hbt, self.temp_k, omega)
        noise_bias = np.zeros_like(noise_device)
        noise_bias[:, 0, 0] = 4 * BOLTZMANN * self.temp_k * resistor_admittance(
            self.parameters.resistors["rb1"], omega).real
        noise_device = noise_device + device_z @ noise_bias @ np.conj(device_z.transpose(0, 2, 1))
        noise_z = noise_device + 4 * BOLTZMANN * self.temp_k * feedback.real

        abcd = skrf.network.z2a(impedance)
        return network(frequency, abcd, noise_z_to_abcd(abcd, noise_z), "stage 1")

    def gain_stage(self, index, frequency):
        omega = 2 * np.pi * frequency.f
        hbt = self.parameters.stages[index]
        admittance = self.stage_y(index, omega)
        abcd = y_to_abcd(admittance)
        noise_z = hbt_noise_z(hbt, self.temp_k, omega)
        return network(frequency, abcd, noise_z_to_abcd(abcd, noise_z), f"stage {index + 1}")

    def tank(self, index, frequency):
        # Collector tank and its cold end as one shunt at the collector
        omega = 2 * np.pi * frequency.f
        name = str(index + 1)
        parameters = self.parameters
        straps = parameters.straps
        capacitors = parameters.capacitors
        collector, pin, cold, supply = 0, 1, 2, 3

        # Put the tank capacitor, loss resistor and their wiring between collector and pin
        across = (1 / capacitor_impedance(capacitors["ct" + name], omega)
                  + resistor_admittance(parameters.resistors["rs" + name], omega)
                  + 1j * omega * coupling(parameters, "C" + name, "VC" + name))
        coil = coil_impedance(DESIGN["coils"]["lc" + name], omega) + 1j * omega * straps["C" + name]
        pin_strap = 1j * omega * straps["VC" + name]

        # Return the bypass from the pin to the stage's ground
        count = DESIGN["parallel"].get("cb" + name, 1)
        bypass = (capacitor_impedance(capacitors["cb" + name], omega) / count
                  + 1j * omega * links(straps, BYPASS_LINKS[index]))
        pin_wiring = 1j * omega * parameters.net_capacitance["VC" + name]

        # Lead the cold end to the filter MIM and the supply resistor
        filter_strap = 1j * omega * links(straps, FILTER_STRAPS[index])
        filter_mim = (capacitor_impedance(capacitors["cd"], omega)
                      + 1j * omega * links(straps, FILTER_RETURNS[index]))

        # Reduce to the collector and add its wiring
        branches = [(collector, pin, across), (collector, cold, 1 / coil), (pin, cold, 1 / pin_strap),
                    (pin, None, 1 / bypass + pin_wiring), (cold, supply, 1 / filter_strap),
                    (supply, None, 1 / filter_mim), (supply, None, 1 / self.supply_path(index, omega))]
        admittance = driving_admittance(branches) + 1j * omega * parameters.net_capacitance["C" + name]
        return shunt_network(frequency, admittance, self.temp_k, "tank " + name)

    def supply_path(self, index, omega):
        # Filter resistor to VDD and on through the other two filters
        # VDD joins the three filter resistors, and their few ohms damp the
        # resonance of the bypass and the filter MIM below the band. The
        # cascade takes the other two filter MIMs as grounded.
        resistors = self.parameters.resistors
        mim = capacitor_impedance(self.parameters.capacitors["cd"], omega)
        others = [1 / resistor_admittance(resistors[f"rf{other + 1}"], omega) + mim
                  for other in range(3) if other != index]
        own = 1 / resistor_admittance(resistors[f"rf{index + 1}"], omega)
        return own + 1 / (1 / others[0] + 1 / others[1])

    def coupling_network(self, index, frequency):
        # Series capacitor into the next base and the return to the previous
        # stage's ground, then bias resistor and base wiring
        omega = 2 * np.pi * frequency.f
        name = str(index + 1)
        join = links(self.parameters.straps, BASE_RETURNS[index])
        series = capacitor_impedance(self.parameters.capacitors["cc" + name], omega) + 1j * omega * join
        shunt = (resistor_admittance(self.parameters.resistors["rb" + name], omega)
                 + 1j * omega * self.parameters.net_capacitance["B" + name])
        result = (series_network(frequency, series, self.temp_k, "cc" + name)
                  ** shunt_network(frequency, shunt, self.temp_k, "rb" + name))
        result.name = "coupling " + name
        return result

    def input_network(self, frequency):
        omega = 2 * np.pi * frequency.f
        pad = DESIGN["pad_capacitance"]
        lead = 1j * omega * (self.parameters.straps["RFIN"] + self.parameters.straps["RFIN_DOWN"])
        wiring = 1j * omega * self.parameters.net_capacitance["RFIN"]
        series = capacitor_impedance(self.parameters.capacitors["cin"], omega)
        shunt = 1j * omega * self.parameters.net_capacitance["INAC"]
        result = (shunt_network(frequency, 1j * omega * pad, self.temp_k, "pad")
                  ** series_network(frequency, lead, self.temp_k, "rfin lead")
                  ** shunt_network(frequency, wiring, self.temp_k, "rfin wiring")
                  ** series_network(frequency, series, self.temp_k, "cin")
                  ** shunt_network(frequency, shunt, self.temp_k, "inac"))
        result.name = "input"
        return result

    def output_network(self, frequency):
        omega = 2 * np.pi * frequency.f
        series = capacitor_impedance(self.parameters.capacitors["cout"], omega)
        shunt = (resistor_admittance(self.parameters.resistors["rpd"], omega)
                 + 1j * omega * self.parameters.net_capacitance["RFOUT"])
        straps = self.parameters.straps
        strap = 1j * omega * (straps["RFOUT"] + straps["G3OUT"] + straps["G3_GOUT"])
        result = (series_network(frequency, series, self.temp_k, "cout")
                  ** shunt_network(frequency, shunt, self.temp_k, "rpd")
                  ** series_network(frequency, strap, self.temp_k, "strap"))
        result.name = "output"
        return result

    def sections(self, frequency):
        # Input network, then stage and collector tank three times
        return [
            self.input_network(frequency),
            self.input_stage(frequency), self.tank(0, frequency),
            self.coupling_network(1, frequency),
            self.gain_stage(1, frequency), self.tank(1, frequency),
            self.coupling_network(2, frequency),
            self.gain_stage(2, frequency), self.tank(2, frequency),
            self.output_network(frequency),
        ]

    def network(self, frequency):
        return cascade(self.sections(frequency))

    def s21_db(self, f=F_CENTER):
        frequency = skrf.Frequency.from_f([f], unit="hz")
        return float(20 * np.log10(abs(self.network(frequency).s[0, 1, 0])))

    def nf_db(self, f=F_CENTER):
        frequency = skrf.Frequency.from_f([f], unit="hz")
        return float(10 * np.log10(noise_factor(self.network(frequency), Z0)))

    def noise_budget(self, f=F_CENTER):
        # Each section's noise factor and available gain at the impedance that drives it
        frequency = skrf.Frequency.from_f([f], unit="hz")
        sections = self.sections(frequency)
        budget = []
        source = Z0
        for section in sections:
            budget.append((section.name, noise_factor(section, source), available_gain(section, source)))
            source = output_impedance(section.a[0], source)
        return budget

    # Compression

    def compression(self, f=F_CENTER):
        return Compression(self, f)

    def gain_compression_db(self, pin_dbm, f=F_CENTER):
        compression = self.compression(f)
        return np.array([compression.compression_db(level) for level in np.atleast_1d(pin_dbm)]).reshape(
            np.shape(pin_dbm))

    def ip1db_dbm(self, f=F_CENTER):
        return self.compression(f).input_p1db_dbm()


class Compression:
    # Single-tone solution of the cascade with each stage's describing function
    # The passive sections are fixed. Each stage's transfer current is scaled
    # by its current gain under drive and by its collector limits, found from
    # the input towards the output until the scales settle.

    ITERATIONS = 500
    TOLERANCE = 1e-9

    def __init__(self, lna, f=F_CENTER):
        self.lna = lna
        self.omega = np.array([2 * np.pi * f])
        frequency = skrf.Frequency.from_f([f], unit="hz")
        self.abcds = [section.a[0] for section in lna.sections(frequency)]
        self.stages = lna.parameters.stages
        for index, hbt in enumerate(self.stages, start=1):
            if not hbt.knee < hbt.vce < hbt.breakdown:
                raise ParameterError(f"stage {index}: vce {hbt.vce:.3f} V lies outside its knee "
                                     f"({hbt.knee:.3f} V) and breakdown ({hbt.breakdown:.3f} V)")
        self.small_signal_db = self.solve(1e-9)["gain_db"]

    def stage_abcd(self, index, scale):
        if index == 0:
            impedance, _, _ = self.lna.input_stage_z(self.omega, scale)
            return skrf.network.z2a(impedance)[0]
        return y_to_abcd(self.lna.stage_y(index, self.omega, scale))[0]

    def states(self, scales):
        # Voltage and current at every section boundary for 1 V of source EMF
        abcds = list(self.abcds)
        for index, position in enumerate(STAGE_SECTIONS):
            abcds[position] = self.stage_abcd(index, scales[index])
        state = np.array([Z0, 1.0], dtype=complex)
        states = [state]
        for abcd in reversed(abcds):
            state = abcd @ state
            states.append(state)
        states.reverse()
        emf = states[0][0] + Z0 * states[0][1]
        return [state / emf for state in states]

    def device_amplitudes(self, index, states, scale):
        # Base current and collector voltage of a stage's device per volt of EMF
        position = STAGE_SECTIONS[index]
        if index == 0:
            _, device_z, _ = self.lna.input_stage_z(self.omega, scale)
            terminals = device_z[0] @ np.array([states[position][1], -states[position + 1][1]])
        else:
            terminals = np.array([states[position][0], states[position + 1][0]])
        _, _, impedance = hbt_y(self.stages[index], self.omega, scale)
        current = np.linalg.solve(impedance[0], terminals)
        return abs(current[0]), abs(terminals[1])

    def collector_swing(self, index, scales, emf):
        # Collector amplitude of one stage with these scales
        states = self.states(scales)
        return emf * self.device_amplitudes(index, states, scales[index])[1]

    def stage_scale(self, index, scales, emf):
        # Current gain under drive, then the knee and breakdown limits
        # A clipped collector keeps the fundamental of the clipped sine, so
        # the scale is lowered until the swing comes down to it.
        hbt = self.stages[index]
        base, _ = self.device_amplitudes(index, self.states(scales), scales[index])
        gain = current_gain_function(hbt, emf * base)
        trial = list(scales)
        trial[index] = gain
        unclipped = self.collector_swing(index, trial, emf)
        limited = clip_function(unclipped, hbt.vce - hbt.knee, hbt.breakdown - hbt.vce) * unclipped
        if limited >= unclipped:
            return gain, unclipped

        def excess(scale):
            trial[index] = scale
            return self.collector_swing(index, trial, emf) - limited

        # A swing that the stage's feedthrough alone exceeds leaves the device off
        floor = 1e-9 * gain
        if excess(floor) >= 0:
            return floor, unclipped
        return brentq(excess, floor, gain, xtol=1e-12 * gain), unclipped

    def solve(self, emf, scales=None):
        # Fixed point of the three scales at one source EMF
        scales = [1.0, 1.0, 1.0] if scales is None else list(scales)
        for _ in range(self.ITERATIONS):
            change = 0.0
            for index in range(3):
                target, _ = self.stage_scale(index, scales, emf)
                change = max(change, abs(target - scales[index]))
                scales[index] = target
            if change < self.TOLERANCE:
                break
        else:
            raise ParameterError(f"the large-signal solution did not settle at {emf:g} V of EMF")

        # Output power and each collector's swing at the solution
        states = self.states(scales)
        swings = []
        for index, hbt in enumerate(self.stages):
            _, unclipped = self.stage_scale(index, scales, emf)
            swings.append((hbt.vce - min(unclipped, hbt.vce - hbt.knee),
                           hbt.vce + min(unclipped, hbt.breakdown - hbt.vce)))
        gain = 4 * abs(states[-1][0]) ** 2
        return {"scales": scales, "gain_db": float(10 * np.log10(gain)), "collector_range": swings,
                "output_dbm": float(10 * np.log10(gain * emf**2 / (8 * Z0) / 1e-3))}

    def compression_db(self, pin_dbm):
        return self.solve(source_emf(pin_dbm))["gain_db"] - self.small_signal_db

    def input_p1db_dbm(self, low=-60.0, high=20.0, step=1.0):
        # Step up to the first level past 1 dB, then bisect inside that step
        level = low
        scales = None
        while level <= high:
            result = self.solve(source_emf(level), scales)
            if result["gain_db"] - self.small_signal_db <= -1:
                break
            scales = result["scales"]
            level += step
        else:
            raise ParameterError(f"the gain falls by less than 1 dB up to {high:g} dBm")
        if level == low:
            raise ParameterError(f"the gain has fallen by 1 dB already at {low:g} dBm")
        below, above = level - step, level
        for _ in range(40):
            middle = 0.5 * (below + above)
            if self.solve(source_emf(middle), scales)["gain_db"] - self.small_signal_db > -1:
                below = middle
            else:
                above = middle
        return 0.5 * (below + above)


def source_emf(pin_dbm):
    # Peak EMF of a 50 ohm source with pin_dbm of available power
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def current_gain_function(hbt, base_current):
    # Fundamental current gain of the lone device at this base current, over its small-signal gain
    # The table comes from the device driven through its own base feed, so the
    # rise of the average current and the device's high-current charge are in
    # it. Past the table the last segment is extended as a power law.
    drive, gain = hbt.drive, hbt.current_gain
    if base_current <= drive[-1]:
        return float(np.interp(base_current, drive, gain)) / gain[0]
    slope = math.log(gain[-1] / gain[-2]) / math.log(drive[-1] / drive[-2])
    return gain[-1] * (base_current / drive[-1]) ** slope / gain[0]


def limiter(ratio):
    # Fundamental of a sine clipped symmetrically at ratio of its amplitude
    if ratio >= 1:
        return 1.0
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio**2))


def clip_function(amplitude, low, high):
    # Fundamental of a sine clipped at -low and +high, over the sine's
    if amplitude <= 0:
        return 1.0
    return 0.5 * (limiter(low / amplitude) + limiter(high / amplitude))


def cascade(sections):
    result = sections[0]
    for section in sections[1:]:
        result = result ** section
    return result


def noise_factor(section, source):
    # Source EMF noise against the section's input noise voltage and current
    correlation = section.noise[0]
    added = (correlation[0, 0] + correlation[1, 1] * abs(source) ** 2
             + 2 * (correlation[0, 1] * np.conj(source)).real)
    return float(1 + added.real / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * source.real))


def model_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def output_impedance(abcd, source):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (d * source + b) / (c * source + a)


def available_gain(section, source):
    # Available power at the output over available power of the source
    a, b, c, d = section.a[0, 0, 0], section.a[0, 0, 1], section.a[0, 1, 0], section.a[0, 1, 1]
    z_out = output_impedance(section.a[0], source)
    open_voltage = 1 / (a + c * source)
    return float(abs(open_voltage) ** 2 * source.real / z_out.real) if z_out.real > 0 else math.inf


def friis(stages):
    # Noise factor of a cascade from (noise factor, available gain) pairs
    total = 0.0
    gain = 1.0
    for index, (factor, available_gain) in enumerate(stages):
        total += factor if index == 0 else (factor - 1) / gain
        gain *= available_gain
    return total


def print_figures(figures, program):
    # Print nothing unless every figure is a number
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="LugVband model figures from a parameter file")
    parser.add_argument("parameters")
    args = parser.parse_args(argv)
    try:
        lna = Lna(load_parameters(args.parameters))
        figures = {"s21_db": lna.s21_db(), "nf_db": lna.nf_db(), "ip1db_dbm": lna.ip1db_dbm()}
    except ParameterError as error:
        print(f"lvb_model: error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "lvb_model")


if __name__ == "__main__":
    sys.exit(main())
