import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_table.py"

LIMITS = """
[[spec]]
name = "fire"
figure = "step.latency_ms"
max = 1
unit = "ms"

[[spec]]
name = "margin"
figure = "loop.margin_deg"
min = 45
unit = "deg"
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "delay"
figure = "readout.delay_us"
min = 0.9
max = 1.1
unit = "us"

[[spec]]
name = "quiet"
figure = "quiet.events"
max = 0
samples = 8
"""


def write_project(root, values):
    (root / "limits.toml").write_text(LIMITS)
    (root / "config.toml").write_text(CONFIG)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},,configured'
                                                 for row, where, value in values]
    (root / "values.csv").write_text("\n".join(lines) + "\n")


def run(root):
    return subprocess.run([sys.executable, str(SCRIPT), "config.toml", "values.csv", "--run", "a run"],
                          capture_output=True, text=True, timeout=60, cwd=root)


def rows(result):
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        if line.startswith("| ") and not line.startswith("| Row"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table[cells[0]] = cells[1:]
    return table


KNOWN = [("fire", "tt", 0.012), ("fire", "ss_cold", 0.013), ("fire", "ff_hot", 0.5),
         ("margin", "tt", 64.7), ("margin", "ss_cold", 66.2), ("margin", "ff_hot", 65.0),
         ("delay", "tt", 1.0), ("delay", "ss_cold", 1.05), ("delay", "ff_hot", 0.92),
         ("quiet", "tt sample 1", 0), ("quiet", "tt sample 2", 0)]


def test_known_table(tmp_path):
    write_project(tmp_path, KNOWN)
    table = rows(run(tmp_path))
    assert table["fire"] == ["≤ 1 ms", "0.012", "0.013", "0.5", "", "extracted"]
    assert table["margin"] == ["≥ 45 deg", "64.7", "66.2", "65", "", "schematic"]
    assert table["delay"] == ["0.9 to 1.1 us", "1", "1.05", "0.92", "", "bench readout (XSPICE)"]
    # a mismatch row is judged at tt alone
    assert table["quiet"] == ["≤ 0", "0", "", "", "worst of 2 mismatch samples", "extracted"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    values = [("fire", "tt", 0.2), ("fire", "tt", 0.7)][::order]
    values += [("margin", "tt temp=0", 50.0), ("margin", "tt temp=70", 47.0)][::order]
    values += [("delay", "tt", 0.95), ("delay", "tt", 1.08)][::order]
    write_project(tmp_path, values)
    table = rows(run(tmp_path))
    assert table["fire"][1] == "0.7"
    assert table["margin"][1] == "47"
    assert table["margin"][4] == "temp=0/70"
    # 1.08 has 0.02 of room to 1.1, 0.95 has 0.05 to 0.9
    assert table["delay"][1] == "1.08"


def test_unmeasured_corner_is_written(tmp_path):
    write_project(tmp_path, [("fire", "tt", 0.2)])
    table = rows(run(tmp_path))
    assert table["fire"][1:4] == ["0.2", "not measured", "not measured"]


def test_missing_values_fail(tmp_path):
    write_project(tmp_path, KNOWN)
    (tmp_path / "values.csv").unlink()
    result = run(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr


def test_garbled_value_fails(tmp_path):
    write_project(tmp_path, [("fire", "tt", "0.0x1")])
    result = run(tmp_path)
    assert result.returncode != 0 and "has value" in result.stderr


def test_unknown_corner_fails(tmp_path):
    write_project(tmp_path, [("fire", "nocorner", 0.1)])
    result = run(tmp_path)
    assert result.returncode != 0 and "unknown corner" in result.stderr


def test_missing_include_fails(tmp_path):
    write_project(tmp_path, KNOWN)
    (tmp_path / "limits.toml").unlink()
    result = run(tmp_path)
    assert result.returncode != 0 and "limits.toml: missing" in result.stderr
