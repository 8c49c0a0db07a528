# Input P1dB script tests

import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "p1db.py"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from script_run import run_script  # noqa: E402
import p1db  # noqa: E402
from rfmeas import InputError  # noqa: E402


def run(*args):
    return run_script(SCRIPT, *args)


def write_tone(path, amplitude, growth=0.0, seed=1):
    # Cover the bench's window with non-uniform steps, DC and a harmonic
    rng = np.random.default_rng(seed)
    start, stop = p1db.WINDOW
    steps = rng.uniform(0.1e-12, 0.25e-12, int((stop - start + 40e-12) / 0.175e-12))
    time = start - 20e-12 + np.concatenate(([0.0], np.cumsum(steps)))
    envelope = amplitude * (1 + growth * (time - start) / (stop - start))
    voltage = 0.2 + envelope * np.sin(2 * np.pi * 60e9 * time + 1.1) \
        + 0.2 * envelope * np.sin(2 * np.pi * 180e9 * time)
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, voltage)))
    return path


def matched(pin_dbm):
    # Half the EMF of a matched source appears across 50 ohm
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) / 2


# Gain of one level

def test_level_gain(tmp_path):
    figures = p1db.level_figures(write_tone(tmp_path / "a.txt", 10 * matched(-30)), -30)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["gain_early_db"] == pytest.approx(figures["gain_late_db"], abs=0.01)
    half = p1db.level_figures(write_tone(tmp_path / "b.txt", 5 * matched(-30)), -30)
    assert figures["gain_db"] - half["gain_db"] == pytest.approx(6.0206, abs=0.01)
    lower = p1db.level_figures(tmp_path / "a.txt", -33)
    assert lower["gain_db"] - figures["gain_db"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("growth", [0.02, -0.02])
def test_unsettled_level(tmp_path, growth):
    # A 2 % amplitude ramp over the window moves the halves by about 0.09 dB
    figures = p1db.level_figures(write_tone(tmp_path / "a.txt", matched(-30), growth), -30)
    step = figures["gain_late_db"] - figures["gain_early_db"]
    assert step == pytest.approx(20 * np.log10((1 + 0.75 * growth) / (1 + 0.25 * growth)), abs=0.01)
    with pytest.raises(InputError, match="halves"):
        p1db.check_settled(figures, -30)


def test_settled_level(tmp_path):
    figures = p1db.level_figures(write_tone(tmp_path / "a.txt", matched(-30), 0.002), -30)
    p1db.check_settled(figures, -30)


def test_level_bad_input(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        p1db.level_figures(tmp_path / "absent.txt", -30)
    lines = write_tone(tmp_path / "a.txt", matched(-30)).read_text().splitlines()
    lines[500] = lines[500].replace("e", "q", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="not a number"):
        p1db.level_figures(garbled, -30)


def test_level_coarse_steps(tmp_path):
    # Every other point removed leaves steps over 0.3 ps
    lines = write_tone(tmp_path / "a.txt", matched(-30)).read_text().splitlines()
    coarse = tmp_path / "coarse.txt"
    coarse.write_text("\n".join(lines[::2]) + "\n")
    with pytest.raises(InputError, match="time step"):
        p1db.level_figures(coarse, -30)


# Input P1dB from the sweep

def compression_curve(levels):
    # Flat to -30 dBm, then 0.3 dB less gain per dB, so the 1 dB point is at -26.667 dBm
    levels = np.asarray(levels, dtype=float)
    return 20 - 0.3 * np.clip(levels + 30, 0, None)


def test_p1db_known_curve():
    levels = np.arange(-40, -19, 2.0)
    assert p1db.input_p1db(levels, compression_curve(levels)) == pytest.approx(-26.667, abs=1e-3)


def test_p1db_order_does_not_matter():
    levels = np.arange(-40, -19, 2.0)
    gains = compression_curve(levels)
    forward = p1db.input_p1db(levels, gains)
    backward = p1db.input_p1db(levels[::-1], gains[::-1])
    shuffled = np.random.default_rng(3).permutation(len(levels))
    assert backward == pytest.approx(forward, abs=1e-9)
    assert p1db.input_p1db(levels[shuffled], gains[shuffled]) == pytest.approx(forward, abs=1e-9)


def test_p1db_after_expansion():
    # Gain expansion before compression counts from the lowest level's gain
    levels = np.array([-40, -35, -30, -25, -20])
    gains = np.array([20.0, 20.0, 20.5, 19.0, 18.0])
    assert p1db.input_p1db(levels, gains) == pytest.approx(-25.0, abs=1e-9)
    gains = np.array([20.0, 20.0, 20.5, 19.6, 18.6])
    assert p1db.input_p1db(levels, gains) == pytest.approx(-22.0, abs=1e-9)


def test_p1db_first_crossing():
    # A dip that recovers still sets the 1 dB point
    levels = np.array([-40, -38, -36, -34, -32])
    gains = np.array([20.0, 19.5, 18.5, 19.2, 17.0])
    assert p1db.input_p1db(levels, gains) == pytest.approx(-37.0, abs=1e-9)


@pytest.mark.parametrize("levels, gains, words", [
    ([-40, -38, -36], [20.0, 19.8, 19.5], "falls by"),
    ([-40], [20.0], "two levels"),
    ([-40, -38], [20.0], "two levels"),
    ([-40, -40, -38], [20.0, 20.0, 18.0], "twice"),
    ([-40, -38, -36], [20.0, float("nan"), 18.0], "non-finite"),
])
def test_p1db_bad_sweep(levels, gains, words):
    with pytest.raises(InputError, match=words):
        p1db.input_p1db(levels, gains)


# Bench folder: operating point, tone files and their levels

def matched_gain(pin_dbm, small_gain_db=20.0):
    # Flat to -30 dBm, then 0.3 dB less gain per dB
    return small_gain_db - 0.3 * max(pin_dbm + 30, 0)


def write_bench_folder(folder, levels=(-45, -30, -27, -24, -21), powerup=7.5, op=7.5):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"Circuit: * tone levels\npowerup_idd_ma = {powerup}\nop_idd_ma = {op}\n")
    for index, level in enumerate(levels):
        amplitude = matched(level) * 10 ** (matched_gain(level) / 20)
        write_tone(folder / f"tone{level:g}.txt", amplitude, seed=index + 1)
    return folder


def test_bench_folder(tmp_path):
    code, figures, _ = run("bench", write_bench_folder(tmp_path / "run"))
    assert code == 0
    assert figures["small_gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(-26.667, abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(-26.667 + 19.0, abs=0.05)
    assert (tmp_path / "run" / "sweep.csv").read_text().startswith("pin_dbm,gain_db\n-45,")


@pytest.mark.parametrize("powerup, op", [(7.5, 7.0), (7.0, 7.5)])
def test_bench_operating_point_off(tmp_path, powerup, op):
    code, figures, message = run("bench", write_bench_folder(tmp_path / "run", powerup=powerup, op=op))
    assert code != 0 and not figures and "apart" in message


def test_bench_operating_point_missing(tmp_path):
    folder = write_bench_folder(tmp_path / "run")
    (folder / "run.log").write_text("powerup_idd_ma = 7.5\n")
    code, figures, message = run("bench", folder)
    assert code != 0 and not figures and "op_idd_ma" in message


def test_bench_too_few_tones(tmp_path):
    code, figures, message = run("bench", write_bench_folder(tmp_path / "run", levels=(-45, -30)))
    assert code != 0 and not figures and "at least 3" in message


def test_bench_tone_garbled(tmp_path):
    # A garbled tone file fails the whole bench run
    folder = write_bench_folder(tmp_path / "run")
    (folder / "tone-27.txt").write_text(" 1.0e-9 q\n")
    code, figures, message = run("bench", folder)
    assert code != 0 and not figures and "not a number" in message


def test_bench_tone_name_garbled(tmp_path):
    folder = write_bench_folder(tmp_path / "run")
    (folder / "tone-24.txt").rename(folder / "tone_24.txt")
    code, figures, message = run("bench", folder)
    assert code != 0 and not figures and "not a tone file name" in message


def test_bench_not_compressed(tmp_path):
    code, figures, message = run("bench", write_bench_folder(tmp_path / "run", levels=(-45, -40, -35)))
    assert code != 0 and not figures and "falls by" in message
