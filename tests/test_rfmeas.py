# RF measurement script tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rfmeas.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from script_run import run_script  # noqa: E402
import rfmeas  # noqa: E402


def run(*args):
    return run_script(SCRIPT, *args)


def write_s2p(path, freq, s11, s21, s12, s22):
    sparams = np.empty((len(freq), 2, 2), dtype=complex)
    sparams[:, 0, 0] = s11
    sparams[:, 1, 0] = s21
    sparams[:, 0, 1] = s12
    sparams[:, 1, 1] = s22
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=sparams, z0=50)
    network.write_touchstone(str(path), form="ri")
    return path


def attenuator(freq):
    # Build the ABCD chain of the attenuator deck
    z0 = 50.0
    omega = 2 * np.pi * freq
    zc = 1 / (1j * omega * 100e-15)
    a = 1 + 20 / 100
    b = 20 + zc * (1 + 20 / 100)
    c = np.full_like(zc, 1 / 100)
    d = 1 + zc / 100
    total = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / total
    s21 = 2 / total
    s22 = (-a + b / z0 - c * z0 + d) / total
    return s11, s21, s21, s22


def db(values):
    return 20 * np.log10(np.abs(values))


def swapped(source, target):
    skrf.Network(str(source)).flipped().write_touchstone(str(target), form="ri")
    return target


# S-parameters

def test_attenuator_s21():
    code, figures, _ = run("sp", CASES / "att.s2p")
    assert code == 0
    grid = np.array([57e9, 64e9])
    expected = np.interp(60e9, grid, db(attenuator(grid)[1]))
    assert figures["s21_db"] == pytest.approx(expected, abs=2e-3)
    assert figures["s21_db"] == pytest.approx(db(attenuator(np.array([60e9]))[1])[0], abs=0.05)


def test_attenuator_s11_and_mu():
    code, figures, _ = run("sp", CASES / "att.s2p")
    freq = np.arange(1e9, 121e9, 7e9)
    s11, s21, s12, s22 = attenuator(freq)
    band = (freq >= 57e9) & (freq <= 64e9)
    assert figures["s11_max_db"] == pytest.approx(np.max(db(s11[band])), abs=2e-3)
    mu = rfmeas.stability_mu(s11, s12, s21, s22)
    assert figures["mu_min"] == pytest.approx(np.min(mu), abs=2e-4)
    assert figures["mu_min"] >= 1


def test_swapped_ports_attenuator(tmp_path):
    _, forward, _ = run("sp", CASES / "att.s2p")
    code, reverse, _ = run("sp", swapped(CASES / "att.s2p", tmp_path / "rev.s2p"))
    assert code == 0
    freq = np.arange(1e9, 121e9, 7e9)
    s22 = attenuator(freq)[3]
    band = (freq >= 57e9) & (freq <= 64e9)
    assert reverse["s11_max_db"] == pytest.approx(np.max(db(s22[band])), abs=2e-3)
    assert abs(reverse["s11_max_db"] - forward["s11_max_db"]) > 3
    assert reverse["s21_db"] == pytest.approx(forward["s21_db"], abs=1e-3)


def test_swapped_ports_amplifier(tmp_path):
    _, forward, _ = run("sp", CASES / "amp_feedback.s2p")
    code, reverse, _ = run("sp", swapped(CASES / "amp_feedback.s2p", tmp_path / "rev.s2p"))
    assert code == 0
    assert forward["s21_db"] == pytest.approx(20 * np.log10(4.189925), abs=1e-3)
    assert reverse["s21_db"] == pytest.approx(20 * np.log10(2.084540e-2), abs=1e-3)


@pytest.mark.parametrize("slope, worst", [(1.0, -11.0), (-1.0, -7.0)])
def test_s11_worst_at_band_edge(tmp_path, slope, worst):
    # Place grid points off the band edges so that both edges are interpolated
    freq = np.array([1e9, 55e9, 58e9, 61e9, 63e9, 66e9, 120e9])
    offset = -20.0 if slope > 0 else -5.0
    level = offset + slope * (freq - 55e9) / 1e9
    s11 = 10 ** (level / 20)
    path = write_s2p(tmp_path / "edge.s2p", freq, s11, np.full(7, 0.5), np.full(7, 0.01), np.full(7, 0.1))
    code, figures, _ = run("sp", path)
    assert code == 0
    assert figures["s11_max_db"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("slope, worst, where", [(1.0, -6.0, 64.0), (-1.0, -3.0, 57.0)])
def test_s22_worst_and_where(tmp_path, slope, worst, where):
    # S22 runs linearly in dB, so its worst is at one band edge, read between grid points
    freq = np.array([1e9, 55e9, 58e9, 61e9, 63e9, 66e9, 120e9])
    offset = -15.0 if slope > 0 else -1.0
    level = offset + slope * (freq - 55e9) / 1e9
    s11 = np.full(7, 0.1)
    path = write_s2p(tmp_path / "out.s2p", freq, s11, np.full(7, 0.5), np.full(7, 0.01), 10 ** (level / 20))
    code, figures, _ = run("sp", path)
    assert code == 0
    assert figures["s22_max_db"] == pytest.approx(worst, abs=1e-6)
    assert figures["s22_max_ghz"] == pytest.approx(where)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)


def test_s22_from_swapped_ports(tmp_path):
    # The output match read forward is the input match read with the ports swapped
    _, forward, _ = run("sp", CASES / "amp_feedback.s2p")
    _, reverse, _ = run("sp", swapped(CASES / "amp_feedback.s2p", tmp_path / "rev.s2p"))
    assert forward["s22_max_db"] == pytest.approx(reverse["s11_max_db"], abs=1e-9)
    assert reverse["s22_max_db"] == pytest.approx(forward["s11_max_db"], abs=1e-9)


def test_mu_known_values():
    _, stable, _ = run("sp", CASES / "amp_stable.s2p")
    _, unstable, _ = run("sp", CASES / "amp_unstable.s2p")
    assert stable["mu_min"] == pytest.approx(2.0, abs=1e-4)
    assert unstable["mu_min"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("dip_ghz, band_mu", [(30, 1.25), (60, 1.1111)])
def test_mu_in_band_and_where(tmp_path, dip_ghz, band_mu):
    # With S12 = 0, mu is 1/|S22|, so each dip in |S22| sets a known mu
    freq = np.array([1e9, 20e9, 30e9, 40e9, 57e9, 60e9, 64e9, 90e9, 120e9])
    s22 = np.full(len(freq), 0.5)
    other = 30 if dip_ghz == 60 else 60
    s22[freq == dip_ghz * 1e9] = 0.9
    s22[freq == other * 1e9] = 0.8
    path = write_s2p(tmp_path / "dip.s2p", freq, np.full(len(freq), 0.1), np.full(len(freq), 4.0),
                     np.zeros(len(freq)), s22)
    code, figures, _ = run("sp", path)
    assert code == 0
    assert figures["mu_min"] == pytest.approx(1 / 0.9, abs=1e-4)
    assert figures["mu_min_ghz"] == pytest.approx(dip_ghz, abs=1e-3)
    assert figures["mu_band_min"] == pytest.approx(band_mu, abs=1e-4)


# Noise

@pytest.mark.parametrize("name, expected", [("noise_thru.txt", 0.0), ("noise_pad.txt", 3.0)])
def test_noise_figure(name, expected):
    code, figures, _ = run("noise", CASES / name)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)


def write_noise(path, density):
    path.write_text("".join(f" {f:.8e}  {density:.8e} \n" for f in (59e9, 60e9, 61e9)))
    return path


@pytest.mark.parametrize("added, expected", [(0.0, 0.0), (1.0, 10 * math.log10(1 + 358.15 / 290))])
def test_noise_hot_source(tmp_path, added, expected):
    # Source and a matched pad at 85 C, so the source's own noise is taken out at 358.15 K
    boltzmann = 1.380649e-23
    density = math.sqrt(4 * boltzmann * 358.15 * 50 * (1 + added))
    path = write_noise(tmp_path / "hot.txt", density)
    code, figures, _ = run("noise", path, "--source-temp-c", 85)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    code, plain, _ = run("noise", path)
    assert plain["nf_db"] == pytest.approx(10 * math.log10(358.15 / 290 * (1 + added)), abs=0.01)


def test_noise_below_source_fails(tmp_path):
    path = write_noise(tmp_path / "cold.txt", 1e-10)
    code, figures, _ = run("noise", path, "--source-temp-c", 85)
    assert code != 0 and not figures


# Tone

def write_tone(path, amplitude, seed=1):
    # Draw non-uniform steps as ngspice does, with DC and a harmonic on top
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 0.7e-12, 700)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    voltage = 0.3 + amplitude * np.sin(2 * np.pi * 60e9 * time + 0.4) \
        + 0.1 * amplitude * np.sin(2 * np.pi * 120e9 * time)
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, voltage)))
    return path


def tone(path, t0=100e-12, t1=300e-12, *options):
    return run("tone", path, "--f0", 60e9, "--pin-dbm", -40, "--rload", 50, "--t0", t0, "--t1", t1,
               *options)


def test_tone_gain(tmp_path):
    # A matched source of -40 dBm gives half its EMF across the load
    matched = np.sqrt(8 * 50 * 1e-7) / 2
    code, once, _ = tone(write_tone(tmp_path / "a.txt", matched))
    assert code == 0
    assert once["gain_db"] == pytest.approx(0.0, abs=0.05)
    _, twice, _ = tone(write_tone(tmp_path / "b.txt", 2 * matched))
    assert twice["gain_db"] - once["gain_db"] == pytest.approx(6.0206, abs=0.01)


def test_tone_step_limit(tmp_path):
    # Steps of 0.3 to 0.7 ps pass a 1 ps limit and read the same gain as without it
    matched = np.sqrt(8 * 50 * 1e-7) / 2
    path = write_tone(tmp_path / "a.txt", 2 * matched)
    code, limited, message = tone(path, 100e-12, 300e-12, "--max-step", 1e-12)
    assert code == 0 and "ps" in message
    assert limited["gain_db"] == pytest.approx(6.0206, abs=0.05)
    code, figures, message = tone(path, 100e-12, 300e-12, "--max-step", 0.5e-12)
    assert code != 0 and not figures and "time step" in message


def test_tone_gap_in_window(tmp_path):
    # A 10 ps hole inside the window fails the limit, one before the window does not
    path = write_tone(tmp_path / "a.txt", 1e-3)
    lines = path.read_text().splitlines()
    inside = tmp_path / "inside.txt"
    inside.write_text("\n".join(lines[:400] + lines[420:]) + "\n")
    code, figures, message = tone(inside, 100e-12, 300e-12, "--max-step", 1e-12)
    assert code != 0 and not figures and "time step" in message
    before = tmp_path / "before.txt"
    before.write_text("\n".join(lines[:50] + lines[70:]) + "\n")
    code, figures, _ = tone(before, 100e-12, 300e-12, "--max-step", 1e-12)
    assert code == 0 and "gain_db" in figures


@pytest.mark.parametrize("limit", [0, -1e-12])
def test_tone_bad_step_limit(tmp_path, limit):
    code, figures, _ = tone(write_tone(tmp_path / "a.txt", 1e-3), 100e-12, 300e-12, "--max-step", limit)
    assert code != 0 and not figures


def test_tone_short_window(tmp_path):
    code, figures, message = tone(write_tone(tmp_path / "a.txt", 1e-3), t1=250e-12)
    assert code != 0 and not figures and "10" in message


# Bad inputs

def test_missing_file(tmp_path):
    for command in ("sp", "noise"):
        code, figures, message = run(command, tmp_path / "absent")
        assert code != 0 and not figures and message


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for command in ("sp", "noise"):
        code, figures, message = run(command, empty)
        assert code != 0 and not figures and message
    code, figures, _ = tone(empty)
    assert code != 0 and not figures


def test_garbled_line(tmp_path):
    lines = (CASES / "att.s2p").read_text().splitlines()
    lines[10] = lines[10][:30] + "x" + lines[10][31:]
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("\n".join(lines) + "\n")
    code, figures, message = run("sp", garbled)
    assert code != 0 and not figures and "cannot read" in message

    noise = tmp_path / "noise.txt"
    noise.write_text((CASES / "noise_pad.txt").read_text().replace("6.00000000e+10", "6.0000000oe+10"))
    code, figures, _ = run("noise", noise)
    assert code != 0 and not figures

    text = write_tone(tmp_path / "tone.txt", 1e-3).read_text().splitlines()
    text[300] = text[300][:12]
    (tmp_path / "tone.txt").write_text("\n".join(text) + "\n")
    code, figures, _ = tone(tmp_path / "tone.txt")
    assert code != 0 and not figures


def option_index(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("#"))


def data_indices(lines):
    return [index for index, line in enumerate(lines) if line.strip() and line[0] not in "!#"]


def drop_option(lines):
    del lines[option_index(lines)]


def repeat_option(lines):
    lines.insert(option_index(lines) + 1, "# GHz S MA R 50")


def option_after_data(lines):
    lines.append(lines.pop(option_index(lines)))


def short_row(lines):
    row = data_indices(lines)[4]
    lines[row] = " ".join(lines[row].split()[:8])


def one_port_rows(lines):
    for row in data_indices(lines):
        lines[row] = " ".join(lines[row].split()[:3])


def admittance(lines):
    lines[option_index(lines)] = "# Hz Y RI R 50"


def other_reference(lines):
    lines[option_index(lines)] = "# Hz S RI R 75"


def terahertz(lines):
    lines[option_index(lines)] = "# THz S RI R 50"


def step_back(lines):
    lines.append(lines[data_indices(lines)[3]])


def not_a_number(lines):
    row = data_indices(lines)[6]
    lines[row] = lines[row].replace(lines[row].split()[3], "nan", 1)


def negative_frequency(lines):
    row = data_indices(lines)[0]
    lines[row] = "-" + lines[row].lstrip()


def letter(lines):
    row = data_indices(lines)[2]
    lines[row] = lines[row].replace(lines[row].split()[2], "0.1q3", 1)


# scikit-rf reads most of these without complaint, so each needs its own check
@pytest.mark.parametrize("damage, words", [
    (drop_option, "option line"),
    (repeat_option, "second option line"),
    (option_after_data, "data before the option line"),
    (short_row, "expected 9 numbers"),
    (one_port_rows, "expected 9 numbers"),
    (admittance, "S-parameters needed"),
    (other_reference, "50 ohm needed"),
    (terahertz, "cannot read"),
    (step_back, "steps back"),
    (not_a_number, "non-finite"),
    (negative_frequency, "negative frequency"),
    (letter, "cannot read"),
])
def test_garbled_touchstone(tmp_path, damage, words):
    freq = np.arange(1e9, 121e9, 7e9)
    clean = write_s2p(tmp_path / "clean.s2p", freq, *attenuator(freq))
    code, figures, _ = run("sp", clean)
    assert code == 0 and figures
    lines = clean.read_text().splitlines()
    damage(lines)
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("\n".join(lines) + "\n")
    code, figures, message = run("sp", garbled)
    assert code != 0 and not figures and words in message
    assert len(message.strip().splitlines()) == 1


def test_not_two_port(tmp_path):
    three = tmp_path / "amp.s3p"
    three.write_text((CASES / "att.s2p").read_text())
    code, figures, message = run("sp", three)
    assert code != 0 and not figures and ".s2p" in message


def test_binary_file(tmp_path):
    binary = tmp_path / "noise.s2p"
    binary.write_bytes(bytes(range(256)) * 4)
    code, figures, message = run("sp", binary)
    assert code != 0 and not figures and "not a text file" in message


def test_out_of_range(tmp_path):
    freq = np.array([1e9, 30e9, 59e9])
    ones = np.full(3, 0.5)
    code, figures, message = run("sp", write_s2p(tmp_path / "low.s2p", freq, ones, ones, ones, ones))
    assert code != 0 and not figures and "60 GHz" in message

    freq = np.array([58e9, 62e9, 120e9])
    code, figures, message = run("sp", write_s2p(tmp_path / "band.s2p", freq, ones, ones, ones, ones))
    assert code != 0 and not figures and "57 to 64" in message

    noise = tmp_path / "far.txt"
    noise.write_text(" 5.00000000e+10  1.0e-09 \n 7.00000000e+10  1.0e-09 \n")
    code, figures, _ = run("noise", noise)
    assert code != 0 and not figures
