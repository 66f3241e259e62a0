#!/usr/bin/env python3
"""Caber model fit: block measurements on the pixel netlist, the fitted Verilog-A model, and its
firing thresholds against the pixel's on the same ramps."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_decks import (CHANNEL_RAMPS, CHANNEL_RELEASE, CHANNEL_RESET_LEAD,  # noqa: E402
                         CHANNEL_RESET_WIDTH, CHANNEL_SPAN, CHANNEL_STEPS,
                         CHANNEL_TRAVEL, CHANNELS, COLOURS, FRONTEND_LEVELS, FRONTEND_STEP,
                         FRONTEND_TIMES, RAMP_RATE, RAMP_UP, RAMP_WITHIN, Probes, channel_deck,
                         frontend_deck, leakage_deck, model_lines, ramp_deck, ramp_down,
                         slew_steps)
from ngspice import (END_TOLERANCE, ScriptError, echoed, read_wrdata, run_deck,  # noqa: E402
                     value_at)

ROOT = Path(__file__).resolve().parent.parent
NANOAMP = 1e-9
KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")

# Model parameters that the fit leaves at their defaults; the gains only need C_F against the
# fitted C_P and C_N, so C_F and C_S keep nominal values.
CAPACITOR_FEEDBACK = 17e-15
CAPACITOR_SUMMING = 30e-15
AMPLIFIER_GAIN = 5000.0
AMPLIFIER_TRANSCONDUCTANCE = 1e-6
AMPLIFIER_CAPACITANCE = 40e-15

# The filter's pole is the pixel's delay from follower to filter output beyond the model
# loop's own; where the pixel is no slower than the loop, the pole is left at this floor.
FILTER_TAU_FLOOR = 1e-9

# Channel measurements: the amplifier's gains settle within CHANNEL_SETTLE of a step, and a
# comparator's speed comes from the filter's slope over CHANNEL_SLOPE_SPAN before its request.
CHANNEL_SETTLE = 50e-6
CHANNEL_SLOPE_SPAN = 100e-6

# A comparator whose two ramps show no delay gets this speed: its overshoot at the faster ramp
# is then a fraction of a millivolt. A speed of 1e12 made the model's stage so stiff that
# ngspice could not find the operating point.
SPEED_UNRESOLVED = 1e9

# The filter's slew is searched between these rates (V/s), the upper one a filter that stays
# linear; its response is integrated in steps of tau / FILTER_STEPS.
SLEW_LOW = 10.0
SLEW_HIGH = 1e5
FILTER_STEPS = 100
SLEW_WITHIN = 0.2e-3

# The receptors' specific current is searched between these (A); the ceiling leaves the law
# logarithmic over the whole light range.
SPECIFIC_FLOOR = 1e-12
SPECIFIC_CEILING = 1.0

# One kind of failure from deck to fit, shared with the ngspice module.
FitError = ScriptError


# ---------------------------------------------------------------------------------------------
# waveforms

def crossing(time, signal, level, start, stop, rising=True):
    """First time in [start, stop) at which signal crosses level in the given direction."""
    if start < time[0] or stop > time[-1] * (1 + END_TOLERANCE):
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


def output_delay(time, output, follower, step, end):
    """Delay from a follower's step to a later stage's output: the difference of their settling
    time constants by area, which add along a chain of stages."""
    return time_constant(time, output, step, end) - time_constant(time, follower, step, end)


def filter_offset(time, amplifier, filtered, reset, settled):
    """The filter's offset from the amplifier once settled after the release, beyond the one
    that its reset gate leaves."""
    return (value_at(time, filtered, settled) - value_at(time, amplifier, settled)
            - value_at(time, filtered, reset) + value_at(time, amplifier, reset))


def filter_response(time, amplifier, begin, stop, slew, tau):
    """The filter's law driven by the amplifier's waveform from begin to stop, from its level at
    begin: tau dV/dt = range tanh((V_amplifier + offset - V) / range), range = slew tau, with the
    offset that holds it at begin. Returns the grid and the response on it."""
    step = tau / FILTER_STEPS
    grid = np.arange(begin, stop, step)
    drive = np.interp(grid, time, amplifier)
    response = np.empty_like(grid)
    response[0] = value_at(time, amplifier, begin)
    reach = slew * tau
    for index in range(len(grid) - 1):
        # midpoint step, the drive taken at the interval's centre
        middle = 0.5 * (drive[index] + drive[index + 1])
        half = response[index] + 0.5 * step * slew * math.tanh((drive[index] - response[index]) / reach)
        response[index + 1] = response[index] + step * slew * math.tanh((middle - half) / reach)
    return grid, response


def slew_rate(time, amplifier, filtered, begin, stop, tau):
    """The filter's slew (V/s) that best gives its output from begin to stop, after a large step
    of the amplifier from a settled filter, with the filter's own small-signal tau."""
    grid = np.arange(begin, stop, tau / FILTER_STEPS)
    target = np.interp(grid, time, filtered) - value_at(time, filtered, begin)
    moved = amplifier - value_at(time, amplifier, begin)

    def error(slew):
        _, response = filter_response(time, moved, begin, stop, slew, tau)
        return float(np.sum((response[:len(target)] - target) ** 2))

    candidates = np.geomspace(SLEW_LOW, SLEW_HIGH, 41)
    errors = [error(slew) for slew in candidates]
    best = int(np.argmin(errors))
    if best == 0:
        raise FitError(f"filter slew below {SLEW_LOW:g} V/s")
    if best == len(candidates) - 1:
        return SLEW_HIGH
    # golden section in log rate between the neighbours
    low, high = math.log(candidates[best - 1]), math.log(candidates[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(math.exp(left)) < error(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp(0.5 * (low + high))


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
        return slower[0], SPEED_UNRESOLVED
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

def inversion_slope(current, specific):
    """The feedback device's slope per e-fold at current, over its weak-inversion slope, for the
    model's law 2 ln(exp(sqrt(I / I_s)) - 1): sqrt(x) / (1 - exp(-sqrt(x))), x = I / I_s."""
    root = math.sqrt(current / specific)
    return root / -math.expm1(-root)


def specific_current(ratio, current_low, current_high):
    """I_s at which the model's slope at current_high is ratio times that at current_low. A
    ratio of 1 or less leaves the law logarithmic (SPECIFIC_CEILING)."""
    def ratio_at(specific):
        return inversion_slope(current_high, specific) / inversion_slope(current_low, specific)
    if ratio <= ratio_at(SPECIFIC_CEILING):
        return SPECIFIC_CEILING
    if ratio >= ratio_at(SPECIFIC_FLOOR):
        raise FitError(f"slope ratio {ratio:g} is above what the law gives")
    low, high = math.log(SPECIFIC_FLOOR), math.log(SPECIFIC_CEILING)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if ratio_at(math.exp(middle)) > ratio:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def dark_current(slope_low, slope_high, current_low, current_high):
    """Dark current from the local log slopes at two photocurrents, slope = s I / (I + I_dark)."""
    ratio = slope_low / slope_high
    if ratio >= 1:
        return 0.0
    denominator = ratio * current_high - current_low
    if denominator <= 0:
        raise FitError(f"slope ratio {ratio:g} is below what any dark current gives")
    return current_low * current_high * (1 - ratio) / denominator


def loop_delay(colour_capacitor, green_capacitor, feedback, summing, load, transconductance,
               amplifier_gain):
    """Delay (first moment of the step response) of the model's amplifier loop from a follower
    output to the loop's output.

    With C_T = C_P + C_N + C_S + C_F, the loop's response is
    -(C_P + C_N) (gm - C_F p) / (p ((C_F + C_L) C_T - C_F^2) + gm (C_F + C_T / A)),
    a pole and a zero in the right half plane, whose delays add.
    """
    total = colour_capacitor + green_capacitor + summing + feedback
    pole = ((feedback + load) * total - feedback ** 2) / (
        transconductance * (feedback + total / amplifier_gain))
    return pole + feedback / transconductance


def filter_tau(delay, colour_capacitor, green_capacitor):
    """The filter's pole that, after the model's loop with its fixed gm, C_L, C_F and C_S, gives
    the pixel's delay from follower to filter output."""
    loop = loop_delay(colour_capacitor, green_capacitor, CAPACITOR_FEEDBACK, CAPACITOR_SUMMING,
                      AMPLIFIER_CAPACITANCE, AMPLIFIER_TRANSCONDUCTANCE, AMPLIFIER_GAIN)
    return max(delay - loop, FILTER_TAU_FLOOR)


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
# measurements on the pixel

def bench_leakage(text):
    """Each bench junction's dark current in its light's direction, from the leakage deck's log.

    A hold source's current is the current into its positive node. Red and blue leak into PD_R
    and PD_B, as their light does, and on into the source; green's light and leakage leave PD_G,
    so they come out of the source."""
    signs = {"red": 1, "green": -1, "blue": 1}
    return {colour: max(sign * echoed(text, f"leak_{colour}"), 0.0) for colour, sign in signs.items()}


def measure_frontend(time, signals, probes):
    t = FRONTEND_TIMES
    before = 1e-6
    result = {}
    for colour, letter in zip(COLOURS, "rgb"):
        receptor = signals[f"v({probes['receptor_' + letter]})"]
        follower = signals[f"v({probes['follower_' + letter]})"]
        pd = signals[f"v(pd_{letter})"]
        slopes, paths, taus = [], [], []
        for (step, end), level in zip(((t[0], t[1]), (t[2], t[3]), (t[4], t[5])), FRONTEND_LEVELS):
            start = value_at(time, receptor, step - before)
            final = value_at(time, receptor, end - before)
            slopes.append(abs(final - start) / math.log(FRONTEND_STEP))
            paths.append(abs(value_at(time, follower, end - before)
                             - value_at(time, follower, step - before)) / math.log(FRONTEND_STEP))
            taus.append(time_constant(time, receptor, step, end - before))
        start_r = value_at(time, receptor, t[2] - before)
        final_r = value_at(time, receptor, t[3] - before)
        start_f = value_at(time, follower, t[2] - before)
        final_f = value_at(time, follower, t[3] - before)
        result[colour] = {
            "slopes": slopes, "paths": paths, "taus": taus,
            "sign": math.copysign(1, final_r - start_r),
            "receptor_level": start_r,
            "follower_level": start_f,
            "follower_gain": (final_f - start_f) / (final_r - start_r),
            "pd_level": value_at(time, pd, t[2] - before),
        }
    return result


def measure_channel(time, signals, probes, vdd):
    """Each channel's reset level and release step at the amplifier, its gains at the amplifier
    from the 1.05x steps, the filter's delay behind the follower on the same steps and its
    offset once settled after the release, and trip points at the filter, which the
    comparators read."""
    before = 1e-6
    result = {}
    followers = {colour: signals[f"v({probes['follower_' + colour[0]]})"] for colour in COLOURS}
    for channel, colour in zip(CHANNELS, ("red", "blue")):
        amplifier = signals[f"v({probes['amplifier_' + channel]})"]
        filtered = signals[f"v({probes['filtered_' + channel]})"]
        reset_level = value_at(time, amplifier, CHANNEL_RELEASE - before)
        released = value_at(time, amplifier, CHANNEL_RELEASE + 20e-6)
        offset = filter_offset(time, amplifier, filtered, CHANNEL_RELEASE - before,
                               CHANNEL_STEPS[colour] - before)
        gains, delays, own = {}, [], []
        for input_colour in (colour, "green"):
            step = CHANNEL_STEPS[input_colour]
            delays.append(output_delay(time, filtered, followers[input_colour], step,
                                       step + CHANNEL_SPAN - before))
            own.append(output_delay(time, filtered, amplifier, step, step + CHANNEL_SPAN - before))
            moved = (value_at(time, amplifier, step + CHANNEL_SETTLE)
                     - value_at(time, amplifier, step - before))
            driven = (value_at(time, followers[input_colour], step + CHANNEL_SETTLE)
                      - value_at(time, followers[input_colour], step - before))
            if driven == 0:
                raise FitError(f"follower {input_colour} did not move at its step")
            gains[input_colour] = moved / driven
        trips = {"on": [], "off": []}
        for number, (kind, _, start) in enumerate(CHANNEL_RAMPS):
            level = value_at(time, filtered, start - CHANNEL_RESET_LEAD + CHANNEL_RESET_WIDTH - before)
            request = signals[f"v(req_{kind}_{channel})"]
            trips[kind].append(trip_point(time, filtered, request, vdd / 2, level, start,
                                          start + CHANNEL_TRAVEL / CHANNEL_RAMPS[number][1]))
        # The filter rises toward ON and falls toward OFF, each from a large step to its
        # request, less the readout's delay.
        slews = {}
        for kind, step in slew_steps():
            request = signals[f"v(req_{kind}_{channel})"]
            moment = crossing(time, request, vdd / 2, step, step + SLEW_WITHIN)
            if moment is None:
                raise FitError(f"no {kind} request after the {channel} slew step at {step:g} s")
            slews[kind] = slew_rate(time, amplifier, filtered, step - before, moment - 0.5e-6,
                                    sum(own) / len(own))
        result[channel] = {"reset_level": reset_level, "release_step": released - reset_level,
                           "filter_offset": offset, "filter_rise_slew": slews["on"],
                           "filter_fall_slew": slews["off"],
                           "gain_colour": gains[colour], "gain_green": gains["green"],
                           "delay": sum(delays) / len(delays),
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
                  "amplifier_gain": AMPLIFIER_GAIN,
                  "amplifier_transconductance": AMPLIFIER_TRANSCONDUCTANCE,
                  "amplifier_capacitance": AMPLIFIER_CAPACITANCE}
    low, middle, high = (level * NANOAMP for level in FRONTEND_LEVELS)
    for colour in COLOURS:
        front = frontend[colour]
        expected = 1 if colour == "green" else -1
        if front["sign"] != expected:
            raise FitError(f"{colour} receptor moves the wrong way with light")
        # The slope's rise from 1 nA to 200 nA, at the follower's output, which the channels
        # see, gives I_s; the slopes at 20 pA and 1 nA, without that rise, give the dark current.
        _, path_middle, path_high = front["paths"]
        specific = specific_current(path_high / path_middle, middle, high)
        slope_low = front["slopes"][0] / inversion_slope(low, specific)
        slope_middle = front["slopes"][1] / inversion_slope(middle, specific)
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
        parameters[f"receptor_{colour}_specific"] = specific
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
        parameters[f"{name}_filter_tau"] = filter_tau(block["delay"], colour_capacitor,
                                                      green_capacitor)
        parameters[f"{name}_filter_offset"] = block["filter_offset"]
        for way in ("rise", "fall"):
            parameters[f"{name}_filter_{way}"] = block[f"filter_{way}_slew"] * parameters[f"{name}_filter_tau"]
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
          ("capacitor_summing", "_ff", 1e15), ("_dark", "_pa", 1e12), ("_specific", "_na", 1e9), ("_slope", "_mv", 1e3),
          ("_trip_on", "_mv", 1e3), ("_trip_off", "_mv", 1e3), ("_release_step", "_mv", 1e3),
          ("_filter_offset", "_mv", 1e3), ("_filter_rise", "_mv", 1e3), ("_filter_fall", "_mv", 1e3), ("_tau", "_us", 1e6))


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


def simulate(folder, deck, columns, name, osdi=None):
    """Run a deck in folder and read the wrdata file it writes there."""
    run_deck(folder, deck, osdi)
    return read_wrdata(folder / name, columns)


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

        time, signals = simulate(folder / "frontend", *frontend_deck(header, netlist, probes),
                                 "frontend.txt")
        frontend = measure_frontend(time, signals, probes)

        levels = {colour: frontend[colour]["pd_level"] for colour in COLOURS}
        text = run_deck(folder / "leakage", leakage_deck(header, levels))
        leakage = bench_leakage(text)

        time, signals = simulate(folder / "channel", *channel_deck(header, netlist, probes),
                                 "channel.txt")
        channel = measure_channel(time, signals, probes, vdd)

        parameters = fit(frontend, leakage, channel)
        card = [f"* Caber pixel model fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
                "written by scripts/model_fit.py; load build/caber_pixel.osdi first"]
        (folder / "caber_pixel_fitted.inc").write_text("\n".join(card + model_lines(parameters)) + "\n")

        deck = ramp_deck("pixel on the threshold ramps", header, netlist)
        time, signals = simulate(folder / "pixel", *deck, "ramps.txt")
        pixel = ramp_thresholds(time, signals, vdd)

        deck = ramp_deck("model on the threshold ramps", header, None, model_lines(parameters))
        time, signals = simulate(folder / "model", *deck, "ramps.txt", osdi)
        model = ramp_thresholds(time, signals, vdd)

        for kind in KINDS:
            figure(f"pixel_{kind}_ln", pixel[kind])
            figure(f"model_{kind}_ln", model[kind])
        for colour in COLOURS:
            for level, tau in zip(("20p", "1n", "200n"), frontend[colour]["taus"]):
                figure(f"receptor_{colour}_tau_{level}_us", tau * 1e6)
        for name in CHANNELS:
            for way in ("rise", "fall"):
                figure(f"{name}_filter_{way}_slew_mv_per_us", channel[name][f"filter_{way}_slew"] * 1e-3)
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
