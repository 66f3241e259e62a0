import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import record_decks  # noqa: E402
import record_figures  # noqa: E402
import record_plots  # noqa: E402
import records  # noqa: E402

KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")
HEADER = " time              v(req_on_rg)      v(req_off_rg)     v(req_on_bg)      v(req_off_bg)    "
VDD = 1.8
EDGE = 1e-6


def write_requests(path, pulses, stop):
    """wrdata-style request lines; pulses maps a kind to request rise times, each 2 us wide."""
    corners = {0.0, stop}
    for moments in pulses.values():
        for rise in moments:
            corners.update({rise - EDGE / 2, rise + EDGE / 2, rise + 2e-6 - EDGE / 2,
                            rise + 2e-6 + EDGE / 2})
    time = np.union1d(np.linspace(0, stop, 201), [t for t in corners if 0 <= t <= stop])
    columns = []
    for kind in KINDS:
        level = np.zeros_like(time)
        for rise in pulses.get(kind, []):
            up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
            down = np.clip((time - rise - 2e-6) / EDGE + 0.5, 0, 1)
            level += VDD * (up - down)
        columns.append(level)
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for row in zip(time, *columns):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")
    return path


def train(start, period, cycles, per_cycle):
    """Requests spread evenly over each cycle: per_cycle maps a kind to its count a cycle."""
    pulses = {}
    for kind, count in per_cycle.items():
        pulses[kind] = [start + cycle * period + (index + 0.5) * period / (count + 1)
                        for cycle in range(cycles) for index in range(count)]
    return pulses


# requests per cycle

def test_known_train_per_cycle(tmp_path):
    period = 1e-3
    pulses = train(0.5e-3, period, 4, {"on_rg": 3, "off_rg": 2, "on_bg": 1})
    write_requests(tmp_path / "requests.txt", pulses, 0.5e-3 + 4 * period)
    time, requests = record_figures.requests_of(tmp_path, VDD)
    result = record_figures.per_cycle(time, requests, 0.5e-3, period, 1, 3)
    assert result["on_rg"] == 3
    assert result["off_rg"] == 2
    assert result["on_bg"] == 1
    assert result["off_bg"] == 0
    assert result["bg"] == 1
    assert result["least_on_rg"] == 3


@pytest.mark.parametrize("short_cycle", [0, 2])
def test_least_cycle_in_either_order(tmp_path, short_cycle):
    period = 1e-3
    pulses = train(0.0, period, 3, {"on_rg": 2, "off_rg": 2})
    pulses["on_rg"] = [t for t in pulses["on_rg"] if not short_cycle * period <= t < (short_cycle + 1) * period]
    write_requests(tmp_path / "requests.txt", pulses, 3 * period)
    time, requests = record_figures.requests_of(tmp_path, VDD)
    result = record_figures.per_cycle(time, requests, 0.0, period, 0, 3)
    assert result["least_on_rg"] == 0
    assert result["least_off_rg"] == 2
    assert result["on_rg"] == pytest.approx(4 / 3)


def test_cycles_past_the_waveform_fail(tmp_path):
    write_requests(tmp_path / "requests.txt", {}, 2e-3)
    time, requests = record_figures.requests_of(tmp_path, VDD)
    with pytest.raises(records.RecordsError):
        record_figures.per_cycle(time, requests, 0.0, 1e-3, 1, 2)


# expected counts

def test_expected_counts_sign_and_size():
    thresholds = {"on_rg": 0.2, "off_rg": 0.1, "on_bg": 0.2, "off_bg": 0.1}
    down = record_figures.expected_counts(625, 525, thresholds)
    change = math.log(0.47 / 0.22) - math.log(0.68 / 0.16)
    assert down["off_rg"] == pytest.approx(-change / 0.1)
    assert down["on_rg"] == 0
    assert down["on_bg"] == pytest.approx(math.log(0.31 / 0.22) / 0.2)
    up = record_figures.expected_counts(525, 625, thresholds)
    assert up["on_rg"] == pytest.approx(-change / 0.2)
    assert up["off_rg"] == 0
    assert up["off_bg"] == pytest.approx(math.log(0.31 / 0.22) / 0.1)


def test_splits_keep_their_sum():
    for shares in record_decks.SPLITS.values():
        assert sum(shares) == pytest.approx(1)


# margins: the worse channel and the nearer trip

@pytest.mark.parametrize("on_trip, off_trip", [(0.06, 0.03), (0.03, 0.06)])
def test_nearer_trip_in_either_order(on_trip, off_trip):
    share = record_figures.nearer_margin(1.0, 1.012, 0.995, on_trip, off_trip)
    assert share == pytest.approx(0.012 / 0.03)


@pytest.mark.parametrize("rise, fall", [(0.02, 0.005), (0.005, 0.02)])
def test_larger_move_in_either_direction(rise, fall):
    share = record_figures.nearer_margin(1.0, 1.0 + rise, 1.0 - fall, 0.05, 0.04)
    assert share == pytest.approx(0.02 / 0.04)


@pytest.mark.parametrize("values", [[0.2, 0.7], [0.7, 0.2]])
def test_worst_channel_in_either_order(values):
    assert record_figures.worst(values) == 0.7


def test_missing_margin_fails():
    with pytest.raises(records.RecordsError):
        record_figures.worst([0.2, math.nan])
    with pytest.raises(records.RecordsError):
        record_figures.nearer_margin(1.0, 1.01, 0.99, 0.05, -0.04)


def write_inputs(path, time, rg, bg):
    with open(path, "w") as handle:
        handle.write(" time  v(xdut.xchannel_rg_filtered)  v(xdut.xchannel_bg_filtered)\n")
        for row in zip(time, rg, bg):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


def test_brightness_margins_known(tmp_path):
    timing = record_decks.brightness_timing(2e-3, 100.0)
    time = np.linspace(0, timing["stop"], 20001)
    rg = np.full_like(time, 1.0)
    bg = np.full_like(time, 1.0)
    # 2x window: rg rises 12 mV; 10x window: bg falls 20 mV
    rg[(time > timing["t_2x"]) & (time < timing["t_2x"] + 1e-3)] = 1.012
    bg[(time > timing["t_10x"]) & (time < timing["t_10x"] + 1e-3)] = 0.980
    # trip ramps: ON at 60 mV (rg) and 50 mV (bg), OFF at 40 mV (rg) and 30 mV (bg)
    on_at = timing["margin_up"] + 1e-3
    off_at = timing["margin_down"] + 1e-3
    rg[(time >= on_at - 1e-4) & (time < timing["reset_2"])] = 1.060
    bg[(time >= on_at - 1e-4) & (time < timing["reset_2"])] = 1.050
    rg[time >= off_at - 1e-4] = 0.960
    bg[time >= off_at - 1e-4] = 0.970
    write_inputs(tmp_path / "comparators.txt", time, rg, bg)
    write_requests(tmp_path / "requests.txt", {"on_rg": [on_at], "on_bg": [on_at],
                                               "off_rg": [off_at], "off_bg": [off_at]},
                   timing["stop"])
    result = record_figures.brightness_margins(tmp_path, timing, VDD)
    assert result["events_2x"] == 0 and result["events_10x"] == 0
    assert result["on_trip_rg_mv"] == pytest.approx(60, abs=0.5)
    assert result["off_trip_bg_mv"] == pytest.approx(30, abs=0.5)
    assert result["margin_2x"] == pytest.approx(0.012 / 0.040, rel=0.02)
    assert result["margin_10x"] == pytest.approx(0.020 / 0.030, rel=0.02)
    assert result["margin_2x_bg"] == pytest.approx(0, abs=1e-6)


def test_brightness_without_trip_fails(tmp_path):
    timing = record_decks.brightness_timing(2e-3, 100.0)
    time = np.linspace(0, timing["stop"], 2001)
    write_inputs(tmp_path / "comparators.txt", time, np.ones_like(time), np.ones_like(time))
    write_requests(tmp_path / "requests.txt", {}, timing["stop"])
    with pytest.raises(records.RecordsError, match="trip ramp"):
        record_figures.brightness_margins(tmp_path, timing, VDD)


# missing and garbled waveforms

def test_missing_requests_fail(tmp_path):
    with pytest.raises(records.RecordsError, match="cannot read"):
        record_figures.requests_of(tmp_path, VDD)


def test_garbled_requests_fail(tmp_path):
    path = write_requests(tmp_path / "requests.txt", {"on_rg": [1e-3]}, 2e-3)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordsError, match="not a number"):
        record_figures.requests_of(tmp_path, VDD)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a) v(b)\n 0 1 1\n 1 1 1\n", "header"),
    (" time v(x_filtered) v(y_filtered)\n 0 1 1\n 1 1 nan\n", "not finite"),
    (" time v(x_filtered) v(y_filtered)\n 0 1 1\n 1 1\n", "three values"),
])
def test_garbled_inputs_fail(tmp_path, text, message):
    (tmp_path / "comparators.txt").write_text(text)
    with pytest.raises(records.RecordsError, match=message):
        record_figures.read_inputs(tmp_path / "comparators.txt")


# the fit's printed lines

PARAMETERS = {"receptor_red_capacitance", "receptor_red_dark", "rg_trip_on", "amplifier_level",
              "amplifier_gain", "capacitor_feedback"}
THRESHOLDS = "".join(f"{source}_{kind}_ln = 0.{index + 1}\n"
                     for source in ("pixel", "model") for index, kind in enumerate(KINDS))


def test_fit_units_back_to_si(tmp_path):
    (tmp_path / "fit.log").write_text(
        THRESHOLDS + "receptor_red_capacitance_ff = 83.4\nreceptor_red_dark_pa = 1.2\n"
        "rg_trip_on_mv = 58.9\namplifier_level_v = 0.94\namplifier_gain = 5000\n"
        "capacitor_feedback = 1.7e-14\nreceptor_red_tau_1n_us = 2.9\nworst kind: on_rg\n"
        "firing_error = 0.024\n")
    values, thresholds = records.read_fit(tmp_path / "fit.log", PARAMETERS)
    assert values["receptor_red_capacitance"] == pytest.approx(83.4e-15)
    assert values["receptor_red_dark"] == pytest.approx(1.2e-12)
    assert values["rg_trip_on"] == pytest.approx(0.0589)
    assert values["amplifier_level"] == pytest.approx(0.94)
    assert values["amplifier_gain"] == 5000
    assert thresholds["pixel"]["off_rg"] == pytest.approx(0.2)
    assert thresholds["model"]["off_bg"] == pytest.approx(0.4)


@pytest.mark.parametrize("text, message", [
    (THRESHOLDS + "unknown_thing_mv = 3\n", "no parameter"),
    (THRESHOLDS.replace("model_off_bg_ln = 0.4\n", "") + "amplifier_gain = 5000\n", "threshold"),
    (THRESHOLDS + "amplifier_gain = nan\n", "not finite"),
    (THRESHOLDS, "no model parameters"),
])
def test_bad_fit_fails(tmp_path, text, message):
    (tmp_path / "fit.log").write_text(text)
    with pytest.raises(records.RecordsError, match=message):
        records.read_fit(tmp_path / "fit.log", PARAMETERS)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(records.RecordsError, match="cannot read"):
        records.read_fit(tmp_path / "fit.log", PARAMETERS)


# decks

def test_model_deck_swaps_probes_and_includes(tmp_path):
    text = ("* title\n.include ../benches/pixel_bench.inc\n"
            "save v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)\n")
    deck = record_decks.model_deck(text, tmp_path / "records")
    assert f".include {(tmp_path / 'benches' / 'pixel_bench.inc').resolve()}" in deck
    assert "v(n.xdut.ncaber#filtered_rg) v(n.xdut.ncaber#filtered_bg)" in deck
    assert "xchannel" not in deck


def test_colour_ratio_moves_linearly():
    """The deck's share sources, evaluated as ngspice would, give ln(R/G) linear in time."""
    deck = record_decks.colour_deck(1.0, (625, 525), 1e-3, 0, "bench.inc", 1e-6)
    shares = {}
    for line in deck.splitlines():
        if line.startswith("vshare_"):
            values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
            shares[line[7]] = (np.array(values[0::2]), np.array(values[1::2]))
    moments = np.linspace(1e-3, 2e-3, 11)
    red = np.interp(moments, *shares["r"])
    green = np.interp(moments, *shares["g"])
    assert np.diff(red - green) == pytest.approx(np.full(10, (math.log(0.47 / 0.22) - math.log(0.68 / 0.16)) / 10))


def test_committed_decks_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "records.py"), "decks", "--check"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# plots

def test_plots_are_written(tmp_path):
    thresholds = {"on_rg": 0.17, "off_rg": 0.13, "on_bg": 0.17, "off_bg": 0.13}
    route = (625, 525, 460, 525, 625)
    traces = [("1n", [(2e-3, "on_rg"), (0.3, "off_bg")], route, 0.1), ("20p", [], route, 0.1)]
    record_plots.colour_plot(traces, thresholds, tmp_path / "colour.png", tmp_path / "copy" / "colour.png")
    curves = [(1.0, {"on_rg": 1, "off_rg": 1, "bg": 0}), (10.0, {"on_rg": 2, "off_rg": 1, "bg": 0.5})]
    record_plots.frequency_plot(curves, curves[1:], tmp_path / "frequency.png", None)
    rows = [[625, "1n", "steps_625_1n", 0, 1, 0.3, 1.2, 60, -40, 58, -37]]
    record_plots.brightness_plot(rows, {(625, "1n"): {"2x": 0.3, "10x": 1.1}}, tmp_path / "brightness.png",
                                 None)
    for name in ("colour.png", "copy/colour.png", "frequency.png", "brightness.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_brightness_comparisons_cover_every_split_and_level():
    points = {(point["split"], point["level_name"]) for point in record_decks.COMPARISONS.values()
              if point["kind"] == "brightness"}
    assert points == {(split, level) for split in record_decks.SPLITS for level in record_decks.LEVELS}
    config = (ROOT / "records" / "caber_records.toml").read_text()
    for name, point in record_decks.COMPARISONS.items():
        if point["deck"].startswith("records/"):
            assert f'name = "{name}"' in config and f'deck = "{point["deck"]}"' in config


def test_fit_reads_the_filter_figures(tmp_path):
    (tmp_path / "fit.log").write_text(
        THRESHOLDS + "rg_filter_rise_slew_mv_per_us = 2.8\nrg_filter_rise_mv = 76.6\n"
        "rg_filter_fall_mv = 48\n")
    values, _ = records.read_fit(tmp_path / "fit.log", {"rg_filter_rise", "rg_filter_fall"})
    assert values == {"rg_filter_rise": pytest.approx(0.0766), "rg_filter_fall": pytest.approx(0.048)}
