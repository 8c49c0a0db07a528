# Crossing table tests

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings_table.py"

CONFIG = """include = "signoff/lugvband.toml"

[[corner]]
name = "slow_fast"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 1.14
temp = -20

[[corner]]
name = "fast_slow"
process = "ff"
res = "wcs"
cap = "wcs"
hbt = "bcs"
vdd = 1.26
temp = 85
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 12 | 20.5 | dB | slow_fast hg=1 | 20.5 | 20.5 | met on the schematic |
| Stability | at least 1 | -1.25 |  | slow_fast hg=0 | -1.25 | 1.0 | missed on the schematic |
| Noise | at most 6.5 |  | dB |  |  |  | not measured |
| Gain | at least 14 | 20.5 | dB | slow_fast hg=1 | 20.5 | 20.5 | met on the schematic (stretch) |
"""


def run(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    table = tmp_path / "runs" / "slow_fast" / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text(TABLE)
    result = subprocess.run([sys.executable, str(SCRIPT), str(config), str(tmp_path / "runs")],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_conditions_and_figures(tmp_path):
    code, text, log = run(tmp_path)
    assert code == 0 and "2 crossings" in log
    assert "   * - slow_fast\n     - ss\n     - bcs\n     - bcs\n     - wcs\n     - 1.14\n     - -20" in text
    assert "   * - Gain\n     - at least 12 dB\n     - 20.5\n     - not run" in text


def test_misses_are_marked(tmp_path):
    _, text, _ = run(tmp_path)
    assert "     - **-1.25**" in text
    assert "   * - Noise\n     - at most 6.5 dB\n     - no value" in text
    assert "- slow_fast: Stability, -1.25 (missed on the schematic)" in text
    assert "- fast_slow: the run gave no table" in text
    assert "at least 14" not in text


def test_no_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/lugvband.toml"\n')
    result = subprocess.run([sys.executable, str(SCRIPT), str(config), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not result.stdout
