#!/usr/bin/env python3
# LugVband model parameters at one corner

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lvb_model  # noqa: E402
import p1db  # noqa: E402
from rfmeas import InputError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TONE_BENCH = ROOT / "benches" / "p1db.sp"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
SWEEP = (40e9, 80e9, 41)
DEVICE_SWEEP = (20e9, 100e9, 17)

# Extracted net names that differ from the model's
NET_ALIASES = {"b2": "B2", "b3": "B3", "xg2.b": "B2", "xg3.b": "B3"}

LNA_DECK = """* LugVband model bench, whole LNA
.include {header}
.include {netlist}
.include {root}/spice/lvb_coil.spice
.include {root}/spice/lvb_xfmr.spice
.include {root}/spice/lvb_straps.spice
.include {root}/spice/lvb_ground.spice
.include {root}/spice/lvb_lna.spice

* supply and mode pin as in the S-parameter bench
Vdd vdd_src 0 dc {{vdd}}
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2
Vhg hg_src 0 dc {{vdd}}
Rhg hg_src HG 1k

* ports and pad
V1 IN GIN dc 0 ac 1 portnum=1 z0=50
Cpad IN GIN 25f
V2 OUT GOUT dc 0 ac 0 portnum=2 z0=50

xcore VDD 0 HG RFIN RFOUT INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 GIN G1 G2 G3 GOUT GT2 GT3 lvb_core
xcoils RFIN INAC B1 E1 C1 C2 C3 VC1 VC2 VC3 VF1 VF2 VF3 RFOUT IN OUT GIN lvb_coils
xground GIN G1 G2 G3 GOUT GT2 GT3 0 lvb_ground scale=1

.control
set num_threads=1
op
let bias_idd = i(Vdd)
let bias_v_b1 = v(B1)
let bias_v_e1 = v(E1)
let bias_v_c1 = v(C1)
let bias_v_c2 = v(C2)
let bias_v_c3 = v(C3)
let bias_v_vc1 = v(VC1)
let bias_v_vc2 = v(VC2)
let bias_v_vc3 = v(VC3)
let bias_i_lc1 = @r.xcoils.xlc1.r1[i]
let bias_i_lc2 = @r.xcoils.xlc2.r1[i]
let bias_i_lc3 = @r.xcoils.xlc3.r1[i]
print bias_idd bias_v_b1 bias_v_e1 bias_v_c1 bias_v_c2 bias_v_c3
print bias_v_vc1 bias_v_vc2 bias_v_vc3 bias_i_lc1 bias_i_lc2 bias_i_lc3
sp lin {points} {start} {stop}
let Rbase = 50
wrs2p lna.s2p
.endc
.end
"""

DEVICE_DECK = """* LugVband model bench, stage {stage} device
.include {header}

* bias tees and ports
Vcc cc 0 dc {vce}
Lc cc c 1u
Vbb bb 0 dc 0.8
Lb bb b 1u
V1 p1 0 dc 0 ac 1 portnum=1 z0=50
Cb p1 b 1u
V2 p2 0 dc 0 ac 0 portnum=2 z0=50
Cc p2 c 1u

{devices}

.control
set num_threads=1

* base voltage that gives the stage's collector current
dc Vbb 0.6 1.0 0.25m
let ic = -i(Vcc)
meas dc vbias find v(bb) when ic={ic}
alter vbb dc = $&vbias
op
let device_ic = -i(Vcc)
let device_gm = @q.xq1.qnpn13g2[gm]
let device_gpi = @q.xq1.qnpn13g2[gpi]
print device_ic device_gm device_gpi
sp lin {points} {start} {stop}
let Rbase = 50
wrs2p device.s2p
.endc
.end
"""

LIMITS_DECK = """* LugVband model bench, stage {stage} output curve
.include {header}
.param vbias=0.8

* isothermal device, base held at the voltage of the stage's current
* A 60 GHz swing is far faster than the devices' thermal time constant, so
* self-heating is left out of the output curve.
Vcc c 0 dc {vce}
Vbb b 0 dc {{vbias}}
{devices}

.control
set num_threads=1
dc Vbb 0.6 1.0 0.25m
let ic = -i(Vcc)
meas dc vb find v(b) when ic={ic}
alterparam vbias = $&vb
reset

* knee at 90 % and breakdown at 110 % of the current at the bias
dc Vcc 0 5 2m
let ic = -i(Vcc)
meas dc ibias find ic at={vce}
let low = 0.9 * ibias
let high = 1.1 * ibias
meas dc knee find v(c) when ic=low rise=1
meas dc breakdown find v(c) when ic=high rise=1
let limit_knee = knee
let limit_breakdown = breakdown
print limit_knee limit_breakdown
.endc
.end
"""

DRIVE_DECK = """* LugVband model bench, stage {stage} current gain under drive
.include {header}
.param vbias=0.8 amp=0

* base fed through the stage's bias resistor, collector held for RF
Vcc cc 0 dc {vce}
Lc cc c 10n
Cshort c short 10p
Vshort short 0 dc 0
Vbb bb 0 dc {{vbias}}
Rfeed bb b {feed}
Cdrive b drive 10p
Vdrive drive source dc 0
Idrive 0 source dc 0 sin(0 {{amp}} 60e9 0)
* DC path for the drive, which Cdrive otherwise leaves floating
* A floating node made the operating point singular, and at ff_hot the DC
* sweep of stage 2 then failed outright.
Rdrive source 0 1g
{devices}

.control
set num_threads=1
dc Vbb 0.6 1.3 0.5m
let ic = -i(Vcc)
meas dc vb find v(bb) when ic={ic}
alterparam vbias = $&vb

* fundamental collector and drive currents over 1 to 1.5 ns at each level
foreach level {levels}
  alterparam amp = $level
  reset
  tran 0.2p 1.5n 0 0.2p
  linearize
  let w = 2 * pi * 60e9
  let window = time ge 1e-9
  let weight = mean(window)
  let ic_cos = 2 * mean(window * i(Vshort) * cos(w * time)) / weight
  let ic_sin = 2 * mean(window * i(Vshort) * sin(w * time)) / weight
  let ib_cos = 2 * mean(window * i(Vdrive) * cos(w * time)) / weight
  let ib_sin = 2 * mean(window * i(Vdrive) * sin(w * time)) / weight
  let ib_amp = sqrt(ib_cos * ib_cos + ib_sin * ib_sin)
  let ic_amp = sqrt(ic_cos * ic_cos + ic_sin * ic_sin)
  echo "drive_level $&ib_amp $&ic_amp"
end
.endc
.end
"""

# Base current amplitudes of the drive deck, over the stage's collector current
DRIVE_LEVELS = (0.02, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)

PASSIVE_DECK = """* LugVband model bench, kit passives at 60 GHz
.include {header}
{elements}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
{prints}
.endc
.end
"""


class BenchError(Exception):
    pass


def log(message):
    print(f"model bench: {message}", file=sys.stderr)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi" / name
        if not path.exists():
            raise BenchError(f"{path}: no such OSDI file")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log(f"running {name}.sp")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Simulation interrupted", text,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return text


def echoed(text, tag, names):
    values = {}
    for match in re.finditer(rf"^{tag}_(\w+) = (\S+)", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"'{match.group(0)}' is not a number")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkg]?)", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
             "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def read_capacitance(path):
    # Wiring capacitance of the extracted core by named net
    nets = {name: 0.0 for name in lvb_model.NETS}
    couplings = {}
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) < 4 or not tokens[0].upper().startswith("C"):
            continue
        ends = [NET_ALIASES.get(token, token) for token in tokens[1:3]]
        value = spice_number(tokens[3])
        if frozenset(ends) in lvb_model.COUPLINGS:
            key = "-".join(ends)
            couplings[key] = couplings.get(key, 0.0) + value
            continue
        for end in ends:
            if end in nets:
                nets[end] += value
    return nets, couplings


def read_straps(*paths):
    # Strap and ground link inductors by name, at the scale of one
    straps = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            tokens = line.split()
            if len(tokens) == 4 and tokens[0].upper().startswith("L"):
                value = re.fullmatch(r"\{(\S+)\*scale\}", tokens[3])
                straps[tokens[0][1:].upper()] = spice_number(value.group(1) if value else tokens[3])
    missing = [name for name in lvb_model.STRAPS if name not in straps]
    if missing:
        raise BenchError(f"{', '.join(map(str, paths))}: no strap {', '.join(missing)}")
    return straps


def passives(folder, header, frequency):
    elements = []
    prints = []
    for name, (width, length) in lvb_model.DESIGN["capacitors"].items():
        elements.append(f"V{name} n{name} 0 dc 0 ac 1\nX{name} n{name} 0 cap_cmim w={width} l={length}")
        prints.append(name)
    for name, (width, length) in lvb_model.DESIGN["resistors"].items():
        device = lvb_model.DESIGN["resistor_devices"].get(name, "rppd")
        elements.append(f"V{name} n{name} 0 dc 0 ac 1\nX{name} n{name} 0 0 {device} w={width} l={length} b=0")
        prints.append(name)
    lines = []
    for name in prints:
        lines += [f"let passive_{name} = real(i(V{name}))", f"let passive_{name}_im = imag(i(V{name}))",
                  f"print passive_{name} passive_{name}_im"]
    text = ngspice(folder, "passives", PASSIVE_DECK.format(
        header=header, elements="\n".join(elements), frequency=frequency, prints="\n".join(lines)))
    values = echoed(text, "passive", prints + [name + "_im" for name in prints])

    # Current into the element for 1 V is its admittance; the source sign is negative
    omega = 2 * math.pi * frequency
    capacitors, resistors = {}, {}
    for name in lvb_model.DESIGN["capacitors"]:
        impedance = 1 / -(values[name] + 1j * values[name + "_im"])
        capacitors[name] = {"c": -1 / (omega * impedance.imag), "r": impedance.real}
    for name in lvb_model.DESIGN["resistors"]:
        admittance = -(values[name] + 1j * values[name + "_im"])
        resistors[name] = {"r": 1 / admittance.real, "c": admittance.imag / omega}
    for kind, table in (("capacitor", capacitors), ("resistor", resistors)):
        for name, entry in table.items():
            if not all(value > 0 for value in entry.values()):
                raise BenchError(f"{kind} {name}: series or parallel part not positive ({entry})")
    return capacitors, resistors


def fit_hbt(path, units, ic, vce, gm, gpi, limits):
    # Hybrid-pi at the bias: gm and beta from the operating point, the rest fitted
    device = skrf.Network(str(path))
    omega = 2 * np.pi * device.f
    measured = device.y
    scale = np.abs(measured).mean(axis=0)
    names = ["rb", "re", "cpi", "cmu", "tau", "go", "ccs"]
    start = np.log([20 / units * 3, 30 / units, 8e-15 * units, 2e-15 * units, 0.2e-12,
                    3e-5 * units, 0.7e-15 * units])

    def hbt(values):
        fitted = dict(zip(names, np.exp(values)))
        return lvb_model.Hbt(units=units, ic=ic, vce=vce, gm=gm, beta=gm / gpi, **limits, **fitted)

    def residual(values):
        model, _, _ = lvb_model.hbt_y(hbt(values), omega)
        difference = (model - measured) / scale
        return np.concatenate([difference.real.ravel(), difference.imag.ravel()])

    result = least_squares(residual, start, method="lm", max_nfev=4000)
    fitted = hbt(result.x)
    model, _, _ = lvb_model.hbt_y(fitted, omega)
    error = float(np.max(np.abs(model - measured) / np.abs(measured)))
    return fitted, error


def stage_limits(folder, header, name, units, ic, vce, feed):
    # Isothermal knee and breakdown, then the current gain under drive
    devices = "\n".join(f"xq{unit} c b 0 0 npn13G2 Nx=1 selft=0" for unit in range(1, units + 1))
    text = ngspice(folder, f"limits{name}", LIMITS_DECK.format(
        stage=name, header=header, vce=f"{vce:.6f}", ic=f"{ic:.6e}", devices=devices))
    limits = echoed(text, "limit", ["knee", "breakdown"])
    if not limits["knee"] < vce < limits["breakdown"]:
        raise BenchError(f"stage {name}: vce {vce:.3f} V lies outside the knee {limits['knee']:.3f} V "
                         f"and the breakdown {limits['breakdown']:.3f} V")

    devices = "\n".join(f"xq{unit} c b 0 0 npn13G2 Nx=1" for unit in range(1, units + 1))
    levels = " ".join(f"{ratio * ic:.4e}" for ratio in DRIVE_LEVELS)
    text = ngspice(folder, f"drive{name}", DRIVE_DECK.format(
        stage=name, header=header, vce=f"{vce:.6f}", ic=f"{ic:.6e}", feed=f"{feed:.4f}",
        devices=devices, levels=levels))
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("drive_level ")]
    try:
        table = [(float(base), float(collector)) for base, collector in rows]
    except ValueError:
        raise BenchError(f"stage {name}: a drive line is not two numbers")
    if len(table) != len(DRIVE_LEVELS) or not all(base > 0 and collector > 0 for base, collector in table):
        raise BenchError(f"stage {name}: the drive deck printed {len(table)} good levels "
                         f"of {len(DRIVE_LEVELS)}")
    return {"knee": limits["knee"], "breakdown": limits["breakdown"],
            "drive": [base for base, _ in table],
            "current_gain": [collector / base for base, collector in table]}


def tone_deck(header, netlist):
    # The p1db bench as it stands, on this run's netlist and corner
    lines = TONE_BENCH.read_text().splitlines()
    body = [line.replace(".include ../spice/", f".include {ROOT}/spice/") for line in lines[1:]
            if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {netlist}"] + body + [f".include {header}", ".end", ""])


def transistor_compression(folder, header, netlist):
    # Tone levels of the p1db bench on the same netlist, read as that bench reads them
    text = ngspice(folder, "tones", tone_deck(header, netlist))
    (folder / "run.log").write_text(text)
    try:
        levels, gains, figures = p1db.sweep_figures(folder)
    except InputError as error:
        raise BenchError(f"tone levels: {error}")
    p1db.write_sweep(folder / "sweep.csv", levels, gains)
    return figures


def tones_wanted(text):
    # Read 0 or 1, which signoff passes as 1.0 from the command line
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"compression = '{text}' is not 0 or 1")
    if value not in (0, 1):
        raise BenchError(f"compression = '{text}' is not 0 or 1")
    return value == 1


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        with_tones = tones_wanted(os.environ.get("SIGNOFF_COMPRESSION", "0"))
    except KeyError as error:
        log(f"error: {error.args[0]} is not set; run this through signoff")
        return 1
    except BenchError as error:
        log(f"error: {error}")
        return 1

    try:
        spiceinit(folder)

        # Whole LNA: bias of each stage and S21
        text = ngspice(folder, "lna", LNA_DECK.format(
            header=header, netlist=netlist, root=ROOT,
            points=SWEEP[2], start=SWEEP[0], stop=SWEEP[1]))
        bias = echoed(text, "bias", ["v_b1", "v_e1", "v_c1", "v_c2", "v_c3",
                                     "v_vc1", "v_vc2", "v_vc3", "i_lc1", "i_lc2", "i_lc3", "idd"])
        lna = skrf.Network(str(folder / "lna.s2p"))
        transistor_s21 = float(np.interp(lvb_model.F_CENTER, lna.f, lna.s_db[:, 1, 0]))

        # Kit passives at the corner
        capacitors, resistors = passives(folder, header, lvb_model.F_CENTER)

        # Each stage's device at its bias
        stages = []
        emitter = [bias["v_e1"], 0.0, 0.0]
        for index, units in enumerate(lvb_model.DESIGN["units"]):
            name = str(index + 1)
            coil = abs(bias["i_lc" + name])
            tank_current = (bias["v_vc" + name] - bias["v_c" + name]) / resistors["rs" + name]["r"]
            ic = coil + tank_current
            vce = bias["v_c" + name] - emitter[index]
            if ic < 1e-5:
                raise BenchError(f"stage {name} draws {ic * 1e3:.3g} mA; the bias did not start")
            devices = "\n".join(f"xq{unit} c b 0 0 npn13G2 Nx=1" for unit in range(1, units + 1))
            text = ngspice(folder, f"device{name}", DEVICE_DECK.format(
                stage=name, header=header, vce=f"{vce:.6f}", ic=f"{ic:.6e}", devices=devices,
                points=DEVICE_SWEEP[2], start=DEVICE_SWEEP[0], stop=DEVICE_SWEEP[1]))
            device = echoed(text, "device", ["ic", "gm", "gpi"])
            if abs(device["ic"] - ic) > 0.01 * ic:
                raise BenchError(f"stage {name}: the lone device drew {device['ic'] * 1e3:.4g} mA, "
                                 f"not the stage's {ic * 1e3:.4g} mA")
            limits = stage_limits(folder, header, name, units, ic, vce,
                                  resistors["rb" + name]["r"])
            path = folder / "device.s2p"
            hbt, error = fit_hbt(path, units, ic, vce, device["gm"] * units, device["gpi"] * units,
                                 limits)
            path.rename(folder / f"device{name}.s2p")
            log(f"stage {name}: ic {ic * 1e3:.3f} mA, vce {vce:.3f} V, gm {hbt.gm * 1e3:.1f} mS, "
                f"beta {hbt.beta:.0f}, cpi {hbt.cpi * 1e15:.1f} fF, cmu {hbt.cmu * 1e15:.2f} fF, "
                f"rb {hbt.rb:.1f} ohm, re {hbt.re:.2f} ohm, knee {hbt.knee:.3f} V, "
                f"breakdown {hbt.breakdown:.3f} V, fit error {error * 100:.1f} %")
            log(f"stage {name}: current gain under drive " + ", ".join(
                f"{gain / hbt.current_gain[0]:.3f} at {drive * 1e3:.2f} mA"
                for drive, gain in zip(hbt.drive, hbt.current_gain)))
            stages.append(hbt)

        nets, couplings = read_capacitance(netlist)
        parameters = {
            "corner": corner, "temp_c": temp_c,
            "stages": [vars(stage) for stage in stages],
            "capacitors": capacitors, "resistors": resistors,
            "net_capacitance": nets, "coupling_capacitance": couplings,
            "straps": read_straps(ROOT / "spice" / "lvb_straps.spice", ROOT / "spice" / "lvb_ground.spice"),
        }
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

        lna_model = lvb_model.Lna(lvb_model.load_parameters(folder / "parameters.json"))
        model_s21 = lna_model.s21_db()

        # Curves for the datasheet
        model_network = lna_model.network(lna.frequency)
        model_network.name = "model"
        model_network.write_touchstone(str(folder / "model"), skrf_comment=False)
        levels = np.arange(-60.0, 0.25, 0.5)
        compression = lna_model.gain_compression_db(levels)
        rows = ["pin_dbm,gain_db"] + [f"{level:.2f},{model_s21 + loss:.4f}"
                                      for level, loss in zip(levels, compression)]
        (folder / "compression.csv").write_text("\n".join(rows) + "\n")

        # Noise budget
        # A section whose output resistance is negative at the impedance that
        # drives it has no available gain, so its line says so instead.
        for name, factor, gain in lna_model.noise_budget():
            if factor > 0 and math.isfinite(gain) and gain > 0:
                log(f"noise budget {name}: NF {10 * math.log10(factor):.2f} dB, "
                    f"available gain {10 * math.log10(gain):.2f} dB")
            else:
                log(f"noise budget {name}: no available gain, as its output resistance is not positive")
        figures = {
            "s21_db": transistor_s21,
            "model_s21_db": model_s21,
            "s21_error_db": lvb_model.model_error_db(model_s21, transistor_s21),
            "nf_db": lna_model.nf_db(),
            "ip1db_dbm": lna_model.ip1db_dbm(),
        }

        # Model against the transistors' tone levels
        if with_tones:
            tones = transistor_compression(folder, header, netlist)
            figures.update({
                "p1db_dbm": tones["p1db_dbm"],
                "model_p1db_dbm": figures["ip1db_dbm"],
                "p1db_error_db": lvb_model.model_error_db(figures["ip1db_dbm"], tones["p1db_dbm"]),
            })
    except (BenchError, lvb_model.ParameterError, OSError) as error:
        log(f"error: {error}")
        return 1

    return lvb_model.print_figures(figures, "model bench")


if __name__ == "__main__":
    sys.exit(main())
