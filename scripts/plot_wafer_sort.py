#!/usr/bin/env python3
"""Plot of the wafer-sort bench: the tester's lines and the pixel's requests."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import events  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

LINES = ("v(test)", "v(sel_r)", "v(sel_b)", "v(ack_rg)", "v(ack_bg)", "v(pass)", "v(fail)")
LABELS = ("TEST", "SEL_R", "SEL_B", "ACK_RG", "ACK_BG", "PASS", "FAIL")


def read_tester(path):
    """Return the time column and the seven tester lines of the deck's tester.txt."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise events.EventsError(f"cannot read {path}: {error.strerror}")
    if not rows:
        raise events.EventsError(f"{path} is empty")
    if tuple(field.lower() for field in rows[0]) != ("time",) + LINES:
        raise events.EventsError(f"{path}:1: header is not 'time {' '.join(LINES)}'")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise events.EventsError(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(LINES) + 1:
        raise events.EventsError(f"{path}: rows are not {len(LINES) + 1} numbers each")
    if not np.all(np.isfinite(data)):
        raise events.EventsError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the wafer_sort bench, holding tester.txt and requests.txt")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Caber wafer sort")
    arguments = parser.parse_args(argv)

    try:
        if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
            raise events.EventsError(f"supply {arguments.vdd} is not a positive voltage")
        tester_time, lines = read_tester(os.path.join(arguments.run, "tester.txt"))
        time, values = events.read_requests(os.path.join(arguments.run, "requests.txt"))
    except events.EventsError as error:
        print(f"plot_wafer_sort.py: error: {error}", file=sys.stderr)
        return 1
    requests = events.find_requests(time, values, arguments.vdd)

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.6), height_ratios=[7, 4])
    for row, label in enumerate(LABELS):
        offset = len(LABELS) - 1 - row
        upper.plot(1e3 * tester_time, offset + 0.7 * lines[:, row] / arguments.vdd, linewidth=1)
    upper.set_yticks([len(LABELS) - 1 - row + 0.35 for row in range(len(LABELS))], LABELS)
    upper.set_ylim(-0.3, len(LABELS))
    upper.grid(alpha=0.3, axis="x")

    rows = {"on_rg": 3, "off_rg": 2, "on_bg": 1, "off_bg": 0}
    for kind, row in rows.items():
        stamps = [1e3 * moment for moment, seen in requests if seen == kind]
        lower.plot(stamps, [row] * len(stamps), "|", markersize=12, markeredgewidth=2)
    lower.set_yticks(list(rows.values()), [events.LABELS[kind] for kind in rows])
    lower.set_ylim(-0.7, 3.7)
    lower.set_xlabel("time (ms)")
    lower.grid(alpha=0.3, axis="x")

    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
