#!/usr/bin/env python3
"""Caber block benches at the corner crossings that the sign-off corners do not reach."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice import SPICEINIT, ScriptError, kit_models  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "caber.toml"
OUTPUT = ROOT / "build" / "crossings"

# Each block's shortest bench, the whole pixel's, and the steady-light noise bench.
BENCHES = ("loop", "frontend", "noise", "channel", "leak", "step_1n", "noise_steady")


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def describe(self):
        return (f"{self.process}, {self.vdd:g} V, {self.temp:g} C, "
                f"res {self.res}, cap {self.cap}")


CROSSINGS = (
    Crossing("ss_cold_1v98", "ss", 1.98, 0, "high", "high"),
    Crossing("ff_hot_1v62", "ff", 1.62, 70, "low", "low"),
    Crossing("ff_hot_passives_high", "ff", 1.98, 70, "high", "high"),
    Crossing("ss_cold_passives_low", "ss", 1.62, 0, "low", "low"),
    Crossing("sf", "sf", 1.8, 27, "typical", "typical"),
    Crossing("fs", "fs", 1.8, 27, "typical", "typical"),
)

INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PROBE = re.compile(r"\b(xdut\.)(\w+(?:\.\w+)+)", re.IGNORECASE)
FAILURE = re.compile(r"(^|\s)Error\b|failed!|aborted", re.IGNORECASE)


# One kind of failure, shared with the ngspice module.
CrossingError = ScriptError


def model_header(crossing, pdk_root, seed, options):
    """The kit's combined-model includes for one crossing, as signoff writes them."""
    return kit_models(crossing.process, crossing.res, crossing.cap, crossing.temp, crossing.vdd,
                      pdk_root, seed, options)


def expand(path, cells, seen=()):
    """A deck's lines with its includes inlined; the cells' own files are left to the caller."""
    path = Path(path).resolve()
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}")

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("\"'")).resolve()
        if target.parent == cells:
            continue
        lines.extend(expand(target, cells, seen + (path,)))
    return lines


def write_deck(deck, crossing, folder, pdk_root, seed, options, pixel=None):
    """Write run.sp and .spiceinit for one bench at one crossing.

    With pixel, that netlist (the extraction) stands in for cells/caber_pixel.sp.
    """
    cells = ROOT / "cells"
    body = expand(deck, cells.resolve())
    if not body:
        raise CrossingError(f"{deck} is empty")
    files = sorted(cells.glob("*.sp"))
    if pixel:
        if not Path(pixel).is_file():
            raise CrossingError(f"cannot read {pixel}")
        files = [path for path in files if path.name != "caber_pixel.sp"] + [Path(pixel).resolve()]
        # The extraction is flat: x1/n becomes x1_n, so a probe v(xdut.x1.n) reads v(xdut.x1_n).
        body = [line if line.lstrip().startswith("*") else
                PROBE.sub(lambda match: match.group(1) + match.group(2).replace(".", "_"), line)
                for line in body]
    lines = [f"* crossing {crossing.name}: {crossing.describe()}"]
    lines += model_header(crossing, pdk_root, seed, options)
    lines += [f".include {path}" for path in files]
    lines += body[1:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)


def read_figures(text):
    """Every 'name = number' line, in order; nan is kept, other words are not figures."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def worst(values, row):
    """The value a row is held to: the least for a min, the greatest for a max; nan first."""
    if not values:
        raise CrossingError("no value to judge")
    if any(math.isnan(value) for value in values):
        return math.nan
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    low, high = min(values), max(values)
    if row["min"] - low >= high - row["max"]:
        return low
    return high


def met(value, row):
    if math.isnan(value):
        return False
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}")
    included = config.get("include")
    rows = list(config.get("spec", []))
    if included:
        with open(ROOT / included, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    options = config.get("spice", {}).get("options", "")
    return benches, rows, options


def run_one(crossing, bench, pdk_root, seed, options, pixel=None):
    folder = OUTPUT / crossing.name / bench["name"]
    result = {"crossing": crossing.name, "bench": bench["name"], "figures": {}, "errors": []}
    try:
        write_deck(ROOT / bench["deck"], crossing, folder, pdk_root, seed, options, pixel)
    except CrossingError as error:
        result["errors"].append(str(error))
        return result

    limit = 60 * float(bench.get("minutes", 5))
    started = time.monotonic()
    try:
        with open(folder / "run.log", "w") as log:
            process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, timeout=limit)
    except subprocess.TimeoutExpired:
        result["errors"].append(f"ngspice ran past {limit:g} s")
        return result
    result["seconds"] = round(time.monotonic() - started, 1)
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode:
        result["errors"].append(f"ngspice exited with {process.returncode}")
    result["errors"] += failures(text)
    figures = read_figures(text)

    if bench.get("post") and not result["errors"]:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing.name,
                           SIGNOFF_PROCESS=crossing.process, SIGNOFF_VDD=f"{crossing.vdd:g}",
                           SIGNOFF_TEMP=f"{crossing.temp:g}", SIGNOFF_SEED=str(seed))
        command = bench["post"].replace("$SIGNOFF_DIR", shlex.quote(str(folder)))
        post = subprocess.run(command, shell=True, cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=limit)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode:
            result["errors"].append(f"post script exited with {post.returncode}: "
                                    + post.stderr.strip())
        for name, values in read_figures(post.stdout).items():
            figures.setdefault(name, []).extend(values)

    result["figures"] = figures
    if not figures and not result["errors"]:
        result["errors"].append("the bench printed no figure")
    return result


def judge(result, rows):
    """One table line for each row on this bench's figures, then the figures no row holds."""
    lines = []
    held = set()
    bench = result["bench"]
    for row in rows:
        # Rows with their own supply ("at") hold one crossing in CI and repeat a row kept here.
        name = row["figure"].split(".", 1)
        if len(name) != 2 or name[0] != bench or row.get("samples") or row.get("at"):
            continue
        held.add(name[1])
        values = result["figures"].get(name[1], [])
        limit = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
        scope = ""
        if row.get("corners"):
            scope = f" (row set at {', '.join(row['corners'])})"
        if row.get("stretch"):
            scope += " (stretch)"
        if not values:
            lines.append((bench, name[1], "missing", f"{row['name']}: {limit}{scope}", "no"))
            continue
        value = worst(values, row)
        lines.append((bench, name[1], f"{value:.4g}", f"{row['name']}: {limit}{scope}",
                      "yes" if met(value, row) else "no"))
    for figure, values in result["figures"].items():
        if figure in held:
            continue
        low, high = min(values), max(values)
        shown = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
        lines.append((bench, figure, shown, "", ""))
    return lines


def table(crossing, results, rows):
    out = [f"### {crossing.name}: {crossing.describe()}", "",
           "| Bench | Figure | Value | Row and limit | Met |", "|---|---|---|---|---|"]
    for result in results:
        if result["errors"]:
            out.append(f"| {result['bench']} | run failed | {result['errors'][0]} | | no |")
            continue
        for line in judge(result, rows):
            out.append("| " + " | ".join(line) + " |")
    seconds = ", ".join(f"{r['bench']} {r['seconds']:g} s" for r in results if "seconds" in r)
    return out + ["", f"ngspice wall time: {seconds}.", ""]


def figure_table(crossings, results):
    """Every figure of every bench, one column a crossing, least to greatest where repeated."""
    out = ["| Bench | Figure | " + " | ".join(c.name for c in crossings) + " |",
           "|---|---|" + "---|" * len(crossings)]
    for bench in dict.fromkeys(r["bench"] for r in results):
        names = {}
        for result in results:
            if result["bench"] == bench:
                names.update(dict.fromkeys(result["figures"]))
        for name in names:
            cells = []
            for crossing in crossings:
                values = next((r["figures"].get(name, []) for r in results
                               if r["bench"] == bench and r["crossing"] == crossing.name), [])
                if not values:
                    cells.append("")
                elif min(values) == max(values):
                    cells.append(f"{values[0]:.4g}")
                else:
                    cells.append(f"{min(values):.4g} to {max(values):.4g}")
            out.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once (default 2)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--extracted", help="pixel netlist to simulate in place of its schematic")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--report", action="store_true",
                        help="print the tables again from the last run's results.json")
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CrossingError("PDK_ROOT is not set")
        benches, rows, options = load_config(CONFIG)
        crossings = [c for c in CROSSINGS if not arguments.crossing or c.name in arguments.crossing]
        names = arguments.bench or list(BENCHES)
        unknown = [name for name in names if name not in benches]
        unknown += [name for name in arguments.crossing or [] if name not in {c.name for c in CROSSINGS}]
        if unknown:
            raise CrossingError(f"unknown bench or crossing: {', '.join(unknown)}")
        if not crossings or not names:
            raise CrossingError("nothing to run")
    except CrossingError as error:
        print(f"crossings.py: error: {error}", file=sys.stderr)
        return 1

    if arguments.report:
        try:
            results = json.loads((OUTPUT / "results.json").read_text())
        except (OSError, ValueError) as error:
            print(f"crossings.py: error: no results to report: {error}", file=sys.stderr)
            return 1
        results = [r for r in results if r["bench"] in names
                   and r["crossing"] in {c.name for c in crossings}]
        crossings = [c for c in crossings if any(r["crossing"] == c.name for r in results)]
        if not results:
            print("crossings.py: error: results.json holds none of these runs", file=sys.stderr)
            return 1
    else:
        jobs = [(crossing, benches[name]) for crossing in crossings for name in names]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(lambda job: run_one(*job, pdk_root, arguments.seed, options,
                                                      arguments.extracted),
                                    jobs))
        OUTPUT.mkdir(parents=True, exist_ok=True)
        (OUTPUT / "results.json").write_text(json.dumps(results, indent=1))

    report = []
    for crossing in crossings:
        report += table(crossing, [r for r in results if r["crossing"] == crossing.name], rows)
    (OUTPUT / "tables.md").write_text("\n".join(report) + "\n")
    (OUTPUT / "figures.md").write_text("\n".join(figure_table(crossings, results)) + "\n")
    print("\n".join(report))

    broken = [r for r in results if r["errors"]]
    unmet = [line for r in results if not r["errors"] for line in judge(r, rows) if line[4] == "no"]
    for result in broken:
        print(f"crossings.py: {result['crossing']} {result['bench']}: {result['errors'][0]}",
              file=sys.stderr)
    return 1 if broken or unmet else 0


if __name__ == "__main__":
    sys.exit(main())
