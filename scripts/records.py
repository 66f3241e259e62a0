#!/usr/bin/env python3
"""Caber records: the fitted model's requests against stimulus frequency, colour and brightness,
and the same figures from the transistor pixel's comparison decks."""

import argparse
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import events  # noqa: E402
from ngspice import SPICEINIT, ScriptError, kit_models, run_written  # noqa: E402
from model_decks import model_lines  # noqa: E402
from record_decks import (COLOUR_LEG, COLOUR_PATH, COMPARISONS, HOLD, LEVELS,  # noqa: E402
                          SPLITS, SWING_FREQUENCIES, brightness_deck, brightness_settings,
                          brightness_timing, colour_deck, comparison_deck, model_deck, swing_deck,
                          swing_point)
from record_figures import (brightness_margins, colour_rows, comparison_figures,  # noqa: E402
                            per_cycle, requests_of)
from record_plots import brightness_plot, colour_plot, frequency_plot, write_table  # noqa: E402


ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8

# Printed units of the fit's names, back to SI.
UNITS = {"_ff": 1e-15, "_pa": 1e-12, "_na": 1e-9, "_mv": 1e-3, "_v": 1.0, "_us": 1e-6}
THRESHOLD_KINDS = events.KINDS

# One kind of failure, shared with the ngspice module.
RecordsError = ScriptError


# ---------------------------------------------------------------------------------------------
# the fit and the model

def va_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordsError(f"cannot read {path}: {error.strerror}")
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.MULTILINE)
    if not names:
        raise RecordsError(f"{path} declares no parameters")
    return set(names)


def read_fit(path, parameters):
    """Model parameters in SI and the pixel's and model's thresholds from the fit's printed
    lines. Every printed name must be a parameter, a threshold or a figure the fit reports."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordsError(f"cannot read {path}: {error.strerror}")
    values, thresholds = {}, {"pixel": {}, "model": {}}
    reported = re.compile(r"receptor_\w+_tau_\w+_us$|\w+_filter_\w+_slew_mv_per_us$|firing_error$")
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise RecordsError(f"{path}: {name} is '{raw}'")
        if not math.isfinite(value):
            raise RecordsError(f"{path}: {name} is not finite")
        threshold = re.match(r"(pixel|model)_(\w+)_ln$", name)
        if threshold and threshold.group(2) in THRESHOLD_KINDS:
            thresholds[threshold.group(1)][threshold.group(2)] = value
        elif name in parameters:
            values[name] = value
        elif reported.match(name):
            continue
        else:
            for suffix, scale in UNITS.items():
                if name.endswith(suffix) and name[:-len(suffix)] in parameters:
                    values[name[:-len(suffix)]] = value * scale
                    break
            else:
                raise RecordsError(f"{path}: '{name}' is no parameter of the model")
    for source in ("pixel", "model"):
        missing = set(THRESHOLD_KINDS) - set(thresholds[source])
        if missing:
            raise RecordsError(f"{path}: no {source} threshold for {', '.join(sorted(missing))}")
    if not values:
        raise RecordsError(f"{path} holds no model parameters")
    return values, thresholds


def kit_header():
    """The kit's typical models, as the sign-off header loads them for the tt corner."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RecordsError("PDK_ROOT is not set")
    lines = ["* tt"] + kit_models("tt", "typical", "typical", 27, VDD, kit, 1, "gmin=1e-15")
    return "\n".join(lines) + "\n"


class Model:
    def __init__(self, fit, osdi, va):
        self.values, self.thresholds = read_fit(fit, va_parameters(va))
        self.osdi = Path(osdi).resolve()
        if not self.osdi.is_file():
            raise RecordsError(f"{self.osdi} is missing: build the model first")
        self.fit = Path(fit)
        self.header = kit_header()

    def write(self, folder, text, deck_folder):
        folder = Path(folder)
        if not RUN:
            return folder
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("requests.txt", "comparators.txt", "run.log"):
            (folder / name).unlink(missing_ok=True)
        body = model_deck(text, deck_folder)
        title, rest = body.split("\n", 1)
        card = "\n".join(model_lines(self.values)) + "\n"
        (folder / "run.sp").write_text(f"{title}\n{self.header}{card}{rest}\n.end\n")
        (folder / ".spiceinit").write_text(SPICEINIT + f"osdi {self.osdi}\n")
        return folder


def run_ngspice(folder):
    folder = Path(folder)
    run_written(folder)
    if not (folder / "requests.txt").is_file():
        raise RecordsError(f"{folder}: the run wrote no requests")
    return folder


RUN = True


def run_all(folders, jobs):
    if not RUN:
        return [Path(folder) for folder in folders]
    jobs = max(1, min(jobs, 2))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_ngspice, folders))


# ---------------------------------------------------------------------------------------------
# records

def record_frequency(model, out, jobs, copy):
    folder = Path(out) / "frequency"
    points = []
    for frequency in SWING_FREQUENCIES:
        run = folder / f"f{frequency:g}"
        model.write(run, swing_deck(frequency, ROOT / "benches" / "pixel_bench.inc"), ROOT)
        points.append((frequency, run, swing_point(frequency)))
    comparison = []
    for name in ("swing", "swing_fast", "swing_50k"):
        point = COMPARISONS[name]
        deck = ROOT / point["deck"]
        run = folder / f"compare_{name}"
        model.write(run, deck.read_text(), deck.parent)
        comparison.append((point["frequency"], run,
                           swing_point(point["frequency"], point.get("settle"), point.get("cycles"))))
    run_all([run for _, run, _ in points + comparison], jobs)

    rows, curves = [], []
    for frequency, run, timing in points + comparison:
        time, requests = requests_of(run)
        figures = per_cycle(time, requests, HOLD, timing["period"], timing["settle"], timing["cycles"])
        rows.append([f"{frequency:g}", run.name, timing["cycles"], figures["on_rg"], figures["off_rg"],
                     figures["on_bg"], figures["off_bg"], figures["least_on_rg"], figures["least_off_rg"]])
        if run.name.startswith("f"):
            curves.append((frequency, figures))
    write_table(folder / "events_frequency",
                ["frequency_hz", "run", "judged_cycles", "on_rg", "off_rg", "on_bg", "off_bg",
                 "least_on_rg", "least_off_rg"], rows,
                "Requests per cycle against swing frequency, model",
                [f"Model fitted by the run whose log is {model.fit}. Rows compare_* run the "
                 "comparison decks."])

    frequency_plot(curves, [], folder / "events_frequency.png", copy)
    return rows


def record_colour(model, out, jobs, copy):
    folder = Path(out) / "colour"
    points = []
    for level_name, level in LEVELS.items():
        step = 20e-6 if level_name == "20p" else 10e-6
        run = folder / f"sweep_{level_name}"
        model.write(run, colour_deck(level, COLOUR_PATH, COLOUR_LEG, 2e-3,
                                     ROOT / "benches" / "pixel_bench.inc", step), ROOT)
        points.append((level_name, run, COLOUR_PATH, COLOUR_LEG))
    point = COMPARISONS["colour_1n"]
    deck = ROOT / point["deck"]
    run = folder / "compare_colour_1n"
    model.write(run, deck.read_text(), deck.parent)
    points.append(("1n", run, point["path"], point["leg"]))
    run_all([run for _, run, _, _ in points], jobs)

    rows, traces = [], []
    for level_name, run, path, leg in points:
        time, requests = requests_of(run)
        rows += colour_rows(level_name, run.name, time, requests, path, leg,
                            model.thresholds["model"])
        if run.name.startswith("sweep"):
            traces.append((level_name, requests, path, leg))
    write_table(folder / "colour_sweep",
                ["level", "run", "leg"] + list(events.KINDS)
                + [f"expected_{kind}" for kind in events.KINDS], rows,
                "Requests in colour sweeps, model",
                [f"Model fitted by the run whose log is {model.fit}. Expected counts are each "
                 "leg's change of ln ratio over the model's threshold of that kind at 1 nA."])

    colour_plot(traces, model.thresholds["model"], folder / "colour_sweep.png", copy)
    return rows


def record_brightness(model, out, jobs, copy):
    folder = Path(out) / "brightness"
    points = []
    for split in SPLITS:
        for level_name, level in LEVELS.items():
            dwell, rate, step = brightness_settings(level_name)
            run = folder / f"steps_{split}_{level_name}"
            model.write(run, brightness_deck(split, level, dwell, rate,
                                             ROOT / "benches" / "pixel_bench.inc", step), ROOT)
            points.append((split, level_name, run))
    for name in [name for name, point in COMPARISONS.items() if point["kind"] == "brightness"]:
        point = COMPARISONS[name]
        deck = ROOT / point["deck"]
        run = folder / f"compare_{name}"
        model.write(run, deck.read_text(), deck.parent)
        points.append((point["split"], point["level_name"], run))
    deck = ROOT / COMPARISONS["common_625_20p"]["deck"]
    common_run = model.write(folder / "compare_common_625_20p", deck.read_text(), deck.parent)
    run_all([run for _, _, run in points] + [common_run], jobs)

    rows = []
    for split, level_name, run in points:
        dwell, rate, _ = brightness_settings(level_name)
        figures = brightness_margins(run, brightness_timing(dwell, rate))
        rows.append([split, level_name, run.name, figures["events_2x"], figures["events_10x"],
                     figures["margin_2x"], figures["margin_10x"], figures["on_trip_rg_mv"],
                     figures["off_trip_rg_mv"], figures["on_trip_bg_mv"], figures["off_trip_bg_mv"]])
    write_table(folder / "brightness_steps",
                ["split_nm", "level", "run", "events_2x", "events_10x", "margin_2x", "margin_10x",
                 "on_trip_rg_mv", "off_trip_rg_mv", "on_trip_bg_mv", "off_trip_bg_mv"], rows,
                "Requests and margins under 2x and 10x common steps, model",
                [f"Model fitted by the run whose log is {model.fit}. A margin is the comparators' "
                 "input's largest move from its level at the release over the nearer trip level, worse "
                 "channel; 1 or more means a request."])

    brightness_plot(rows, {}, folder / "brightness_steps.png", copy)
    return rows


MODEL_FOLDERS = {"swing": "frequency", "colour": "colour", "brightness": "brightness",
                 "common": "brightness"}


def compare(out, fit, plots, source="extracted"):
    """The comparison decks' figures on the pixel beside the model's, and the frequency and
    brightness records' plots with the pixel's points. source names the pixel's netlist,
    extracted or schematic."""
    rows, swings, margins = [], [], {}
    for name, point in COMPARISONS.items():
        pixel = comparison_figures(name, Path(out) / "pixel" / name / "spec" / name / "tt")
        model = comparison_figures(name, Path(out) / MODEL_FOLDERS[point["kind"]] / f"compare_{name}")
        for key in pixel:
            rows.append([name, key, pixel[key], model[key]])
        if point["kind"] == "swing":
            swings.append((point["frequency"], {
                "on_rg": pixel["on_rg_per_cycle"], "off_rg": pixel["off_rg_per_cycle"],
                "bg": pixel["on_bg_per_cycle"] + pixel["off_bg_per_cycle"]}))
        if point["kind"] == "brightness":
            margins[(point["split"], point["level_name"])] = {"2x": pixel["margin_2x"],
                                                              "10x": pixel["margin_10x"]}
    curves = []
    try:
        with open(Path(out) / "frequency" / "events_frequency.csv") as handle:
            for row in csv.DictReader(handle):
                if row["run"].startswith("f"):
                    curves.append((float(row["frequency_hz"]), {
                        "on_rg": float(row["on_rg"]), "off_rg": float(row["off_rg"]),
                        "bg": float(row["on_bg"]) + float(row["off_bg"])}))
    except (OSError, KeyError, ValueError) as error:
        raise RecordsError(f"cannot read the frequency record's table: {error}")
    if not curves:
        raise RecordsError("the frequency record's table holds no sweep")
    frequency_plot(curves, sorted(swings), Path(out) / "frequency" / "events_frequency.png",
                   plots and Path(plots) / "events_frequency.png", f"{source} pixel")
    try:
        with open(Path(out) / "brightness" / "brightness_steps.csv") as handle:
            sweeps = list(csv.reader(handle))[1:]
    except OSError as error:
        raise RecordsError(f"cannot read the brightness record's table: {error}")
    brightness_plot(sweeps, margins, Path(out) / "brightness" / "brightness_steps.png",
                    plots and Path(plots) / "brightness_steps.png", f"{source} pixel")
    flag = " --schematic" if source == "schematic" else ""
    write_table(Path(out) / "comparison", ["deck", "figure", f"{source}_pixel", "model"], rows,
                f"Comparison decks, {source} pixel and model at tt",
                [f"Pixel runs by `signoff sim records/caber_records.toml DECK --corner tt{flag}`; "
                 f"model fitted by the run whose log is {fit}."])
    return rows


# ---------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Caber records on the fitted model.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("frequency", "colour", "brightness"):
        record = commands.add_parser(name)
        record.add_argument("--fit", required=True, help="the model bench's printed lines")
        record.add_argument("--osdi", default=str(ROOT / "build" / "caber_pixel.osdi"))
        record.add_argument("--va", default=str(ROOT / "model" / "caber_pixel.va"))
        record.add_argument("--out", default=str(ROOT / "build" / "records"))
        record.add_argument("--jobs", type=int, default=1)
        record.add_argument("--copy", help="also save the plot here")
        record.add_argument("--no-run", action="store_true",
                            help="tables and plots from the runs already in --out")
    decks = commands.add_parser("decks", help="write the comparison decks into records/")
    decks.add_argument("--check", action="store_true", help="fail if a written deck differs")
    one = commands.add_parser("measure", help="figures of one comparison run")
    one.add_argument("name")
    one.add_argument("folder")
    one.add_argument("--vdd")
    table = commands.add_parser("compare", help="the comparison decks, pixel beside model")
    table.add_argument("--out", default=str(ROOT / "build" / "records"))
    table.add_argument("--fit", required=True)
    table.add_argument("--plots", help="also save the frequency and brightness plots here")
    table.add_argument("--source", choices=("extracted", "schematic"), default="extracted",
                       help="the pixel netlist that the comparison runs simulated")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "decks":
            stale = []
            for name, point in COMPARISONS.items():
                if not point["deck"].startswith("records/"):
                    continue
                path, text = ROOT / point["deck"], comparison_deck(name)
                if arguments.check:
                    if not path.is_file() or path.read_text() != text:
                        stale.append(point["deck"])
                else:
                    path.write_text(text)
            if stale:
                raise RecordsError(f"stale: {', '.join(stale)}")
        elif arguments.command == "measure":
            vdd = events.supply(arguments.vdd)
            for key, value in comparison_figures(arguments.name, arguments.folder, vdd).items():
                events.figure(key, value)
        elif arguments.command == "compare":
            compare(arguments.out, arguments.fit, arguments.plots, arguments.source)
        else:
            global RUN
            RUN = not arguments.no_run
            model = Model(arguments.fit, arguments.osdi, arguments.va)
            record = {"frequency": record_frequency, "colour": record_colour,
                      "brightness": record_brightness}[arguments.command]
            record(model, arguments.out, arguments.jobs, arguments.copy)
    except RecordsError as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
