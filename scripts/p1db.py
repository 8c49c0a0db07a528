#!/usr/bin/env python3
# LugVband input P1dB sweep

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import InputError  # noqa: E402

CONFIG = "benches/p1db.toml"
SP_CONFIG = "signoff/lugvband.toml"
F0 = 60e9
MAX_STEP = 0.3e-12

# Tone window of benches/p1db.sp
WINDOW = (4.010e-6, 4.012e-6)

# Gain step between the window's halves that still counts as settled
SETTLE_DB = 0.05
COMPRESSION_DB = 1.0
SP_AGREEMENT_DB = 0.2

FIRST_LEVEL = -40.0
COARSE_STEP = 2.0
FINE_STEP = 0.5
LAST_LEVEL = 0.0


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


def level_name(pin_dbm):
    return f"pin_{pin_dbm:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_")


def simulate_level(pin_dbm, runs):
    # Run one level in its own folder and measure its tone
    out = runs / level_name(pin_dbm)
    command = ["signoff", "sim", CONFIG, "p1db", "--corner", "tt", "--samples", "0", "-j", "1",
               "--at", f"pin_dbm={pin_dbm:g}", "--out", str(out)]
    with open(f"{out}.log", "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    tones = sorted(out.glob("spec/p1db/*/tone.txt"))
    if result.returncode != 0 or len(tones) != 1:
        raise InputError(f"{pin_dbm:g} dBm: the run failed, see {out}.log")
    figures = level_figures(tones[0], pin_dbm)
    check_settled(figures, pin_dbm)
    return figures


def simulate_s21(folder):
    # Take S21 at 60 GHz from the sp bench at tt in high gain
    command = ["signoff", "sim", SP_CONFIG, "sp", "--corner", "tt", "--samples", "0", "-j", "1",
               "--at", "hg=1", "--out", str(folder)]
    with open(f"{folder}.log", "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    files = sorted(folder.glob("spec/sp/*/sp.s2p"))
    if result.returncode != 0 or len(files) != 1:
        raise InputError(f"the sp run failed, see {folder}.log")
    network = rfmeas.read_touchstone(str(files[0]))
    return rfmeas.sp_figures(network.f, network.s)["s21_db"]


def run_levels(levels, runs, jobs, results):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate_level, level, runs): level for level in levels}
        for future in concurrent.futures.as_completed(futures):
            level = futures[future]
            figures = future.result()
            results[level] = figures
            log(f"{level:6.1f} dBm: gain {figures['gain_db']:.3f} dB "
                f"(halves {figures['gain_early_db']:.3f} and {figures['gain_late_db']:.3f})")


def compressed(results, compression=COMPRESSION_DB):
    if not results:
        return []
    small = results[min(results)]["gain_db"]
    return [level for level, figures in results.items() if small - figures["gain_db"] >= compression]


def check_small_signal(results, s21):
    small = results[min(results)]["gain_db"]
    if abs(small - s21) > SP_AGREEMENT_DB:
        raise InputError(f"gain at {min(results):g} dBm is {small:.3f} dB, S21 is {s21:.3f} dB, "
                         f"more than {SP_AGREEMENT_DB} dB apart")


def sweep(out, jobs):
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    # Take S21 for the small-signal check
    log("sp bench at tt in high gain")
    s21 = simulate_s21(out / "sp")
    log(f"S21 at 60 GHz is {s21:.3f} dB")

    # Step up in coarse levels until the gain has dropped by 1 dB
    results = {}
    start = FIRST_LEVEL
    while not compressed(results):
        batch = [start + COARSE_STEP * index for index in range(jobs)]
        batch = [level for level in batch if level <= LAST_LEVEL]
        if not batch:
            raise InputError(f"no {COMPRESSION_DB:g} dB compression up to {LAST_LEVEL:g} dBm")
        log(f"levels {', '.join(f'{level:g}' for level in batch)} dBm")
        run_levels(batch, runs, jobs, results)
        check_small_signal(results, s21)
        start = batch[-1] + COARSE_STEP

    # Fill the step that holds the 1 dB point with fine levels
    first = min(compressed(results))
    below = max(level for level in results if level < first)
    fine = [round(float(level), 3) for level in np.arange(below + FINE_STEP, first - FINE_STEP / 2, FINE_STEP)]
    if fine:
        log(f"fine levels {', '.join(f'{level:g}' for level in fine)} dBm")
        run_levels(fine, runs, jobs, results)

    levels = sorted(results)
    gains = [results[level]["gain_db"] for level in levels]
    return levels, gains, input_p1db(levels, gains), s21


def main(argv=None):
    parser = argparse.ArgumentParser(description="input P1dB of the LNA at tt in high gain")
    commands = parser.add_subparsers(dest="command", required=True)

    level = commands.add_parser("level", help="gain of one level from the wrdata of the output")
    level.add_argument("file")
    level.add_argument("--pin-dbm", type=float, required=True)

    run = commands.add_parser("sweep", help="simulate the levels and find the input P1dB")
    run.add_argument("--out", default="build/p1db")
    run.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    try:
        if args.command == "level":
            figures = level_figures(args.file, args.pin_dbm)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
            return 0

        if not 1 <= args.jobs <= 3:
            raise InputError("use 1 to 3 jobs")
        out = Path(args.out)
        levels, gains, p1db, s21 = sweep(out, args.jobs)
    except InputError as error:
        log(f"error: {error}")
        return 1

    # Write the sweep and the result
    with open(out / "sweep.csv", "w") as handle:
        handle.write("pin_dbm,gain_db\n")
        handle.writelines(f"{level:g},{gain:.4f}\n" for level, gain in zip(levels, gains))
    (out / "p1db.txt").write_text(f"p1db_in_dbm = {p1db:.2f}\n")
    log(f"small-signal gain {gains[0]:.3f} dB against S21 {s21:.3f} dB")
    log(f"input P1dB {p1db:.2f} dBm, written to {out / 'p1db.txt'}")
    print(f"p1db_in_dbm = {p1db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
