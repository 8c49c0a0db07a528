# First look tests

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from case_files import copy_case, edit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "first_look.py"
CONFIG = ROOT / "signoff" / "lugvband.toml"
CASE = Path(__file__).resolve().parent / "cases" / "first_look"

S22_LINE = "row s22, missed: -3.0094 dB (at most -8) at tt hg=0; 2 values from -5.6739 to -3.0094, 2 outside"
S22_MET = "row s22, met: -3.0094 dB (at most -8) at tt hg=0"
S22_STATUS = "| -5.6739 | -3.0094 | missed |"
NOISE_LINE = "noise tt hg=1: nf_db=3.9328"
NF_LINE = "row hg_nf, met: 3.9328 dB (at most 6.5) at tt hg=1"
NF_STATUS = "| 3.9328 | 3.9328 | met |"


def run(case, exit_status=1):
    result = subprocess.run([sys.executable, str(SCRIPT), str(case / "sim.log"), str(case / "table.md"),
                             "--signoff-exit", str(exit_status), "--config", str(CONFIG),
                             "--pending", str(case / "pending")],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


# Verdicts of a real run at tt

def test_known_run(tmp_path):
    code, out = run(copy_case(CASE, tmp_path))
    assert code == 0, out
    assert "first_look: 27 rows, 23 met, 1 missed and pending, 3 missed on stretch rows, 0 failures" in out
    assert "pending miss s22: output match above -8 dB at 57 GHz in low power" in out
    assert NOISE_LINE in out


def test_stretch_misses_never_fail(tmp_path):
    case = copy_case(CASE, tmp_path)
    edit(case / "sim.log", S22_LINE, S22_MET)
    edit(case / "table.md", S22_STATUS, "| -5.6739 | -3.0094 | met |")
    (case / "pending").write_text("")
    code, out = run(case, exit_status=0)
    assert code == 0, out
    for row in ("ip1db", "p1db", "s22_stretch"):
        assert f"stretch miss {row}: " in out
    assert "pending miss s22" not in out


def test_pending_wildcard(tmp_path):
    case = copy_case(CASE, tmp_path)
    (case / "pending").write_text("lugvband:spec:s2*  output match\n")
    code, out = run(case)
    assert code == 0, out
    assert "pending miss s22: output match" in out


# Misses that are not pending

@pytest.mark.parametrize("pending", ["", "lugvband_core:spec:s22  another configuration\n",
                                     "s22  the project's own key\n", "lugvband:spec:s22_stretch  stretch only\n"])
def test_miss_not_pending_fails(tmp_path, pending):
    case = copy_case(CASE, tmp_path)
    (case / "pending").write_text(pending)
    code, out = run(case)
    assert code == 1
    assert "failure: row s22 missed and is not pending: -3.0094 dB" in out


# Runs that failed or cannot be read

@pytest.mark.parametrize("file, old, new, message", [
    ("sim.log", NF_LINE, "row hg_nf, not measured: ngspice error in noise tt hg=1",
     "row hg_nf was not measured: ngspice error"),
    ("sim.log", NOISE_LINE, "noise tt hg=1: timed out after 30 minutes; see noise/run.log",
     "run noise tt hg=1 failed: timed out"),
    ("sim.log", "Not a sign-off.", "Traceback (most recent call last):", "signoff sim did not finish"),
    ("sim.log", NF_LINE, "row hg_nf, judged: 3.9328", "unknown status 'judged'"),
    ("table.md", NF_STATUS, "| 3.9328 | met |", "the table cannot be read, a line of 7 cells"),
    ("table.md", "| Row | Limit |", "| Row | Bound |", "the table has no header"),
    ("table.md", NF_STATUS, "| 3.9328 | 3.9328 | missed |", "the table and the printed rows disagree"),
])
def test_broken_output_fails(tmp_path, file, old, new, message):
    case = copy_case(CASE, tmp_path)
    edit(case / file, old, new)
    code, out = run(case)
    assert code == 1
    assert message in out


@pytest.mark.parametrize("missing, message", [
    ("sim.log", "there is no output of signoff sim"),
    ("table.md", "signoff sim wrote no table"),
])
def test_missing_file_fails(tmp_path, missing, message):
    case = copy_case(CASE, tmp_path)
    (case / missing).unlink()
    code, out = run(case)
    assert code == 1
    assert f"failure: {message}" in out


def test_empty_log_fails(tmp_path):
    case = copy_case(CASE, tmp_path)
    (case / "sim.log").write_text("")
    code, out = run(case)
    assert code == 1
    assert "signoff sim judged no row" in out


def test_signoff_error_fails(tmp_path):
    case = copy_case(CASE, tmp_path)
    (case / "sim.log").write_text("SIGNOFF ERROR: there is no bench rf; there are: sp, noise\n")
    code, out = run(case, exit_status=2)
    assert code == 1
    assert "signoff could not run: SIGNOFF ERROR: there is no bench rf" in out
    assert "signoff sim exited with status 2" in out


# Exit status against the printed verdicts

@pytest.mark.parametrize("exit_status, message", [
    (0, "exited with status 0 although it printed misses"),
    (137, "exited with status 137"),
])
def test_exit_status_must_match(tmp_path, exit_status, message):
    code, out = run(copy_case(CASE, tmp_path), exit_status)
    assert code == 1
    assert message in out


def test_unexplained_exit_fails(tmp_path):
    case = copy_case(CASE, tmp_path)
    edit(case / "sim.log", S22_LINE, S22_MET)
    edit(case / "table.md", S22_STATUS, "| -5.6739 | -3.0094 | met |")
    code, out = run(case, exit_status=1)
    assert code == 1
    assert "exited with status 1 and printed no miss or failed run" in out
