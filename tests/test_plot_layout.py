import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_layout.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_gds(path, boxes):
    """A one-cell GDS with metal1 boxes given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layer = layout.layer(68, 20)
    for x1, y1, x2, y2 in boxes:
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def test_size_of_a_known_layout(tmp_path):
    # 30 um wide and 12 um tall, away from the origin
    gds = write_gds(tmp_path / "known.gds", [(-5, 2, 5, 4), (15, 10, 25, 14)])
    values = figures(run(gds))
    assert values["width_um"] == pytest.approx(30.0, abs=1e-3)
    assert values["height_um"] == pytest.approx(12.0, abs=1e-3)
    assert values["area_um2"] == pytest.approx(360.0, abs=0.1)


def test_width_and_height_are_not_swapped(tmp_path):
    gds = write_gds(tmp_path / "tall.gds", [(0, 0, 4, 50)])
    values = figures(run(gds))
    assert values["width_um"] == pytest.approx(4.0, abs=1e-3)
    assert values["height_um"] == pytest.approx(50.0, abs=1e-3)


def test_picture_is_written(tmp_path):
    gds = write_gds(tmp_path / "known.gds", [(0, 0, 20, 10)])
    png = tmp_path / "known.png"
    figures(run(gds, png, "--width", 200))
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no file" in result.stderr


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"this is not a layout\n" * 10)
    result = run(bad)
    assert result.returncode != 0
    assert "width_um" not in result.stdout


def test_empty_layout_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [])
    result = run(gds)
    assert result.returncode != 0
    assert "no shapes" in result.stderr
