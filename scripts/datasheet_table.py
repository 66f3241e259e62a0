#!/usr/bin/env python3
"""The datasheet's table of rows: every [[spec]] row of a sign-off configuration with its limit and
its worst figure at each corner, from the values.csv that a `signoff run` leaves.

    python3 scripts/datasheet_table.py signoff/caber.toml build/signoff/caber/spec/values.csv \
        --run "CI run of ..." > table.md

A row with no value at a corner that it is judged at is printed as 'not measured'. With --update
FILE, the table replaces the block between the lines BEGIN and END of that file instead."""

import argparse
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")

# What each bench simulates. Pixel benches run the extracted pixel (caber_pixel has a layout
# and capacitance-only parasitics in signoff/caber.toml); block benches run a block's schematic
# with the drawn front-end wiring; the rest are not transistor simulations.
SOURCES = {
    "loop": "schematic",
    "noise": "schematic (.noise estimate)",
    "leak": "schematic",
    "frontend": "schematic",
    "channel": "schematic",
    "channel_dim": "schematic",
    "readout": "bench readout (XSPICE)",
    "model": "model against extracted",
    "wafer_sort": "extracted, sequencer RTL in Icarus",
    "sequencer": "RTL (Icarus)",
    "flow": "routed gates (OpenROAD)",
    "coupling": "extracted (capacitance)",
}
DEFAULT_SOURCE = "extracted"


BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"


class TableError(Exception):
    pass


def update(path, block, begin=BEGIN, end=END):
    """Put block between the begin and end lines of a document, in place."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{path}: needs one '{begin}' line and one '{end}' line after it")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as handle:
        handle.write(f"{head}{begin}\n{block}\n{end}{tail}")


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows = []
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        if not os.path.isfile(path):
            raise TableError(f"{path}: missing")
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            load(name)
        rows.extend(data.get("spec", []))

    load(config)
    if not rows:
        raise TableError(f"{config}: no [[spec]] rows")
    return rows


def read_lines(path, columns):
    """The lines of a signoff values.csv, each a dict, after checking that it has the columns."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (columns {reader.fieldnames})")
        return list(reader)


def read_values(path):
    """row -> list of (where, value) from a signoff values.csv."""
    values = {}
    for line in read_lines(path, ("row", "where", "value")):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {line['row']!r} has value {line['value']!r}") from None
        values.setdefault(line["row"], []).append((line["where"], value))
    return values


def read_netlists(path):
    """row -> the netlists ('configured', 'schematic') that its values came from."""
    netlists = {}
    for line in read_lines(path, ("row", "netlist")):
        netlists.setdefault(line["row"], set()).add(line["netlist"])
    return netlists


def worst(row, numbers):
    """The value nearest to failing its row's limit; for a row with both limits, the one with
    the least room to either."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(numbers, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(numbers)
    if low is not None:
        return min(numbers)
    raise TableError(f"row {row['name']} has no limit")


def limit_text(row):
    unit = row.get("unit", "")
    unit = f" {unit}" if unit else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    return f"≥ {low:g}{unit}"


def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def cells(row, entries):
    """Per corner: the worst value and the conditions it was taken under."""
    by_corner = {}
    for where, value in entries:
        corner, _, condition = where.partition(" ")
        if corner not in CORNERS:
            raise TableError(f"row {row['name']}: unknown corner in {where!r}")
        by_corner.setdefault(corner, {"values": [], "conditions": set()})
        by_corner[corner]["values"].append(value)
        if condition:
            by_corner[corner]["conditions"].add(condition)
    return {corner: (worst(row, part["values"]), part["conditions"]) for corner, part in by_corner.items()}


def condition_text(conditions):
    """'temp=0, sigma/mean of 24 samples' and 'temp=27, ...' become 'temp=0/27; sigma/mean of 24 samples'."""
    samples = 0
    keyed = {}
    others = set()
    for condition in conditions:
        for part in condition.split(", "):
            if part.startswith("sample "):
                samples += 1
            elif "=" in part:
                key, _, value = part.partition("=")
                keyed.setdefault(key, set()).add(value)
            else:
                others.add(part)
    texts = [f"worst of {samples} mismatch samples"] if samples else []
    for key in sorted(keyed):
        ordered = sorted(keyed[key], key=lambda value: (float(value) if value.replace(".", "", 1).lstrip("-").isdigit() else 0, value))
        texts.append(f"{key}={'/'.join(ordered)}")
    return "; ".join(texts + sorted(others))


def table(rows, values, corners_of=None):
    lines = ["| Row | What it holds | Limit | tt | ss_cold | ff_hot | Conditions | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, DEFAULT_SOURCE)
        # rows under mismatch are judged at the typical corner unless they name theirs
        judged = row.get("corners", ["tt"] if row.get("samples") else list(CORNERS))
        label = f"{name} (stretch)" if row.get("stretch") else name
        found = cells(row, values.get(name, []))
        texts = []
        conditions = set()
        for corner in CORNERS:
            if corner in found:
                value, condition = found[corner]
                texts.append(number(value))
                conditions |= condition
            elif corner in judged:
                texts.append("not measured")
            else:
                texts.append("")
        about = row.get("about", "").replace("|", "/")
        lines.append(f"| {label} | {about} | {limit_text(row)} | {' | '.join(texts)} | "
                     f"{condition_text(conditions)} | {source} |")
    return "\n".join(lines)


def command(script, description, source, source_help, make_block, begin=BEGIN, end=END):
    """A datasheet table's command line: CONFIG SOURCE --run RUN [--update FILE]. make_block takes
    the arguments and returns the table's text, which is printed or put between begin and end."""
    parser = argparse.ArgumentParser(description=description, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("config", help="sign-off configuration, e.g. signoff/caber.toml")
    parser.add_argument(source, help=source_help)
    parser.add_argument("--run", required=True, help="the run that made it, for the caption")
    parser.add_argument("--update", metavar="FILE", help="document whose marked block the table replaces")
    arguments = parser.parse_args()
    try:
        block = make_block(arguments)
        if arguments.update:
            update(arguments.update, block, begin, end)
        else:
            print(block)
    except TableError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    return 0


def rows_block(arguments):
    rows = read_rows(arguments.config)
    values = read_values(arguments.values)
    return (f"<!-- Generated by scripts/datasheet_table.py from {arguments.config} and the values of: "
            f"{arguments.run}. -->\n\n{table(rows, values)}")


def main():
    return command("datasheet_table.py", __doc__, "values", "values.csv of a signoff run of that configuration",
                   rows_block)


if __name__ == "__main__":
    sys.exit(main())
