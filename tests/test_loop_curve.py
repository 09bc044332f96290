# =============================================================================
# test_loop_curve.py
# Known answers for the lap curve and capacitance figures
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "loop_curve.py"
sys.path.insert(0, str(SCRIPT.parent))

import loop_curve  # noqa: E402

CENTRE = 0.9
AMPLITUDE = 0.4 * 10 ** (-1 / 20)
INPUTS = loop_curve.INPUTS


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def ring_wave(period, laps, vdd=1.8, offset=3e-9, points_per_lap=400):
    times = np.linspace(0, offset + laps * period, int(laps * points_per_lap) + 1)
    values = vdd / 2 * (1 - np.cos(2 * np.pi * (times - offset) / period))
    values[times < offset] = 0.0
    return times, values


def write(path, text):
    path.write_text(text, encoding="ascii")
    return path


# -----------------------------------------------------------------------------
# Lap period and code
# -----------------------------------------------------------------------------

def test_rising_crossings_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 2.0])
    assert loop_curve.rising_crossings(times, values, 0.5) == pytest.approx([0.5, 2.25])


def test_lap_period_of_a_clean_ring():
    times, values = ring_wave(57.3e-9, 6)
    assert loop_curve.lap_period(times, values, 1.8) == pytest.approx(57.3e-9, rel=1e-4)


def test_code_follows_window_over_lap():
    assert loop_curve.code_from_period(137e-9) == pytest.approx(34 * 500 / 137)
    assert loop_curve.code_from_period(57.29e-9) == pytest.approx(296.7, abs=0.1)


def test_too_few_laps_raise():
    times, values = ring_wave(100e-9, 3.5)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.lap_period(times, values, 1.8)


def test_stopped_ring_raises():
    times = np.linspace(0, 1e-6, 1001)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.lap_period(times, np.full_like(times, 0.9), 1.8)


def test_uneven_laps_raise():
    times, values = ring_wave(50e-9, 6)
    stretched = np.where(times > 200e-9, 200e-9 + (times - 200e-9) * 1.1, times)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.lap_period(stretched, values, 1.8)


def test_zero_period_raises():
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.code_from_period(0.0)


# -----------------------------------------------------------------------------
# Harmonics and end-point deviation
# -----------------------------------------------------------------------------

def test_straight_line_has_no_harmonics():
    codes = [120 + 220 * (vin - 0.5) for vin in INPUTS]
    result = loop_curve.sine_harmonics(loop_curve.fit_curve(INPUTS, codes))
    assert result["second"] < -100 and result["third"] < -100 and result["thd"] < -100


def test_quadratic_second_harmonic():
    # With u = A sin(x), c u^2 carries c A^2 / 2 at twice the frequency.
    slope, curvature = 250.0, -100.0
    codes = [200 + slope * (vin - CENTRE) + curvature * (vin - CENTRE) ** 2 for vin in INPUTS]
    result = loop_curve.sine_harmonics(loop_curve.fit_curve(INPUTS, codes))
    expected = 20 * math.log10(abs(curvature) * AMPLITUDE / (2 * slope))
    assert result["second"] == pytest.approx(expected, abs=0.01)
    assert result["thd"] == pytest.approx(expected, abs=0.01)
    assert result["third"] < -100


def test_cubic_third_harmonic():
    # c u^3 = c A^3 (3 sin x - sin 3x) / 4
    slope, cubic = 250.0, 300.0
    codes = [200 + slope * (vin - CENTRE) + cubic * (vin - CENTRE) ** 3 for vin in INPUTS]
    result = loop_curve.sine_harmonics(loop_curve.fit_curve(INPUTS, codes))
    fundamental = slope * AMPLITUDE + 3 * cubic * AMPLITUDE ** 3 / 4
    expected = 20 * math.log10(cubic * AMPLITUDE ** 3 / 4 / fundamental)
    assert result["third"] == pytest.approx(expected, abs=0.01)
    assert result["second"] < -100


def test_deviation_keeps_its_sign():
    sagging = [200 + 250 * (vin - CENTRE) - 100 * (vin - CENTRE) ** 2 for vin in INPUTS]
    deviation, at_input = loop_curve.endpoint_deviation(INPUTS, sagging)
    assert deviation == pytest.approx(16.0)
    assert at_input == pytest.approx(CENTRE)

    bowed = [200 + 250 * (vin - CENTRE) + 100 * (vin - CENTRE) ** 2 for vin in INPUTS]
    assert loop_curve.endpoint_deviation(INPUTS, bowed)[0] == pytest.approx(-16.0)


def test_fit_needs_enough_points():
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.fit_curve([0.5, 0.9, 1.3], [100, 200, 300])


# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------

def test_capacitance_of_a_parallel_rc():
    frequency = np.array([1e6, 1e7, 1e9, 1e10])
    admittance = 1e-4 + 2j * np.pi * frequency * 13e-15
    voltage = 1 / admittance
    values = loop_curve.capacitance(frequency, voltage.real, voltage.imag)
    assert values == pytest.approx(np.full(4, 13e-15), rel=1e-9)


def test_inductive_band_raises():
    frequency = np.array([1e6, 2e6, 5e6, 10e6])
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.band_value(frequency, -np.full(4, 1e-15), (1e6, 10e6))


def test_sloping_band_raises():
    frequency = np.array([1e6, 2e6, 5e6, 10e6])
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.band_value(frequency, np.array([14, 13.5, 13, 12.5]) * 1e-15, (1e6, 10e6), 0.02)


def test_empty_band_raises():
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.band_value(np.array([1e9, 2e9]), np.array([1e-15, 1e-15]), (1e6, 10e6))


def test_lock_in_of_a_capacitor():
    frequency, current, capacitance = 0.2e9, 2e-6, 120e-15
    times = np.linspace(0, 100e-9, 50001)
    response = -current / (2 * np.pi * frequency * capacitance) * np.cos(2 * np.pi * frequency * times)
    found = loop_curve.lock_in_capacitance(times, response, frequency, current)
    assert found == pytest.approx(capacitance, rel=1e-4)


def test_lock_in_needs_whole_cycles():
    times = np.linspace(0, 12.5e-9, 1001)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.lock_in(times, np.sin(2 * np.pi * 0.2e9 * times), 0.2e9)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_table_is_read(tmp_path):
    path = write(tmp_path / "ring.dat", " time v(xcore.n8)\n 0.0 0.0\n 1e-10 0.5\n")
    assert loop_curve.read_table(path, 2) == pytest.approx(np.array([[0.0, 0.0], [1e-10, 0.5]]))


def test_missing_table_raises(tmp_path):
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.read_table(tmp_path / "ring.dat", 2)


@pytest.mark.parametrize("text", [
    "",
    " time v(xcore.n8)\n",
    " time v(xcore.n8)\n 0.0 0.0\n 1e-10\n",
    " time v(xcore.n8)\n 0.0 0.0\n 1e-10 nan\n",
    " time v(xcore.n8)\n 0.0 0.0\n 1e-10 1.8O\n",
    " time\n 0.0\n 1e-10\n",
    "Error: no such vector v(xcore.n8)\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = write(tmp_path / "ring.dat", text)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.read_table(path, 2)


def test_level_is_read_from_log(tmp_path):
    path = write(tmp_path / "deck.log", "Note: gmin stepping\nlevel 1.8\n")
    assert loop_curve.read_echo(path, "level") == 1.8


@pytest.mark.parametrize("text", ["Note: gmin stepping\n", "level\n", "level x\n", "level 1.8\nlevel 0\n"])
def test_bad_level_raises(tmp_path, text):
    path = write(tmp_path / "deck.log", text)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.read_echo(path, "level")


def test_netlist_edit_must_match():
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.edit("xelement9  n8  n9  vctrl vdd vss delay_element\n", r"^(xelement10\s+)n9\b", r"\1vss")
    edited = loop_curve.edit("xelement9  n8  n9  vctrl vdd vss delay_element\n", r"^(xelement9\s+)n8\b", r"\1vdd")
    assert edited.startswith("xelement9  vdd  n9")


# -----------------------------------------------------------------------------
# Corners from the limits file
# -----------------------------------------------------------------------------

LIMITS = """
kind = "models"
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
"""


def test_corners_read_with_passives(tmp_path):
    corners = loop_curve.read_corners(write(tmp_path / "limits.toml", LIMITS))
    assert corners["slow"] == loop_curve.Corner("ss", 1.62, 85.0, "high", "high")
    assert corners["fast"] == loop_curve.Corner("ff", 1.98, -40.0, "low", "low")
    assert corners["typical"].resistor == "nom" and corners["typical"].capacitor == "nom"


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"slow\"\nvdd = 1.62\n", "[[corner]\n"])
def test_bad_corners_raise(tmp_path, text):
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.read_corners(write(tmp_path / "limits.toml", text))


def test_missing_limits_raise(tmp_path):
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.read_corners(tmp_path / "none.toml")


KIT_LIBRARY = """* kit library
.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.lib shared.spice common
.include rescap/res_typical__cap_typical.spice
.endl
"""

SHARED_LIBRARY = """.lib common
.include continuous/models_fet.spice
.endl
"""


def kit(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    write(folder / "sky130.lib.spice", KIT_LIBRARY)
    write(folder / "shared.spice", SHARED_LIBRARY)
    return folder


def test_passive_corner_swapped_in(tmp_path):
    folder = kit(tmp_path)
    lines = loop_curve.model_lines(loop_curve.Corner("ss", 1.62, 85, "high", "low"), str(tmp_path))
    assert f".include {folder}/continuous/parameters_res_high.spice" in lines
    assert f".include {folder}/continuous/parameters_cap_low.spice" in lines
    assert f".include {folder}/rescap/res_high__cap_low.spice" in lines
    assert f".include {folder}/continuous/models_fet.spice" in lines
    assert not any("_nom" in line or "typical" in line for line in lines)


def test_nominal_passives_kept(tmp_path):
    folder = kit(tmp_path)
    lines = loop_curve.model_lines(loop_curve.Corner("ss", 1.62, 85, "nom", "nom"), str(tmp_path))
    assert f".include {folder}/continuous/parameters_res_nom.spice" in lines
    assert f".include {folder}/rescap/res_typical__cap_typical.spice" in lines


def test_missing_section_raises(tmp_path):
    kit(tmp_path)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.model_lines(loop_curve.Corner("nokit", 1.8, 27, "nom", "nom"), str(tmp_path))


# -----------------------------------------------------------------------------
# Curve table
# -----------------------------------------------------------------------------

def test_table_keeps_other_corners_in_either_order(tmp_path):
    low = [50.0 + index for index in range(len(INPUTS))]
    high = [100.0 + 2 * index for index in range(len(INPUTS))]
    for order in ((("tt", low), ("ff_cold", high)), (("ff_cold", high), ("tt", low))):
        path = tmp_path / f"curve_{order[0][0]}.csv"
        for corner, codes in order:
            loop_curve.write_curve_column(path, corner, codes, "schematic delay loop")
        table = loop_curve.read_curve_table(path)
        assert table["tt"] == low
        assert table["ff_cold"] == high
        assert path.read_text().splitlines()[1] == "input_v,tt,ff_cold"


def test_table_column_is_replaced(tmp_path):
    path = tmp_path / "curve.csv"
    loop_curve.write_curve_column(path, "tt", [1.0] * len(INPUTS), "schematic delay loop")
    loop_curve.write_curve_column(path, "tt", [2.0] * len(INPUTS), "schematic delay loop")
    assert loop_curve.read_curve_table(path) == {"tt": [2.0] * len(INPUTS)}


def test_table_needs_a_code_for_every_input(tmp_path):
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.write_curve_column(tmp_path / "curve.csv", "tt", [1.0, 2.0], "schematic delay loop")


@pytest.mark.parametrize("text", [
    "",
    "input,tt\n0.5,1\n",
    "input_v,tt\n0.5,1,2\n",
    "input_v,tt\n0.5,x\n",
    "input_v,tt\n0.5,1\n0.6,2\n",
])
def test_garbled_curve_table_raises(tmp_path, text):
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.read_curve_table(write(tmp_path / "curve.csv", text))
