#!/usr/bin/env python3
"""Plot of the swing bench: the red/green log ratio and the requests of both channels."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import events  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

# the swing deck's light: red and green at 1 nA, +-40 % at 70 Hz, out of phase, from hold
FREQUENCY = 70.0
DEPTH = 0.4
HOLD = 0.5e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the swing bench, holding requests.txt")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", required=True,
                        help="the figure's title, naming its run and what was simulated")
    arguments = parser.parse_args()

    try:
        time, values = events.read_requests(os.path.join(arguments.run, "requests.txt"))
    except events.EventsError as error:
        print(f"plot_swing.py: error: {error}", file=sys.stderr)
        return 1
    requests = events.find_requests(time, values, arguments.vdd)

    moment = np.linspace(0, time[-1], 4000)
    phase = np.where(moment > HOLD, np.sin(2 * np.pi * FREQUENCY * (moment - HOLD)), 0.0)
    ratio = np.log((1 + DEPTH * phase) / (1 - DEPTH * phase))
    blue = np.log(1 / (1 - DEPTH * phase))

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[2, 1])
    upper.plot(1e3 * moment, ratio, label="ln(R/G)")
    upper.plot(1e3 * moment, blue, label="ln(B/G)")
    upper.set_ylabel("log ratio")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)

    rows = {"on_rg": 3, "off_rg": 2, "on_bg": 1, "off_bg": 0}
    for kind, row in rows.items():
        stamps = [1e3 * t for t, seen in requests if seen == kind]
        lower.plot(stamps, [row] * len(stamps), "|", markersize=10)
    lower.set_yticks(list(rows.values()), [events.LABELS[kind] for kind in rows])
    lower.set_xlabel("time (ms)")
    lower.set_ylim(-0.7, 3.7)
    lower.grid(alpha=0.3, axis="x")

    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
