#!/usr/bin/env python3
"""Plot of a colour bench: each channel's comparator input against its trip levels."""

import argparse
import math
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

COLUMNS = ("time", "v(xdut.xchannel_rg.filtered)", "v(xdut.xchannel_bg.filtered)")
TRIPS = ("on_trip_rg_mv", "off_trip_rg_mv", "on_trip_bg_mv", "off_trip_bg_mv")


class PlotError(Exception):
    pass


def read_filtered(path):
    """Time and the two comparator inputs from the bench's wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not lines or tuple(field.lower() for field in lines[0]) != COLUMNS:
        raise PlotError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{' '.join(fields)}'")
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: expected {len(COLUMNS)} finite values")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def read_trips(path):
    """The four trip levels, in mV from their reset levels, that the bench printed."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    trips = {}
    for name in TRIPS:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            trips[name] = float(found[0])
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number")
        if not trips[name] > 0:
            raise PlotError(f"{path}: {name} is not a positive trip level")
    return trips


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a colour bench, holding filtered.txt and run.log")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--reset", type=float, required=True,
                        help="time in seconds at which both inputs sit at their reset level")
    parser.add_argument("--end", type=float, required=True, help="last time to plot, in seconds")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()

    try:
        time, rg, bg = read_filtered(os.path.join(arguments.run, "filtered.txt"))
        trips = read_trips(os.path.join(arguments.run, "run.log"))
        if not time[0] <= arguments.reset < arguments.end <= time[-1]:
            raise PlotError(f"--reset and --end must lie in order within [{time[0]:g}, {time[-1]:g}] s")
    except PlotError as error:
        print(f"plot_colour.py: error: {error}", file=sys.stderr)
        return 1

    index = int(np.searchsorted(time, arguments.reset))
    shown = time <= arguments.end
    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.4))
    for axis, trace, channel in ((axes[0], rg, "rg"), (axes[1], bg, "bg")):
        axis.plot(1e3 * time[shown], 1e3 * (trace[shown] - trace[index]), linewidth=0.8)
        axis.axhline(trips[f"on_trip_{channel}_mv"], color="tab:red", linestyle="--", linewidth=0.8,
                     label="ON trip")
        axis.axhline(-trips[f"off_trip_{channel}_mv"], color="tab:blue", linestyle="--", linewidth=0.8,
                     label="OFF trip")
        axis.set_ylabel(f"{channel.upper()[0]}/{channel.upper()[1]} input (mV)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].set_xlabel("time (ms)")
    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
