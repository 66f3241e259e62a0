#!/usr/bin/env python3
"""Largest digital-to-sensitive coupling capacitance in an extracted Caber netlist."""

import argparse
import math
import os
import re
import sys

# Flat names as the extraction gives them (x1/n becomes x1_n).
DIGITAL = (
    "ACK_RG", "ACK_BG", "xchannel_rg_ack_bar", "xchannel_bg_ack_bar",
    "REQ_ON_RG", "REQ_OFF_RG", "REQ_ON_BG", "REQ_OFF_BG",
    "xchannel_rg_on_stage", "xchannel_rg_off_stage", "xchannel_rg_off_bar",
    "xchannel_bg_on_stage", "xchannel_bg_off_stage", "xchannel_bg_off_bar",
    "TEST", "xinjector_test_bar", "SEL_R", "SEL_B",
    "xinjector_step_r", "xinjector_step_r_bar", "xinjector_step_b", "xinjector_step_b_bar",
)
SENSITIVE = (
    "PD_R", "PD_G", "PD_B", "receptor_r", "receptor_g", "receptor_b",
    "xchannel_rg_summing", "xchannel_bg_summing",
)
GROUNDS = ("0", "VSS", "VSUBS", "GND")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


class CouplingError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an optional scale factor, in farads."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_lines(path):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error.strerror}")

    lines = []
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_capacitors(path):
    """Every capacitor as (first net, second net, farads), and every net named; names lower-case."""
    lines = read_lines(path)
    if not lines:
        raise CouplingError(f"{path} is empty")

    seen = set()
    capacitors = []
    for number, line in lines:
        fields = line.split()
        if fields[0].startswith("."):
            if fields[0].lower() == ".subckt":
                seen.update(field.lower() for field in fields[2:] if "=" not in field)
            continue
        if fields[0][0] in "cCrR":
            seen.update(field.lower() for field in fields[1:3])
        else:
            seen.update(field.lower() for field in fields[1:] if "=" not in field)
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path}:{number}: capacitor line too short: '{line}'")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: not a capacitance: '{fields[3]}'")
        capacitors.append((fields[1].lower(), fields[2].lower(), value))
    return capacitors, seen


def coupling(path, digital=DIGITAL, sensitive=SENSITIVE):
    """Return (capacitance in fF, digital net, sensitive net) of the largest coupling."""
    capacitors, seen = read_capacitors(path)
    digital_keys = {name.lower(): name for name in digital}
    sensitive_keys = {name.lower(): name for name in sensitive}
    grounds = {name.lower() for name in GROUNDS}
    total = {}
    couplings = 0
    for first, second, value in capacitors:
        if first in grounds or second in grounds or first == second:
            continue
        couplings += 1
        for one, other in ((first, second), (second, first)):
            if one in digital_keys and other in sensitive_keys:
                pair = (digital_keys[one], sensitive_keys[other])
                total[pair] = total.get(pair, 0.0) + value

    if couplings == 0:
        raise CouplingError(f"{path} holds no capacitor between two signal nets; "
                            "it is not a coupling extraction")
    missing = [name for name in (*digital, *sensitive) if name.lower() not in seen]
    if missing:
        raise CouplingError(f"{path} lacks the nets {', '.join(missing)}")
    if not total:
        return 0.0, "none", "none"
    (digital_net, sensitive_net), farads = max(total.items(), key=lambda item: item[1])
    return farads * 1e15, digital_net, sensitive_net


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--digital", help="comma-separated digital nets")
    parser.add_argument("--sensitive", help="comma-separated sensitive nets")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    digital = arguments.digital.split(",") if arguments.digital else DIGITAL
    sensitive = arguments.sensitive.split(",") if arguments.sensitive else SENSITIVE
    try:
        femtofarads, digital_net, sensitive_net = coupling(arguments.netlist, digital, sensitive)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"largest pair: {digital_net} to {sensitive_net}")
    print(f"digital_sensitive_ff = {femtofarads:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
