import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_decks  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
RAMP_COLUMNS = ["v(req_on_rg)", "v(xdut.xchannel_rg_amplifier)"]


# waveform files

def test_ramp_case_reads():
    time, signals = model_fit.read_wrdata(CASES / "model_fit_ramp.txt", RAMP_COLUMNS)
    assert len(time) == 41
    assert time[-1] == pytest.approx(1e-3)
    assert signals["v(xdut.xchannel_rg_amplifier)"][-1] == pytest.approx(0.956)


def test_truncated_line_fails():
    with pytest.raises(FitError, match="fields"):
        model_fit.read_wrdata(CASES / "model_fit_truncated.txt", RAMP_COLUMNS)


def test_garbled_number_fails():
    with pytest.raises(FitError, match="not a number"):
        model_fit.read_wrdata(CASES / "model_fit_garbled.txt", RAMP_COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        model_fit.read_wrdata(tmp_path / "absent.txt", RAMP_COLUMNS)


def test_wrong_columns_fail():
    with pytest.raises(FitError, match="header"):
        model_fit.read_wrdata(CASES / "model_fit_ramp.txt", ["v(req_off_rg)", RAMP_COLUMNS[1]])


def test_header_only_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(FitError, match="fewer than two"):
        model_fit.read_wrdata(path, ["v(a)"])


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 0 1\n 2e-6 1\n 1e-6 1\n")
    with pytest.raises(FitError, match="decreases"):
        model_fit.read_wrdata(path, ["v(a)"])


def test_missing_measure_line_fails():
    text = (CASES / "model_fit_leakage.log").read_text()
    assert model_fit.echoed(text, "leak_green") == pytest.approx(2.5e-15)
    with pytest.raises(FitError, match="leak_blue missing"):
        model_fit.echoed(text, "leak_blue")


# measurements

def test_trip_point_of_the_ramp_case():
    time, signals = model_fit.read_wrdata(CASES / "model_fit_ramp.txt", RAMP_COLUMNS)
    level, rate = model_fit.trip_point(time, signals["v(xdut.xchannel_rg_amplifier)"],
                                       signals["v(req_on_rg)"], 0.9, 0.93, 0.2e-3, 1e-3)
    # request at 0.7375 ms, amplifier 0.95075 V, 20 V/s
    assert level == pytest.approx(0.02075, abs=1e-6)
    assert rate == pytest.approx(20.0, rel=1e-6)


def test_trip_point_without_request_fails():
    time, signals = model_fit.read_wrdata(CASES / "model_fit_ramp.txt", RAMP_COLUMNS)
    with pytest.raises(FitError, match="no request"):
        model_fit.trip_point(time, signals["v(xdut.xchannel_rg_amplifier)"],
                             signals["v(req_on_rg)"], 0.9, 0.93, 0.2e-3, 0.7e-3)


def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    signal = np.where(time < 0.5, time, 1 - time)
    assert model_fit.crossing(time, signal, 0.25, 0, 1) == pytest.approx(0.25)
    assert model_fit.crossing(time, signal, 0.25, 0, 1, rising=False) == pytest.approx(0.75)
    assert model_fit.crossing(time, signal, 0.25, 0.3, 0.7) is None


def test_value_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(FitError, match="outside"):
        model_fit.value_at(time, time, 1.5)


@pytest.mark.parametrize("tau", [2e-6, 130e-6])
@pytest.mark.parametrize("size", [0.01, -0.003])
def test_time_constant_of_a_single_pole(tau, size):
    step = 10e-6
    time = np.concatenate((np.linspace(0, step, 11), step + np.geomspace(tau / 1000, 20 * tau, 400)))
    signal = 0.8 + size * (1 - np.exp(-np.clip(time - step, 0, None) / tau))
    assert model_fit.time_constant(time, signal, step, time[-1]) == pytest.approx(tau, rel=0.01)


def test_time_constant_without_a_step_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(FitError, match="no step"):
        model_fit.time_constant(time, np.full_like(time, 0.5), 1e-4, 1e-3)


def test_ramp_threshold_from_a_known_request():
    time = np.linspace(0, 10e-3, 1001)
    request = np.where(time >= 5e-3, 1.8, 0.0)
    # 40 per second from 1 ms, request between 4.99 and 5 ms: crossing at 4.995 ms
    assert model_fit.ramp_threshold(time, request, 0.9, 1e-3, 40, 8e-3) == pytest.approx(0.1598)
    assert math.isnan(model_fit.ramp_threshold(time, request, 0.9, 1e-3, 40, 3e-3))


# fit arithmetic

def test_dark_current_recovered():
    slope, dark = 0.034, 2e-12
    low, high = 20e-12, 1e-9
    local = [slope * current / (current + dark) for current in (low, high)]
    assert model_fit.dark_current(local[0], local[1], low, high) == pytest.approx(dark, rel=1e-9)


def test_no_dark_current_when_the_low_slope_is_steeper():
    assert model_fit.dark_current(0.035, 0.034, 20e-12, 1e-9) == 0


@pytest.mark.parametrize("colour, green", [(194e-15, 195e-15), (150e-15, 210e-15)])
def test_input_capacitors_round_trip(colour, green):
    feedback, summing, gain = 17e-15, 30e-15, 5000
    divisor = feedback + (feedback + summing + colour + green) / gain
    fitted = model_fit.input_capacitors(-colour / divisor, -green / divisor, feedback, summing, gain)
    assert fitted[0] == pytest.approx(colour, rel=1e-9)
    assert fitted[1] == pytest.approx(green, rel=1e-9)


def test_non_inverting_gain_fails():
    with pytest.raises(FitError, match="not inverting"):
        model_fit.input_capacitors(11.0, -11.0, 17e-15, 30e-15, 5000)


@pytest.mark.parametrize("sign", [1, -1])
def test_comparator_trip_and_speed(sign):
    trip, speed = sign * 0.0586, 3.4e6
    trips = [(trip + sign * math.sqrt(rate / speed), sign * rate) for rate in (52.0, 13.0)]
    fitted_trip, fitted_speed = model_fit.comparator(trips)
    assert fitted_trip == pytest.approx(trip, rel=1e-9)
    assert fitted_speed == pytest.approx(speed, rel=1e-6)
    fitted_trip, fitted_speed = model_fit.comparator(trips[::-1])
    assert fitted_trip == pytest.approx(trip, rel=1e-9)


def test_comparator_without_delay_takes_the_slower_level():
    trips = [(0.0586, 52.0), (0.0590, 13.0)]
    fitted_trip, fitted_speed = model_fit.comparator(trips)
    assert fitted_trip == 0.0590
    assert fitted_speed == model_fit.SPEED_UNRESOLVED


def test_comparator_with_rates_of_both_signs_fails():
    with pytest.raises(FitError, match="one sign"):
        model_fit.comparator([(0.06, 52.0), (0.06, -13.0)])


def test_worst_error_in_either_order():
    pixel = {"on_rg": 0.16, "off_rg": 0.13, "on_bg": 0.17, "off_bg": 0.12}
    model = {"on_rg": 0.17, "off_rg": 0.13, "on_bg": 0.17, "off_bg": 0.15}
    error, kind = model_fit.worst_error(model, pixel)
    assert (error, kind) == (pytest.approx(0.25), "off_bg")
    reordered = {kind: model[kind] for kind in reversed(list(model))}
    assert model_fit.worst_error(reordered, dict(reversed(list(pixel.items())))) == (
        pytest.approx(0.25), "off_bg")
    # the model low by the same share counts alike
    model["off_bg"] = 0.09
    assert model_fit.worst_error(model, pixel)[0] == pytest.approx(0.25)


def test_missing_threshold_fails():
    pixel = {"on_rg": 0.16, "off_rg": 0.13}
    with pytest.raises(FitError, match="missing"):
        model_fit.worst_error({"on_rg": 0.16, "off_rg": math.nan}, pixel)


# netlist probes

FLAT = """.subckt caber_pixel VDD VSS
X1 receptor_r receptor_g receptor_b follower_r follower_g follower_b VSS VSS nfet
X2 xchannel_rg_amplifier xchannel_bg_amplifier VSS VSS nfet
X3 xchannel_rg_filtered xchannel_bg_filtered VSS VSS nfet
.ends
"""


def test_flat_probes():
    probes = model_fit.Probes(FLAT)
    assert probes["amplifier_rg"] == "xdut.xchannel_rg_amplifier"
    assert probes["receptor_g"] == "xdut.receptor_g"


def test_hierarchical_probes():
    text = FLAT.replace("X2 xchannel_rg_amplifier xchannel_bg_amplifier VSS VSS nfet",
                        "xchannel_rg a b caber_channel\nxchannel_bg a b caber_channel\n"
                        "X3 amplifier filtered VSS nfet")
    assert model_fit.Probes(text)["amplifier_bg"] == "xdut.xchannel_bg.amplifier"


def test_missing_net_fails():
    with pytest.raises(FitError, match="follower_b"):
        model_fit.Probes(FLAT.replace("follower_b", "follower_x"))


# the command

def test_command_without_its_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_fit.py"),
                             "--osdi", str(tmp_path / "absent.osdi")],
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "firing_error" not in result.stdout


def test_printed_names_carry_their_units():
    assert model_fit.printed("capacitor_feedback", 17e-15) == ("capacitor_feedback_ff", pytest.approx(17))
    assert model_fit.printed("rg_trip_off", -0.0375) == ("rg_trip_off_mv", pytest.approx(-37.5))
    assert model_fit.printed("receptor_red_dark", 2e-12) == ("receptor_red_dark_pa", pytest.approx(2))
    assert model_fit.printed("amplifier_gain", 5000) == ("amplifier_gain", 5000)


def test_bench_leakage_takes_each_junction_in_its_light_direction():
    text = "leak_red = 5.35892E-12\nleak_green = -6.48967E-12\nleak_blue = 5.0E-12\n"
    leakage = model_fit.bench_leakage(text)
    assert leakage == {"red": pytest.approx(5.35892e-12), "green": pytest.approx(6.48967e-12),
                       "blue": pytest.approx(5.0e-12)}


def test_bench_leakage_without_blue_fails():
    with pytest.raises(FitError, match="leak_blue missing"):
        model_fit.bench_leakage((CASES / "model_fit_leakage.log").read_text())


# filter

STEP_COLUMNS = ["v(xdut.follower_g)", "v(xdut.xchannel_rg_filtered)"]


def test_output_delay_of_the_step_case():
    # Green's follower ramps over 4 us from the step at 10 us and the filter over 8 us:
    # settling areas of 2 us and 4 us, so the filter lags by 2 us.
    time, signals = model_fit.read_wrdata(CASES / "model_fit_channel_step.txt", STEP_COLUMNS)
    delay = model_fit.output_delay(time, signals[STEP_COLUMNS[1]], signals[STEP_COLUMNS[0]],
                                   10e-6, 60e-6)
    assert delay == pytest.approx(2e-6, rel=1e-9)


def test_output_delay_past_the_waveform_fails():
    time, signals = model_fit.read_wrdata(CASES / "model_fit_channel_step.txt", STEP_COLUMNS)
    with pytest.raises(FitError, match="outside the waveform"):
        model_fit.output_delay(time, signals[STEP_COLUMNS[1]], signals[STEP_COLUMNS[0]],
                               10e-6, 70e-6)


RELEASE_COLUMNS = ["v(xdut.xchannel_rg_amplifier)", "v(xdut.xchannel_rg_filtered)"]


def test_filter_offset_of_the_release_case():
    # The reset gate leaves the filter 0.2 mV above the amplifier; after the release at
    # 0.2 ms the amplifier steps by 5 mV and the filter settles 3 mV above it.
    time, signals = model_fit.read_wrdata(CASES / "model_fit_filter_release.txt", RELEASE_COLUMNS)
    offset = model_fit.filter_offset(time, *(signals[column] for column in RELEASE_COLUMNS),
                                     0.199e-3, 2.699e-3)
    assert offset == pytest.approx(2.8e-3, abs=1e-9)


@pytest.mark.parametrize("load, transconductance", [(40e-15, 1e-6), (300e-15, 5e-8)])
def test_loop_delay_matches_the_circuit(load, transconductance):
    """The first moment of the loop's response, from its node equations solved at small
    complex frequencies, against the closed form."""
    colour, green, summing, feedback, gain = 194e-15, 195e-15, 30e-15, 17e-15, 5000

    def response(p):
        nodes = np.array([[p * (colour + green + summing + feedback), -p * feedback],
                          [transconductance - p * feedback, p * (feedback + load) + transconductance / gain]])
        return np.linalg.solve(nodes, np.array([p * (colour + green), 0.0]))[1]

    step = 1.0
    moment = -(np.log(-response(step)) - np.log(-response(-step))) / (2 * step)
    assert model_fit.loop_delay(colour, green, feedback, summing, load, transconductance,
                                gain) == pytest.approx(moment, rel=1e-5)


def test_filter_tau_is_the_delay_beyond_the_loop():
    loop = model_fit.loop_delay(194e-15, 195e-15, 17e-15, 30e-15, 40e-15, 1e-6, 5000)
    assert model_fit.filter_tau(loop + 250e-6, 194e-15, 195e-15) == pytest.approx(250e-6)
    # a pixel faster than the model's own loop leaves the pole at its floor
    assert model_fit.filter_tau(0.5 * loop, 194e-15, 195e-15) == model_fit.FILTER_TAU_FLOOR


def test_filter_figures_print_in_their_units():
    assert model_fit.printed("rg_filter_tau", 250e-6) == ("rg_filter_tau_us", pytest.approx(250))
    assert model_fit.printed("bg_filter_offset", -2e-3) == ("bg_filter_offset_mv", pytest.approx(-2))


def test_channel_deck_waits_a_span_for_the_filter():
    deck, columns = model_decks.channel_deck("header.spice", "pixel.spice", model_fit.Probes(FLAT))
    assert "v(xdut.xchannel_rg_filtered)" in columns and "v(xdut.xchannel_bg_filtered)" in columns
    moments = [model_decks.CHANNEL_RELEASE] + [model_decks.CHANNEL_STEPS[colour]
                                              for colour in ("red", "blue", "green")]
    assert np.diff(moments) == pytest.approx([model_decks.CHANNEL_SPAN] * 3)
    first_reset = model_decks.CHANNEL_RAMPS[0][2] - model_decks.CHANNEL_RESET_LEAD
    assert first_reset == pytest.approx(moments[-1] + model_decks.CHANNEL_SPAN)
    assert f"reset_1={first_reset:.9g}" in deck


# filter slew

def slewing_filter(slew, tau, size, rise=2e-6):
    """An amplifier ramping by size over rise from 10 us, and the filter's law integrated
    finely behind it, on a 0.2 us grid."""
    fine = np.arange(0, 80e-6, tau / 2000)
    amplifier = 1.0 + size * np.clip((fine - 10e-6) / rise, 0, 1)
    filtered = np.empty_like(fine)
    filtered[0] = 1.0
    reach = slew * tau
    for index in range(len(fine) - 1):
        filtered[index + 1] = filtered[index] + (fine[1] - fine[0]) * slew * math.tanh(
            (amplifier[index] - filtered[index]) / reach)
    grid = np.arange(0, 80e-6, 0.2e-6)
    return grid, np.interp(grid, fine, amplifier), np.interp(grid, fine, filtered)


@pytest.mark.parametrize("slew, size", [(2.8e3, 0.23), (1.7e3, -0.23), (2e3, 0.08)])
def test_slew_rate_recovered(slew, size):
    tau = 27e-6
    time, amplifier, filtered = slewing_filter(slew, tau, size)
    found = model_fit.slew_rate(time, amplifier, filtered, 9e-6, 50e-6, tau)
    assert found == pytest.approx(slew, rel=0.02)


def test_linear_filter_gives_the_upper_slew():
    tau = 27e-6
    time, amplifier, filtered = slewing_filter(1e7, tau, 0.23)
    assert model_fit.slew_rate(time, amplifier, filtered, 9e-6, 50e-6, tau) == model_fit.SLEW_HIGH


def test_filter_response_is_a_pole_for_small_steps():
    tau = 27e-6
    time = np.linspace(0, 200e-6, 2001)
    # a 1 mV step between the samples at 10.0 and 10.1 us, from a settled filter
    amplifier = np.where(time > 10.05e-6, 1e-3, 0.0)
    grid, response = model_fit.filter_response(time, amplifier, 10e-6, 150e-6, 1e4, tau)
    expected = 1e-3 * (1 - np.exp(-np.clip(grid - 10.05e-6, 0, None) / tau))
    assert response == pytest.approx(expected, abs=2e-5)


def test_channel_deck_ends_with_the_slew_steps():
    deck, _ = model_decks.channel_deck("header.spice", "pixel.spice", model_fit.Probes(FLAT))
    (on, down), (off, up) = model_decks.slew_steps()
    assert (on, off) == ("on", "off")
    assert down > model_decks.ramps_end() and up > down + model_fit.SLEW_WITHIN
    assert model_decks.channel_end() > up + model_fit.SLEW_WITHIN
    first, second = model_decks.slew_resets()
    assert f"reset_5={first:.9g}" in deck and f"reset_6={second:.9g}" in deck
    assert f"{down + 1e-9:.9g} {1 / model_decks.CHANNEL_SLEW_STEP:.9g}" in deck
    assert "v(green_slew)" in deck


def test_filter_ranges_print_in_millivolts():
    assert model_fit.printed("rg_filter_rise", 0.0766) == ("rg_filter_rise_mv", pytest.approx(76.6))
    assert model_fit.printed("bg_filter_fall", 0.048) == ("bg_filter_fall_mv", pytest.approx(48))


# receptor law toward strong inversion

def test_inversion_slope_is_one_in_weak_inversion():
    assert model_fit.inversion_slope(1e-12, 1e-6) == pytest.approx(1.0, abs=1e-3)
    # about 1 + sqrt(I / I_s) / 2 while I is well below I_s
    assert model_fit.inversion_slope(1e-8, 1e-6) == pytest.approx(1.05, abs=2e-3)


@pytest.mark.parametrize("specific", [3.6e-6, 200e-9, 50e-6])
def test_specific_current_round_trip(specific):
    ratio = model_fit.inversion_slope(200e-9, specific) / model_fit.inversion_slope(1e-9, specific)
    assert model_fit.specific_current(ratio, 1e-9, 200e-9) == pytest.approx(specific, rel=1e-6)


def test_level_slope_leaves_the_law_logarithmic():
    assert model_fit.specific_current(1.0, 1e-9, 200e-9) == model_fit.SPECIFIC_CEILING
    assert model_fit.specific_current(0.97, 1e-9, 200e-9) == model_fit.SPECIFIC_CEILING


def test_impossible_slope_rise_fails():
    with pytest.raises(FitError, match="above what the law gives"):
        model_fit.specific_current(20.0, 1e-9, 200e-9)


def test_specific_current_prints_in_nanoamps():
    assert model_fit.printed("receptor_red_specific", 3.6e-6) == ("receptor_red_specific_na",
                                                                   pytest.approx(3600))
