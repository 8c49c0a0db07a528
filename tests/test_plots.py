# Datasheet plot tests

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
import rfmeas  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_290 = 4 * BOLTZMANN * 290 * 50


# Noise figure over frequency

@pytest.mark.parametrize("factors", [(2.0, 4.0, 8.0), (8.0, 4.0, 2.0)])
def test_noise_curve_known_answer(factors):
    freq = np.array([50e9, 60e9, 70e9])
    density = np.sqrt(SOURCE_290 * np.array(factors))
    curve = plots.noise_figure_curve(freq, density, 290 - 273.15)
    assert curve == pytest.approx(10 * np.log10(factors), abs=1e-6)


def test_noise_curve_hot_source():
    # At 85 C the source's own noise is taken out at 358.15 K
    freq = np.array([40e9, 60e9, 80e9])
    density = np.full(3, math.sqrt(4 * BOLTZMANN * 358.15 * 50 * 2))
    curve = plots.noise_figure_curve(freq, density, 85)
    assert curve == pytest.approx(np.full(3, 10 * math.log10(1 + 358.15 / 290)), abs=1e-6)
    assert curve[1] == pytest.approx(rfmeas.noise_figure(freq, density, "case", 85)["nf_db"], abs=1e-9)


def test_noise_curve_below_source_fails():
    with pytest.raises(plots.PlotError):
        plots.noise_figure_curve(np.array([50e9, 60e9]), np.array([1e-10, 1e-10]), 27)


# Run folders

@pytest.mark.parametrize("name, expected", [
    ("tt_hg_1", ("tt", {"hg": "1"})),
    ("ss_cold_hg_0", ("ss_cold", {"hg": "0"})),
    ("tt_hg_1_temp_-20_vdd_1.14", ("tt", {"hg": "1", "temp": "-20", "vdd": "1.14"})),
    ("ff_hot", ("ff_hot", {})),
    ("slow_hg", None),
])
def test_parse_folder(name, expected):
    assert plots.parse_folder(name, ["tt", "ss", "ss_cold", "ff_hot"]) == expected


# Waveforms

def test_waveforms_known_answer(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(VDD) i(Vdd)\n 0 0 0\n 1e-9 0.6 -1e-3\n 2e-9 1.2 -2e-3\n")
    waves = plots.read_waveforms(path, ["v(vdd)", "i(vdd)"])
    assert waves["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert waves["v(vdd)"] == pytest.approx([0, 0.6, 1.2])
    assert waves["i(vdd)"] == pytest.approx([0, -1e-3, -2e-3])


@pytest.mark.parametrize("text", [
    " time v(VDD)\n 0 0\n 1e-9 0.6\n",
    " time v(VDD) i(Vdd)\n 0 0 0\n 1e-9 zero 0\n",
    " time v(VDD) i(Vdd)\n 0 0 0\n 1e-9 0.6\n",
    " time v(VDD) i(Vdd)\n 1e-9 0 0\n 0 0.6 0\n",
    "",
])
def test_waveforms_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_waveforms(path, ["v(vdd)", "i(vdd)"])


def test_waveforms_missing(tmp_path):
    with pytest.raises(plots.MissingInput):
        plots.read_waveforms(tmp_path / "none.txt", ["v(vdd)"])


# Compression inputs

def test_compression_known_answer():
    pin, gain = plots.read_compression(CASES / "compression_model.csv")
    assert len(pin) == 16
    assert (pin[0], gain[0]) == (-40, pytest.approx(19.982))
    assert (pin[-1], gain[-1]) == (-10, pytest.approx(12.923))


@pytest.mark.parametrize("text", [
    "pin,gain\n-30,20\n-20,19\n",
    "pin_dbm,gain_db\n-30,20\n-20,high\n",
    "pin_dbm,gain_db\n-20,20\n-30,19\n",
    "pin_dbm,gain_db\n-30,20\n",
    "pin_dbm,gain_db\n-30,20\n-20,nan\n",
])
def test_compression_garbled(tmp_path, text):
    path = tmp_path / "compression.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_compression(path)


def test_compression_missing(tmp_path):
    with pytest.raises(plots.MissingInput):
        plots.read_compression(tmp_path / "compression.csv")


# Whole script on a small run tree

CONFIG = """[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
"""


def make_runs(tmp_path, view="extracted by Magic"):
    runs = tmp_path / "runs"

    def folder(bench, name, temp):
        path = runs / bench / "spec" / bench / name
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(f"* The cells of bench {bench}\n* lvb_core, {view}\n")
        (path / "run.sp").write_text(f"* run\n.temp {temp}\n.end\n")
        return path

    # Fill each bench with small cases
    for corner, temp in (("tt", 27), ("ss_hot", 85)):
        for hg in (0, 1):
            shutil.copy(CASES / "att.s2p", folder("sp", f"{corner}_hg_{hg}", temp) / "sp.s2p")
        model = folder("model", f"{corner}_hg_1", temp)
        shutil.copy(CASES / "amp_stable.s2p", model / "lna.s2p")
        shutil.copy(CASES / "amp_feedback.s2p", model / "model.s2p")
        tones = folder("model", f"{corner}_compression_1_hg_1", temp)
        shutil.copy(CASES / "compression_model.csv", tones / "compression.csv")
        shutil.copy(CASES / "p1db" / "sweep.csv", tones / "sweep.csv")
        density = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * 50 * 2)
        (folder("noise", f"{corner}_hg_1", temp) / "noise.txt").write_text(
            "".join(f" {f:.8e}  {density:.8e}\n" for f in (50e9, 60e9, 70e9)))
    startup = folder("startup", "tt_hg_1", 27)
    for name in ("startup_fast.txt", "startup_slow.txt"):
        (startup / name).write_text(" time v(VDD) v(ratio) i(Vdd)\n 0 0 0 0\n 1e-6 1.2 0.5 -4e-3\n"
                                    " 2e-6 1.2 1.0 -7e-3\n")
    (folder("mode", "tt", 27) / "mode.txt").write_text(
        " time v(HG) v(ratio) q1 q3\n 0 0 1 1e-3 6e-4\n 3e-6 1.2 1 3e-3 1.6e-3\n 6e-6 0 1 1e-3 6e-4\n")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return config, runs


def run_main(config, runs, out, *extra):
    return plots.main(["--config", str(config), "--runs", str(runs), "--out", str(out), *extra])


def test_all_plots(tmp_path, capsys):
    config, runs = make_runs(tmp_path)
    out = tmp_path / "plots"
    code = run_main(config, runs, out)
    assert code == 0
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == sorted(name for name, _, _ in plots.PLOTS)
    for path in out.glob("*.png"):
        assert Image.open(path).size == (800, 500)
        assert path.stat().st_size < 100_000
    assert "8 of 8 plots" in capsys.readouterr().err


def test_missing_compression_is_skipped(tmp_path, capsys):
    config, runs = make_runs(tmp_path)
    shutil.rmtree(runs / "model" / "spec" / "model" / "ss_hot_compression_1_hg_1")
    out = tmp_path / "plots"
    code = run_main(config, runs, out)
    err = capsys.readouterr().err
    assert code != 0
    assert "compression plot skipped because its input is missing" in err
    assert not (out / "compression.png").exists()
    assert len(list(out.glob("*.png"))) == len(plots.PLOTS) - 1


def test_garbled_tone_levels_fail_the_compression_plot(tmp_path, capsys):
    config, runs = make_runs(tmp_path)
    (runs / "model" / "spec" / "model" / "tt_compression_1_hg_1" / "sweep.csv").write_text("pin_dbm,gain_db\n-30,x\n")
    out = tmp_path / "plots"
    code = run_main(config, runs, out)
    err = capsys.readouterr().err
    assert code != 0
    assert "compression plot failed" in err
    assert not (out / "compression.png").exists()


def test_garbled_sparameters_fail_one_plot(tmp_path, capsys):
    config, runs = make_runs(tmp_path)
    (runs / "sp" / "spec" / "sp" / "ss_hot_hg_0" / "sp.s2p").write_text("# Hz S RI R 50\n1e9 0.1 0\n")
    out = tmp_path / "plots"
    code = run_main(config, runs, out)
    err = capsys.readouterr().err
    assert code != 0
    assert "S-parameters in low power plot failed" in err
    assert not (out / "sparams_lp.png").exists()
    assert (out / "sparams_hg.png").exists()


def test_missing_corner_is_skipped(tmp_path, capsys):
    config, runs = make_runs(tmp_path)
    shutil.rmtree(runs / "noise" / "spec" / "noise" / "ss_hot_hg_1")
    code = run_main(config, runs, tmp_path / "plots")
    assert code != 0
    assert "noise figure plot skipped because its input is missing" in capsys.readouterr().err


def test_view_follows_the_runs(tmp_path):
    _, runs = make_runs(tmp_path, view="schematic")
    folders = list((runs / "sp" / "spec" / "sp").iterdir())
    assert plots.core_view(folders) == "schematic core"
    (folders[0] / "cells.spice").write_text("* The cells of bench sp\n* lvb_core, extracted by Magic\n")
    assert plots.core_view(folders) == "schematic core"
    for folder in folders:
        (folder / "cells.spice").write_text("* The cells of bench sp\n* lvb_core, extracted by Magic\n")
    assert plots.core_view(folders) == "extracted core"
