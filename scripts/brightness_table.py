#!/usr/bin/env python3
"""The datasheet's brightness-under-colour table: for each colour bench, each common step and
each colour split, the requests in the step's window and the margin share, at every corner and
over the 3 nA bench's mismatch samples, from the run folders that a `signoff run` leaves.

    python3 scripts/brightness_table.py signoff/caber.toml build/signoff/caber/spec \\
        --run "CI run of ..." --update doc/datasheet.md

Requests are the post's window counts events_STEP_SPLIT (post.log), margin shares the deck's
margin_STEP_SPLIT (run.log). A missing run folder or figure, a figure that is not a number, or
an ngspice failure in a run's log is an error."""

import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_table import CORNERS, TableError, command, read_netlists, read_rows  # noqa: E402
from ngspice import FAILURE, ScriptError, echoed  # noqa: E402

# Bench, total light, steps; in the order of the table.
BENCHES = (
    ("colour_125p", "125 pA", ("2x",)),
    ("colour_3n", "3 nA", ("2x", "10x")),
    ("colour_140n", "140 nA", ("2x",)),
)
SPLITS = ("625", "525", "460")
MISMATCH_BENCH = "colour_3n"

# How signoff names the netlist of a row's values, and what it is here: the configuration gives
# caber_pixel its layout, so its configured netlist is the extraction.
SOURCES = {"configured": "extracted pixel", "schematic": "schematic"}

BEGIN = "<!-- brightness: begin -->"
END = "<!-- brightness: end -->"

# One colour bench: corners maps each corner, and samples lists each mismatch run, to
# step -> split -> (requests, margin share).
Bench = namedtuple("Bench", "name total steps stretch corners samples")


def read_text(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def figure(text, name, path):
    try:
        return echoed(text, name)
    except ScriptError as error:
        raise TableError(f"{path}: {error}") from None


def read_run(folder, steps):
    """step -> split -> (requests, margin share) of one run of a colour bench."""
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: run folder missing")
    run_path = os.path.join(folder, "run.log")
    post_path = os.path.join(folder, "post.log")
    run_log = read_text(run_path)
    post_log = read_text(post_path)
    failed = [line.strip() for line in run_log.splitlines() if FAILURE.search(line)]
    if failed:
        raise TableError(f"{run_path}: ngspice failed: {failed[0]}")
    result = {}
    for step in steps:
        result[step] = {}
        for split in SPLITS:
            requests = figure(post_log, f"events_{step}_{split}", post_path)
            if requests < 0 or requests != int(requests):
                raise TableError(f"{post_path}: events_{step}_{split} = {requests:g} is not a count")
            share = figure(run_log, f"margin_{step}_{split}", run_path)
            result[step][split] = (int(requests), share)
        # The split windows must cover the step's own windows, which the rows judge.
        total = figure(post_log, f"events_{step}", post_path)
        if total != sum(requests for requests, _ in result[step].values()):
            raise TableError(f"{post_path}: events_{step} = {total:g}, but its splits' windows hold "
                             f"{' + '.join(str(result[step][split][0]) for split in SPLITS)}")
    return result


def bench_rows(rows, bench):
    found = [row for row in rows if row["figure"].split(".")[0] == bench]
    if not found:
        raise TableError(f"no [[spec]] row of the bench {bench}")
    return found


def read_spec(config, spec):
    """The colour benches' figures from a spec folder, and what was simulated."""
    rows = read_rows(config)
    if not os.path.isdir(spec):
        raise TableError(f"{spec}: spec folder missing")
    benches = []
    for name, total, steps in BENCHES:
        own = bench_rows(rows, name)
        corners = {corner: read_run(os.path.join(spec, name, corner), steps) for corner in CORNERS}
        samples = []
        if name == MISMATCH_BENCH:
            mismatch = [row for row in own if row.get("samples")]
            if len(mismatch) != 1:
                raise TableError(f"{config}: needs one mismatch row of {name}, has {len(mismatch)}")
            row = mismatch[0]
            for corner in row.get("corners", ["tt"]):
                samples += [read_run(os.path.join(spec, name, f"{corner}_sample_{number}"), steps)
                            for number in range(1, row["samples"] + 1)]
        stretch = all(row.get("stretch") for row in own)
        benches.append(Bench(name, total, steps, stretch, corners, samples))

    values = os.path.join(spec, "values.csv")
    netlists = read_netlists(values)
    found = set()
    for name, _, _ in BENCHES:
        for row in bench_rows(rows, name):
            if row["name"] not in netlists:
                raise TableError(f"{values}: no values of the row {row['name']}")
            found |= netlists[row["name"]]
    if len(found) != 1 or not found <= set(SOURCES):
        raise TableError(f"{values}: the colour rows' netlists are {sorted(found)}, "
                         f"not one of {', '.join(SOURCES)}")
    return benches, SOURCES[found.pop()]


def share_text(value):
    return f"{value:.3f}"


def sample_requests(counts):
    if len(set(counts)) == 1:
        return f"{counts[0]} in every sample"
    return ", ".join(str(count) for count in counts) + f" in samples 1 to {len(counts)}"


def table(benches):
    lines = ["| Light in all | Step | Split | Requests, tt | ss_cold | ff_hot | Margin share, tt | ss_cold | ff_hot |",
             "|---|---|---|---|---|---|---|---|---|"]
    for bench in benches:
        label = f"{bench.total} (stretch)" if bench.stretch else bench.total
        for step in bench.steps:
            for split in SPLITS:
                found = [bench.corners[corner][step][split] for corner in CORNERS]
                requests = [str(requests) for requests, _ in found]
                shares = [share_text(share) for _, share in found]
                lines.append(f"| {label} | {step} | {split} nm | {' | '.join(requests)} | {' | '.join(shares)} |")
    for bench in benches:
        if not bench.samples:
            continue
        label = f"{bench.total}, {len(bench.samples)} mismatch samples at tt"
        for step in bench.steps:
            for split in SPLITS:
                found = [sample[step][split] for sample in bench.samples]
                counts = [requests for requests, _ in found]
                shares = [share for _, share in found]
                largest = max(range(len(shares)), key=lambda index: shares[index])
                lines.append(f"| {label} | {step} | {split} nm | {sample_requests(counts)} |  |  | "
                             f"{share_text(shares[largest])}, largest (sample {largest + 1}) |  |  |")
    return "\n".join(lines)


def brightness_block(arguments):
    benches, source = read_spec(arguments.config, arguments.spec)
    return (f"<!-- Generated by scripts/brightness_table.py from the run folders of: {arguments.run}. -->\n\n"
            f"Simulated on the {source}.\n\n{table(benches)}")


def main():
    return command("brightness_table.py", __doc__, "spec",
                   "spec folder of a signoff run of that configuration, e.g. build/signoff/caber/spec",
                   brightness_block, BEGIN, END)


if __name__ == "__main__":
    sys.exit(main())
