# =============================================================================
# test_loop_curve.py
# Known answers for the capacitance figures
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "loop_curve.py"
sys.path.insert(0, str(SCRIPT.parent))

import loop_curve  # noqa: E402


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
# Ring crossings
# -----------------------------------------------------------------------------

def test_rising_crossings_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 2.0])
    assert loop_curve.rising_crossings(times, values, 0.5) == pytest.approx([0.5, 2.25])


def test_lock_window_starts_on_the_second_rise():
    # Rises at 3 + 13 + 52 k ns; two laps of 104 ns hold 20 whole cycles at 0.2 GHz.
    times, values = ring_wave(52e-9, 4)
    start, end = loop_curve.lock_window(times, values, 1.8)
    assert start == pytest.approx(68e-9, abs=0.01e-9)
    assert end - start == pytest.approx(100e-9, rel=1e-9)


def test_lock_window_needs_two_laps():
    times, values = ring_wave(52e-9, 2.5)
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.lock_window(times, values, 1.8)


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


def test_lock_result_takes_half_the_difference():
    # The ring's own kick on vhold is the same in both runs and drops out.
    frequency, current, capacitance = loop_curve.LOCK_FREQUENCY, loop_curve.LOCK_CURRENT, 105e-15
    times = np.linspace(0, 130e-9, 26001)
    probe = -current / (2 * np.pi * frequency * capacitance) * np.cos(2 * np.pi * frequency * times)
    kick = 0.05 * np.sin(2 * np.pi * 37e6 * times) + 0.9
    ring = np.zeros_like(times)
    plus = np.column_stack([times, kick + probe, ring])
    minus = np.column_stack([times, kick - probe, ring])
    found = loop_curve.lock_result("tt", 0.9, False, [plus, minus])
    assert found == pytest.approx(capacitance, rel=1e-3)
    assert loop_curve.lock_result("tt", 0.9, False, [minus, plus]) == pytest.approx(-capacitance, rel=1e-3)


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
# Decks
# -----------------------------------------------------------------------------

def test_ac_deck_probes_the_node():
    lines = loop_curve.ac_deck("tt", ["/run/models.spice", "/run/miyrin_core.spice"], 0.9, "xcore.n8").split("\n")
    assert lines[0] == "Miyrin admittance of xcore.n8"
    assert lines[1:3] == [".include /run/models.spice", ".include /run/miyrin_core.spice"]
    assert "vin     vin    0 0.9" in lines and "vrun    run    0 0" in lines
    assert "iprobe 0 xcore.n8 dc 0 ac 1" in lines
    control = lines[lines.index(".control"):]
    assert control[1:4] == ["set num_threads=1", "set rndseed=1", "op"]
    assert loop_curve.AC_SWEEP in control
    assert lines[-3:] == [".endc", ".end", ""]


def test_lock_deck_sign_and_launch():
    text = loop_curve.lock_deck("ss_hot", ["/run/models.spice"], 1.3, True, -1, 250e-9)
    assert "iprobe 0 xcore.vhold sin(0 -2.000e-06 2.0000e+08)" in text
    assert "vrun    run    0 pwl(0 0 1.000e-09 0 1.100e-09 1.62)" in text
    assert ".temp 85.0" in text
    assert "tran 2.500e-11 2.5000e-07 0 2.500e-11" in text
    static = loop_curve.lock_deck("tt", ["/run/models.spice"], 0.5, False, 1, 120e-9)
    assert "sin(0 2.000e-06 2.0000e+08)" in static and "vrun    run    0 0\n" in static


def test_model_cards_are_included_first(tmp_path, monkeypatch):
    folder = kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    includes = loop_curve.write_netlists(str(loop_curve.ROOT), str(tmp_path / "run"), "ss_hot")
    assert [Path(path).name for path in includes] == ["models.spice"] + loop_curve.ANALOG_FILES
    cards = Path(includes[0]).read_text().splitlines()
    assert f".include {folder}/continuous/parameters_res_high.spice" in cards
    assert f".include {folder}/rescap/res_high__cap_high.spice" in cards


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(loop_curve.LoopCurveError):
        loop_curve.write_netlists(str(loop_curve.ROOT), str(tmp_path / "run"), "tt")


def test_a_run_must_be_chosen(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        loop_curve.main([str(tmp_path / "run")])
    assert stopped.value.code != 0
