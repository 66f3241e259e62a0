import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_wafer_sort.py"
TESTER = ("time", "v(test)", "v(sel_r)", "v(sel_b)", "v(ack_rg)", "v(ack_bg)", "v(pass)", "v(fail)")
REQUESTS = ("time", "v(req_on_rg)", "v(req_off_rg)", "v(req_on_bg)", "v(req_off_bg)")


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sort_run(folder):
    time = np.linspace(0, 14e-3, 29)
    high = lambda start: np.where(time >= start, 1.8, 0.0)  # noqa: E731
    tester = np.column_stack([time, high(0.04e-3), high(1.44e-3), high(7.44e-3), high(0.0),
                              high(0.0), high(13.44e-3), np.zeros_like(time)])
    requests = np.column_stack([time, high(1.5e-3), high(4.5e-3), high(7.5e-3), high(10.5e-3)])
    write(folder / "tester.txt", TESTER, tester)
    write(folder / "requests.txt", REQUESTS, requests)


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--vdd", "1.8"],
                          capture_output=True, text=True, timeout=120)


def test_plot_of_a_sort(tmp_path):
    sort_run(tmp_path)
    result = run(tmp_path, tmp_path / "sort.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sort.png").stat().st_size > 1000


def test_tester_columns_swapped_fail(tmp_path):
    sort_run(tmp_path)
    lines = (tmp_path / "tester.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(pass)", "v(swap)").replace("v(fail)", "v(pass)").replace("v(swap)", "v(fail)")
    (tmp_path / "tester.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path, tmp_path / "sort.png")
    assert result.returncode == 1
    assert "header" in result.stderr
    assert not (tmp_path / "sort.png").exists()


def test_garbled_value_fails(tmp_path):
    sort_run(tmp_path)
    text = (tmp_path / "tester.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "tester.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path, tmp_path / "sort.png")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_requests_fail(tmp_path):
    sort_run(tmp_path)
    (tmp_path / "requests.txt").unlink()
    result = run(tmp_path, tmp_path / "sort.png")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
