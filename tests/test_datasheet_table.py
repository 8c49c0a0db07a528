# Datasheet table tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_table.py"
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "table_config.toml"


def run(*args, cwd=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=cwd)
    return result.returncode, result.stdout, result.stderr


def table_rows(text):
    # Regroup list-table cells into rows
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def find(rows, about, condition):
    matches = [row for row in rows if row[0] == about and row[1] == condition]
    assert len(matches) == 1, (about, condition)
    return matches[0]


def test_known_answer():
    code, out, err = run("--config", CONFIG, CASES / "table_sim")
    assert code == 0, err
    rows = table_rows(out)
    assert rows[0][:9] == ["Row", "Condition", "Limit", "Unit", "Min", "Typ (tt)", "Max",
                           "Mismatch worst", "View"]
    assert find(rows, "Gain at 60 GHz", "hg=0")[2:9] == [">= 10", "dB", "15.5", "20.25", "25.75",
                                                         "not run", "extracted"]
    assert find(rows, "Gain at 60 GHz", "hg=1")[4:8] == ["24.5", "30.5", "35.25", "27.25 (3 samples)"]
    assert find(rows, "Noise figure at 60 GHz", "hg=1")[4:8] == ["3.25", "4.5", "5.75", "5.125 (3 samples)"]
    assert find(rows, "PTAT ratio", "")[2:8] == [">= 0.9, <= 1.1", "", "0.97", "1.02", "1.06",
                                                "0.93 (3 samples)"]
    assert find(rows, "Model against transistors", "")[4:8] == ["no value"] * 3 + ["not run"]
    assert not any(row[0].endswith("over mismatch") for row in rows)
    assert "no report.json" in err


@pytest.mark.parametrize("samples, expected", [
    ((1.05, 0.93, 1.0), "0.93"),
    ((0.95, 1.08, 1.0), "1.08"),
])
def test_worst_of_a_window(tmp_path, samples, expected):
    # The sample nearest either limit is the worst, in both orders
    folder = tmp_path / "run"
    shutil.copytree(CASES / "table_sim", folder)
    lines = (folder / "spec" / "values.csv").read_text().splitlines()
    lines = [line for line in lines if not line.startswith("ratio_mismatch")]
    lines += [f"ratio_mismatch,tt sample {index},{value},,configured" for index, value in enumerate(samples, 1)]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    code, out, _ = run("--config", CONFIG, folder)
    assert code == 0
    assert find(table_rows(out), "PTAT ratio", "")[7] == f"{expected} (3 samples)"


def test_report_and_view():
    code, out, err = run("--config", CONFIG, CASES / "table_run")
    assert code == 0, err
    rows = table_rows(out)
    assert rows[0][-1] == "Status"
    assert find(rows, "Gain at 60 GHz", "hg=1")[4:] == ["9.5", "30.5", "35.25", "not run", "schematic", "missed"]
    assert find(rows, "Noise figure at 60 GHz", "hg=1")[-1] == "met"
    assert find(rows, "Model against transistors", "")[-1] == "pending"
    assert "verdict OPEN" in err


def test_view_without_layout(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace('layout = "build/layout/lvb_core.gds"', 'layout = ""'))
    code, out, _ = run("--config", config, CASES / "table_sim")
    assert code == 0
    assert find(table_rows(out), "Noise figure at 60 GHz", "hg=1")[8] == "schematic"


def test_included_limits(tmp_path):
    shutil.copy(CONFIG, tmp_path / "limits.toml")
    (tmp_path / "config.toml").write_text('include = "limits.toml"\nname = "table_case"\n')
    code, out, _ = run("--config", "config.toml", CASES / "table_sim", cwd=tmp_path)
    assert code == 0
    assert find(table_rows(out), "Gain at 60 GHz", "hg=1")[5] == "30.5"


def test_two_folders_merge(tmp_path):
    first, second = tmp_path / "sp", tmp_path / "noise"
    for folder, prefix in ((first, "gain"), (second, "noise")):
        (folder / "spec").mkdir(parents=True)
        lines = (CASES / "table_sim" / "spec" / "values.csv").read_text().splitlines()
        kept = [lines[0]] + [line for line in lines[1:] if line.startswith(prefix)]
        (folder / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    code, out, _ = run("--config", CONFIG, first, second)
    assert code == 0
    rows = table_rows(out)
    assert find(rows, "Gain at 60 GHz", "hg=1")[7] == "27.25 (3 samples)"
    assert find(rows, "Noise figure at 60 GHz", "hg=1")[7] == "5.125 (3 samples)"


def test_same_values_twice_fail():
    code, out, err = run("--config", CONFIG, CASES / "table_sim", CASES / "table_sim")
    assert code != 0 and not out
    assert "also in" in err


def test_missing_values(tmp_path):
    code, out, err = run("--config", CONFIG, tmp_path)
    assert code != 0 and not out
    assert "no such file" in err


def test_missing_config(tmp_path):
    code, out, _ = run("--config", tmp_path / "none.toml", CASES / "table_sim")
    assert code != 0 and not out


@pytest.mark.parametrize("text", [
    "row,where,value,unit\ngain,tt hg=1,30.5,dB\n",
    "row,where,value,unit,netlist\ngain,tt hg=1,high,dB,configured\n",
    "row,where,value,unit,netlist\ngain,tt hg=1 sample,30.5,dB,configured\n",
    "row,where,value,unit,netlist\ngain,tt hg=1,30.5,dB\n",
    "row,where,value,unit,netlist\nspeed,tt,30.5,dB,configured\n",
    "row,where,value,unit,netlist\n",
    "\x00\x01garbage",
])
def test_garbled_values(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    code, out, _ = run("--config", CONFIG, tmp_path)
    assert code != 0 and not out


def test_garbled_report(tmp_path):
    shutil.copytree(CASES / "table_run", tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text('{"verdict": "OPEN", "checks": {}')
    code, out, _ = run("--config", CONFIG, tmp_path / "run")
    assert code != 0 and not out
