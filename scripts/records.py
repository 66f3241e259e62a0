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

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import events  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HOLD = 0.5e-3
VDD = 1.8

PORTS = ("VDD VSS PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP VB_DIFF VB_CASD "
         "VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG TEST SEL_R SEL_B "
         "IBASE ISTEP")

# Red, green and blue shares of the light at each split. A level is the mean of the three
# junction currents, so each junction carries 3 x level x its share.
SPLITS = {625: (0.68, 0.16, 0.16), 525: (0.47, 0.22, 0.31), 460: (0.175, 0.275, 0.55)}
LEVELS = {"20p": 0.02, "1n": 1.0, "200n": 200.0}

SWING_FREQUENCIES = (1, 3, 10, 30, 70, 200, 500, 1e3, 2e3, 3e3, 5e3, 1e4, 2e4, 5e4, 1e5)
COLOUR_PATH = (625, 525, 460, 525, 625)
COLOUR_LEG = 0.1

# The pixel's amplifier outputs and the model's inner nodes that stand for them.
PIXEL_AMPLIFIERS = ("xdut.xchannel_rg.amplifier", "xdut.xchannel_bg.amplifier")
MODEL_AMPLIFIERS = ("n.xdut.ncaber#amplifier_rg", "n.xdut.ncaber#amplifier_bg")


# The kit's typical models, as the sign-off header loads them for the tt corner.
KIT_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice")


# Printed units of the fit's names, back to SI.
UNITS = {"_ff": 1e-15, "_pa": 1e-12, "_mv": 1e-3, "_v": 1.0, "_us": 1e-6}
THRESHOLD_KINDS = events.KINDS


class RecordsError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# stimulus

def swing_timing(frequency):
    """Settling and judged cycles, time step and stop time of a swing deck."""
    period = 1 / frequency
    settle = max(1, math.ceil(0.2e-3 / period))
    cycles = 2 if frequency < 10 else 3 if frequency < 1e3 else 5
    step = period / 1000 if period > 10e-3 else min(10e-6, period / 400)
    # One step more than the cycles, so that the run's last time point never falls short of
    # the last cycle's end.
    return {"period": period, "settle": settle, "cycles": cycles, "step": step,
            "stop": HOLD + (settle + cycles) * period + step}


def swing_deck(frequency, bench):
    timing = swing_timing(frequency)
    return f"""* Caber record: R and G at 1 nA swing +-40 % at {frequency:g} Hz, out of phase
.include {bench}
.param hold={HOLD:g}

vctrl_r CTRL_R 0 sin(1 0.4 {frequency:.9g} {{hold}} 0 0)
vctrl_g CTRL_G 0 sin(1 0.4 {frequency:.9g} {{hold}} 0 180)
vctrl_b CTRL_B 0 1

* settling cycles {timing['settle']}, judged cycles {timing['cycles']}
.tran {timing['step']:.6g} {timing['stop']:.9g} 0 {timing['step']:.6g}

{requests_control()}
"""


def requests_control(amplifiers=None):
    vectors = "v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)"
    saved = vectors
    lines = []
    if amplifiers:
        probes = " ".join(f"v({name})" for name in amplifiers)
        saved += " " + probes
        lines.append(f"wrdata amplifier.txt {probes}")
    return "\n".join([".control", f"save {saved}", "run", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata requests.txt {vectors}"] + lines + [".endc"])


def colour_timing(path, leg, tail):
    """Start of each leg and the end of the run."""
    start = HOLD + 0.5e-3
    starts = [start + index * leg for index in range(len(path))]
    return {"starts": starts, "stop": starts[-1] + tail}


def colour_deck(level, path, leg, tail, bench, step):
    """Light that moves through the splits along path, one leg from each split to the next.

    Within a leg each share moves geometrically (its log linear in time) and the three are
    scaled back to a sum of one, so each ln ratio moves linearly in time and the level holds."""
    timing = colour_timing(path, leg, tail)
    sources = []
    for index, name in enumerate(("r", "g", "b")):
        points = [(0.0, math.log(SPLITS[path[0]][index]))]
        points += [(moment, math.log(SPLITS[split][index]))
                   for moment, split in zip(timing["starts"], path)]
        text = " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points)
        sources.append(f"vshare_{name} SHARE_{name.upper()} 0 pwl({text})")
    total = "(exp(v(SHARE_R))+exp(v(SHARE_G))+exp(v(SHARE_B)))"
    route = " -> ".join(f"{split} nm" for split in path)
    return f"""* Caber record: colour sweep {route} at {level:g} nA per junction, {1e3 * leg:g} ms a leg
.include {bench}
.param hold={HOLD:g} level={level:.9g}

* log shares of red, green and blue
{chr(10).join(sources)}

bctrl_r CTRL_R 0 v={{3*level*exp(v(SHARE_R))/{total}}}
bctrl_g CTRL_G 0 v={{3*level*exp(v(SHARE_G))/{total}}}
bctrl_b CTRL_B 0 v={{3*level*exp(v(SHARE_B))/{total}}}

.tran {step:.6g} {timing['stop']:.9g} 0 {step:.6g}

{requests_control()}
"""


def brightness_timing(dwell, rate):
    """Step times, the end of the stepped window and the trip ramps after it."""
    travel_up, travel_down = 0.3, 0.45
    t_2x = HOLD + 0.5e-3
    t_10x = t_2x + 2 * dwell
    window_end = t_10x + 2 * dwell
    reset_1 = window_end + 0.4e-3
    margin_up = reset_1 + 0.1e-3
    reset_2 = margin_up + travel_up / rate + 0.05e-3
    margin_down = reset_2 + 0.1e-3
    return {"t_2x": t_2x, "t_10x": t_10x, "window_end": window_end, "reset_1": reset_1,
            "reset_2": reset_2, "margin_up": margin_up, "margin_down": margin_down,
            "travel_up": travel_up, "travel_down": travel_down, "rate": rate,
            "reset_width": 50e-6, "stop": margin_down + travel_down / rate + 0.05e-3}


def brightness_deck(split, level, dwell, rate, bench, step):
    t = brightness_timing(dwell, rate)
    red, green, blue = SPLITS[split]
    edge = 1e-6
    points = [(0, 1), (t["t_2x"], 1), (t["t_2x"] + edge, 2), (t["t_2x"] + dwell, 2),
              (t["t_2x"] + dwell + edge, 1), (t["t_10x"], 1), (t["t_10x"] + edge, 10),
              (t["t_10x"] + dwell, 10), (t["t_10x"] + dwell + edge, 1)]
    common = " ".join(f"{moment:.9g} {value:g}" for moment, value in points)
    return f"""* Caber record: 2x and 10x steps of all three currents at {level:g} nA per junction, {split} nm split
.include {bench}
.param hold={HOLD:g} level={level:.9g} share_r={red:g} share_g={green:g} share_b={blue:g}

* Both ratios then ramp up by {t['travel_up']:g} and down by {t['travel_down']:g} at {rate:g} per second from forced
* resets, which trips ON and OFF of each channel once for its trip levels.
.param rate={rate:g} travel_up={t['travel_up']:g} travel_down={t['travel_down']:g}
.param reset_1={t['reset_1']:.9g} margin_up={t['margin_up']:.9g}
.param reset_2={t['reset_2']:.9g} margin_down={t['margin_down']:.9g}
.func ramp_ln(t) {{rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}}

vcommon COMMON 0 pwl({common})
bctrl_r CTRL_R 0 v={{3*level*share_r*v(COMMON)*exp(ramp_ln(time))}}
bctrl_g CTRL_G 0 v={{3*level*share_g*v(COMMON)}}
bctrl_b CTRL_B 0 v={{3*level*share_b*v(COMMON)*exp(ramp_ln(time))}}

.tran {step:.6g} {t['stop']:.9g} 0 {step:.6g}

{requests_control(PIXEL_AMPLIFIERS)}
"""


def brightness_settings(level_name):
    """Dwell, ramp rate and time step for a light level: the receptor at 20 pA settles in
    about 1 ms and fires about 0.2 ms late, so it gets longer dwells and slower ramps."""
    if level_name == "20p":
        return 5e-3, 20.0, 20e-6
    return 2e-3, 100.0, 5e-6


def common_timing(dwell):
    t_step = HOLD + 0.5e-3
    return {"t_step": t_step, "t_back": t_step + dwell, "stop": t_step + 2 * dwell}


def common_deck(split, level, factor, dwell, bench, step):
    """One common step up and back, for requests alone."""
    t = common_timing(dwell)
    red, green, blue = SPLITS[split]
    edge = 1e-6
    points = [(0, 1), (t["t_step"], 1), (t["t_step"] + edge, factor), (t["t_back"], factor),
              (t["t_back"] + edge, 1)]
    common = " ".join(f"{moment:.9g} {value:g}" for moment, value in points)
    return f"""* Caber record: {factor}x step of all three currents at {level:g} nA per junction, {split} nm split
.include {bench}
.param hold={HOLD:g} level={level:.9g} share_r={red:g} share_g={green:g} share_b={blue:g}

vcommon COMMON 0 pwl({common})
bctrl_r CTRL_R 0 v={{3*level*share_r*v(COMMON)}}
bctrl_g CTRL_G 0 v={{3*level*share_g*v(COMMON)}}
bctrl_b CTRL_B 0 v={{3*level*share_b*v(COMMON)}}

.tran {step:.6g} {t['stop']:.9g} 0 {step:.6g}

{requests_control()}
"""


# ---------------------------------------------------------------------------------------------
# comparison points: decks in records/, run on the extracted pixel by signoff and on the model

COMPARISONS = {
    "swing": {"kind": "swing", "deck": "benches/swing.sp", "frequency": 70.0,
              "settle": 1, "cycles": 5},
    "swing_fast": {"kind": "swing", "deck": "records/swing_fast.sp", "frequency": 5e3},
    "swing_50k": {"kind": "swing", "deck": "records/swing_50k.sp", "frequency": 5e4},
    "colour_1n": {"kind": "colour", "deck": "records/colour_1n.sp", "level": 1.0,
                  "path": (625, 525, 460), "leg": 7e-3, "tail": 1e-3, "step": 5e-6},
    "common_625_20p": {"kind": "common", "deck": "records/common_625_20p.sp", "split": 625,
                       "level_name": "20p", "factor": 2, "dwell": 8e-3, "step": 20e-6},
    "brightness_625_1n": {"kind": "brightness", "deck": "records/brightness_625_1n.sp",
                          "split": 625, "level_name": "1n"},
    "brightness_460_1n": {"kind": "brightness", "deck": "records/brightness_460_1n.sp",
                          "split": 460, "level_name": "1n"},
}


def comparison_deck(name):
    point = COMPARISONS[name]
    bench = "../benches/pixel_bench.inc"
    if point["kind"] == "swing":
        text = swing_deck(point["frequency"], bench)
    elif point["kind"] == "colour":
        text = colour_deck(point["level"], point["path"], point["leg"], point["tail"], bench,
                           point["step"])
    elif point["kind"] == "common":
        text = common_deck(point["split"], LEVELS[point["level_name"]], point["factor"],
                           point["dwell"], bench, point["step"])
    else:
        dwell, rate, step = brightness_settings(point["level_name"])
        text = brightness_deck(point["split"], LEVELS[point["level_name"]], dwell, rate, bench,
                               step)
    title, rest = text.split("\n", 1)
    return f"{title}\n* Written by scripts/records.py decks; edit the generator, not this file.\n{rest}"


def swing_point(frequency, settle=None, cycles=None):
    timing = swing_timing(frequency)
    if settle is not None:
        timing["settle"], timing["cycles"] = settle, cycles
    return timing


# ---------------------------------------------------------------------------------------------
# measurements

def read_amplifiers(path):
    """Time and the two amplifier outputs of an ngspice wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordsError(f"cannot read {path}: {error.strerror}")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise RecordsError(f"{path} is empty")
    header = [field.lower() for field in rows[0]]
    if (len(header) != 3 or header[0] != "time"
            or not all("amplifier" in field for field in header[1:])):
        raise RecordsError(f"{path}: header is not a time and two amplifier columns")
    if len(rows) < 3:
        raise RecordsError(f"{path} holds fewer than two samples")
    if any(len(row) != 3 for row in rows[1:]):
        raise RecordsError(f"{path}: a row does not hold three values")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise RecordsError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(data)):
        raise RecordsError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordsError(f"{path}: time decreases")
    return data[:, 0], data[:, 1:]


def read_requests(path):
    try:
        return events.read_requests(str(path))
    except events.EventsError as error:
        raise RecordsError(str(error))


def requests_of(folder, vdd=VDD):
    time, values = read_requests(Path(folder) / "requests.txt")
    return time, events.find_requests(time, values, vdd)


def per_cycle(time, requests, start, period, skip, cycles):
    """Mean requests of each kind per judged cycle, and the fewest R/G ON and OFF in one."""
    first = start + skip * period
    last = start + (skip + cycles) * period
    if first < time[0] or last > time[-1] * (1 + events.END_TOLERANCE):
        raise RecordsError(f"cycles [{first:g} s, {last:g} s) lie outside the waveform")
    counts = np.zeros((cycles, len(events.KINDS)))
    for moment, kind in requests:
        if first <= moment < last:
            cycle = min(int((moment - first) / period), cycles - 1)
            counts[cycle, events.KINDS.index(kind)] += 1
    means = {kind: float(counts[:, index].mean()) for index, kind in enumerate(events.KINDS)}
    means["bg"] = means["on_bg"] + means["off_bg"]
    means["rg"] = means["on_rg"] + means["off_rg"]
    means["least_on_rg"] = int(counts[:, 0].min())
    means["least_off_rg"] = int(counts[:, 1].min())
    return means


def window_counts(requests, start, stop):
    counts = {kind: 0 for kind in events.KINDS}
    for moment, kind in requests:
        if start <= moment < stop:
            counts[kind] += 1
    return counts


def ln_ratios(split):
    red, green, blue = SPLITS[split]
    return {"rg": math.log(red / green), "bg": math.log(blue / green)}


def expected_counts(start_split, end_split, thresholds):
    """Requests that a leg's change of each ln ratio should give, over the threshold of the
    kind it moves toward."""
    before, after = ln_ratios(start_split), ln_ratios(end_split)
    expected = {kind: 0.0 for kind in events.KINDS}
    for channel in ("rg", "bg"):
        change = after[channel] - before[channel]
        kind = f"on_{channel}" if change > 0 else f"off_{channel}"
        if change != 0:
            expected[kind] = abs(change) / thresholds[kind]
    return expected


def nearer_margin(reset_level, high, low, on_trip, off_trip):
    """Largest move of the amplifier from its reset level over the nearer trip level."""
    if on_trip <= 0 or off_trip <= 0:
        raise RecordsError(f"trip levels {on_trip:g} and {off_trip:g} V are not both positive")
    return max(high - reset_level, reset_level - low) / min(on_trip, off_trip)


def level_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise RecordsError(f"{moment:g} s lies outside the waveform")
    return float(np.interp(moment, time, signal))


def brightness_margins(folder, timing, vdd=VDD):
    """Requests in each stepped window and each channel's margin there, as brightness_margin
    figures: the amplifier's largest move from its level at the release over the nearer of
    its two trip levels, found by the ramps at the end of the run."""
    time, requests = requests_of(folder, vdd)
    amp_time, amplifiers = read_amplifiers(Path(folder) / "amplifier.txt")
    result = {}
    windows = {"2x": (HOLD, timing["t_10x"]), "10x": (timing["t_10x"], timing["window_end"])}
    for name, (start, stop) in windows.items():
        result[f"events_{name}"] = sum(window_counts(requests, start, stop).values())
        if start < time[0] or stop > time[-1] * (1 + events.END_TOLERANCE):
            raise RecordsError(f"window {name} lies outside the waveform")

    on_end = timing["reset_1"] + timing["reset_width"]
    off_end = timing["reset_2"] + timing["reset_width"]
    shares = {}
    for index, channel in enumerate(("rg", "bg")):
        amplifier = amplifiers[:, index]
        reset_level = level_at(amp_time, amplifier, HOLD - 1e-6)
        trips = {}
        for kind, base_at, ramp_at, stop in (
                ("on", on_end - 1e-6, timing["margin_up"], timing["reset_2"]),
                ("off", off_end - 1e-6, timing["margin_down"], timing["stop"])):
            moment = next((t for t, seen in requests
                           if seen == f"{kind}_{channel}" and ramp_at <= t < stop), None)
            if moment is None:
                raise RecordsError(f"no {kind.upper()} request on the {channel} trip ramp")
            base = level_at(amp_time, amplifier, base_at)
            trips[kind] = abs(level_at(amp_time, amplifier, moment) - base)
        for name, (start, stop) in windows.items():
            inside = (amp_time >= start) & (amp_time <= stop)
            if not np.any(inside):
                raise RecordsError(f"no amplifier samples in window {name}")
            share = nearer_margin(reset_level, amplifier[inside].max(), amplifier[inside].min(),
                                  trips["on"], trips["off"])
            shares[(name, channel)] = share
            result[f"margin_{name}_{channel}"] = share
        result[f"on_trip_{channel}_mv"] = 1e3 * trips["on"]
        result[f"off_trip_{channel}_mv"] = 1e3 * trips["off"]
    for name in windows:
        result[f"margin_{name}"] = worst(shares[(name, channel)] for channel in ("rg", "bg"))
    return result


def worst(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise RecordsError("a margin is missing")
    return max(values)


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
    reported = re.compile(r"receptor_\w+_tau_\w+_us$|firing_error$")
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
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RecordsError("PDK_ROOT is not set")
    folder = Path(kit) / "sky130A" / "libs.tech" / "combined"
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in KIT_FILES:
        path = folder / name
        if not path.is_file():
            raise RecordsError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    lines += [".option seed=1 gmin=1e-15", ".temp 27", f".param vdd={VDD:g}"]
    return "\n".join(lines) + "\n"


def model_lines(values):
    lines = [f".subckt caber_pixel {PORTS}", f"ncaber {PORTS} caber_pixel_fitted",
             ".ends caber_pixel", ".model caber_pixel_fitted caber_pixel"]
    lines += [f"+ {name}={values[name]:.9g}" for name in sorted(values)]
    return "\n".join(lines) + "\n"


def model_deck(text, deck_folder):
    """A deck written for the pixel, for the model: includes made absolute and the pixel's
    amplifier probes replaced by the model's nodes."""
    def absolute(match):
        path = Path(match.group(2))
        if not path.is_absolute():
            path = (Path(deck_folder) / path).resolve()
        return f"{match.group(1)}{path}"
    text = re.sub(r"(?im)^(\s*\.include\s+)(\S+)", absolute, text)
    for pixel, model in zip(PIXEL_AMPLIFIERS, MODEL_AMPLIFIERS):
        text = text.replace(pixel, model)
    return text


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
        for name in ("requests.txt", "amplifier.txt", "run.log"):
            (folder / name).unlink(missing_ok=True)
        body = model_deck(text, deck_folder)
        title, rest = body.split("\n", 1)
        (folder / "run.sp").write_text(f"{title}\n{self.header}{model_lines(self.values)}{rest}\n.end\n")
        (folder / ".spiceinit").write_text(model_fit.SPICEINIT + f"osdi {self.osdi}\n")
        return folder


def run_ngspice(folder):
    folder = Path(folder)
    try:
        model_fit.run_written(folder)
    except model_fit.FitError as error:
        raise RecordsError(str(error)) from None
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
# tables and plots

def write_table(path, header, rows, title, notes=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    lines = [f"# {title}", ""] + [f"{note}" for note in notes] + ([""] if notes else [])
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    for row in rows:
        lines.append("| " + " | ".join(cell(value) for value in row) + " |")
    path.with_suffix(".md").write_text("\n".join(lines) + "\n")


def cell(value):
    if isinstance(value, float):
        return f"{value:.3g}"
    return str(value)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save_plot(figure, path, copy):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    if copy:
        Path(copy).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(copy, dpi=90)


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


def frequency_plot(curves, pixel, path, copy):
    """Model curves and, where given, the extracted pixel's points, as (frequency, figures)."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    frequencies = [frequency for frequency, _ in curves]
    for key, label, style, colour in (("on_rg", "R/G ON", "o-", "tab:red"),
                                      ("off_rg", "R/G OFF", "s-", "tab:orange"),
                                      ("bg", "B/G ON + OFF", "^-", "tab:blue")):
        axes.semilogx(frequencies, [figures[key] for _, figures in curves], style, label=label,
                      markersize=4, color=colour)
        if pixel:
            axes.semilogx([frequency for frequency, _ in pixel],
                          [figures[key] for _, figures in pixel], style[0], color=colour,
                          markersize=9, markerfacecolor="none",
                          label=f"{label}, extracted pixel")
    axes.set_xlabel("swing frequency (Hz)")
    axes.set_ylabel("requests per cycle")
    axes.set_title("R and G at 1 nA ±40 %, out of phase (lines: model; tt)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save_plot(figure, path, copy)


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

    plt = pyplot()
    figure, axes = plt.subplots(len(traces), 1, figsize=(6.4, 2.2 * len(traces)), sharex=True)
    for axis, (level_name, requests, path, leg) in zip(np.atleast_1d(axes), traces):
        starts = colour_timing(path, leg, 0)["starts"]
        for kind, colour in zip(events.KINDS, ("tab:red", "tab:orange", "tab:blue", "tab:cyan")):
            moments = [moment for moment, seen in requests if seen == kind]
            axis.step([0] + moments + [starts[-1] + 1e-3], [0] + list(range(1, len(moments) + 1))
                      + [len(moments)], where="post", color=colour, label=events.LABELS[kind])
            expected = [0.0]
            for first, second in zip(path[:-1], path[1:]):
                expected.append(expected[-1] + expected_counts(first, second,
                                                               model.thresholds["model"])[kind])
            axis.plot(starts, expected, "--", color=colour, linewidth=0.8)
        axis.set_ylabel(f"{level_name}A\nrequests")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_title("Sweep " + ", ".join(f"{split}" for split in COLOUR_PATH)
                                     + " nm (model, tt); dashed: expected", fontsize=10)
    np.atleast_1d(axes)[-1].set_xlabel("time (s)")
    handles, labels = np.atleast_1d(axes)[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save_plot(figure, folder / "colour_sweep.png", copy)
    return rows


def colour_rows(level_name, run_name, time, requests, path, leg, thresholds):
    """One row a leg: requests of each kind, then the expected counts."""
    starts = colour_timing(path, leg, 0)["starts"]
    rows = []
    steady = window_counts(requests, HOLD, starts[0])
    rows.append([level_name, run_name, f"steady {path[0]}"] + [steady[kind] for kind in events.KINDS]
                + [0.0] * len(events.KINDS))
    for index, (first, second) in enumerate(zip(path[:-1], path[1:])):
        stop = starts[index + 1] if index + 2 < len(path) else time[-1] * (1 + events.END_TOLERANCE)
        counts = window_counts(requests, starts[index], stop)
        expected = expected_counts(first, second, thresholds)
        rows.append([level_name, run_name, f"{first} to {second}"]
                    + [counts[kind] for kind in events.KINDS]
                    + [expected[kind] for kind in events.KINDS])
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
    for name in ("brightness_625_1n", "brightness_460_1n"):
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
                [f"Model fitted by the run whose log is {model.fit}. A margin is the amplifier's "
                 "largest move from its level at the release over the nearer trip level, worse "
                 "channel; 1 or more means a request."])

    brightness_plot(rows, {}, folder / "brightness_steps.png", copy)
    return rows


def brightness_plot(rows, pixel, path, copy):
    """Margins of the model's sweep rows, with the requests of each bar above it, and the
    extracted pixel's margins, keyed by (split, level), where given."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    sweeps = [row for row in rows if str(row[2]).startswith("steps")]
    positions = np.arange(len(sweeps))
    for offset, column, events_column, label in ((-0.2, 5, 3, "2x"), (0.2, 6, 4, "10x")):
        heights = [float(row[column]) for row in sweeps]
        axes.bar(positions + offset, heights, 0.4, label=f"{label}, model")
        for position, height, row in zip(positions, heights, sweeps):
            axes.annotate(str(row[events_column]), (position + offset, height), ha="center",
                          va="bottom", fontsize=7)
        marked = [(position + offset, pixel[(int(row[0]), row[1])][label])
                  for position, row in zip(positions, sweeps) if (int(row[0]), row[1]) in pixel]
        if marked:
            axes.plot(*zip(*marked), "kD", markersize=5, markerfacecolor="none",
                      label="extracted pixel" if label == "2x" else None)
    axes.axhline(1, color="k", linewidth=0.8, linestyle="--")
    axes.set_xticks(positions, [f"{row[0]} nm\n{row[1]}A" for row in sweeps], fontsize=7)
    axes.set_ylabel("largest move / nearer trip")
    axes.set_title("Common steps up and back; numbers are requests (tt)", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save_plot(figure, path, copy)


# ---------------------------------------------------------------------------------------------
# figures of one comparison run, for signoff's post step

def comparison_figures(name, folder, vdd=VDD):
    point = COMPARISONS.get(name)
    if point is None:
        raise RecordsError(f"'{name}' is not one of {', '.join(COMPARISONS)}")
    figures = {}
    if point["kind"] == "swing":
        timing = swing_point(point["frequency"], point.get("settle"), point.get("cycles"))
        time, requests = requests_of(folder, vdd)
        result = per_cycle(time, requests, HOLD, timing["period"], timing["settle"], timing["cycles"])
        for key in ("on_rg", "off_rg", "on_bg", "off_bg"):
            figures[f"{key}_per_cycle"] = result[key]
        figures["least_on_rg"] = result["least_on_rg"]
        figures["least_off_rg"] = result["least_off_rg"]
    elif point["kind"] == "colour":
        time, requests = requests_of(folder, vdd)
        starts = colour_timing(point["path"], point["leg"], 0)["starts"]
        figures["steady_events"] = sum(window_counts(requests, HOLD, starts[0]).values())
        path = point["path"]
        for index, (first, second) in enumerate(zip(path[:-1], path[1:])):
            stop = starts[index + 1] if index + 2 < len(path) else time[-1] * (1 + events.END_TOLERANCE)
            for kind, count in window_counts(requests, starts[index], stop).items():
                figures[f"{kind}_{first}_{second}"] = count
    elif point["kind"] == "common":
        time, requests = requests_of(folder, vdd)
        t = common_timing(point["dwell"])
        figures["events_up"] = sum(window_counts(requests, HOLD, t["t_back"]).values())
        figures["events_back"] = sum(window_counts(requests, t["t_back"], t["stop"]).values())
        if time[-1] * (1 + events.END_TOLERANCE) < t["stop"]:
            raise RecordsError("the run ends before its window")
    else:
        dwell, rate, _ = brightness_settings(point["level_name"])
        figures = brightness_margins(folder, brightness_timing(dwell, rate), vdd)
    return figures


MODEL_FOLDERS = {"swing": "frequency", "colour": "colour", "brightness": "brightness",
                 "common": "brightness"}


def compare(out, fit, plots):
    """The comparison decks' figures on the extracted pixel beside the model's, and the
    frequency record's plot with the pixel's points."""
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
                   plots and Path(plots) / "events_frequency.png")
    try:
        with open(Path(out) / "brightness" / "brightness_steps.csv") as handle:
            sweeps = list(csv.reader(handle))[1:]
    except OSError as error:
        raise RecordsError(f"cannot read the brightness record's table: {error}")
    brightness_plot(sweeps, margins, Path(out) / "brightness" / "brightness_steps.png",
                    plots and Path(plots) / "brightness_steps.png")
    write_table(Path(out) / "comparison", ["deck", "figure", "extracted_pixel", "model"], rows,
                "Comparison decks, extracted pixel and model at tt",
                [f"Pixel runs by `signoff sim records/caber_records.toml DECK --corner tt`; model "
                 f"fitted by the run whose log is {fit}."])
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
            compare(arguments.out, arguments.fit, arguments.plots)
        else:
            global RUN
            RUN = not arguments.no_run
            model = Model(arguments.fit, arguments.osdi, arguments.va)
            record = {"frequency": record_frequency, "colour": record_colour,
                      "brightness": record_brightness}[arguments.command]
            record(model, arguments.out, arguments.jobs, arguments.copy)
    except (RecordsError, events.EventsError) as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
