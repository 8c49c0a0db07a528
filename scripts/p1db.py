#!/usr/bin/env python3
# LugVband input P1dB from tone levels

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import InputError  # noqa: E402

F0 = 60e9
MAX_STEP = 0.25e-12

# Tone window of benches/p1db.sp, after the 1 ns that the gain takes to settle
WINDOW = (1.0e-9, 1.5e-9)

# Gain step between the window's halves that still counts as settled
SETTLE_DB = 0.05
COMPRESSION_DB = 1.0

# Operating point current against the power-up's
CURRENT_AGREEMENT = 0.01


def log(message):
    print(f"p1db: {message}", file=sys.stderr, flush=True)


def level_figures(path, pin_dbm, window=WINDOW):
    time, voltage = rfmeas.read_wrdata(path)
    start, stop = window
    middle = (start + stop) / 2

    def gain(t0, t1):
        return rfmeas.tone_gain(time, voltage, F0, pin_dbm, rfmeas.Z0, t0, t1, str(path), MAX_STEP)["gain_db"]

    return {"gain_db": gain(start, stop), "gain_early_db": gain(start, middle),
            "gain_late_db": gain(middle, stop)}


def check_settled(figures, pin_dbm):
    step = figures["gain_late_db"] - figures["gain_early_db"]
    if abs(step) > SETTLE_DB:
        raise InputError(f"{pin_dbm:g} dBm: gain moves by {step:+.3f} dB between the window's halves, "
                         f"at most {SETTLE_DB} dB allowed")


def input_p1db(levels, gains, compression=COMPRESSION_DB):
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(levels) != len(gains) or len(levels) < 2:
        raise InputError("at least two levels with one gain each are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise InputError("non-finite level or gain")
    order = np.argsort(levels)
    levels = levels[order]
    gains = gains[order]
    if np.any(np.diff(levels) <= 0):
        raise InputError("a level appears twice")

    # Take the lowest level as the small-signal gain
    drop = gains[0] - gains
    above = np.nonzero(drop >= compression)[0]
    if not len(above):
        raise InputError(f"the gain falls by {np.max(drop):.3f} dB at most up to {levels[-1]:g} dBm, "
                         f"{compression:g} dB needed")

    # Interpolate between the last level under the drop and the first at or over it
    index = int(above[0])
    low, high = drop[index - 1], drop[index]
    fraction = (compression - low) / (high - low)
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def read_printed(path, names):
    # Values that the deck printed as "name = number"
    text = "\n".join(rfmeas.read_lines(path))
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise InputError(f"{path}: expected one line '{name} = number', found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise InputError(f"{path}: '{name} = {found[0]}' is not a number")
        if not math.isfinite(values[name]):
            raise InputError(f"{path}: {name} is not finite")
    return values


def check_operating_point(folder):
    # The tones start from the operating point, so it must carry the power-up's current
    values = read_printed(folder / "run.log", ["powerup_idd_ma", "op_idd_ma"])
    powerup, op = values["powerup_idd_ma"], values["op_idd_ma"]
    if not powerup > 0:
        raise InputError(f"the supply current after power-up is {powerup:g} mA")
    if abs(op - powerup) > CURRENT_AGREEMENT * powerup:
        raise InputError(f"the operating point draws {op:.4f} mA, the power-up {powerup:.4f} mA, "
                         f"more than {CURRENT_AGREEMENT * 100:g} % apart")
    log(f"operating point {op:.4f} mA, power-up {powerup:.4f} mA")
    return values


def tone_files(folder):
    # Levels from the names tone-45.txt and so on
    levels = {}
    for path in sorted(folder.glob("tone*.txt")):
        match = re.fullmatch(r"tone(-?\d+(?:\.\d+)?)\.txt", path.name)
        if not match:
            raise InputError(f"{path}: not a tone file name")
        levels[float(match.group(1))] = path
    if len(levels) < 3:
        raise InputError(f"{folder}: {len(levels)} tone files, at least 3 needed")
    return dict(sorted(levels.items()))


def sweep_figures(folder):
    # Gain at every level, then the input and output P1dB
    check_operating_point(folder)
    levels, gains = [], []
    for level, path in tone_files(folder).items():
        figures = level_figures(path, level)
        check_settled(figures, level)
        log(f"{level:6.1f} dBm: gain {figures['gain_db']:.3f} dB "
            f"(halves {figures['gain_early_db']:.3f} and {figures['gain_late_db']:.3f})")
        levels.append(level)
        gains.append(figures["gain_db"])
    p1db = input_p1db(levels, gains)
    small = gains[0]
    return levels, gains, {"p1db_dbm": p1db, "op1db_dbm": p1db + small - COMPRESSION_DB,
                           "small_gain_db": small}


def write_sweep(path, levels, gains):
    rows = ["pin_dbm,gain_db"] + [f"{level:g},{gain:.4f}" for level, gain in zip(levels, gains)]
    path.write_text("\n".join(rows) + "\n")


def bench(folder):
    levels, gains, figures = sweep_figures(folder)
    write_sweep(folder / "sweep.csv", levels, gains)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="input P1dB of the LNA from tone levels")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="input P1dB from a run folder of the p1db bench")
    run.add_argument("folder")
    args = parser.parse_args(argv)

    try:
        figures = bench(Path(args.folder))
    except InputError as error:
        log(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
