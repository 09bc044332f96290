# =============================================================================
# test_model_record.py
# Own and free-running curves and the model record of the model bench
# =============================================================================

import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import miyrin_model  # noqa: E402
import model  # noqa: E402

INPUTS = [round(0.5 + 0.1 * index, 2) for index in range(9)]
BLOCKS = {
    "temperature_c": 27.0,
    "hold_capacitance_f": 3.6e-12,
    "fall_noise_a2_hz": 1e-25,
    "fall_current_a": 3e-6,
    "rise_noise_a2_hz": 4e-24,
    "rise_current_a": 100e-6,
    "starve_vth_sigma_v": 2e-3,
    "pullup_vth_sigma_v": 1e-2,
    "pullup_overdrive_v": 1.4,
    "trip": 1.2,
}


def block_runs(offset=-2.0, bow=0.0):
    """Block runs of a 500 ns window whose own phase is the free-running one plus an offset."""
    places = [float(place) for place in range(34)]
    runs = []
    for level in INPUTS:
        lap = 100.0 / (1 + 1.5 * (level - 0.5) + bow * (level - 0.9) ** 2)
        phase = 34 * 500.0 / lap + offset
        laps, within = divmod(phase, 34)
        runs.append({"input": level, "held": np.float64(level + 5e-4), "phase": phase,
                     "code": 34 * int(laps) + int(within), "lap_ns": lap, "window_ns": 500.0,
                     "boundaries": places, "pedestal_mv": 0.0, "kickback_mv": 0.5})
    return runs


def test_free_running_phase_of_a_known_window():
    assert model.free_running_phase({"input": 0.9, "window_ns": 500.0, "lap_ns": 100.0}) == pytest.approx(170.0)
    assert model.free_running_phase({"input": 0.9, "window_ns": 100.0, "lap_ns": 500.0}) == pytest.approx(6.8)


@pytest.mark.parametrize("run", [{"lap_ns": 100.0}, {"window_ns": 500.0, "lap_ns": 0.0},
                                 {"window_ns": float("nan"), "lap_ns": 100.0},
                                 {"window_ns": "500", "lap_ns": 100.0}, {"window_ns": 500.0, "lap_ns": -100.0}])
def test_garbled_window_or_lap_fails(run):
    with pytest.raises(model.BenchError):
        model.free_running_phase({"input": 0.9, **run})


def test_start_offset_is_own_less_free_running():
    comparison = model.curve_comparison(block_runs(offset=-2.0))
    for point in comparison["points"]:
        assert point["start_offset"] == pytest.approx(-2.0)
        assert point["own"] == pytest.approx(point["free_running"] - 2.0)
    late = model.curve_comparison(block_runs(offset=+1.5))
    assert all(point["start_offset"] == pytest.approx(1.5) for point in late["points"])


def test_constant_offset_leaves_the_harmonics():
    comparison = model.curve_comparison(block_runs(offset=-3.0, bow=0.3))
    assert comparison["own"]["hd2_db"] == pytest.approx(comparison["free_running"]["hd2_db"], abs=1e-6)


def test_bowed_curve_reads_more_distortion():
    straight = model.curve_comparison(block_runs(bow=0.0))["free_running"]["hd2_db"]
    bowed = model.curve_comparison(block_runs(bow=1.0))["free_running"]["hd2_db"]
    assert bowed > straight + 6


def test_printed_lines_hold_no_judged_figure(capsys):
    runs = block_runs()
    model.report_curves(runs, model.curve_comparison(runs))
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(runs) + 2
    assert not any("=" in line for line in lines)
    assert "start offset -2.000 states" in lines[0]
    assert lines[-2].startswith("THD through the own curve")
    assert lines[-1].startswith("THD through the free-running curve")


def record_of(tmp_path, runs, figures=None):
    built = miyrin_model.Model(runs, BLOCKS)
    if figures is None:
        figures = {**built.sine_figures(), "dnl_lsb": built.linearity()["dnl_lsb"]}
    path = tmp_path / "model.json"
    model.write_record(str(path), "tt", 1.8, (0.37, 0.4e-9, 0.8e-9), runs, BLOCKS, figures,
                       model.curve_comparison(runs), np.int64(160), {"code": 160})
    return path, built


def test_record_rebuilds_the_model(tmp_path):
    path, built = record_of(tmp_path, block_runs(bow=0.5))
    record = json.loads(path.read_text())
    assert record["corner"] == "tt"
    assert record["latches"]["delay_ns"] == pytest.approx(0.4)
    assert record["mid"] == {"input": 0.9, "model": 160, "transistor": 160}
    rebuilt = miyrin_model.Model(record["runs"], record["blocks"])
    assert rebuilt.sine_figures()["sndr_db"] == pytest.approx(built.sine_figures()["sndr_db"], abs=1e-9)
    assert record["figures"]["sndr_db"] == pytest.approx(built.sine_figures()["sndr_db"], abs=1e-9)
    assert record["runs"][0]["window_ns"] == 500.0


def test_record_with_a_figure_not_a_number_fails(tmp_path):
    with pytest.raises(model.BenchError):
        record_of(tmp_path, block_runs(), figures={"sndr_db": math.nan})


def test_judged_figures_print_in_their_order_and_format(capsys):
    figures = {"sndr_db": 36.4775, "mid_error_lsb": 1, "enob": 5.767, "thd_db": -38.442, "hd2_db": -41.722,
               "hd3_db": -41.307, "dnl_lsb": 1.16585, "inl_lsb": 3.43727}
    model.report_figures(figures, 160, {"code": 159})
    assert capsys.readouterr().out.splitlines() == [
        "model mid-scale code 160, transistors 159", "sndr_db = 36.48", "mid_error_lsb = 1.00", "enob = 5.77",
        "thd_db = -38.44", "hd2_db = -41.72", "hd3_db = -41.31", "dnl_lsb = 1.166", "inl_lsb = 3.437"]
