# =============================================================================
# test_model.py
# Converter model on block runs of known curve and state widths
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import miyrin_model  # noqa: E402

INPUTS = [0.5 + 0.1 * index for index in range(9)]


def quiet_blocks(**changes):
    """Block figures of a converter with no noise and no mismatch."""
    blocks = {
        "temperature_c": 27.0,
        "hold_capacitance_f": 1.0,
        "fall_noise_a2_hz": 0.0,
        "fall_current_a": 3e-6,
        "rise_noise_a2_hz": 0.0,
        "rise_current_a": 100e-6,
        "starve_vth_sigma_v": 0.0,
        "pullup_vth_sigma_v": 0.0,
        "pullup_overdrive_v": 1.4,
    }
    blocks.update(changes)
    return blocks


def lap_places(even, odd):
    """Starts of the 34 places of a lap whose even and odd places alternate in width."""
    widths = [even if place % 2 == 0 else odd for place in range(34)]
    scale = 34 / sum(widths)
    return [scale * sum(widths[:place]) for place in range(34)]


def runs_on(curve, even=1.0, odd=1.0, inputs=INPUTS):
    runs = []
    places = lap_places(even, odd)
    for level in inputs:
        phase = curve(level)
        laps, within = divmod(phase, 34)
        code = 34 * int(laps) + sum(start <= within for start in places) - 1
        runs.append({"input": level, "held": level, "phase": phase, "code": code, "lap_ns": 100.0,
                     "boundaries": places})
    return runs


def straight(level):
    return 10 + 200 * (level - 0.5)


def bowed(level):
    return 220 + 500 * (level - 0.9) + 88.7 * (level - 0.9) ** 2


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_straight_curve_gives_the_quantisation_limit():
    model = miyrin_model.Model(runs_on(straight), quiet_blocks())
    amplitude = 200 * 0.4 * 10 ** (-1 / 20)
    limit = 10 * math.log10(amplitude ** 2 / 2 * 12)
    assert model.sine_figures()["sndr_db"] == pytest.approx(limit, abs=0.5)


def test_half_the_slope_costs_six_decibels():
    steep = miyrin_model.Model(runs_on(straight), quiet_blocks()).sine_figures()["sndr_db"]
    shallow = miyrin_model.Model(runs_on(lambda level: 10 + 100 * (level - 0.5)), quiet_blocks())
    assert steep - shallow.sine_figures()["sndr_db"] == pytest.approx(6.02, abs=0.7)


def test_second_order_bow_gives_its_second_harmonic():
    # fundamental 500 A, second harmonic 88.7 A^2 / 2 with A = 0.4 V at -1 dBFS
    amplitude = 0.4 * 10 ** (-1 / 20)
    expected = 20 * math.log10(88.7 * amplitude / (2 * 500))
    figures = miyrin_model.Model(runs_on(bowed), quiet_blocks()).sine_figures()
    assert figures["hd2_db"] == pytest.approx(expected, abs=1.0)
    assert figures["hd3_db"] < expected - 10


def test_alternating_state_widths_of_two_to_one():
    model = miyrin_model.Model(runs_on(straight, even=2.0, odd=1.0), quiet_blocks())
    linearity = model.linearity()
    assert linearity["dnl_lsb"] == pytest.approx(1 / 3, abs=0.02)
    inner = linearity["dnl"][2:-2]
    assert np.all(np.abs(np.abs(inner) - 1 / 3) < 0.03)
    assert np.all(np.sign(inner[1:]) == -np.sign(inner[:-1]))


def test_wide_state_follows_its_place():
    # even places twice as wide: the code that begins a lap is a wide one
    model = miyrin_model.Model(runs_on(straight, even=2.0, odd=1.0), quiet_blocks())
    steps = model.transitions()
    lap = 34
    wide = steps[lap + 1] - steps[lap]
    narrow = steps[lap + 2] - steps[lap + 1]
    assert wide / narrow == pytest.approx(2.0, rel=0.02)


def test_equal_widths_give_no_dnl():
    model = miyrin_model.Model(runs_on(straight), quiet_blocks())
    assert model.linearity()["dnl_lsb"] < 0.02
    assert model.linearity()["inl_lsb"] < 0.02


def test_mid_code_counts_the_states_passed():
    model = miyrin_model.Model(runs_on(straight), quiet_blocks())
    assert model.mid_code(0.9025) == 90
    assert model.mid_code(0.8975) == 89


def test_model_reproduces_its_block_runs():
    # off the boundaries, where a fit's rounding could move a code
    model = miyrin_model.Model(runs_on(lambda level: bowed(level) + 0.3, even=2.0, odd=1.0), quiet_blocks())
    assert model.reproduced() == len(INPUTS)


def test_kt_c_of_a_known_capacitor():
    model = miyrin_model.Model(runs_on(straight), quiet_blocks(hold_capacitance_f=4e-12))
    assert model.kt_c_sigma() == pytest.approx(32.2e-6, rel=0.01)


def test_noise_lowers_the_sndr():
    quiet = miyrin_model.Model(runs_on(straight), quiet_blocks()).sine_figures()["sndr_db"]
    noisy = miyrin_model.Model(runs_on(straight), quiet_blocks(hold_capacitance_f=1e-15))
    assert noisy.sine_figures()["sndr_db"] < quiet - 3


def test_pedestal_shifts_the_code():
    runs = runs_on(straight)
    for run in runs:
        run["held"] = run["input"] + 0.01
    model = miyrin_model.Model(runs, quiet_blocks())
    assert model.held(0.9) == pytest.approx(0.91, abs=1e-9)


# -----------------------------------------------------------------------------
# Bad block runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("key", miyrin_model.RUN_KEYS + ("boundaries",))
def test_missing_figure_of_a_run_fails(key):
    runs = runs_on(straight)
    del runs[4][key]
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs, quiet_blocks())


@pytest.mark.parametrize("garbage", [float("nan"), "1.0", None, True])
def test_garbled_run_fails(garbage):
    runs = runs_on(straight)
    runs[2]["phase"] = garbage
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs, quiet_blocks())


def test_too_few_runs_fail():
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs_on(straight, inputs=INPUTS[:5]), quiet_blocks())


def test_falling_curve_fails():
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs_on(lambda level: 200 - 100 * level), quiet_blocks())


def test_runs_in_any_order_give_one_model():
    forward = miyrin_model.Model(runs_on(bowed), quiet_blocks()).sine_figures()
    backward = miyrin_model.Model(list(reversed(runs_on(bowed))), quiet_blocks()).sine_figures()
    assert forward["sndr_db"] == pytest.approx(backward["sndr_db"], abs=1e-9)


@pytest.mark.parametrize("boundaries", [list(range(33)), [1.0] + list(range(1, 34)),
                                        [0.0, 2.0, 1.0] + list(range(3, 34)), list(range(34))[:-1] + [34.5],
                                        "0 1 2"])
def test_garbled_boundaries_fail(boundaries):
    runs = runs_on(straight)
    runs[3]["boundaries"] = boundaries
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs, quiet_blocks())


def test_jitter_of_a_known_noise():
    # 1e-24 A2/Hz on 1 uA over a 100 ns lap: sigma_t^2 = S t / (2 I^2) over the window
    blocks = quiet_blocks(fall_noise_a2_hz=1e-24, fall_current_a=1e-6, rise_noise_a2_hz=1e-24, rise_current_a=1e-6)
    model = miyrin_model.Model(runs_on(straight), blocks)
    window = straight(0.9) * 100e-9 / 34
    expected = math.sqrt(1e-24 * window / 2e-12) * 34 / 100e-9
    assert float(model.jitter_sigma(0.9)[0]) == pytest.approx(expected, rel=0.01)


def test_missing_block_figure_fails():
    blocks = quiet_blocks()
    del blocks["rise_current_a"]
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs_on(straight), blocks)


def test_zero_current_fails():
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.Model(runs_on(straight), quiet_blocks(fall_current_a=0.0))


# -----------------------------------------------------------------------------
# Harmonics through a curve
# -----------------------------------------------------------------------------

def test_straight_curve_has_no_distortion():
    harmonics = miyrin_model.curve_distortion(INPUTS, [straight(level) for level in INPUTS])
    assert harmonics["thd_db"] < -150


def test_quadratic_curve_gives_its_second_harmonic():
    # fundamental 500 A, second harmonic 88.7 A^2 / 2 with A = 0.4 V at -1 dBFS
    amplitude = 0.4 * 10 ** (-1 / 20)
    expected = 20 * math.log10(88.7 * amplitude / (2 * 500))
    harmonics = miyrin_model.curve_distortion(INPUTS, [bowed(level) for level in INPUTS])
    assert harmonics["hd2_db"] == pytest.approx(expected, abs=0.01)
    assert harmonics["thd_db"] == pytest.approx(expected, abs=0.01)
    assert harmonics["hd3_db"] < expected - 100


def test_cubic_curve_gives_its_third_harmonic():
    # k A^3 / 4 against b A + 3 k A^3 / 4
    amplitude = 0.4 * 10 ** (-1 / 20)
    third = 300 * amplitude ** 3 / 4
    expected = 20 * math.log10(third / (200 * amplitude + 3 * third))
    harmonics = miyrin_model.curve_distortion(INPUTS, [200 * level + 300 * (level - 0.9) ** 3 for level in INPUTS])
    assert harmonics["hd3_db"] == pytest.approx(expected, abs=0.01)
    assert harmonics["hd2_db"] < -150


def test_curve_points_in_any_order():
    forward = miyrin_model.curve_distortion(INPUTS, [bowed(level) for level in INPUTS])
    backward = miyrin_model.curve_distortion(INPUTS[::-1], [bowed(level) for level in INPUTS[::-1]])
    assert forward["thd_db"] == pytest.approx(backward["thd_db"], abs=1e-9)


def test_too_few_curve_points_fail():
    levels = INPUTS[::2]
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.curve_distortion(levels, [straight(level) for level in levels])


@pytest.mark.parametrize("garble", ["nan", "text", "short", "falling", "repeat", "narrow"])
def test_garbled_curve_points_fail(garble):
    inputs = list(INPUTS)
    states = [straight(level) for level in INPUTS]
    if garble == "nan":
        states[3] = float("nan")
    elif garble == "text":
        states[3] = "ten"
    elif garble == "short":
        states = states[:-1]
    elif garble == "falling":
        states[5] = states[3]
    elif garble == "repeat":
        inputs[5] = inputs[4]
    elif garble == "narrow":
        # points that stop short of the sine's swing
        inputs = [0.6 + 0.05 * index for index in range(9)]
    with pytest.raises(miyrin_model.ModelError):
        miyrin_model.curve_distortion(inputs, states)
