"""Caber model bench decks: the pixel's front ends and channels under block stimulus, the
threshold ramps, the bench junctions' leakage, and the fitted model's card."""

import re
from pathlib import Path

from ngspice import ScriptError

ROOT = Path(__file__).resolve().parent.parent

PORTS = ("VDD VSS PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP VB_DIFF VB_CASD "
         "VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG TEST SEL_R SEL_B "
         "IBASE ISTEP VB_FILT")

COLOURS = ("red", "green", "blue")
CHANNELS = ("rg", "bg")

# Front-end deck: light levels in nA and the times of their steps, ACK held throughout.
FRONTEND_LEVELS = (0.02, 1.0, 200.0)
FRONTEND_STEP = 1.1
FRONTEND_TIMES = (0.05e-3, 0.9e-3, 1.0e-3, 1.1e-3, 1.15e-3, 1.2e-3)

# Channel deck, at 1 nA: release, 1.05x steps of red, blue and green, then green ramps, each
# after a forced reset: down (both channels toward ON) and up (toward OFF), fast and slow.
# The release and each step are a span apart, in which the filter settles to within 1e-3 (eight
# of its time constants at 0.3 ms).
CHANNEL_RELEASE = 0.2e-3
CHANNEL_SPAN = 2.5e-3
CHANNEL_STEPS = {colour: CHANNEL_RELEASE + number * CHANNEL_SPAN
                 for number, colour in enumerate(("red", "blue", "green"), 1)}
CHANNEL_STEP = 1.05
CHANNEL_RESET_WIDTH = 50e-6
CHANNEL_RESET_LEAD = 0.1e-3
CHANNEL_TRAVEL = 0.3
CHANNEL_RAMPS = tuple((kind, rate, CHANNEL_STEPS["green"] + CHANNEL_SPAN + CHANNEL_RESET_LEAD + start)
                      for kind, rate, start in (("on", 160.0, 0.0), ("off", 160.0, 2e-3),
                                                ("on", 40.0, 4e-3), ("off", 40.0, 11.6e-3)))

# Slew steps after the ramps: green halves and comes back, each 0.3 ms after a forced reset's
# release. The amplifier then moves about 0.2 V within a few microseconds, several times the
# filter transconductor's linear range, and the filter slews until the comparator trips.
CHANNEL_SLEW_STEP = 2.0
CHANNEL_SLEW_SETTLE = 0.3e-3
CHANNEL_SLEW_SPAN = 0.6e-3

# Comparison ramps, the threshold bench's form at 1 nA, with red and blue moving in opposite
# directions: red up and blue down from RAMP_UP, and back after a forced reset. Each channel
# then gives ON in one phase and OFF in the other, and the colours move independently, as the
# model's colour paths assume. A common ramp of red and blue would hide any coupling between
# the two colour paths.
RAMP_HOLD = 0.5e-3
RAMP_UP = 1e-3
RAMP_RATE = 40.0
RAMP_TRAVEL = 0.35
RAMP_WITHIN = 8.75e-3


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points) + ")"


def steps_source(times_levels, edge=1e-9):
    """PWL points holding each level from its time, with an edge of the given length."""
    points = [(0.0, times_levels[0][1])]
    for moment, level in times_levels[1:]:
        points.append((moment, points[-1][1]))
        points.append((moment + edge, level))
    return points


class Probes:
    """Inner nets of the pixel netlist under test, flat (extracted) or hierarchical."""

    def __init__(self, netlist_text):
        flat = not re.search(r"^\s*xchannel_rg\s", netlist_text, re.IGNORECASE | re.MULTILINE)
        separator = "_" if flat else "."
        self.names = {}
        for net in ("receptor_r", "receptor_g", "receptor_b",
                    "follower_r", "follower_g", "follower_b"):
            self.names[net] = f"xdut.{net}"
        for channel in CHANNELS:
            for net in ("amplifier", "filtered"):
                self.names[f"{net}_{channel}"] = f"xdut.xchannel_{channel}{separator}{net}"
        words = set(re.findall(r"[A-Za-z0-9_]+", netlist_text.lower()))
        for net, name in self.names.items():
            inner = name.split(".", 1)[1]
            if flat and inner not in words:
                raise ScriptError(f"net {inner} is not in the pixel netlist")
            if not flat and inner.split(".")[-1] not in words:
                raise ScriptError(f"net {inner} is not in the pixel netlist")

    def __getitem__(self, net):
        return self.names[net]


def deck_head(title, header, netlist):
    lines = [f"* Caber model fit: {title}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines.append(f".include {ROOT / 'benches' / 'pixel_bench.inc'}")
    return lines


def transient(lines, step, stop, nets, name):
    """The deck's text, closed by its transient and a wrdata file of the nets, and the file's
    columns."""
    vectors = [f"v({net})" for net in nets]
    lines = lines + [f".tran {step} {stop:.9g}", ".control", "save " + " ".join(vectors), "run",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {name} " + " ".join(vectors),
                     ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def frontend_deck(header, netlist, probes):
    low, middle, high = FRONTEND_LEVELS
    t = FRONTEND_TIMES
    levels = [(0.0, low), (t[0], low * FRONTEND_STEP), (t[1], middle), (t[2], middle * FRONTEND_STEP),
              (t[3], high), (t[4], high * FRONTEND_STEP)]
    source = pwl(steps_source(levels))
    nets = ["pd_r", "pd_g", "pd_b"] + [probes[net] for net in
                                       ("receptor_r", "receptor_g", "receptor_b",
                                        "follower_r", "follower_g", "follower_b")]
    lines = deck_head("front ends against light, ACK held", header, netlist)
    lines += [".param hold=1",
              f"vctrl_r CTRL_R 0 {source}", f"vctrl_g CTRL_G 0 {source}",
              f"vctrl_b CTRL_B 0 {source}"]
    return transient(lines, "1u", t[5], nets, "frontend.txt")


def channel_light(colour):
    """PWL control of one colour in the channel deck: 1 nA and its 1.05x step."""
    step = CHANNEL_STEPS[colour]
    return pwl([(0.0, 1.0), (step, 1.0), (step + 1e-9, CHANNEL_STEP)])


def ramps_end():
    _, rate, start = CHANNEL_RAMPS[-1]
    return start + CHANNEL_TRAVEL / rate + 20e-6


def slew_resets():
    """Forced resets before the two slew steps."""
    first = ramps_end() + 0.1e-3
    return first, first + CHANNEL_SLEW_SPAN


def slew_steps():
    """Green's slew steps, down (both channels toward ON) and back up (toward OFF)."""
    return tuple((kind, reset + CHANNEL_RESET_WIDTH + CHANNEL_SLEW_SETTLE)
                 for kind, reset in zip(("on", "off"), slew_resets()))


def channel_end():
    return slew_resets()[-1] + CHANNEL_SLEW_SPAN


def green_ramps():
    """Green's log travel against time, as an ngspice expression in time."""
    terms = []
    for kind, rate, start in CHANNEL_RAMPS:
        sign = "-" if kind == "on" else "+"
        terms.append(f"{sign}{rate:.9g}*min(max(time-{start:.9g}, 0), {CHANNEL_TRAVEL / rate:.9g})")
    return " ".join(terms)


def channel_deck(header, netlist, probes):
    nets = ["req_on_rg", "req_off_rg", "req_on_bg", "req_off_bg",
            probes["follower_r"], probes["follower_g"], probes["follower_b"],
            probes["amplifier_rg"], probes["amplifier_bg"], probes["filtered_rg"],
            probes["filtered_bg"]]
    lines = deck_head("channel gains, filter, release step, trip points and filter slew at 1 nA", header,
                      netlist)
    moments = [start - CHANNEL_RESET_LEAD for _, _, start in CHANNEL_RAMPS] + list(slew_resets())
    resets = " ".join(f"reset_{number}={moment:.9g}" for number, moment in enumerate(moments, 1))
    (_, down), (_, up) = slew_steps()
    slew = pwl([(0.0, 1.0), (down, 1.0), (down + 1e-9, 1 / CHANNEL_SLEW_STEP),
                (up, 1 / CHANNEL_SLEW_STEP), (up + 1e-9, 1.0)])
    lines += [f".param hold={CHANNEL_RELEASE:.9g} reset_width={CHANNEL_RESET_WIDTH:.9g}",
              f".param {resets}",
              f"vctrl_r CTRL_R 0 {channel_light('red')}",
              f"vctrl_b CTRL_B 0 {channel_light('blue')}",
              f"vstep_g green_step 0 {channel_light('green')}",
              f"vslew_g green_slew 0 {slew}",
              f"bctrl_g CTRL_G 0 v={{v(green_step)*v(green_slew)*exp({green_ramps()})}}"]
    return transient(lines, "1u", channel_end(), nets, "channel.txt")


def ramp_end():
    top = RAMP_UP + RAMP_TRAVEL / RAMP_RATE
    return top + 0.15e-3 + RAMP_TRAVEL / RAMP_RATE + 0.05e-3


def ramp_down():
    return RAMP_UP + RAMP_TRAVEL / RAMP_RATE + 0.15e-3


def ramp_deck(title, header, netlist, extra=()):
    nets = ["req_on_rg", "req_off_rg", "req_on_bg", "req_off_bg"]
    top = RAMP_UP + RAMP_TRAVEL / RAMP_RATE
    lines = deck_head(title, header, netlist)
    lines += list(extra)
    lines += [f".param hold={RAMP_HOLD:.9g} rate={RAMP_RATE:.9g} travel={RAMP_TRAVEL:.9g}",
              f".param t_up={RAMP_UP:.9g} t_down={ramp_down():.9g}",
              f".param reset_1={top + 50e-6:.9g}",
              ".func ramp_ln(t) {rate*min(max(t-t_up, 0), travel/rate)"
              " - rate*min(max(t-t_down, 0), travel/rate)}",
              "bctrl_r CTRL_R 0 v={exp(ramp_ln(time))}",
              "bctrl_b CTRL_B 0 v={exp(-ramp_ln(time))}",
              "vctrl_g CTRL_G 0 1"]
    return transient(lines, "5u", ramp_end(), nets, "ramps.txt")


def leakage_deck(header, levels):
    """The bench junctions alone, in the dark, held at the pixel's PD levels."""
    lines = ["* Caber model fit: bench junction leakage at the pixel's PD levels",
             f".include {header}", f".include {ROOT / 'benches' / 'photodiode.inc'}",
             "vpd VPD 0 {vdd}",
             "xphotodiode PD_R PD_G PD_B VPD 0 0 0 0 caber_photodiode"]
    for colour, port in zip(COLOURS, ("PD_R", "PD_G", "PD_B")):
        lines.append(f"vhold_{colour} {port} 0 {levels[colour]:.9g}")
    lines += [".control", "op"]
    for colour in COLOURS:
        lines.append(f"let leak_{colour} = i(vhold_{colour})")
        lines.append(f'echo "leak_{colour} = $&leak_{colour}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_lines(parameters):
    """The fitted model as the pixel's subcircuit, for a deck that loads the OSDI model."""
    lines = [f".subckt caber_pixel {PORTS}",
             f"ncaber {PORTS} caber_pixel_fitted",
             ".ends caber_pixel",
             ".model caber_pixel_fitted caber_pixel"]
    lines += [f"+ {name}={parameters[name]:.9g}" for name in sorted(parameters)]
    return lines
