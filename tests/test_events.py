import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "events.py"
CASES = ROOT / "tests" / "cases"
KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")
HEADER = " time              v(req_on_rg)      v(req_off_rg)     v(req_on_bg)      v(req_off_bg)    "
VDD = 1.8
EDGE = 10e-6


def run(*arguments, vdd=VDD, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    command = [sys.executable, str(SCRIPT), *arguments]
    if vdd is not None:
        command += ["--vdd", str(vdd)]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = []
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values.append((name.strip(), float(value)))
    return values


def values_of(result, name):
    return [value for key, value in figures(result) if key == name]


def fails(result, message):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert message in lines[0]
    assert "=" not in result.stdout


def write(path, pulses, stop, vdd=VDD):
    """Write a wrdata file in ngspice's layout.

    pulses maps a kind to (rise, fall) pairs, the times at which the request crosses vdd/2.
    Edges are linear and EDGE long, and every corner is a sample, so the crossings are exact.
    """
    corners = {0.0, stop}
    for pairs in pulses.values():
        for rise, fall in pairs:
            corners.update({rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2})
    corners = [moment for moment in corners if 0 <= moment <= stop]
    time = np.union1d(np.linspace(0, stop, 401), corners)
    columns = []
    for kind in KINDS:
        level = np.zeros_like(time)
        for rise, fall in pulses.get(kind, []):
            up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
            down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
            level += vdd * (up - down)
        columns.append(level)
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for row in zip(time, *columns):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")
    return path


# crossings and the threshold


def test_rising_edge_and_time_scale(tmp_path):
    path = write(tmp_path / "requests.txt", {"on_rg": [(10.25e-3, 10.75e-3)]}, 20e-3)
    result = run("steps", str(path), "--within", "1e-3", "--step", "10e-3:on_rg")
    assert values_of(result, "latency_ms") == pytest.approx([0.25], abs=1e-6)


def test_request_high_at_start_is_not_counted(tmp_path):
    path = write(tmp_path / "requests.txt", {"off_bg": [(-1e-3, 2e-3), (5e-3, 6e-3)]}, 10e-3)
    result = run("order", str(path))
    assert result.stdout.splitlines() == ["5.000 ms B/G OFF"]


def test_threshold_is_half_the_supply(tmp_path):
    time = np.array([0, 2e-3, 3e-3, 4e-3])
    with open(tmp_path / "requests.txt", "w") as handle:
        handle.write(HEADER + "\n")
        for moment, level in zip(time, [0, 0, 1.8, 1.8]):
            handle.write(f" {moment:.10e}  {level:.10e}  0  0  0\n")
    path = str(tmp_path / "requests.txt")
    # R/G ON rises linearly from 2 ms to 3 ms; a step at 1 ms sees it at the crossing of vdd/2.
    step = ("steps", path, "--within", "3e-3", "--step", "1e-3:on_rg")

    at_full = run(*step, vdd=1.8)
    assert values_of(at_full, "latency_ms") == pytest.approx([1.5])

    from_environment = run(*step, vdd=None, environment={"SIGNOFF_VDD": "1.2"})
    assert values_of(from_environment, "latency_ms") == pytest.approx([1 + 1 / 3])

    option_wins = run(*step, vdd=3.0, environment={"SIGNOFF_VDD": "1.2"})
    assert values_of(option_wins, "latency_ms") == pytest.approx([1 + 5 / 6])


def test_no_supply_fails(tmp_path):
    path = write(tmp_path / "requests.txt", {}, 10e-3)
    fails(run("order", str(path), vdd=None), "no supply")


def test_relative_file_is_read_from_the_run_folder(tmp_path):
    write(tmp_path / "requests.txt", {"on_bg": [(3e-3, 4e-3)]}, 10e-3)
    result = run("count", "requests.txt", "--window", "all:0:10e-3",
                 environment={"SIGNOFF_DIR": str(tmp_path)})
    assert figures(result) == [("all", 1)]


def test_ngspice_layout():
    result = run("order", str(CASES / "wrdata_layout.txt"), "--expect", "on_rg,off_bg,off_rg")
    assert result.stdout.splitlines() == [
        "1.500 ms R/G ON",
        "3.000 ms B/G OFF",
        "4.250 ms R/G OFF",
        "order_ok = 1",
    ]


# count


def test_windows_with_one_name_are_summed(tmp_path):
    pulses = {
        "on_rg": [(1e-3, 1.5e-3), (12e-3, 12.5e-3)],
        "off_rg": [(3e-3, 3.5e-3)],
        "on_bg": [(7e-3, 7.5e-3)],
        "off_bg": [(15e-3, 15.5e-3), (17e-3, 17.5e-3)],
    }
    path = write(tmp_path / "requests.txt", pulses, 20e-3)
    result = run("count", str(path), "--window", "quiet:0:5e-3", "--window", "late:10e-3:20e-3",
                 "--window", "quiet:5e-3:10e-3")
    assert figures(result) == [("quiet", 3), ("late", 3)]


def test_window_is_half_open(tmp_path):
    path = write(tmp_path / "requests.txt", {"on_rg": [(4e-3, 4.5e-3)]}, 10e-3)
    result = run("count", str(path), "--window", "before:0:4e-3", "--window", "from:4e-3:10e-3")
    assert figures(result) == [("before", 0), ("from", 1)]


def test_window_past_the_end_fails(tmp_path):
    path = write(tmp_path / "requests.txt", {}, 10e-3)
    fails(run("count", str(path), "--window", "all:0:11e-3"), "outside the waveform")


# steps


def test_first_of_each_kind_in_either_order(tmp_path):
    pulses = {
        "on_rg": [(10.2e-3, 10.3e-3), (10.6e-3, 10.7e-3), (20.4e-3, 20.5e-3)],
        "off_bg": [(10.5e-3, 10.55e-3), (20.1e-3, 20.2e-3)],
    }
    path = write(tmp_path / "requests.txt", pulses, 30e-3)
    result = run("steps", str(path), "--within", "2e-3",
                 "--step", "10e-3:on_rg+off_bg", "--step", "20e-3:on_rg+off_bg")
    assert values_of(result, "latency_ms") == pytest.approx([0.2, 0.5, 0.4, 0.1], abs=1e-6)
    assert values_of(result, "wrong_first") == [0]


def test_wrong_first_counts_an_unexpected_lead(tmp_path):
    pulses = {
        "on_rg": [(10.3e-3, 10.4e-3), (20.1e-3, 20.2e-3), (24.1e-3, 24.2e-3)],
        "off_rg": [(10.1e-3, 10.2e-3), (20.3e-3, 20.4e-3)],
        "on_bg": [(24.3e-3, 24.4e-3)],
    }
    path = write(tmp_path / "requests.txt", pulses, 30e-3)
    result = run("steps", str(path), "--within", "2e-3", "--step", "10e-3:on_rg",
                 "--step", "20e-3:on_rg", "--step", "24e-3:on_rg", "--step", "27e-3:on_bg")
    assert values_of(result, "wrong_first") == [1]
    latencies = values_of(result, "latency_ms")
    assert latencies[:3] == pytest.approx([0.3, 0.1, 0.1], abs=1e-6)
    assert math.isnan(latencies[3])
    plain = [line for line in result.stdout.splitlines() if "=" not in line]
    assert plain == [
        "step 1 at 10.000 ms, expecting R/G ON: R/G OFF, R/G ON",
        "step 2 at 20.000 ms, expecting R/G ON: R/G ON, R/G OFF",
        "step 3 at 24.000 ms, expecting R/G ON: R/G ON, B/G ON",
        "step 4 at 27.000 ms, expecting B/G ON: nothing",
    ]


def test_request_after_the_window_is_missed(tmp_path):
    path = write(tmp_path / "requests.txt", {"on_bg": [(12.5e-3, 13e-3)]}, 20e-3)
    result = run("steps", str(path), "--within", "2e-3", "--step", "10e-3:on_bg")
    assert math.isnan(values_of(result, "latency_ms")[0])


def test_unknown_kind_fails(tmp_path):
    path = write(tmp_path / "requests.txt", {}, 20e-3)
    fails(run("steps", str(path), "--within", "1e-3", "--step", "10e-3:on_gb"), "not one of")


# swing


def test_swing_cycles(tmp_path):
    period = 2e-3
    on = [(1e-3 + i * period + 0.2e-3, 1e-3 + i * period + 0.3e-3) for i in range(6)]
    off = [(1e-3 + i * period + 1.2e-3, 1e-3 + i * period + 1.3e-3) for i in range(6) if i != 3]
    off.append((1e-3 + 4 * period + 1.6e-3, 1e-3 + 4 * period + 1.7e-3))
    bg_on = [(1e-3 + i * period + 0.5e-3, 1e-3 + i * period + 0.6e-3) for i in (0, 2, 5)]
    path = write(tmp_path / "requests.txt", {"on_rg": on, "off_rg": off, "on_bg": bg_on}, 14e-3)
    result = run("swing", str(path), "--period", str(period), "--start", "1e-3",
                 "--skip", "1", "--cycles", "5")
    assert figures(result) == [
        ("missed_cycles", 1), ("rg_events", 10), ("bg_events", 2), ("rg_minus_bg", 8)]


def test_swing_counts_a_missing_on_as_well(tmp_path):
    period = 2e-3
    on = [(i * period + 0.2e-3, i * period + 0.3e-3) for i in (0, 2)]
    off = [(i * period + 1.2e-3, i * period + 1.3e-3) for i in (0, 1, 2)]
    path = write(tmp_path / "requests.txt", {"on_rg": on, "off_rg": off}, 6e-3)
    result = run("swing", str(path), "--period", str(period), "--start", "0",
                 "--skip", "0", "--cycles", "3")
    assert values_of(result, "missed_cycles") == [1]


def test_swing_past_the_end_fails(tmp_path):
    path = write(tmp_path / "requests.txt", {}, 10e-3)
    fails(run("swing", str(path), "--period", "2e-3", "--start", "0", "--skip", "1",
              "--cycles", "5"), "outside the waveform")


# thresholds


@pytest.mark.parametrize("on_rg, on_bg", [(4e-3, 6e-3), (6e-3, 4e-3)])
def test_thresholds_first_request_of_each_kind_in_either_order(tmp_path, on_rg, on_bg):
    # An ON before the up ramp starts is no threshold; each kind's first request in its ramp is.
    pulses = {"on_rg": [(0.5e-3, 0.6e-3), (on_rg, on_rg + 1e-3)], "on_bg": [(on_bg, on_bg + 1e-3)],
              "off_rg": [(10e-3 + on_rg, 11e-3 + on_rg)], "off_bg": [(10e-3 + on_bg, 11e-3 + on_bg)]}
    path = write(tmp_path / "requests.txt", pulses, 20e-3)
    result = run("thresholds", str(path), "--phase", "2e-3:12e-3:20:6e-3")
    names, values = zip(*figures(result))
    assert names == ("on_rg_ln", "on_bg_ln", "off_rg_ln", "off_bg_ln", "least_ln", "greatest_ln",
                     "spread")
    # one phase, so each kind's spread over the phases is 1
    assert values == pytest.approx((20 * (on_rg - 2e-3), 20 * (on_bg - 2e-3),
                                    20 * (on_rg - 2e-3), 20 * (on_bg - 2e-3), 0.04, 0.08, 1.0))


def test_thresholds_without_a_request_is_nan(tmp_path):
    # An OFF during the up ramp is not an ON, nor an OFF of the down ramp.
    path = write(tmp_path / "requests.txt", {"on_rg": [(4e-3, 5e-3)], "off_bg": [(4e-3, 5e-3)]},
                 20e-3)
    result = run("thresholds", str(path), "--phase", "2e-3:12e-3:20:6e-3")
    values = dict(figures(result))
    assert values["on_rg_ln"] == pytest.approx(0.04)
    assert math.isnan(values["on_bg_ln"])
    assert math.isnan(values["off_bg_ln"])


@pytest.mark.parametrize("first, second", [(4e-3, 6e-3), (6e-3, 4e-3)])
def test_thresholds_up_and_down_in_either_order(tmp_path, first, second):
    # ON during the up ramp from 2 ms, OFF during the down ramp from 12 ms, at 40 per second;
    # an OFF before the down ramp and an ON after it belong to neither threshold.
    pulses = {
        "on_rg": [(first, first + 1e-4), (15e-3, 15.1e-3)],
        "on_bg": [(second, second + 1e-4)],
        "off_rg": [(5e-3, 5.1e-3), (10e-3 + first, 10.1e-3 + first)],
        "off_bg": [(10e-3 + second, 10.1e-3 + second)],
    }
    path = write(tmp_path / "requests.txt", pulses, 22e-3)
    result = run("thresholds", str(path), "--phase", "2e-3:12e-3:40:8e-3")
    values = dict(figures(result))
    assert values["on_rg_ln"] == pytest.approx(40 * (first - 2e-3))
    assert values["on_bg_ln"] == pytest.approx(40 * (second - 2e-3))
    assert values["off_rg_ln"] == pytest.approx(40 * (first - 2e-3))
    assert values["off_bg_ln"] == pytest.approx(40 * (second - 2e-3))
    assert values["least_ln"] == pytest.approx(0.08)
    assert values["greatest_ln"] == pytest.approx(0.16)


def test_thresholds_named_phases_and_extremes(tmp_path):
    pulses = {
        "on_rg": [(1.5e-3, 1.6e-3), (11.25e-3, 11.3e-3)],
        "on_bg": [(1.6e-3, 1.7e-3), (11.5e-3, 11.6e-3)],
        "off_rg": [(5.3e-3, 5.4e-3), (16e-3, 16.1e-3)],
        "off_bg": [(5.4e-3, 5.5e-3), (17e-3, 17.1e-3)],
    }
    path = write(tmp_path / "requests.txt", pulses, 20e-3)
    result = run("thresholds", str(path), "--phase", "fast:1e-3:5e-3:100:3e-3",
                 "--phase", "slow:10e-3:15e-3:20:4e-3")
    values = dict(figures(result))
    assert values["on_rg_ln_fast"] == pytest.approx(0.05)
    assert values["off_bg_ln_fast"] == pytest.approx(0.04)
    assert values["on_rg_ln_slow"] == pytest.approx(0.025)
    assert values["off_bg_ln_slow"] == pytest.approx(0.04)
    assert values["least_ln"] == pytest.approx(0.02)
    assert values["greatest_ln"] == pytest.approx(0.06)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("widest", ["on_rg", "off_bg"])
def test_thresholds_spread_is_the_widest_kind(tmp_path, order, widest):
    # Phase a from 1 ms (down from 5 ms), phase b from 10 ms (down from 15 ms), both at 100
    # per second. Every kind reads 0.02 in a and 0.03 in b, except the widest, which reads
    # 0.05 in b: spreads of 1.5 and one of 2.5, whichever phase is given first.
    times = {"a": (1e-3, 5e-3), "b": (10e-3, 15e-3)}
    pulses = {}
    for kind in KINDS:
        down = kind.startswith("off")
        pairs = []
        for phase, travel in (("a", 0.02), ("b", 0.05 if kind == widest else 0.03)):
            begin = times[phase][1 if down else 0] + travel / 100
            pairs.append((begin, begin + 1e-4))
        pulses[kind] = pairs
    path = write(tmp_path / "requests.txt", pulses, 20e-3)
    phases = {"a": "a:1e-3:5e-3:100:3e-3", "b": "b:10e-3:15e-3:100:3e-3"}
    result = run("thresholds", str(path), "--phase", phases[order[0]], "--phase", phases[order[1]])
    values = dict(figures(result))
    assert values[f"{widest}_ln_b"] == pytest.approx(0.05)
    assert values["spread"] == pytest.approx(2.5)


def test_thresholds_one_phase_has_no_spread(tmp_path):
    pulses = {"on_rg": [(3e-3, 3.1e-3)], "on_bg": [(4e-3, 4.1e-3)],
              "off_rg": [(11e-3, 11.1e-3)], "off_bg": [(12e-3, 12.1e-3)]}
    path = write(tmp_path / "requests.txt", pulses, 20e-3)
    result = run("thresholds", str(path), "--phase", "2e-3:10e-3:40:5e-3")
    assert dict(figures(result))["spread"] == pytest.approx(1.0)


def test_thresholds_request_outside_its_window_is_nan(tmp_path):
    pulses = {"on_rg": [(3e-3, 3.1e-3)], "on_bg": [(9e-3, 9.1e-3)],
              "off_rg": [(12e-3, 12.1e-3)], "off_bg": [(13e-3, 13.1e-3)]}
    path = write(tmp_path / "requests.txt", pulses, 20e-3)
    result = run("thresholds", str(path), "--phase", "2e-3:10e-3:40:5e-3")
    values = dict(figures(result))
    assert values["on_rg_ln"] == pytest.approx(0.04)
    assert math.isnan(values["on_bg_ln"])
    assert math.isnan(values["least_ln"])
    assert math.isnan(values["greatest_ln"])
    assert math.isnan(values["spread"])


@pytest.mark.parametrize("phase, message", [
    ("2e-3:10e-3:40", "is not [NAME:]START:DOWN:RATE:WITHIN"),
    ("a-b:2e-3:10e-3:40:5e-3", "letters, digits and underscores"),
    ("2e-3:10e-3:-40:5e-3", "positive rate and window"),
    ("2e-3:10e-3:40:0", "positive rate and window"),
    ("2e-3:5e-3:40:5e-3", "before its up window ends"),
    ("2e-3:12e-3:40:9e-3", "lies outside the waveform"),
    ("2e-3:x:40:5e-3", "is not a number"),
])
def test_thresholds_bad_phase_fails(tmp_path, phase, message):
    path = write(tmp_path / "requests.txt", {}, 20e-3)
    fails(run("thresholds", str(path), "--phase", phase), message)


def test_thresholds_repeated_name_fails(tmp_path):
    path = write(tmp_path / "requests.txt", {}, 20e-3)
    fails(run("thresholds", str(path), "--phase", "a:1e-3:5e-3:40:3e-3",
              "--phase", "a:10e-3:15e-3:40:3e-3"), "given twice")


# order


def test_order_merges_repeats(tmp_path):
    pulses = {
        "on_rg": [(1e-3, 1.1e-3), (1.5e-3, 1.6e-3)],
        "off_rg": [(3e-3, 3.1e-3)],
        "on_bg": [(5e-3, 5.1e-3)],
        "off_bg": [(7e-3, 7.1e-3), (7.5e-3, 7.6e-3)],
    }
    path = write(tmp_path / "requests.txt", pulses, 10e-3)
    result = run("order", str(path), "--expect", "on_rg,off_rg,on_bg,off_bg")
    assert result.stdout.splitlines() == [
        "1.000 ms R/G ON", "1.500 ms R/G ON", "3.000 ms R/G OFF", "5.000 ms B/G ON",
        "7.000 ms B/G OFF", "7.500 ms B/G OFF", "order_ok = 1"]


def test_order_rejects_a_swap(tmp_path):
    pulses = {"on_rg": [(1e-3, 1.1e-3)], "off_rg": [(5e-3, 5.1e-3)],
              "on_bg": [(3e-3, 3.1e-3)], "off_bg": [(7e-3, 7.1e-3)]}
    path = write(tmp_path / "requests.txt", pulses, 10e-3)
    result = run("order", str(path), "--expect", "on_rg,off_rg,on_bg,off_bg")
    assert values_of(result, "order_ok") == [0]


# bad input


def test_missing_file_fails(tmp_path):
    fails(run("count", str(tmp_path / "absent.txt"), "--window", "all:0:1"), "cannot read")


def test_empty_file_fails(tmp_path):
    (tmp_path / "requests.txt").write_text("")
    fails(run("count", str(tmp_path / "requests.txt"), "--window", "all:0:1"), "is empty")


def test_header_only_fails(tmp_path):
    (tmp_path / "requests.txt").write_text(HEADER + "\n")
    fails(run("count", str(tmp_path / "requests.txt"), "--window", "all:0:1"),
          "fewer than two samples")


@pytest.mark.parametrize("header", [
    "",
    " time  v(req_on_rg)  v(req_off_rg)  v(req_on_bg)",
    " time  v(req_off_rg)  v(req_on_rg)  v(req_on_bg)  v(req_off_bg)",
])
def test_wrong_header_fails(tmp_path, header):
    rows = " 0.0  0  0  0  0\n 1.0  0  0  0  0\n"
    (tmp_path / "requests.txt").write_text((header + "\n" if header else "") + rows)
    fails(run("count", str(tmp_path / "requests.txt"), "--window", "all:0:1"), "header is not")


@pytest.mark.parametrize("row, message", [
    (" 1.5  0  0  0", "4 fields, expected 5"),
    (" 1.5  0  0  0  0  0", "6 fields, expected 5"),
    (" 1.5  0  abc  0  0", "not a number"),
    (" 1.5  0  nan  0  0", "not finite"),
    (" 0.5  0  0  0  0", "time decreases"),
])
def test_garbled_line_fails(tmp_path, row, message):
    text = HEADER + "\n 0.0  0  0  0  0\n 1.0  0  0  0  0\n" + row + "\n 2.0  0  0  0  0\n"
    (tmp_path / "requests.txt").write_text(text)
    fails(run("count", str(tmp_path / "requests.txt"), "--window", "all:0:1"), message)


def test_equal_printed_times_are_accepted(tmp_path):
    text = HEADER + "\n 0.0  0  0  0  0\n 1.0  0  0  0  0\n 1.0  1.8  0  0  0\n 2.0  1.8  0  0  0\n"
    (tmp_path / "requests.txt").write_text(text)
    assert figures(run("count", str(tmp_path / "requests.txt"), "--window", "all:0:2")) == [
        ("all", 1)]


@pytest.mark.parametrize("arguments, message", [
    (["count", "--window", "all:0"], "is not NAME:START:STOP"),
    (["count", "--window", "all:2:1"], "ends before it starts"),
    (["steps", "--within", "0", "--step", "0:on_rg"], "must be positive"),
    (["steps", "--within", "fast", "--step", "0:on_rg"], "not a number of seconds"),
])
def test_bad_arguments_fail(tmp_path, arguments, message):
    path = write(tmp_path / "requests.txt", {}, 10e-3)
    fails(run(arguments[0], str(path), *arguments[1:]), message)
