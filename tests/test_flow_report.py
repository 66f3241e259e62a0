import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_report.py"
KNOWN = ROOT / "tests" / "cases" / "flow_known"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(folder)],
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


@pytest.fixture
def folder(tmp_path):
    for path in KNOWN.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def write_slack(folder, text):
    (folder / "caber_slack.txt").write_text(text)


def test_known_reports():
    result = run(KNOWN)
    values = figures(result)
    assert values["violations"] == 4
    assert values["route_drc"] == 2
    assert values["antenna_nets"] == 1
    assert values["gds_drc"] == 1
    assert values["slack_ns"] == pytest.approx(0.15)
    assert values["setup_slow_ns"] == pytest.approx(3.25)
    assert values["hold_slow_ns"] == pytest.approx(0.4)
    assert values["setup_fast_ns"] == pytest.approx(6.1)
    assert values["hold_fast_ns"] == pytest.approx(0.15)
    assert "worst: hold at fast" in result.stdout


def test_worst_in_either_order(folder):
    write_slack(folder, "setup slow -0.3000\nhold slow 0.4000\nsetup fast 6.1\nhold fast 0.15\n")
    result = run(folder)
    assert figures(result)["slack_ns"] == pytest.approx(-0.3)
    assert "worst: setup at slow" in result.stdout

    write_slack(folder, "hold fast 0.9\nsetup fast 6.1\nhold slow 0.2\nsetup slow 3.25\n")
    result = run(folder)
    assert figures(result)["slack_ns"] == pytest.approx(0.2)
    assert "worst: hold at slow" in result.stdout


def test_clean_route(folder):
    metrics = json.loads((folder / "5_2_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    metrics["detailedroute__antenna__violating__nets"] = 0
    (folder / "5_2_route.json").write_text(json.dumps(metrics))
    (folder / "5_route_drc.rpt").write_text("")
    (folder / "drt_antennas.log").write_text("")
    database = (folder / "6_drc.lyrdb").read_text()
    start, end = database.index("<items>"), database.index("</items>")
    (folder / "6_drc.lyrdb").write_text(database[:start] + "<items>\n " + database[end:])
    assert figures(run(folder))["violations"] == 0


@pytest.mark.parametrize("text", [
    "setup slow 3.25\nhold slow 0.4\nsetup fast 6.1\n",
    "setup slow 3.25\nhold slow n/a\nsetup fast 6.1\nhold fast 0.15\n",
    "setup slow 3.25\nhold slow 0.4\nsetup fast 6.1\nhold fast 1e30\n",
    "setup slow 3.25\nhold slow 0.4\nsetup fast 6.1\nhold fast 0.15\nhold fast 0.2\n",
    "setup slow 3.25\nhold slow 0.4\nsetup fast 6.1\nhold fast 0.15\nsetup typical 4.0\n",
    "setup slow 3.25\nhold slow 0.4\nsetup fast 6.1\nhold fast 0.15\nworst slack 0.15\n",
    "",
])
def test_garbled_slack_fails(folder, text):
    write_slack(folder, text)
    result = run(folder)
    assert result.returncode != 0
    assert "violations" not in result.stdout


@pytest.mark.parametrize("name", ["5_2_route.json", "5_route_drc.rpt", "drt_antennas.log",
                                  "6_drc.lyrdb", "caber_slack.txt"])
def test_missing_report_fails(folder, name):
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode != 0
    assert name in result.stderr


def test_route_metrics_garbled_fails(folder):
    (folder / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 2')
    assert run(folder).returncode != 0

    (folder / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 2}')
    assert run(folder).returncode != 0

    (folder / "5_2_route.json").write_text(
        '{"detailedroute__route__drc_errors": "2", '
        '"detailedroute__antenna__violating__nets": 1}')
    assert run(folder).returncode != 0


def test_garbled_marker_database_fails(folder):
    database = (folder / "6_drc.lyrdb").read_text()
    (folder / "6_drc.lyrdb").write_text(database[:len(database) // 2])
    assert run(folder).returncode != 0

    (folder / "6_drc.lyrdb").write_text(database.replace("items>", "entries>"))
    assert run(folder).returncode != 0


def test_report_and_metrics_disagree_fails(folder):
    (folder / "5_route_drc.rpt").write_text("")
    result = run(folder)
    assert result.returncode != 0
    assert "DRC report lists 0" in result.stderr
