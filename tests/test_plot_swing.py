import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_swing.py"
REQUESTS = ("time", "v(req_on_rg)", "v(req_off_rg)", "v(req_on_bg)", "v(req_off_bg)")


def run(folder, output, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), *extra],
                          capture_output=True, text=True, timeout=120)


def swing_run(folder):
    time = np.linspace(0, 30e-3, 301)
    pulse = lambda start: np.where((time >= start) & (time < start + 1e-3), 1.8, 0.0)  # noqa: E731
    data = np.column_stack([time, pulse(3e-3), pulse(10e-3), pulse(4e-3), pulse(11e-3)])
    lines = [" ".join(REQUESTS)] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    (folder / "requests.txt").write_text("\n".join(lines) + "\n")


def test_plot_of_a_swing(tmp_path):
    swing_run(tmp_path)
    result = run(tmp_path, tmp_path / "swing.png", "--title", "swing at tt, extracted pixel")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "swing.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_a_title_fails(tmp_path):
    swing_run(tmp_path)
    result = run(tmp_path, tmp_path / "swing.png")
    assert result.returncode != 0
    assert "--title" in result.stderr
    assert not (tmp_path / "swing.png").exists()


def test_missing_requests_fail(tmp_path):
    result = run(tmp_path, tmp_path / "swing.png", "--title", "swing")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "swing.png").exists()
