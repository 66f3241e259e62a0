#!/usr/bin/env python3
"""The datasheet's curves from a signoff run of signoff/caber.toml: threshold against light,
threshold distribution under mismatch, latency against light, and the margin share of common
steps under the colour splits.

Reads the post.log files that the benches threshold_light, threshold and step_20p, step_1n,
step_200n leave in the run's spec folder (build/signoff/caber/spec after `signoff run`), and the
colour benches' run folders as scripts/brightness_table.py reads them."""

import argparse
import os
import re
import sys

import numpy as np

import matplotlib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from brightness_table import SPLITS, TableError, read_spec  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LIGHTS = (("20p", 20e-12), ("1n", 1e-9), ("200n", 200e-9))
KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")
LABELS = {"on_rg": "R/G ON", "off_rg": "R/G OFF", "on_bg": "B/G ON", "off_bg": "B/G OFF"}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a bench's log, as name -> list of values in order.
    Other lines (the step descriptions of scripts/events.py) are passed over; a figure line
    whose value is not a number is an error."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: {name} is not a number: {text!r}") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path}: {name} is {text}")
            figures.setdefault(name, []).append(value)
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def one(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no {name}")
    return figures[name][-1]


def threshold_light(spec):
    """corner -> kind -> thresholds (ln ratio) at 20 pA, 1 nA and 200 nA."""
    table = {}
    for corner in CORNERS:
        path = os.path.join(spec, "threshold_light", corner, "post.log")
        figures = read_figures(path)
        table[corner] = {kind: [one(figures, f"{kind}_ln_{light}", path) for light, _ in LIGHTS]
                         for kind in KINDS}
    return table


def threshold_samples(spec):
    """kind -> thresholds (ln ratio) of every mismatch sample of the threshold bench."""
    folder = os.path.join(spec, "threshold")
    runs = sorted(name for name in os.listdir(folder) if "sample" in name) if os.path.isdir(folder) else []
    if not runs:
        raise DatasheetError(f"{folder}: no mismatch samples")
    samples = {kind: [] for kind in KINDS}
    for run in runs:
        path = os.path.join(folder, run, "post.log")
        figures = read_figures(path)
        for kind in KINDS:
            samples[kind].append(one(figures, f"{kind}_ln", path))
    return {kind: np.array(values) for kind, values in samples.items()}


def latencies(spec):
    """corner -> light -> every request latency (ms) of the step bench at that light."""
    table = {}
    for corner in CORNERS:
        table[corner] = {}
        for light, _ in LIGHTS:
            path = os.path.join(spec, f"step_{light}", corner, "post.log")
            figures = read_figures(path)
            if "latency_ms" not in figures:
                raise DatasheetError(f"{path}: no latency_ms")
            table[corner][light] = np.array(figures["latency_ms"])
    return table


def plot_threshold_light(table, output, source):
    figure, axis = pyplot.subplots(figsize=(5.5, 3.6))
    light = [amps for _, amps in LIGHTS]
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {"on_rg": "C3", "off_rg": "C1", "on_bg": "C0", "off_bg": "C2"}
    for corner in CORNERS:
        for kind in KINDS:
            axis.plot(light, table[corner][kind], styles[corner], color=colours[kind], marker="o",
                      markersize=3, label=f"{LABELS[kind]}" if corner == "tt" else None)
    axis.set_xscale("log")
    axis.set_xlabel("photocurrent per junction (A)")
    axis.set_ylabel("threshold, ln(ratio)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, title="solid tt, dashed ss_cold, dotted ff_hot", title_fontsize=7)
    axis.set_title(f"Threshold against light, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    pyplot.close(figure)


def plot_threshold_distribution(samples, output, source):
    figure, axis = pyplot.subplots(figsize=(5.5, 3.4))
    edges = np.linspace(0.0, 0.35, 36)
    for kind in KINDS:
        values = samples[kind]
        axis.hist(values, bins=edges, histtype="step", linewidth=1.3,
                  label=f"{LABELS[kind]}: mean {values.mean():.3f}, sigma {values.std(ddof=1):.3f}")
    axis.set_xlabel("threshold, ln(ratio)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    count = len(samples[KINDS[0]])
    axis.set_title(f"Threshold, {count} mismatch samples at 0, 27, 70 C, {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    pyplot.close(figure)


def plot_latency(table, output, source):
    figure, axis = pyplot.subplots(figsize=(5.5, 3.4))
    light = np.array([amps for _, amps in LIGHTS])
    offsets = {"tt": 1.0, "ss_cold": 0.85, "ff_hot": 1.18}
    for index, corner in enumerate(CORNERS):
        for (name, amps) in LIGHTS:
            values = table[corner][name]
            axis.plot(np.full(values.size, amps * offsets[corner]), values, "_", color=f"C{index}",
                      markersize=8)
        worst = [table[corner][name].max() for name, _ in LIGHTS]
        axis.plot(light * offsets[corner], worst, "-o", color=f"C{index}", markersize=3,
                  label=f"{corner}, worst")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("photocurrent per junction (A)")
    axis.set_ylabel("latency (ms)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(f"Latency of 1.5x ratio steps, every request, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    pyplot.close(figure)


def plot_brightness(benches, output, source, run):
    """Margin share against split, a line a corner and the mismatch samples, a panel a total and step."""
    panels = [(bench, step) for bench in benches for step in bench.steps]
    figure, axes = pyplot.subplots(1, len(panels), figsize=(2.1 * len(panels), 3.2), sharey=True)
    where = np.arange(len(SPLITS))
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    largest = 1.0
    for axis, (bench, step) in zip(np.atleast_1d(axes), panels):
        for index, sample in enumerate(bench.samples):
            shares = [sample[step][split][1] for split in SPLITS]
            axis.plot(where, shares, "o", color="0.65", markersize=2.5,
                      label=f"tt, {len(bench.samples)} mismatch samples" if index == 0 else None)
            largest = max(largest, *shares)
        for number, corner in enumerate(CORNERS):
            shares = [bench.corners[corner][step][split][1] for split in SPLITS]
            axis.plot(where, shares, styles[corner], color=f"C{number}", marker="o", markersize=3, label=corner)
            largest = max(largest, *shares)
        axis.axhline(1.0, color="C3", linewidth=1.0, label="trip")
        axis.set_xticks(where, [f"{split}" for split in SPLITS])
        axis.set_xlabel("split (nm)", fontsize=8)
        axis.set_title(f"{bench.total}{' (stretch)' if bench.stretch else ''}, {step} step", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes = np.atleast_1d(axes)
    axes[0].set_ylim(0, 1.1 * largest)
    axes[0].set_ylabel("margin share (1 trips)", fontsize=8)
    handles = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            handles.setdefault(label, handle)
    figure.legend(handles.values(), handles.keys(), fontsize=7, loc="lower center", ncol=len(handles),
                  frameon=False)
    figure.suptitle(f"Common steps up and back under the colour splits, {source}; {run}", fontsize=8)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output, dpi=90)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run, e.g. build/signoff/caber/spec")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--source", default="extracted pixel",
                        help="what was simulated, for the titles")
    parser.add_argument("--config", default="signoff/caber.toml", help="the run's sign-off configuration")
    parser.add_argument("--run", required=True, help="the run that made the spec folder, for the titles")
    arguments = parser.parse_args()
    try:
        light = threshold_light(arguments.spec)
        samples = threshold_samples(arguments.spec)
        latency = latencies(arguments.spec)
        benches, colour_source = read_spec(arguments.config, arguments.spec)
    except (DatasheetError, TableError, OSError) as error:
        print(f"plot_datasheet.py: error: {error}", file=sys.stderr)
        return 1
    os.makedirs(arguments.output, exist_ok=True)
    plot_threshold_light(light, os.path.join(arguments.output, "threshold_light.png"), arguments.source)
    plot_threshold_distribution(samples, os.path.join(arguments.output, "threshold_distribution.png"),
                                arguments.source)
    plot_latency(latency, os.path.join(arguments.output, "latency.png"), arguments.source)
    plot_brightness(benches, os.path.join(arguments.output, "brightness_colour.png"), colour_source,
                    arguments.run)
    for kind in KINDS:
        print(f"threshold_{kind}_mean = {samples[kind].mean():.4f}")
    for corner in CORNERS:
        worst = max(latency[corner][name].max() for name, _ in LIGHTS)
        print(f"latency_worst_ms_{corner} = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
