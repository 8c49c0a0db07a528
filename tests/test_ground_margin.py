# Ground margin tests

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ground_margin  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ground_margin.py"
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def sweep(values, ground=1, hg=0, row="mu"):
    return [f"{row},ff_cold ground={ground} gscale={scale} hg={hg},{value},,configured"
            for scale, value in values]


def test_first_scale_at_or_below_one(tmp_path):
    path = write(tmp_path, sweep([(1, 1.117), (1.5, 1.10), (2, 1.0), (3, 0.79)]))
    result = ground_margin.margins(ground_margin.read_points(path))
    assert result[("ff_cold", 0, 1)]["first"] == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_scales_in_either_order(tmp_path, order):
    # A dip that recovers still counts at its first scale
    points = [(1, 1.1), (1.5, 0.95), (2, 1.05), (3, 0.9)][::order]
    path = write(tmp_path, sweep(points))
    result = ground_margin.margins(ground_margin.read_points(path))
    assert result[("ff_cold", 0, 1)]["first"] == 1.5


def test_groundings_and_modes_apart(tmp_path):
    lines = sweep([(1, 1.1), (2, 0.5)], ground=1, hg=1) + sweep([(1, 1.1), (2, 1.2)], ground=0, hg=1)
    result = ground_margin.margins(ground_margin.read_points(write(tmp_path, lines)))
    assert result[("ff_cold", 1, 1)]["first"] == 2.0
    assert result[("ff_cold", 1, 0)]["first"] is None
    assert "above x2" in ground_margin.table(result)


def test_other_rows_ignored(tmp_path):
    lines = sweep([(1, 1.1)]) + sweep([(1, 0.2)], row="mu_ground_doubled")
    points = ground_margin.read_points(write(tmp_path, lines))
    assert list(points.values()) == [1.1]


def test_defaults_for_missing_parameters(tmp_path):
    path = write(tmp_path, ["mu,tt hg=1,1.105,,configured"])
    assert ground_margin.read_points(path) == {("tt", 1, 0, 1.0): 1.105}


@pytest.mark.parametrize("lines", [
    [],
    ["mu,ff_cold ground=1 gscale=2,1.1,,configured"],
    ["mu,ff_cold hg=0 gscale=x,1.1,,configured"],
    ["mu,ff_cold hg=0,nan,,configured"],
    ["mu,,1.1,,configured"],
])
def test_garbled_input_fails(tmp_path, lines):
    with pytest.raises(ground_margin.InputError):
        ground_margin.read_points(write(tmp_path, lines))


def test_missing_scale_fails(tmp_path):
    lines = sweep([(1, 1.1), (2, 1.05)]) + sweep([(1, 1.1)], hg=1)
    result = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path, lines)), "--scales", "1,2"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "ff_cold hg=1 ground=1 x2" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.csv"), "--scales", "1"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "ERROR" in result.stderr


def test_command_prints_table(tmp_path):
    path = write(tmp_path, sweep([(1, 1.117), (3, 0.9)]))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--scales", "1,3"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "x3" in result.stdout
    assert "first falls to 1 at x3" in result.stderr
