"""Caber record figures: requests per cycle and per window, expected counts, and the
comparators' input's margins under common steps, from the runs' wrdata files."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import events  # noqa: E402
from ngspice import END_TOLERANCE, ScriptError, samples, value_at, wrdata_rows  # noqa: E402
from record_decks import (COMPARISONS, HOLD, SPLITS, brightness_settings,  # noqa: E402
                          brightness_timing, colour_timing, common_timing, swing_point)

VDD = 1.8

# One kind of failure, shared with the ngspice module.
RecordsError = ScriptError


def read_inputs(path):
    """Time and the two channels' comparator inputs (filter outputs) of an ngspice wrdata file,
    whichever netlist's names they carry."""
    rows = wrdata_rows(path)
    _, header = rows[0]
    header = [field.lower() for field in header]
    if (len(header) != 3 or header[0] != "time"
            or not all("filtered" in field for field in header[1:])):
        raise RecordsError(f"{path}: header is not a time and two filter-output columns")
    if len(rows) < 3:
        raise RecordsError(f"{path} holds fewer than two samples")
    if any(len(fields) != 3 for _, fields in rows[1:]):
        raise RecordsError(f"{path}: a row does not hold three values")
    data = samples(path, rows[1:])
    return data[:, 0], data[:, 1:]


def requests_of(folder, vdd=VDD):
    time, values = events.read_requests(str(Path(folder) / "requests.txt"))
    return time, events.find_requests(time, values, vdd)


def per_cycle(time, requests, start, period, skip, cycles):
    """Mean requests of each kind per judged cycle, and the fewest R/G ON and OFF in one."""
    first = start + skip * period
    last = start + (skip + cycles) * period
    if first < time[0] or last > time[-1] * (1 + END_TOLERANCE):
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
    """Largest move of the comparators' input from its reset level over the nearer trip level."""
    if on_trip <= 0 or off_trip <= 0:
        raise RecordsError(f"trip levels {on_trip:g} and {off_trip:g} V are not both positive")
    return max(high - reset_level, reset_level - low) / min(on_trip, off_trip)


def brightness_margins(folder, timing, vdd=VDD):
    """Requests in each stepped window and each channel's margin there, as brightness_margin
    figures: the comparators' input's largest move from its level at the release over the nearer
    of its two trip levels, found by the ramps at the end of the run."""
    time, requests = requests_of(folder, vdd)
    input_time, inputs = read_inputs(Path(folder) / "comparators.txt")
    result = {}
    windows = {"2x": (HOLD, timing["t_10x"]), "10x": (timing["t_10x"], timing["window_end"])}
    for name, (start, stop) in windows.items():
        result[f"events_{name}"] = sum(window_counts(requests, start, stop).values())
        if start < time[0] or stop > time[-1] * (1 + END_TOLERANCE):
            raise RecordsError(f"window {name} lies outside the waveform")

    on_end = timing["reset_1"] + timing["reset_width"]
    off_end = timing["reset_2"] + timing["reset_width"]
    shares = {}
    for index, channel in enumerate(("rg", "bg")):
        signal = inputs[:, index]
        reset_level = value_at(input_time, signal, HOLD - 1e-6)
        trips = {}
        for kind, base_at, ramp_at, stop in (
                ("on", on_end - 1e-6, timing["margin_up"], timing["reset_2"]),
                ("off", off_end - 1e-6, timing["margin_down"], timing["stop"])):
            moment = next((t for t, seen in requests
                           if seen == f"{kind}_{channel}" and ramp_at <= t < stop), None)
            if moment is None:
                raise RecordsError(f"no {kind.upper()} request on the {channel} trip ramp")
            base = value_at(input_time, signal, base_at)
            trips[kind] = abs(value_at(input_time, signal, moment) - base)
        for name, (start, stop) in windows.items():
            inside = (input_time >= start) & (input_time <= stop)
            if not np.any(inside):
                raise RecordsError(f"no comparator-input samples in window {name}")
            share = nearer_margin(reset_level, signal[inside].max(), signal[inside].min(),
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


def colour_rows(level_name, run_name, time, requests, path, leg, thresholds):
    """One row a leg: requests of each kind, then the expected counts."""
    starts = colour_timing(path, leg, 0)["starts"]
    rows = []
    steady = window_counts(requests, HOLD, starts[0])
    rows.append([level_name, run_name, f"steady {path[0]}"] + [steady[kind] for kind in events.KINDS]
                + [0.0] * len(events.KINDS))
    for index, (first, second) in enumerate(zip(path[:-1], path[1:])):
        stop = starts[index + 1] if index + 2 < len(path) else time[-1] * (1 + END_TOLERANCE)
        counts = window_counts(requests, starts[index], stop)
        expected = expected_counts(first, second, thresholds)
        rows.append([level_name, run_name, f"{first} to {second}"]
                    + [counts[kind] for kind in events.KINDS]
                    + [expected[kind] for kind in events.KINDS])
    return rows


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
            stop = starts[index + 1] if index + 2 < len(path) else time[-1] * (1 + END_TOLERANCE)
            for kind, count in window_counts(requests, starts[index], stop).items():
                figures[f"{kind}_{first}_{second}"] = count
    elif point["kind"] == "common":
        time, requests = requests_of(folder, vdd)
        t = common_timing(point["dwell"])
        figures["events_up"] = sum(window_counts(requests, HOLD, t["t_back"]).values())
        figures["events_back"] = sum(window_counts(requests, t["t_back"], t["stop"]).values())
        if time[-1] * (1 + END_TOLERANCE) < t["stop"]:
            raise RecordsError("the run ends before its window")
    else:
        dwell, rate, _ = brightness_settings(point["level_name"])
        figures = brightness_margins(folder, brightness_timing(dwell, rate), vdd)
    return figures


