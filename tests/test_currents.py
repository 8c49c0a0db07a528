# Branch current tests

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from case_files import copy_case, edit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "currents.py"
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "currents_run"
SAMPLE = "spec/currents/ff_hot_hg_1.0_sample_2"

# Both bench cases hold the same currents, one flat and one in hierarchy
BENCH_FIGURES = {
    **{f"ic1_unit{k}_ma": 0.5 for k in range(1, 9)},
    **{f"ic{stage}_unit{k}_ma": 0.75 for stage in (2, 3) for k in (1, 2, 3)},
    "iref1_unit1_ma": 0.5, "iref1_unit2_ma": 0.5,
    "ib1_unit_ua": 0.5, "ib2_unit_ua": 1.0, "ib3_unit_ua": 1.0,
    "iref1_unit_ma": 0.5, "iref2_ma": 0.4, "iref3_ma": 0.3,
    "ic1_total_ma": 4.0, "ic2_total_ma": 2.25, "ic3_total_ma": 2.25,
    "ileg1a_ma": 0.325, "ileg1b_ma": 0.68, "ileg2a_ma": 0.15, "ileg2b_ma": 0.2534,
    "ileg3a_ma": 0.12, "ileg3b_ma": 0.1833,
    "ivb1_ma": 1.005, "ivb2_ma": 0.4034, "ivb3_ma": 0.3033,
    "imp1_ua": 27.5, "imp2_ua": 27.5, "ims_ua": 2.75, "ibias_ma": 1.76945,
}


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def table_rows(text):
    # Rows of the tables, keyed by their first cell
    rows = {}
    for line in text.splitlines():
        cells = line.split()
        if cells and not set(line) <= {"=", " "}:
            rows[cells[0]] = cells[1:]
    return rows


# Device figures of one run folder

@pytest.mark.parametrize("case", ["currents_bench_extracted", "currents_bench_schematic"])
def test_bench_figures(case):
    code, out, err = run("bench", CASES / case)
    assert code == 0, err
    figures = printed(out)
    assert list(figures) == list(BENCH_FIGURES)
    for name, value in BENCH_FIGURES.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name
    assert "idd_ma 10.269 mA, branches 10.269 mA" in err
    assert "ivb2_ma 0.4034 mA, branches 0.4034 mA" in err
    assert "ivb3_ma 0.3033 mA, branches 0.3033 mA" in err


@pytest.mark.parametrize("line, message", [
    ("X17 C1 B1 E1 VSS npn13g2 nx=1\n", "7 npn13G2 units on the ic1 collector, 8 expected"),
    ("Xbias_XQR3 vb3 xbias_br3 VSS VSS npn13g2 nx=1\n", "0 npn13G2 units on the iref3 collector, 1 expected"),
])
def test_bench_missing_device(tmp_path, line, message):
    folder = copy_case(CASES / "currents_bench_extracted", tmp_path)
    edit(folder / "cells.spice", line, "")
    code, out, err = run("bench", folder)
    assert code != 0 and not out
    assert message in err


def test_bench_stage_feed_out_of_balance(tmp_path):
    # swap the high-gain legs of stages 2 and 3, which leaves the supply in balance
    folder = copy_case(CASES / "currents_bench_schematic", tmp_path)
    edit(folder / "mos.txt", "0.0002534", "held_leg2")
    edit(folder / "mos.txt", "0.0001833", "0.0002534")
    edit(folder / "mos.txt", "held_leg2", "0.0001833")
    code, out, err = run("bench", folder)
    assert code != 0 and not out
    assert "ivb2_ma is 0.3333 mA but its branches carry 0.4034 mA" in err


def test_bench_unreadable_value(tmp_path):
    folder = copy_case(CASES / "currents_bench_extracted", tmp_path)
    edit(folder / "mos.txt", "0.00068", "?????????")
    code, out, err = run("bench", folder)
    assert code != 0 and not out
    assert "ids of n.xcore.x42.nsg13_lv_ is '?????????'" in err


def test_bench_supply_out_of_balance(tmp_path):
    folder = copy_case(CASES / "currents_bench_extracted", tmp_path)
    edit(folder / "run.log", "idd_ma = 1.0269450000e+01", "idd_ma = 1.0500000000e+01")
    code, out, err = run("bench", folder)
    assert code != 0 and not out
    assert "idd_ma is 10.5 mA but its branches carry 10.269 mA" in err


def test_bench_missing_table(tmp_path):
    folder = copy_case(CASES / "currents_bench_schematic", tmp_path)
    (folder / "mos.txt").unlink()
    code, out, err = run("bench", folder)
    assert code != 0 and not out
    assert "mos.txt: no such file" in err


# Table over the samples of a run

def test_table_of_a_run():
    code, out, err = run("table", RUN, "--min-samples", 3, "--nominal", CASES / "currents_nominal")
    assert code == 0, err
    rows = table_rows(out)
    assert rows["idd_ma"] == ["10.3", "10.2", "0.1732", "10.72", "10.4", "12"]
    assert rows["ic2_unit1_ma"] == ["0.74", "0.7", "0.1", "1", "0.8", "13"]
    assert rows["ic2_total_ma"] == ["2.23", "2.2", "0.2", "2.8", "2.4", "13"]
    assert rows["ic2_unit*_ma"] == ["2", "1", "1", "0.9525"]
    assert "3 mismatch samples with seeds 11 to 13" in out
    assert "3 samples at ff_hot_hg_1.0" in err


def test_table_without_nominal():
    code, out, err = run("table", RUN, "--min-samples", 3)
    assert code == 0, err
    assert "The run has no nominal sample" in out
    assert table_rows(out)["idd_ma"][0] == "none"


def test_too_few_samples():
    code, out, err = run("table", RUN)
    assert code != 0 and not out
    assert "3 mismatch samples, at least 30 needed" in err


def test_missing_sample():
    code, out, err = run("table", CASES / "currents_missing_sample", "--min-samples", 3)
    assert code != 0 and not out
    assert "sample 3 missing" in err


def test_missing_figure(tmp_path):
    folder = copy_case(RUN, tmp_path)
    edit(folder / SAMPLE / "post.log", "ic2_total_ma = 2.2\n", "")
    code, out, err = run("table", folder, "--min-samples", 3)
    assert code != 0 and not out
    assert "ff_hot_hg_1.0_sample_2: no ic2_total_ma" in err


def test_missing_log(tmp_path):
    folder = copy_case(RUN, tmp_path)
    (folder / SAMPLE / "run.log").unlink()
    code, out, err = run("table", folder, "--min-samples", 3)
    assert code != 0 and not out
    assert "run.log: no such file" in err


def test_garbled_value():
    code, out, err = run("table", CASES / "currents_garbled", "--min-samples", 3)
    assert code != 0 and not out
    assert "'ic2_unit1_ma = 0.7x5' is not a number" in err


def test_missing_seed(tmp_path):
    folder = copy_case(RUN, tmp_path)
    edit(folder / SAMPLE / "run.sp", "seed=12 ", "")
    code, out, err = run("table", folder, "--min-samples", 3)
    assert code != 0 and not out
    assert "run.sp: no seed" in err


def test_missing_run(tmp_path):
    code, out, err = run("table", tmp_path)
    assert code != 0 and not out
    assert "no such run" in err
