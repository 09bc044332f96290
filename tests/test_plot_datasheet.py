# =============================================================================
# test_plot_datasheet.py
# Datasheet plots from model records of known content
# =============================================================================

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import miyrin_model  # noqa: E402
import model  # noqa: E402
import plot_datasheet  # noqa: E402
from test_model_record import BLOCKS, block_runs  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_record")


def write_corner(folder, corner, bow):
    runs = block_runs(bow=bow)
    built = miyrin_model.Model(runs, BLOCKS)
    folder.mkdir(parents=True)
    model.write_record(str(folder / "model.json"), corner, 1.8, (0.37, 0.4e-9, 0.8e-9), runs, BLOCKS,
                       built.sine_figures(), model.curve_comparison(runs), 160, {"code": 160})
    return built.sine_figures()["sndr_db"]


def test_recorded_case_rebuilds_its_model():
    record = plot_datasheet.read_record(CASE)
    assert record["corner"] == "tt"
    assert record["model"].reproduced() == len(record["model"].runs)


def test_recorded_case_repeats_its_curve_harmonics():
    with open(os.path.join(CASE, "model.json")) as handle:
        record = json.load(handle)
    comparison = model.curve_comparison(record["runs"])
    for curve in ("own", "free_running"):
        for name in ("thd_db", "hd2_db", "hd3_db"):
            assert comparison[curve][name] == pytest.approx(record["curves"][curve][name], abs=1e-9)


def test_worst_sndr_in_either_order(tmp_path):
    straight = write_corner(tmp_path / "tt", "tt", 0.0)
    bowed = write_corner(tmp_path / "ss_hot", "ss_hot", 1.5)
    assert bowed < straight
    forward = plot_datasheet.read_records([tmp_path / "tt", tmp_path / "ss_hot"])
    backward = plot_datasheet.read_records([tmp_path / "ss_hot", tmp_path / "tt"])
    assert plot_datasheet.worst_sndr(forward)["corner"] == "ss_hot"
    assert plot_datasheet.worst_sndr(backward)["corner"] == "ss_hot"


def test_plots_are_written_and_small(tmp_path):
    write_corner(tmp_path / "tt", "tt", 0.0)
    write_corner(tmp_path / "ff_cold", "ff_cold", 1.0)
    target = tmp_path / "plots"
    assert plot_datasheet.main([str(target), str(tmp_path / "tt"), str(tmp_path / "ff_cold")]) == 0
    for name in (plot_datasheet.CODE_PLOT, plot_datasheet.SPECTRUM_PLOT):
        size = (target / name).stat().st_size
        assert 5000 < size < 60000


def test_missing_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_record(tmp_path / "tt")
    assert plot_datasheet.main([str(tmp_path / "plots"), str(tmp_path / "tt")]) == 1


@pytest.mark.parametrize("garble", ["json", "corner", "sndr", "runs", "rebuilt"])
def test_garbled_record_fails(tmp_path, garble):
    write_corner(tmp_path / "tt", "tt", 0.5)
    path = tmp_path / "tt" / "model.json"
    record = json.loads(path.read_text())
    if garble == "json":
        path.write_text(path.read_text()[:-40])
    else:
        if garble == "corner":
            del record["corner"]
        elif garble == "sndr":
            record["figures"]["sndr_db"] = "high"
        elif garble == "runs":
            record["runs"] = record["runs"][:4]
        elif garble == "rebuilt":
            # a record whose figure is not its own model's
            record["figures"]["sndr_db"] += 0.5
        path.write_text(json.dumps(record))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_record(tmp_path / "tt")


def test_two_records_of_one_corner_fail(tmp_path):
    write_corner(tmp_path / "first", "tt", 0.0)
    write_corner(tmp_path / "second", "tt", 0.5)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_records([tmp_path / "first", tmp_path / "second"])
