"""Caber record decks: swings, colour sweeps and common steps of light for the fitted model,
and the comparison decks in records/ that run them on the pixel."""

import math
import re
from pathlib import Path

HOLD = 0.5e-3

# Red, green and blue shares of the light at each split. A level is the mean of the three
# junction currents, so each junction carries 3 x level x its share.
SPLITS = {625: (0.68, 0.16, 0.16), 525: (0.47, 0.22, 0.31), 460: (0.175, 0.275, 0.55)}
LEVELS = {"20p": 0.02, "1n": 1.0, "200n": 200.0}

SWING_FREQUENCIES = (1, 3, 10, 30, 70, 200, 500, 1e3, 2e3, 3e3, 5e3, 1e4, 2e4, 5e4, 1e5)
COLOUR_PATH = (625, 525, 460, 525, 625)
COLOUR_LEG = 0.1

# The comparators' inputs (the filters' outputs) in the pixel, and the model's inner nodes
# that stand for them.
PIXEL_INPUTS = ("xdut.xchannel_rg.filtered", "xdut.xchannel_bg.filtered")
MODEL_INPUTS = ("n.xdut.ncaber#filtered_rg", "n.xdut.ncaber#filtered_bg")


# ---------------------------------------------------------------------------------------------
# stimulus

def swing_timing(frequency):
    """Settling and judged cycles, time step and stop time of a swing deck."""
    period = 1 / frequency
    settle = max(1, math.ceil(0.2e-3 / period))
    cycles = 2 if frequency < 10 else 3 if frequency < 1e3 else 5
    step = period / 1000 if period > 10e-3 else min(10e-6, period / 400)
    # One step more than the cycles, so that the run's last time point never falls short of
    # the last cycle's end.
    return {"period": period, "settle": settle, "cycles": cycles, "step": step,
            "stop": HOLD + (settle + cycles) * period + step}


def swing_deck(frequency, bench):
    timing = swing_timing(frequency)
    return f"""* Caber record: R and G at 1 nA swing +-40 % at {frequency:g} Hz, out of phase
.include {bench}
.param hold={HOLD:g}

vctrl_r CTRL_R 0 sin(1 0.4 {frequency:.9g} {{hold}} 0 0)
vctrl_g CTRL_G 0 sin(1 0.4 {frequency:.9g} {{hold}} 0 180)
vctrl_b CTRL_B 0 1

* settling cycles {timing['settle']}, judged cycles {timing['cycles']}
.tran {timing['step']:.6g} {timing['stop']:.9g} 0 {timing['step']:.6g}

{requests_control()}
"""


def requests_control(inputs=None):
    vectors = "v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)"
    saved = vectors
    lines = []
    if inputs:
        probes = " ".join(f"v({name})" for name in inputs)
        saved += " " + probes
        lines.append(f"wrdata comparators.txt {probes}")
    return "\n".join([".control", f"save {saved}", "run", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata requests.txt {vectors}"] + lines + [".endc"])


def colour_timing(path, leg, tail):
    """Start of each leg and the end of the run."""
    start = HOLD + 0.5e-3
    starts = [start + index * leg for index in range(len(path))]
    return {"starts": starts, "stop": starts[-1] + tail}


def colour_deck(level, path, leg, tail, bench, step):
    """Light that moves through the splits along path, one leg from each split to the next.

    Within a leg each share moves geometrically (its log linear in time) and the three are
    scaled back to a sum of one, so each ln ratio moves linearly in time and the level holds."""
    timing = colour_timing(path, leg, tail)
    sources = []
    for index, name in enumerate(("r", "g", "b")):
        points = [(0.0, math.log(SPLITS[path[0]][index]))]
        points += [(moment, math.log(SPLITS[split][index]))
                   for moment, split in zip(timing["starts"], path)]
        text = " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points)
        sources.append(f"vshare_{name} SHARE_{name.upper()} 0 pwl({text})")
    total = "(exp(v(SHARE_R))+exp(v(SHARE_G))+exp(v(SHARE_B)))"
    route = " -> ".join(f"{split} nm" for split in path)
    return f"""* Caber record: colour sweep {route} at {level:g} nA per junction, {1e3 * leg:g} ms a leg
.include {bench}
.param hold={HOLD:g} level={level:.9g}

* log shares of red, green and blue
{chr(10).join(sources)}

bctrl_r CTRL_R 0 v={{3*level*exp(v(SHARE_R))/{total}}}
bctrl_g CTRL_G 0 v={{3*level*exp(v(SHARE_G))/{total}}}
bctrl_b CTRL_B 0 v={{3*level*exp(v(SHARE_B))/{total}}}

.tran {step:.6g} {timing['stop']:.9g} 0 {step:.6g}

{requests_control()}
"""


def brightness_timing(dwell, rate):
    """Step times, the end of the stepped window and the trip ramps after it."""
    travel_up, travel_down = 0.3, 0.45
    t_2x = HOLD + 0.5e-3
    t_10x = t_2x + 2 * dwell
    window_end = t_10x + 2 * dwell
    reset_1 = window_end + 0.4e-3
    margin_up = reset_1 + 0.1e-3
    reset_2 = margin_up + travel_up / rate + 0.05e-3
    margin_down = reset_2 + 0.1e-3
    return {"t_2x": t_2x, "t_10x": t_10x, "window_end": window_end, "reset_1": reset_1,
            "reset_2": reset_2, "margin_up": margin_up, "margin_down": margin_down,
            "travel_up": travel_up, "travel_down": travel_down, "rate": rate,
            "reset_width": 50e-6, "stop": margin_down + travel_down / rate + 0.05e-3}


def brightness_deck(split, level, dwell, rate, bench, step):
    t = brightness_timing(dwell, rate)
    red, green, blue = SPLITS[split]
    edge = 1e-6
    points = [(0, 1), (t["t_2x"], 1), (t["t_2x"] + edge, 2), (t["t_2x"] + dwell, 2),
              (t["t_2x"] + dwell + edge, 1), (t["t_10x"], 1), (t["t_10x"] + edge, 10),
              (t["t_10x"] + dwell, 10), (t["t_10x"] + dwell + edge, 1)]
    common = " ".join(f"{moment:.9g} {value:g}" for moment, value in points)
    return f"""* Caber record: 2x and 10x steps of all three currents at {level:g} nA per junction, {split} nm split
.include {bench}
.param hold={HOLD:g} level={level:.9g} share_r={red:g} share_g={green:g} share_b={blue:g}

* Both ratios then ramp up by {t['travel_up']:g} and down by {t['travel_down']:g} at {rate:g} per second from forced
* resets, which trips ON and OFF of each channel once for its trip levels.
.param rate={rate:g} travel_up={t['travel_up']:g} travel_down={t['travel_down']:g}
.param reset_1={t['reset_1']:.9g} margin_up={t['margin_up']:.9g}
.param reset_2={t['reset_2']:.9g} margin_down={t['margin_down']:.9g}
.func ramp_ln(t) {{rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}}

vcommon COMMON 0 pwl({common})
bctrl_r CTRL_R 0 v={{3*level*share_r*v(COMMON)*exp(ramp_ln(time))}}
bctrl_g CTRL_G 0 v={{3*level*share_g*v(COMMON)}}
bctrl_b CTRL_B 0 v={{3*level*share_b*v(COMMON)*exp(ramp_ln(time))}}

.tran {step:.6g} {t['stop']:.9g} 0 {step:.6g}

{requests_control(PIXEL_INPUTS)}
"""


def brightness_settings(level_name):
    """Dwell, ramp rate and time step for a light level: the receptor at 20 pA settles in
    about 1 ms and fires about 0.2 ms late, so it gets longer dwells and slower ramps."""
    if level_name == "20p":
        return 5e-3, 20.0, 20e-6
    return 2e-3, 100.0, 5e-6


def common_timing(dwell):
    t_step = HOLD + 0.5e-3
    return {"t_step": t_step, "t_back": t_step + dwell, "stop": t_step + 2 * dwell}


def common_deck(split, level, factor, dwell, bench, step):
    """One common step up and back, for requests alone."""
    t = common_timing(dwell)
    red, green, blue = SPLITS[split]
    edge = 1e-6
    points = [(0, 1), (t["t_step"], 1), (t["t_step"] + edge, factor), (t["t_back"], factor),
              (t["t_back"] + edge, 1)]
    common = " ".join(f"{moment:.9g} {value:g}" for moment, value in points)
    return f"""* Caber record: {factor}x step of all three currents at {level:g} nA per junction, {split} nm split
.include {bench}
.param hold={HOLD:g} level={level:.9g} share_r={red:g} share_g={green:g} share_b={blue:g}

vcommon COMMON 0 pwl({common})
bctrl_r CTRL_R 0 v={{3*level*share_r*v(COMMON)}}
bctrl_g CTRL_G 0 v={{3*level*share_g*v(COMMON)}}
bctrl_b CTRL_B 0 v={{3*level*share_b*v(COMMON)}}

.tran {step:.6g} {t['stop']:.9g} 0 {step:.6g}

{requests_control()}
"""


# ---------------------------------------------------------------------------------------------
# comparison points: decks in records/, run on the pixel by signoff and on the model

COMPARISONS = {
    "swing": {"kind": "swing", "deck": "benches/swing.sp", "frequency": 70.0,
              "settle": 1, "cycles": 5},
    "swing_fast": {"kind": "swing", "deck": "records/swing_fast.sp", "frequency": 5e3},
    "swing_50k": {"kind": "swing", "deck": "records/swing_50k.sp", "frequency": 5e4},
    "colour_1n": {"kind": "colour", "deck": "records/colour_1n.sp", "level": 1.0,
                  "path": (625, 525, 460), "leg": 7e-3, "tail": 1e-3, "step": 5e-6},
    "common_625_20p": {"kind": "common", "deck": "records/common_625_20p.sp", "split": 625,
                       "level_name": "20p", "factor": 2, "dwell": 8e-3, "step": 20e-6},
}
# The brightness record's every split and level.
COMPARISONS.update({f"brightness_{split}_{level_name}": {
    "kind": "brightness", "deck": f"records/brightness_{split}_{level_name}.sp", "split": split,
    "level_name": level_name} for split in SPLITS for level_name in LEVELS})


def comparison_deck(name):
    point = COMPARISONS[name]
    bench = "../benches/pixel_bench.inc"
    if point["kind"] == "swing":
        text = swing_deck(point["frequency"], bench)
    elif point["kind"] == "colour":
        text = colour_deck(point["level"], point["path"], point["leg"], point["tail"], bench,
                           point["step"])
    elif point["kind"] == "common":
        text = common_deck(point["split"], LEVELS[point["level_name"]], point["factor"],
                           point["dwell"], bench, point["step"])
    else:
        dwell, rate, step = brightness_settings(point["level_name"])
        text = brightness_deck(point["split"], LEVELS[point["level_name"]], dwell, rate, bench,
                               step)
    title, rest = text.split("\n", 1)
    return f"{title}\n* Written by scripts/records.py decks; edit the generator, not this file.\n{rest}"


def swing_point(frequency, settle=None, cycles=None):
    timing = swing_timing(frequency)
    if settle is not None:
        timing["settle"], timing["cycles"] = settle, cycles
    return timing


def model_deck(text, deck_folder):
    """A deck written for the pixel, for the model: includes made absolute and the pixel's
    comparator-input probes replaced by the model's nodes."""
    def absolute(match):
        path = Path(match.group(2))
        if not path.is_absolute():
            path = (Path(deck_folder) / path).resolve()
        return f"{match.group(1)}{path}"
    text = re.sub(r"(?im)^(\s*\.include\s+)(\S+)", absolute, text)
    for pixel, model in zip(PIXEL_INPUTS, MODEL_INPUTS):
        text = text.replace(pixel, model)
    return text

