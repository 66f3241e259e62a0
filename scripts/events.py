#!/usr/bin/env python3
"""Caber request counting from an ngspice wrdata file."""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice import END_TOLERANCE, ScriptError, read_wrdata  # noqa: E402

KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")
COLUMNS = ("time", "v(req_on_rg)", "v(req_off_rg)", "v(req_on_bg)", "v(req_off_bg)")
LABELS = {"on_rg": "R/G ON", "off_rg": "R/G OFF", "on_bg": "B/G ON", "off_bg": "B/G OFF"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

# One kind of failure, shared with the ngspice module.
EventsError = ScriptError


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise EventsError(message)


def read_requests(path):
    """Return the time column and the four request columns of a wrdata file."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    time, columns = read_wrdata(path, COLUMNS[1:])
    return time, np.column_stack([columns[column] for column in COLUMNS[1:]])


def find_requests(time, values, vdd):
    """Rising crossings of vdd/2, as (time, kind) in time order."""
    threshold = vdd / 2
    requests = []
    for column, kind in enumerate(KINDS):
        level = values[:, column]
        rising = np.nonzero((level[:-1] < threshold) & (level[1:] >= threshold))[0]
        for index in rising:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = level[index], level[index + 1]
            requests.append((t0 + (threshold - v0) / (v1 - v0) * (t1 - t0), kind))
    requests.sort(key=lambda request: (request[0], KINDS.index(request[1])))
    return requests


def check_span(time, start, stop, what):
    end = time[-1] * (1 + END_TOLERANCE)
    if start < time[0] or stop > end:
        raise EventsError(
            f"{what} [{start:g} s, {stop:g} s) lies outside the waveform "
            f"[{time[0]:g} s, {time[-1]:g} s]"
        )


def figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    elif math.isnan(value):
        print(f"{name} = nan")
    else:
        print(f"{name} = {value:.9g}")


def seconds(text, what):
    try:
        value = float(text)
    except ValueError:
        raise EventsError(f"{what} '{text}' is not a number of seconds")
    if not math.isfinite(value):
        raise EventsError(f"{what} '{text}' is not finite")
    return value


def kind_list(text, separator, what):
    kinds = text.split(separator)
    for kind in kinds:
        if kind not in KINDS:
            raise EventsError(f"{what} '{kind}' is not one of {', '.join(KINDS)}")
    return kinds


def command_count(arguments, time, requests):
    totals = {}
    for window in arguments.window:
        parts = window.split(":")
        if len(parts) != 3 or not NAME.match(parts[0]):
            raise EventsError(f"window '{window}' is not NAME:START:STOP")
        name = parts[0]
        start = seconds(parts[1], "window start")
        stop = seconds(parts[2], "window stop")
        if stop <= start:
            raise EventsError(f"window '{window}' ends before it starts")
        check_span(time, start, stop, f"window {name}")
        inside = sum(1 for moment, _ in requests if start <= moment < stop)
        totals[name] = totals.get(name, 0) + inside

    for name, total in totals.items():
        figure(name, total)


def command_steps(arguments, time, requests):
    within = seconds(arguments.within, "--within")
    if within <= 0:
        raise EventsError("--within must be positive")

    steps = []
    for step in arguments.step:
        parts = step.split(":")
        if len(parts) != 2:
            raise EventsError(f"step '{step}' is not TIME:KIND[+KIND]")
        moment = seconds(parts[0], "step time")
        expected = kind_list(parts[1], "+", "step kind")
        check_span(time, moment, moment + within, f"step at {moment:g} s")
        steps.append((moment, expected))

    wrong_first = 0
    for number, (moment, expected) in enumerate(steps, 1):
        seen = [(t, kind) for t, kind in requests if moment <= t < moment + within]
        names = ", ".join(LABELS[kind] for _, kind in seen) or "nothing"
        wanted = " and ".join(LABELS[kind] for kind in expected)
        print(f"step {number} at {1e3 * moment:.3f} ms, expecting {wanted}: {names}")

        for kind in expected:
            first = next((t for t, seen_kind in seen if seen_kind == kind), None)
            figure("latency_ms", math.nan if first is None else 1e3 * (first - moment))
        if seen and seen[0][1] not in expected:
            wrong_first += 1

    figure("wrong_first", wrong_first)


def command_swing(arguments, time, requests):
    period = seconds(arguments.period, "--period")
    start = seconds(arguments.start, "--start")
    if period <= 0:
        raise EventsError("--period must be positive")
    if arguments.skip < 0 or arguments.cycles < 1:
        raise EventsError("--skip must be at least 0 and --cycles at least 1")

    first = start + arguments.skip * period
    last = start + (arguments.skip + arguments.cycles) * period
    check_span(time, first, last, "the cycles")

    missed = 0
    for cycle in range(arguments.skip, arguments.skip + arguments.cycles):
        begin = start + cycle * period
        end = start + (cycle + 1) * period
        kinds = {kind for t, kind in requests if begin <= t < end}
        if "on_rg" not in kinds or "off_rg" not in kinds:
            missed += 1

    inside = [kind for t, kind in requests if first <= t < last]
    rg_events = sum(1 for kind in inside if kind in ("on_rg", "off_rg"))
    bg_events = sum(1 for kind in inside if kind in ("on_bg", "off_bg"))
    figure("missed_cycles", missed)
    figure("rg_events", rg_events)
    figure("bg_events", bg_events)
    figure("rg_minus_bg", rg_events - bg_events)


def command_thresholds(arguments, time, requests):
    """ON and OFF thresholds in log ratio from ramps that each start from a reset.

    Each phase ramps both ratios up from START and, after a forced reset, down from DOWN, at
    RATE in log ratio per second. A threshold is the ramp's travel at the first request of its
    kind within WITHIN of the ramp's start, and nan when there is none.
    """
    phases = []
    for phase in arguments.phase:
        parts = phase.split(":")
        if len(parts) == 4:
            parts = [""] + parts
        if len(parts) != 5:
            raise EventsError(f"phase '{phase}' is not [NAME:]START:DOWN:RATE:WITHIN")
        name = parts[0]
        if name and not re.match(r"[A-Za-z0-9_]+$", name):
            raise EventsError(f"phase name '{name}' is not letters, digits and underscores")
        if any(name == other[0] for other in phases):
            raise EventsError(f"phase name '{name}' is given twice")
        start = seconds(parts[1], "phase start")
        down = seconds(parts[2], "phase down")
        rate = seconds(parts[3], "phase rate")
        within = seconds(parts[4], "phase within")
        if rate <= 0 or within <= 0:
            raise EventsError(f"phase '{phase}' needs a positive rate and window")
        if down < start + within:
            raise EventsError(f"phase '{phase}' starts its down ramp before its up window ends")
        check_span(time, start, start + within, f"phase {name or phase} up ramp")
        check_span(time, down, down + within, f"phase {name or phase} down ramp")
        phases.append((name, start, down, rate, within))

    values = []
    by_kind = {kind: [] for kind in KINDS}
    for name, start, down, rate, within in phases:
        suffix = f"_{name}" if name else ""
        for kind, begin in (("on_rg", start), ("on_bg", start), ("off_rg", down), ("off_bg", down)):
            first = next((t for t, seen in requests if seen == kind and begin <= t < begin + within),
                         None)
            value = math.nan if first is None else rate * (first - begin)
            figure(f"{kind}_ln{suffix}", value)
            values.append(value)
            by_kind[kind].append(value)

    # spread: the largest ratio of one kind's greatest threshold to its least over the phases
    missing = any(math.isnan(value) for value in values)
    figure("least_ln", math.nan if missing else min(values))
    figure("greatest_ln", math.nan if missing else max(values))
    figure("spread", math.nan if missing else max(max(kind) / min(kind) for kind in by_kind.values()))


def command_order(arguments, time, requests):
    expected = None
    if arguments.expect is not None:
        expected = kind_list(arguments.expect, ",", "--expect kind")

    for moment, kind in requests:
        print(f"{1e3 * moment:.3f} ms {LABELS[kind]}")

    if expected is not None:
        merged = []
        for _, kind in requests:
            if not merged or merged[-1] != kind:
                merged.append(kind)
        figure("order_ok", int(merged == expected))


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("file", help="wrdata file, looked up in $SIGNOFF_DIR when relative and that is set")
    common.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD); requests cross vdd/2")

    parser = Parser(prog="events.py", description="Count Caber requests in an ngspice wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    count = commands.add_parser("count", parents=[common], help="requests in named windows")
    count.add_argument("--window", action="append", required=True, metavar="NAME:START:STOP")
    count.set_defaults(run=command_count)

    steps = commands.add_parser("steps", parents=[common], help="latency after each step")
    steps.add_argument("--within", required=True, metavar="W")
    steps.add_argument("--step", action="append", required=True, metavar="TIME:KIND[+KIND]")
    steps.set_defaults(run=command_steps)

    swing = commands.add_parser("swing", parents=[common], help="requests per stimulus cycle")
    swing.add_argument("--period", required=True, metavar="P")
    swing.add_argument("--start", required=True, metavar="T0")
    swing.add_argument("--skip", type=int, required=True, metavar="K")
    swing.add_argument("--cycles", type=int, required=True, metavar="N")
    swing.set_defaults(run=command_swing)

    thresholds = commands.add_parser("thresholds", parents=[common],
                                     help="ON and OFF thresholds from ramps up and down")
    thresholds.add_argument("--phase", action="append", required=True,
                            metavar="[NAME:]START:DOWN:RATE:WITHIN")
    thresholds.set_defaults(run=command_thresholds)

    order = commands.add_parser("order", parents=[common], help="requests in time order")
    order.add_argument("--expect", metavar="KIND,KIND,...")
    order.set_defaults(run=command_order)
    return parser


def supply(text):
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise EventsError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise EventsError(f"supply '{text}' is not a number")
    if not math.isfinite(vdd) or vdd <= 0:
        raise EventsError(f"supply '{text}' is not a positive voltage")
    return vdd


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
        vdd = supply(arguments.vdd)
        time, values = read_requests(arguments.file)
        arguments.run(arguments, time, find_requests(time, values, vdd))
    except EventsError as error:
        print(f"events.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
