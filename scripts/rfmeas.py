#!/usr/bin/env python3
# LugVband RF figures

import argparse
import math
import sys

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
T_REF = 290.0
Z0 = 50.0

F_CENTER = 60e9
BAND = (57e9, 64e9)
STABILITY_SPAN = (1e9, 120e9)

# Grid edges are compared with this relative slack because ngspice prints 7 digits.
EDGE_SLACK = 1e-6


class InputError(Exception):
    pass


def log(message):
    print(f"rfmeas: {message}", file=sys.stderr)


def read_lines(path):
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if not any(line.strip() for line in lines):
        raise InputError(f"{path}: file is empty")
    return lines


def parse_numbers(tokens, path, number):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise InputError(f"{path}:{number}: not a number in '{' '.join(tokens)}'")
    if not all(math.isfinite(value) for value in values):
        raise InputError(f"{path}:{number}: non-finite value")
    return values


def check_increasing(axis, path, what):
    if len(axis) < 2:
        raise InputError(f"{path}: fewer than two {what} points")
    if np.any(np.diff(axis) <= 0):
        raise InputError(f"{path}: {what} does not increase strictly")


def covers(axis, low, high):
    return axis[0] <= low * (1 + EDGE_SLACK) and axis[-1] >= high * (1 - EDGE_SLACK)


def read_touchstone(path):
    lines = read_lines(path)
    check_layout(lines, path)

    # Parse with scikit-rf, which raises many kinds of exception on bad text
    try:
        touchstone = skrf.io.Touchstone(path)
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        raise InputError(f"{path}: scikit-rf cannot read it ({reason})")

    # Refuse what scikit-rf reads without complaint
    if touchstone.parameter != "s":
        raise InputError(f"{path}: {touchstone.parameter.upper()}-parameters given, S-parameters needed")
    if touchstone.noise is not None:
        raise InputError(f"{path}: frequency steps back, which would be read as noise data")
    freq = touchstone.f
    if len(freq) and freq[0] < 0:
        raise InputError(f"{path}: negative frequency")
    check_increasing(freq, path, "frequency")
    if not np.all(np.isfinite(touchstone.s)):
        raise InputError(f"{path}: non-finite value")
    other = touchstone.z0[np.abs(touchstone.z0 - Z0) > 1e-9]
    if len(other):
        raise InputError(f"{path}: reference is {other[0].real:g} ohm, 50 ohm needed")

    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=touchstone.s, z0=touchstone.z0)


def check_layout(lines, path):
    # scikit-rf takes a missing option line as GHz and MA, ignores a second one,
    # and wraps rows of any length, so these are checked on the text.
    if not str(path).lower().endswith(".s2p"):
        raise InputError(f"{path}: a 2-port Touchstone file must end in .s2p")
    option = None
    rows = 0
    for number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            if option is not None:
                raise InputError(f"{path}:{number}: second option line")
            option = number
            continue
        if option is None:
            raise InputError(f"{path}:{number}: data before the option line")
        count = len(text.split())
        if count != 9:
            raise InputError(f"{path}:{number}: expected 9 numbers for a 2-port, found {count}")
        rows += 1
    if option is None:
        raise InputError(f"{path}: no option line")
    if not rows:
        raise InputError(f"{path}: no data rows")


def magnitude_db(values, label):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise InputError(f"{label} is zero, so its dB value is undefined")
    return 20 * np.log10(magnitude)


def band_points(freq, low, high):
    inside = freq[(freq > low) & (freq < high)]
    return np.concatenate(([low], inside, [high]))


def interpolate_complex(freq, values, points):
    return np.interp(points, freq, values.real) + 1j * np.interp(points, freq, values.imag)


def stability_mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / denominator


def sp_figures(freq, sparams):
    s11 = sparams[:, 0, 0]
    s21 = sparams[:, 1, 0]
    s12 = sparams[:, 0, 1]
    s22 = sparams[:, 1, 1]

    # Gain at the centre frequency
    if not covers(freq, F_CENTER, F_CENTER):
        raise InputError(f"60 GHz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    s21_db = float(np.interp(F_CENTER, freq, magnitude_db(s21, "S21")))

    # Worst input match in band
    if not covers(freq, *BAND):
        raise InputError("the data do not cover 57 to 64 GHz")
    points = band_points(freq, *BAND)
    s11_max_db = float(np.max(np.interp(points, freq, magnitude_db(s11, "S11"))))

    # Worst output match in band, and where
    s22_in_band = np.interp(points, freq, magnitude_db(s22, "S22"))
    s22_worst = int(np.argmax(s22_in_band))

    # Stability over the whole sweep
    if not covers(freq, *STABILITY_SPAN):
        raise InputError("the data do not cover 1 to 120 GHz")
    span_points = band_points(freq, *STABILITY_SPAN)
    mu = stability_mu(*(interpolate_complex(freq, values, span_points) for values in (s11, s12, s21, s22)))
    worst = int(np.argmin(mu))
    mu_min = float(mu[worst])
    if not math.isfinite(mu_min):
        raise InputError("mu is undefined over 1 to 120 GHz")

    # Stability in band, apart from the low-frequency floor
    points = band_points(freq, *BAND)
    mu_band = stability_mu(*(interpolate_complex(freq, values, points) for values in (s11, s12, s21, s22)))

    return {"s21_db": s21_db, "s11_max_db": s11_max_db,
            "s22_max_db": float(s22_in_band[s22_worst]), "s22_max_ghz": float(points[s22_worst] / 1e9),
            "mu_min": mu_min,
            "mu_min_ghz": float(span_points[worst] / 1e9),
            "mu_band_min": float(np.min(mu_band))}


def read_wrdata(path):
    lines = read_lines(path)
    rows = []
    width = None
    header = first_content_line(lines)

    # Skip the vector names that wr_vecnames adds
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        if number == header and tokens[0][0].isalpha():
            continue
        values = parse_numbers(tokens, path, number)
        if width is None:
            width = len(values)
            if width < 2 or width % 2:
                raise InputError(f"{path}:{number}: expected pairs of columns, found {width}")
        elif len(values) != width:
            raise InputError(f"{path}:{number}: expected {width} columns, found {len(values)}")
        rows.append(values)

    if not rows:
        raise InputError(f"{path}: no data rows")

    # Keep the first vector and its scale
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def first_content_line(lines):
    for number, line in enumerate(lines, start=1):
        if line.strip():
            return number
    return 0


def noise_figure(freq, inoise, path="noise data", source_temp_c=T_REF - 273.15):
    check_increasing(freq, path, "frequency")

    # Take the point nearest 60 GHz
    nearest = int(np.argmin(np.abs(freq - F_CENTER)))
    if abs(freq[nearest] - F_CENTER) > 0.01 * F_CENTER:
        raise InputError(f"{path}: no point within 1 % of 60 GHz (nearest {freq[nearest]:g} Hz)")
    density = inoise[nearest]
    if density <= 0:
        raise InputError(f"{path}: input noise density {density:g} is not positive")

    # Refer to a 290 K source: take out the source's own noise at its simulated temperature.
    source_temp = source_temp_c + 273.15
    if source_temp <= 0:
        raise InputError(f"source temperature {source_temp_c:g} C is below absolute zero")
    source = 4 * BOLTZMANN * source_temp * Z0
    reference = 4 * BOLTZMANN * T_REF * Z0
    factor = 1 + (density**2 - source) / reference
    if factor <= 0:
        raise InputError(f"{path}: input noise is below the source's own noise")
    return {"nf_db": 10 * math.log10(factor)}


def tone_gain(time, voltage, f0, pin_dbm, rload, t0, t1, path="tone data", max_step=None):
    if not (f0 > 0 and rload > 0 and math.isfinite(pin_dbm)):
        raise InputError("f0 and rload must be positive and pin-dbm finite")
    if not t1 > t0:
        raise InputError("t1 must be later than t0")
    if max_step is not None and not max_step > 0:
        raise InputError("max-step must be positive")
    check_increasing(time, path, "time")
    span = time[-1] - time[0]
    if t0 < time[0] - EDGE_SLACK * span or t1 > time[-1] + EDGE_SLACK * span:
        raise InputError(f"{path}: window {t0:g} to {t1:g} s lies outside the data")

    # Refuse coarse steps: the integrator damps a tone that it samples sparsely.
    if max_step is not None:
        first = max(int(np.searchsorted(time, t0, side="right")) - 1, 0)
        last = min(int(np.searchsorted(time, t1, side="left")) + 1, len(time))
        largest = float(np.max(np.diff(time[first:last])))
        log(f"{path}: largest time step in the window is {largest * 1e12:.3g} ps")
        if largest > max_step:
            raise InputError(f"{path}: time step of {largest * 1e12:.3g} ps in the window, "
                             f"at most {max_step * 1e12:.3g} ps allowed")

    # Fit a whole number of periods into the window
    periods = int(math.floor((t1 - t0) * f0 * (1 + 1e-9)))
    if periods < 10:
        raise InputError(f"window holds {periods} periods of f0, 10 needed")
    samples = 64 * periods
    grid = t0 + np.arange(samples) * (periods / f0 / samples)

    # Resample onto the uniform grid
    first = max(int(np.searchsorted(time, t0)) - 2, 0)
    last = min(int(np.searchsorted(time, grid[-1])) + 3, len(time))
    if last - first < 4:
        raise InputError(f"{path}: too few time points in the window")
    uniform = CubicSpline(time[first:last], voltage[first:last])(grid)

    # Fundamental amplitude from the DFT bin
    phase = np.exp(-2j * np.pi * periods * np.arange(samples) / samples)
    amplitude = 2 * abs(np.sum(uniform * phase)) / samples
    if amplitude == 0:
        raise InputError(f"{path}: no signal at f0")

    output_power = amplitude**2 / (2 * rload)
    available_power = 1e-3 * 10 ** (pin_dbm / 10)
    return {"gain_db": 10 * math.log10(output_power / available_power)}


def build_parser():
    parser = argparse.ArgumentParser(description="RF figures from ngspice outputs")
    commands = parser.add_subparsers(dest="command", required=True)

    sp = commands.add_parser("sp", help="Touchstone 2-port from wrs2p")
    sp.add_argument("file")

    noise = commands.add_parser("noise", help="wrdata of inoise_spectrum")
    noise.add_argument("file")
    noise.add_argument("--source-temp-c", type=float, default=T_REF - 273.15,
                       help="temperature of the simulated source resistor")

    tone = commands.add_parser("tone", help="wrdata of the output voltage")
    tone.add_argument("file")
    tone.add_argument("--f0", type=float, required=True)
    tone.add_argument("--pin-dbm", type=float, required=True)
    tone.add_argument("--rload", type=float, default=Z0)
    tone.add_argument("--t0", type=float, required=True)
    tone.add_argument("--t1", type=float, required=True)
    tone.add_argument("--max-step", type=float,
                      help="largest simulator time step allowed in the window, in seconds")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "sp":
            network = read_touchstone(args.file)
            freq = network.f
            log(f"{args.file}: {len(freq)} points, {freq[0]:g} to {freq[-1]:g} Hz")
            figures = sp_figures(freq, network.s)
        elif args.command == "noise":
            freq, inoise = read_wrdata(args.file)
            log(f"{args.file}: {len(freq)} points, {freq[0]:g} to {freq[-1]:g} Hz")
            figures = noise_figure(freq, inoise, args.file, args.source_temp_c)
        else:
            time, voltage = read_wrdata(args.file)
            log(f"{args.file}: {len(time)} points, {time[0]:g} to {time[-1]:g} s")
            figures = tone_gain(time, voltage, args.f0, args.pin_dbm, args.rload,
                                args.t0, args.t1, args.file, args.max_step)
    except InputError as error:
        log(f"error: {error}")
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            log(f"error: {name} is not finite")
            return 1

    # Print figures only after every check has passed
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.4f}".replace("-0.0000", "0.0000"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
