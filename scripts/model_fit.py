#!/usr/bin/env python3
"""Caber model fit: block measurements on the pixel netlist, the fitted Verilog-A model, and its
firing thresholds against the pixel's on the same ramps."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NANOAMP = 1e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURE = re.compile(r"(^|\s)Error\b|failed!|aborted|Timestep too small|singular matrix",
                     re.IGNORECASE)

PORTS = ("VDD VSS PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP VB_DIFF VB_CASD "
         "VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG TEST SEL_R SEL_B "
         "IBASE ISTEP")

COLOURS = ("red", "green", "blue")
CHANNELS = ("rg", "bg")
KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")

# Model parameters that the fit leaves at their defaults; the gains only need C_F against the
# fitted C_P and C_N, so C_F and C_S keep nominal values.
CAPACITOR_FEEDBACK = 17e-15
CAPACITOR_SUMMING = 30e-15
AMPLIFIER_GAIN = 5000.0

# Front-end deck: light levels in nA and the times of their steps, ACK held throughout.
FRONTEND_LEVELS = (0.02, 1.0, 200.0)
FRONTEND_STEP = 1.1
FRONTEND_TIMES = (0.05e-3, 0.9e-3, 1.0e-3, 1.1e-3, 1.15e-3, 1.2e-3)

# Channel deck, at 1 nA: release, 1.05x steps of red, blue and green, then green ramps, each
# after a forced reset: down (both channels toward ON) and up (toward OFF), fast and slow.
CHANNEL_RELEASE = 0.2e-3
CHANNEL_STEPS = {"red": 0.3e-3, "blue": 0.4e-3, "green": 0.5e-3}
CHANNEL_STEP = 1.05
CHANNEL_SETTLE = 50e-6
CHANNEL_RESET_WIDTH = 50e-6
CHANNEL_RESET_LEAD = 0.1e-3
CHANNEL_TRAVEL = 0.3
CHANNEL_RAMPS = (("on", 160.0, 0.7e-3), ("off", 160.0, 2.7e-3),
                 ("on", 40.0, 4.7e-3), ("off", 40.0, 12.3e-3))
CHANNEL_SLOPE_SPAN = 100e-6

# Comparison ramps, the threshold bench's form at 1 nA, with red and blue moving in opposite
# directions: red up and blue down from RAMP_UP, and back after a forced reset. Each channel
# then gives ON in one phase and OFF in the other, and the colours move independently, as the
# model's colour paths assume. A common ramp of red and blue would hide any coupling between
# the two colour paths.
RAMP_HOLD = 0.5e-3
RAMP_UP = 1e-3
RAMP_RATE = 40.0
RAMP_TRAVEL = 0.35
RAMP_WITHIN = 8.75e-3


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# waveforms

def read_wrdata(path, columns):
    """Time and the named columns of an ngspice wrdata file with one time scale and a header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    header = [field.lower() for field in lines[0]]
    wanted = ["time"] + [column.lower() for column in columns]
    if header != wanted:
        raise FitError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(wanted)}'")
    if len(lines) < 3:
        raise FitError(f"{path} holds fewer than two samples")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(wanted):
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {len(wanted)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{' '.join(fields)}'")
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise FitError(f"{path}: time decreases")
    return data[:, 0], {column: data[:, index] for index, column in enumerate(columns, 1)}


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise FitError(f"{moment:g} s lies outside the waveform [{time[0]:g} s, {time[-1]:g} s]")
    return float(np.interp(moment, time, signal))


def crossing(time, signal, level, start, stop, rising=True):
    """First time in [start, stop) at which signal crosses level in the given direction."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise FitError(f"window [{start:g} s, {stop:g} s] lies outside the waveform")
    if rising:
        edges = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        edges = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        moment = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if start <= moment < stop:
            return float(moment)
    return None


def time_constant(time, signal, step, end):
    """Settling time constant of a step response by its area: the integral of the distance to
    the final value over the step's size. A single pole gives its tau; ringing gives the sum of
    the time constants."""
    if not time[0] <= step < end <= time[-1]:
        raise FitError(f"step window [{step:g} s, {end:g} s] lies outside the waveform")
    inside = (time > step) & (time < end)
    moments = np.concatenate(([step], time[inside], [end]))
    values = np.interp(moments, time, signal)
    start = value_at(time, signal, step)
    final = values[-1]
    size = final - start
    if size == 0:
        raise FitError(f"no step in [{step:g} s, {end:g} s]")
    distance = (final - values) / size
    return float(np.sum(0.5 * (distance[1:] + distance[:-1]) * np.diff(moments)))


def trip_point(time, amplifier, request, level, reset_level, start, stop):
    """Amplifier level at the request's rise, from the reset level, and the amplifier's rate
    of change over the CHANNEL_SLOPE_SPAN before it (V and V/s)."""
    moment = crossing(time, request, level, start, stop)
    if moment is None:
        raise FitError(f"no request between {start:g} s and {stop:g} s")
    earlier = max(start, moment - CHANNEL_SLOPE_SPAN)
    if moment - earlier < CHANNEL_SLOPE_SPAN / 10:
        raise FitError(f"request at {moment:g} s comes too soon after its ramp's start")
    value = value_at(time, amplifier, moment)
    rate = (value - value_at(time, amplifier, earlier)) / (moment - earlier)
    return value - reset_level, rate


def comparator(trips):
    """Static trip point and speed from trips at two ramp rates.

    A stage that integrates its overdrive crosses its midpoint sqrt(rate / speed) past the
    trip point, so level = trip + sign(rate) sqrt(|rate| / speed)."""
    if len(trips) != 2:
        raise FitError(f"{len(trips)} trips, expected two rates")
    (level_1, rate_1), (level_2, rate_2) = trips
    if rate_1 == 0 or rate_2 == 0 or (rate_1 > 0) != (rate_2 > 0):
        raise FitError(f"ramp rates {rate_1:g} and {rate_2:g} V/s are not of one sign")
    sign = 1 if rate_1 > 0 else -1
    root_1, root_2 = math.sqrt(abs(rate_1)), math.sqrt(abs(rate_2))
    if abs(root_1 - root_2) < 0.2 * max(root_1, root_2):
        raise FitError(f"ramp rates {rate_1:g} and {rate_2:g} V/s are too close")
    overshoot = sign * (level_1 - level_2) / (root_1 - root_2)
    if overshoot <= 0:
        # no measurable delay: the slower ramp's level stands as the trip point
        slower = trips[0] if abs(rate_1) < abs(rate_2) else trips[1]
        return slower[0], 1e12
    trip = level_1 - sign * overshoot * root_1
    return trip, 1 / overshoot ** 2


def ramp_threshold(time, request, level, start, rate, within):
    """Log ratio travelled by a ramp from start at the first rise of request through level."""
    moment = crossing(time, request, level, start, start + within)
    return math.nan if moment is None else rate * (moment - start)


def worst_error(model, pixel):
    """Largest relative error of the model's thresholds against the pixel's, and its kind."""
    if set(model) != set(pixel) or not model:
        raise FitError("model and pixel thresholds differ in kinds")
    errors = {}
    for kind in model:
        if not (math.isfinite(model[kind]) and math.isfinite(pixel[kind])):
            raise FitError(f"{kind}: threshold missing (model {model[kind]}, pixel {pixel[kind]})")
        if pixel[kind] == 0:
            raise FitError(f"{kind}: pixel threshold is zero")
        errors[kind] = abs(model[kind] - pixel[kind]) / abs(pixel[kind])
    kind = max(errors, key=lambda name: errors[name])
    return errors[kind], kind


# ---------------------------------------------------------------------------------------------
# fit arithmetic

def dark_current(slope_low, slope_high, current_low, current_high):
    """Dark current from the local log slopes at two photocurrents, slope = s I / (I + I_dark)."""
    ratio = slope_low / slope_high
    if ratio >= 1:
        return 0.0
    denominator = ratio * current_high - current_low
    if denominator <= 0:
        raise FitError(f"slope ratio {ratio:g} is below what any dark current gives")
    return current_low * current_high * (1 - ratio) / denominator


def input_capacitors(gain_colour, gain_green, feedback, summing, amplifier_gain):
    """C_P and C_N that give the measured closed-loop gains with finite amplifier gain.

    The amplifier output moves by -(C_P dV_P + C_N dV_N) / D with
    D = C_F + (C_F + C_S + C_P + C_N) / A.
    """
    if gain_colour >= 0 or gain_green >= 0:
        raise FitError(f"closed-loop gains {gain_colour:g}, {gain_green:g} are not inverting")
    divisor = (feedback + (feedback + summing) / amplifier_gain) / (
        1 + (gain_colour + gain_green) / amplifier_gain)
    if divisor <= 0:
        raise FitError("closed-loop gains exceed the amplifier's own")
    return -gain_colour * divisor, -gain_green * divisor


# ---------------------------------------------------------------------------------------------
# decks and runs

def pwl(points):
    return "pwl(" + " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points) + ")"


def steps_source(times_levels, edge=1e-9):
    """PWL points holding each level from its time, with an edge of the given length."""
    points = [(0.0, times_levels[0][1])]
    for moment, level in times_levels[1:]:
        points.append((moment, points[-1][1]))
        points.append((moment + edge, level))
    return points


class Probes:
    """Inner nets of the pixel netlist under test, flat (extracted) or hierarchical."""

    def __init__(self, netlist_text):
        flat = not re.search(r"^\s*xchannel_rg\s", netlist_text, re.IGNORECASE | re.MULTILINE)
        separator = "_" if flat else "."
        self.names = {}
        for net in ("receptor_r", "receptor_g", "receptor_b",
                    "follower_r", "follower_g", "follower_b"):
            self.names[net] = f"xdut.{net}"
        for channel in CHANNELS:
            self.names[f"amplifier_{channel}"] = f"xdut.xchannel_{channel}{separator}amplifier"
        words = set(re.findall(r"[A-Za-z0-9_]+", netlist_text.lower()))
        for net, name in self.names.items():
            inner = name.split(".", 1)[1]
            if flat and inner not in words:
                raise FitError(f"net {inner} is not in the pixel netlist")
            if not flat and inner.split(".")[-1] not in words:
                raise FitError(f"net {inner} is not in the pixel netlist")

    def __getitem__(self, net):
        return self.names[net]


def deck_head(title, header, netlist):
    lines = [f"* Caber model fit: {title}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines.append(f".include {ROOT / 'benches' / 'pixel_bench.inc'}")
    return lines


def write_wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames",
            f"wrdata {name} " + " ".join(f"v({vector})" for vector in vectors)]


def frontend_deck(header, netlist, probes):
    low, middle, high = FRONTEND_LEVELS
    t = FRONTEND_TIMES
    levels = [(0.0, low), (t[0], low * FRONTEND_STEP), (t[1], middle), (t[2], middle * FRONTEND_STEP),
              (t[3], high), (t[4], high * FRONTEND_STEP)]
    source = pwl(steps_source(levels))
    nets = ["pd_r", "pd_g", "pd_b"] + [probes[net] for net in
                                       ("receptor_r", "receptor_g", "receptor_b",
                                        "follower_r", "follower_g", "follower_b")]
    lines = deck_head("front ends against light, ACK held", header, netlist)
    lines += [".param hold=1",
              f"vctrl_r CTRL_R 0 {source}", f"vctrl_g CTRL_G 0 {source}",
              f"vctrl_b CTRL_B 0 {source}",
              f".tran 1u {t[5]:.9g}", ".control",
              "save " + " ".join(f"v({net})" for net in nets), "run"]
    lines += write_wrdata("frontend.txt", nets)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"v({net})" for net in nets]


def channel_light(colour):
    """PWL control of one colour in the channel deck: 1 nA and its 1.05x step."""
    step = CHANNEL_STEPS[colour]
    return pwl([(0.0, 1.0), (step, 1.0), (step + 1e-9, CHANNEL_STEP)])


def channel_end():
    _, rate, start = CHANNEL_RAMPS[-1]
    return start + CHANNEL_TRAVEL / rate + 20e-6


def green_ramps():
    """Green's log travel against time, as an ngspice expression in time."""
    terms = []
    for kind, rate, start in CHANNEL_RAMPS:
        sign = "-" if kind == "on" else "+"
        terms.append(f"{sign}{rate:.9g}*min(max(time-{start:.9g}, 0), {CHANNEL_TRAVEL / rate:.9g})")
    return " ".join(terms)


def channel_deck(header, netlist, probes):
    nets = ["req_on_rg", "req_off_rg", "req_on_bg", "req_off_bg",
            probes["follower_r"], probes["follower_g"], probes["follower_b"],
            probes["amplifier_rg"], probes["amplifier_bg"]]
    lines = deck_head("channel gains, release step and trip points at 1 nA", header, netlist)
    resets = " ".join(f"reset_{number}={start - CHANNEL_RESET_LEAD:.9g}"
                      for number, (_, _, start) in enumerate(CHANNEL_RAMPS, 1))
    lines += [f".param hold={CHANNEL_RELEASE:.9g} reset_width={CHANNEL_RESET_WIDTH:.9g}",
              f".param {resets}",
              f"vctrl_r CTRL_R 0 {channel_light('red')}",
              f"vctrl_b CTRL_B 0 {channel_light('blue')}",
              f"vstep_g green_step 0 {channel_light('green')}",
              f"bctrl_g CTRL_G 0 v={{v(green_step)*exp({green_ramps()})}}",
              f".tran 1u {channel_end():.9g}", ".control",
              "save " + " ".join(f"v({net})" for net in nets), "run"]
    lines += write_wrdata("channel.txt", nets)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"v({net})" for net in nets]


def ramp_end():
    top = RAMP_UP + RAMP_TRAVEL / RAMP_RATE
    return top + 0.15e-3 + RAMP_TRAVEL / RAMP_RATE + 0.05e-3


def ramp_down():
    return RAMP_UP + RAMP_TRAVEL / RAMP_RATE + 0.15e-3


def ramp_deck(title, header, netlist, extra=()):
    nets = ["req_on_rg", "req_off_rg", "req_on_bg", "req_off_bg"]
    top = RAMP_UP + RAMP_TRAVEL / RAMP_RATE
    lines = deck_head(title, header, netlist)
    lines += list(extra)
    lines += [f".param hold={RAMP_HOLD:.9g} rate={RAMP_RATE:.9g} travel={RAMP_TRAVEL:.9g}",
              f".param t_up={RAMP_UP:.9g} t_down={ramp_down():.9g}",
              f".param reset_1={top + 50e-6:.9g}",
              ".func ramp_ln(t) {rate*min(max(t-t_up, 0), travel/rate)"
              " - rate*min(max(t-t_down, 0), travel/rate)}",
              "bctrl_r CTRL_R 0 v={exp(ramp_ln(time))}",
              "bctrl_b CTRL_B 0 v={exp(-ramp_ln(time))}",
              "vctrl_g CTRL_G 0 1",
              f".tran 5u {ramp_end():.9g}", ".control",
              "save " + " ".join(f"v({net})" for net in nets), "run"]
    lines += write_wrdata("ramps.txt", nets)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"v({net})" for net in nets]


def leakage_deck(header, levels):
    """The bench junctions alone, in the dark, held at the pixel's PD levels."""
    lines = ["* Caber model fit: bench junction leakage at the pixel's PD levels",
             f".include {header}", f".include {ROOT / 'benches' / 'photodiode.inc'}",
             "vpd VPD 0 {vdd}",
             "xphotodiode PD_R PD_G PD_B VPD 0 0 0 0 caber_photodiode"]
    for colour, port in zip(COLOURS, ("PD_R", "PD_G", "PD_B")):
        lines.append(f"vhold_{colour} {port} 0 {levels[colour]:.9g}")
    lines += [".control", "op"]
    for colour in COLOURS:
        lines.append(f"let leak_{colour} = i(vhold_{colour})")
        lines.append(f'echo "leak_{colour} = $&leak_{colour}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_leakage(text):
    """Each bench junction's dark current in its light's direction, from the leakage deck's log.

    A hold source's current is the current into its positive node. Red and blue leak into PD_R
    and PD_B, as their light does, and on into the source; green's light and leakage leave PD_G,
    so they come out of the source."""
    signs = {"red": 1, "green": -1, "blue": 1}
    return {colour: max(sign * echoed(text, f"leak_{colour}"), 0.0) for colour, sign in signs.items()}


def model_lines(parameters):
    names = sorted(parameters)
    lines = [f".subckt caber_pixel {PORTS}",
             f"ncaber {PORTS} caber_pixel_fitted",
             ".ends caber_pixel",
             ".model caber_pixel_fitted caber_pixel"]
    lines += [f"+ {name}={parameters[name]:.9g}" for name in names]
    return lines


def run_ngspice(folder, deck, osdi=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    init = SPICEINIT + (f"osdi {osdi}\n" if osdi else "")
    (folder / ".spiceinit").write_text(init)
    return run_written(folder)


def run_written(folder):
    """Run the run.sp already in folder; its log, or FitError on any ngspice failure."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise FitError(f"ngspice exited with {process.returncode} in {folder}")
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise FitError(f"{folder}: {bad[0]}")
    return text


def echoed(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FitError(f"measure {name} missing from the log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FitError(f"measure {name} is '{match.group(1)}'")
    if not math.isfinite(value):
        raise FitError(f"measure {name} is not finite")
    return value


# ---------------------------------------------------------------------------------------------
# measurements on the pixel

def measure_frontend(time, signals, probes):
    t = FRONTEND_TIMES
    before = 1e-6
    result = {}
    for colour, letter in zip(COLOURS, "rgb"):
        receptor = signals[f"v({probes['receptor_' + letter]})"]
        follower = signals[f"v({probes['follower_' + letter]})"]
        pd = signals[f"v(pd_{letter})"]
        slopes, taus = [], []
        for (step, end), level in zip(((t[0], t[1]), (t[2], t[3]), (t[4], t[5])), FRONTEND_LEVELS):
            start = value_at(time, receptor, step - before)
            final = value_at(time, receptor, end - before)
            slopes.append(abs(final - start) / math.log(FRONTEND_STEP))
            taus.append(time_constant(time, receptor, step, end - before))
        start_r = value_at(time, receptor, t[2] - before)
        final_r = value_at(time, receptor, t[3] - before)
        start_f = value_at(time, follower, t[2] - before)
        final_f = value_at(time, follower, t[3] - before)
        result[colour] = {
            "slopes": slopes, "taus": taus,
            "sign": math.copysign(1, final_r - start_r),
            "receptor_level": start_r,
            "follower_level": start_f,
            "follower_gain": (final_f - start_f) / (final_r - start_r),
            "pd_level": value_at(time, pd, t[2] - before),
        }
    return result


def measure_channel(time, signals, probes, vdd):
    before = 1e-6
    result = {}
    followers = {colour: signals[f"v({probes['follower_' + colour[0]]})"] for colour in COLOURS}
    for channel, colour in zip(CHANNELS, ("red", "blue")):
        amplifier = signals[f"v({probes['amplifier_' + channel]})"]
        reset_level = value_at(time, amplifier, CHANNEL_RELEASE - before)
        released = value_at(time, amplifier, CHANNEL_RELEASE + 20e-6)
        gains = {}
        for input_colour in (colour, "green"):
            step = CHANNEL_STEPS[input_colour]
            moved = (value_at(time, amplifier, step + CHANNEL_SETTLE)
                     - value_at(time, amplifier, step - before))
            driven = (value_at(time, followers[input_colour], step + CHANNEL_SETTLE)
                      - value_at(time, followers[input_colour], step - before))
            if driven == 0:
                raise FitError(f"follower {input_colour} did not move at its step")
            gains[input_colour] = moved / driven
        trips = {"on": [], "off": []}
        for number, (kind, _, start) in enumerate(CHANNEL_RAMPS):
            level = value_at(time, amplifier, start - CHANNEL_RESET_LEAD + CHANNEL_RESET_WIDTH - before)
            request = signals[f"v(req_{kind}_{channel})"]
            trips[kind].append(trip_point(time, amplifier, request, vdd / 2, level, start,
                                          start + CHANNEL_TRAVEL / CHANNEL_RAMPS[number][1]))
        result[channel] = {"reset_level": reset_level, "release_step": released - reset_level,
                           "gain_colour": gains[colour], "gain_green": gains["green"],
                           "trips_on": trips["on"], "trips_off": trips["off"]}
    return result


def ramp_thresholds(time, signals, vdd):
    result = {}
    for kind in KINDS:
        start = RAMP_UP if kind in ("on_rg", "off_bg") else ramp_down()
        result[kind] = ramp_threshold(time, signals[f"v(req_{kind})"], vdd / 2, start,
                                      RAMP_RATE, RAMP_WITHIN)
    return result


# ---------------------------------------------------------------------------------------------
# fit

def fit(frontend, leakage, channel):
    parameters = {"capacitor_feedback": CAPACITOR_FEEDBACK,
                  "capacitor_summing": CAPACITOR_SUMMING,
                  "amplifier_gain": AMPLIFIER_GAIN}
    low, middle, _ = (level * NANOAMP for level in FRONTEND_LEVELS)
    for colour in COLOURS:
        front = frontend[colour]
        expected = 1 if colour == "green" else -1
        if front["sign"] != expected:
            raise FitError(f"{colour} receptor moves the wrong way with light")
        slope_low, slope_middle, _ = front["slopes"]
        dark_total = dark_current(slope_low, slope_middle, low, middle)
        slope = slope_middle * (middle + dark_total) / middle
        shift = slope * math.log((middle + dark_total) / middle)
        tau_low, tau_middle, _ = front["taus"]
        capacitance = math.sqrt(tau_low * (low + dark_total) * tau_middle * (middle + dark_total)) / slope
        parameters[f"photodiode_{colour}_level"] = front["pd_level"]
        parameters[f"receptor_{colour}_slope"] = slope
        parameters[f"receptor_{colour}_level"] = front["receptor_level"] - expected * shift
        parameters[f"receptor_{colour}_capacitance"] = capacitance
        parameters[f"receptor_{colour}_dark"] = max(dark_total - leakage[colour], 1e-18)
        parameters[f"follower_{colour}_gain"] = front["follower_gain"]
        parameters[f"follower_{colour}_level"] = front["follower_level"]
    levels = []
    for name in CHANNELS:
        block = channel[name]
        colour_capacitor, green_capacitor = input_capacitors(
            block["gain_colour"], block["gain_green"], CAPACITOR_FEEDBACK, CAPACITOR_SUMMING,
            AMPLIFIER_GAIN)
        parameters[f"{name}_capacitor_colour"] = colour_capacitor
        parameters[f"{name}_capacitor_green"] = green_capacitor
        for kind in ("on", "off"):
            trip, speed = comparator(block[f"trips_{kind}"])
            parameters[f"{name}_trip_{kind}"] = trip
            parameters[f"{name}_speed_{kind}"] = speed
        parameters[f"{name}_release_step"] = block["release_step"]
        levels.append(block["reset_level"])
    parameters["amplifier_level"] = sum(levels) / len(levels)
    return parameters


# Printed names and scales: parameters in SI go out in the units of their names.
SCALES = (("_capacitance", "_ff", 1e15), ("_capacitor_colour", "_ff", 1e15),
          ("_capacitor_green", "_ff", 1e15), ("capacitor_feedback", "_ff", 1e15),
          ("capacitor_summing", "_ff", 1e15), ("_dark", "_pa", 1e12), ("_slope", "_mv", 1e3),
          ("_trip_on", "_mv", 1e3), ("_trip_off", "_mv", 1e3), ("_release_step", "_mv", 1e3))


def printed(name, value):
    for ending, unit, scale in SCALES:
        if name.endswith(ending):
            return name + unit, value * scale
    if name.endswith("_level"):
        return name + "_v", value
    return name, value


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Caber model and compare thresholds.")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "caber_pixel.osdi"))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        osdi = Path(arguments.osdi).resolve()
        if not osdi.is_file():
            raise FitError(f"{osdi} is missing: run make model")
        try:
            probes = Probes(Path(netlist).read_text())
        except OSError as error:
            raise FitError(f"cannot read {netlist}: {error.strerror}")

        deck, columns = frontend_deck(header, netlist, probes)
        run_ngspice(folder / "frontend", deck)
        time, signals = read_wrdata(folder / "frontend" / "frontend.txt", columns)
        frontend = measure_frontend(time, signals, probes)

        levels = {colour: frontend[colour]["pd_level"] for colour in COLOURS}
        text = run_ngspice(folder / "leakage", leakage_deck(header, levels))
        leakage = bench_leakage(text)

        deck, columns = channel_deck(header, netlist, probes)
        run_ngspice(folder / "channel", deck)
        time, signals = read_wrdata(folder / "channel" / "channel.txt", columns)
        channel = measure_channel(time, signals, probes, vdd)

        parameters = fit(frontend, leakage, channel)
        card = [f"* Caber pixel model fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
                "written by scripts/model_fit.py; load build/caber_pixel.osdi first"]
        (folder / "caber_pixel_fitted.inc").write_text("\n".join(card + model_lines(parameters)) + "\n")

        deck, columns = ramp_deck("pixel on the threshold ramps", header, netlist)
        run_ngspice(folder / "pixel", deck)
        time, signals = read_wrdata(folder / "pixel" / "ramps.txt", columns)
        pixel = ramp_thresholds(time, signals, vdd)

        deck, columns = ramp_deck("model on the threshold ramps", header, None,
                                  model_lines(parameters))
        run_ngspice(folder / "model", deck, osdi)
        time, signals = read_wrdata(folder / "model" / "ramps.txt", columns)
        model = ramp_thresholds(time, signals, vdd)

        for kind in KINDS:
            figure(f"pixel_{kind}_ln", pixel[kind])
            figure(f"model_{kind}_ln", model[kind])
        for colour in COLOURS:
            for level, tau in zip(("20p", "1n", "200n"), frontend[colour]["taus"]):
                figure(f"receptor_{colour}_tau_{level}_us", tau * 1e6)
        for name in sorted(parameters):
            figure(*printed(name, parameters[name]))
        error, kind = worst_error(model, pixel)
        print(f"worst kind: {kind}")
        figure("firing_error", error)
    except FitError as error:
        print(f"model_fit.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
