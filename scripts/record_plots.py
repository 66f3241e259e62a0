"""Caber record tables and plots: each record's table as CSV and Markdown, and its curves."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import events  # noqa: E402
from record_decks import COLOUR_PATH, colour_timing  # noqa: E402
from record_figures import expected_counts  # noqa: E402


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


def frequency_plot(curves, pixel, path, copy, source="extracted pixel"):
    """Model curves and, where given, the pixel's points, as (frequency, figures); source names
    the pixel's netlist."""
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
                          label=f"{label}, {source}")
    axes.set_xlabel("swing frequency (Hz)")
    axes.set_ylabel("requests per cycle")
    axes.set_title("R and G at 1 nA ±40 %, out of phase (lines: model; tt)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save_plot(figure, path, copy)


def colour_plot(traces, thresholds, path, copy):
    """Each sweep's requests of each kind against time, and dashed, the counts that its legs'
    changes of ln ratio over the thresholds give."""
    plt = pyplot()
    figure, axes = plt.subplots(len(traces), 1, figsize=(6.4, 2.2 * len(traces)), sharex=True)
    for axis, (level_name, requests, route, leg) in zip(np.atleast_1d(axes), traces):
        starts = colour_timing(route, leg, 0)["starts"]
        for kind, colour in zip(events.KINDS, ("tab:red", "tab:orange", "tab:blue", "tab:cyan")):
            moments = [moment for moment, seen in requests if seen == kind]
            axis.step([0] + moments + [starts[-1] + 1e-3], [0] + list(range(1, len(moments) + 1))
                      + [len(moments)], where="post", color=colour, label=events.LABELS[kind])
            expected = [0.0]
            for first, second in zip(route[:-1], route[1:]):
                expected.append(expected[-1] + expected_counts(first, second, thresholds)[kind])
            axis.plot(starts, expected, "--", color=colour, linewidth=0.8)
        axis.set_ylabel(f"{level_name}A\nrequests")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_title("Sweep " + ", ".join(f"{split}" for split in COLOUR_PATH)
                                     + " nm (model, tt); dashed: expected", fontsize=10)
    np.atleast_1d(axes)[-1].set_xlabel("time (s)")
    handles, labels = np.atleast_1d(axes)[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save_plot(figure, path, copy)


def brightness_plot(rows, pixel, path, copy, source="extracted pixel"):
    """Margins of the model's sweep rows, with the requests of each bar above it, and the
    pixel's margins, keyed by (split, level), where given; source names the pixel's netlist."""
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
                      label=source if label == "2x" else None)
    axes.axhline(1, color="k", linewidth=0.8, linestyle="--")
    axes.set_xticks(positions, [f"{row[0]} nm\n{row[1]}A" for row in sweeps], fontsize=7)
    axes.set_ylabel("largest move / nearer trip")
    axes.set_title("Common steps up and back; numbers are requests (tt)", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save_plot(figure, path, copy)
