import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_colour.py"
HEADER = "time v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)"
TRIPS = "on_trip_rg_mv = 60.9\noff_trip_rg_mv = 55.2\non_trip_bg_mv = 60.8\noff_trip_bg_mv = 55.1\n"


def colour_run(folder, trips=TRIPS):
    time = np.linspace(0, 20e-3, 201)
    rg = 0.94 + 0.01 * np.sin(2e3 * time)
    bg = 0.94 - 0.005 * np.sin(1e3 * time)
    lines = [HEADER] + [f"{t:.10e} {a:.10e} {b:.10e}" for t, a, b in zip(time, rg, bg)]
    (folder / "filtered.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + trips)


def run(folder, output, reset="0.5e-3", end="15e-3"):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--reset", reset,
                           "--end", end, "--title", "test"], capture_output=True, text=True, timeout=120)


def test_plot_of_a_run(tmp_path):
    colour_run(tmp_path)
    result = run(tmp_path, tmp_path / "colour.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "colour.png").stat().st_size > 1000


def test_missing_trip_fails(tmp_path):
    colour_run(tmp_path, TRIPS.replace("off_trip_bg_mv = 55.1\n", ""))
    result = run(tmp_path, tmp_path / "colour.png")
    assert result.returncode == 1
    assert "off_trip_bg_mv printed 0 times" in result.stderr
    assert not (tmp_path / "colour.png").exists()


def test_negative_trip_fails(tmp_path):
    colour_run(tmp_path, TRIPS.replace("= 55.2", "= -55.2"))
    result = run(tmp_path, tmp_path / "colour.png")
    assert result.returncode == 1
    assert "not a positive trip level" in result.stderr


def test_swapped_columns_fail(tmp_path):
    colour_run(tmp_path)
    path = tmp_path / "filtered.txt"
    lines = path.read_text().splitlines()
    lines[0] = "time v(xdut.xchannel_bg.filtered) v(xdut.xchannel_rg.filtered)"
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path, tmp_path / "colour.png")
    assert result.returncode == 1
    assert "header" in result.stderr


def test_garbled_value_fails(tmp_path):
    colour_run(tmp_path)
    path = tmp_path / "filtered.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path, tmp_path / "colour.png")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_end_past_the_run_fails(tmp_path):
    colour_run(tmp_path)
    result = run(tmp_path, tmp_path / "colour.png", end="30e-3")
    assert result.returncode == 1
    assert "must lie in order" in result.stderr
