"""Caber's ngspice runs: the kit's models at a corner, a deck run in a folder of its own with
its failures found in the log, and the wrdata files and echoed figures that it leaves."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

# The start-up lines that signoff gives every ngspice run.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURE = re.compile(r"(^|\s)Error\b|failed!|aborted|Timestep too small|singular matrix",
                     re.IGNORECASE)

# wrdata prints times with ten significant digits, so a file may end a few parts in 1e10
# short of the stop time that a caller passes as a window end.
END_TOLERANCE = 1e-9

# The kit's process corners and its resistor and capacitor corners.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")


class ScriptError(Exception):
    """A failure that a script reports in one line before it exits non-zero."""


# ---------------------------------------------------------------------------------------------
# the kit and the runs

def kit_models(process, res, cap, temp, vdd, pdk_root, seed, options):
    """The kit's combined-model includes at one corner, as signoff writes them."""
    if process not in PROCESSES:
        raise ScriptError(f"process '{process}' is not one of {', '.join(PROCESSES)}")
    for what, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise ScriptError(f"{what} '{value}' is not one of {', '.join(PASSIVES)}")

    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    nominal = {"typical": "nom", "high": "high", "low": "low"}
    files = [
        combined / "continuous" / f"parameters_fet_{process}.spice",
        combined / "continuous" / f"parameters_res_{nominal[res]}.spice",
        combined / "continuous" / f"parameters_cap_{nominal[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        files.append(combined / "continuous" / f"models_{part}.spice")
    files.append(combined / "corners" / f"{process}.spice")
    files.append(combined / "corners" / process / "specialized_cells.spice")
    rescap = f"res_{res}__cap_{cap}"
    files.append(combined / "rescap" / f"{rescap}.spice")
    files.append(combined / "rescap" / f"{rescap}__lin.spice")

    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ScriptError(f"model file missing: {missing[0]}")

    lines = [f".param {name}=" + value for name, value in (
        ("MC_MM_SWITCH", "0"), ("MC_PR_SWITCH", "0"), ("corner_factor", "1"),
        ("process_mc_factor", "1"), ("mismatch_factor", "1"))]
    lines += [f".include {path}" for path in files]
    lines.append(f".option seed={seed}" + (f" {options}" if options else ""))
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={vdd:g}")
    return lines


def run_deck(folder, deck, osdi=None):
    """Write deck as run.sp, with the start-up lines (and the OSDI model) beside it, and run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT + (f"osdi {osdi}\n" if osdi else ""))
    return run_written(folder)


def run_written(folder):
    """Run the run.sp already in folder; its log, or ScriptError on any ngspice failure."""
    folder = Path(folder)
    with open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise ScriptError(f"ngspice exited with {process.returncode} in {folder}")
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise ScriptError(f"{folder}: {bad[0]}")
    return text


def echoed(text, name):
    """The number of a 'name = value' line that a deck echoed into its log."""
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise ScriptError(f"measure {name} missing from the log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ScriptError(f"measure {name} is '{match.group(1)}'")
    if not math.isfinite(value):
        raise ScriptError(f"measure {name} is not finite")
    return value


# ---------------------------------------------------------------------------------------------
# wrdata files: one time scale (set wr_singlescale) and a header (set wr_vecnames)

def wrdata_rows(path):
    """The file's lines that hold anything, split, each with its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ScriptError(f"cannot read {path}: {error.strerror}")
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip()]
    if not rows:
        raise ScriptError(f"{path} is empty")
    return rows


def samples(path, rows):
    """The rows below the header as numbers, finite, with time never decreasing."""
    data = []
    for number, fields in rows:
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ScriptError(f"{path}:{number}: not a number in '{' '.join(fields)}'")
        if not all(math.isfinite(value) for value in row):
            raise ScriptError(f"{path}:{number}: value is not finite")
        data.append(row)
    data = np.array(data)
    # Close time points can print equal, so only a decrease is an error.
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if backwards.size:
        raise ScriptError(f"{path}: time decreases after {data[backwards[0], 0]:.10e} s")
    return data


def read_wrdata(path, columns):
    """Time and the named columns of a wrdata file whose header is time and those columns."""
    rows = wrdata_rows(path)
    number, header = rows[0]
    wanted = ["time"] + [column.lower() for column in columns]
    if [field.lower() for field in header] != wanted:
        raise ScriptError(f"{path}:{number}: header is not '{' '.join(wanted)}'")
    if len(rows) < 3:
        raise ScriptError(f"{path} holds fewer than two samples")
    for number, fields in rows[1:]:
        if len(fields) != len(wanted):
            raise ScriptError(f"{path}:{number}: {len(fields)} fields, expected {len(wanted)}")
    data = samples(path, rows[1:])
    return data[:, 0], {column: data[:, index] for index, column in enumerate(columns, 1)}


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise ScriptError(f"{moment:g} s lies outside the waveform [{time[0]:g} s, {time[-1]:g} s]")
    return float(np.interp(moment, time, signal))
