# =============================================================================
# test_supply.py
# Known answers for the supply bench and its summary
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import measure  # noqa: E402
import supply  # noqa: E402
import supply_table  # noqa: E402

CASES = os.path.join(HERE, "cases", "supply")


def logs(kind, order=(1.62, 1.80, 1.98)):
    return [os.path.join(CASES, f"{kind}_{vdd:.2f}.log") for vdd in order]


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(1.62, 1.80, 1.98), (1.98, 1.80, 1.62), (1.80, 1.98, 1.62)])
def test_sensitivity_of_known_codes(order):
    table = supply_table.read_runs(logs("controller", order))
    assert table[1.80]["codes"] == {0.5: 88, 0.9: 153, 1.3: 235}
    result = supply_table.sensitivity(table)
    assert result["whole"] == pytest.approx(10 / 3.6)
    assert result["low"] == pytest.approx(3 / 1.8)
    assert result["high"] == pytest.approx(7 / 1.8)


def test_falling_code_gives_negative_sensitivity():
    runs = [supply_table.read_run(case_text(f"controller_{vdd:.2f}.log"), vdd) for vdd in (1.62, 1.80, 1.98)]
    runs[0]["codes"][0.9], runs[2]["codes"][0.9] = 160, 150
    result = supply_table.sensitivity(supply_table.by_supply(runs))
    assert result["whole"] == pytest.approx(-10 / 3.6)
    assert result["low"] == pytest.approx(-7 / 1.8)
    assert result["high"] == pytest.approx(-3 / 1.8)


def test_ring_differences():
    table = supply_table.read_runs(logs("controller"))
    check = supply_table.read_runs(logs("ring"))
    spread = supply_table.differences(table, check)
    assert [difference for difference in spread if difference] == [-1]


def test_report_prints_figures(capsys):
    assert supply_table.main(logs("controller") + ["--ring"] + logs("ring")) == 0
    printed = capsys.readouterr().out
    assert "sensitivity_codes_per_100mv = 2.778" in printed
    assert "sensitivity_low_half = 1.667" in printed
    assert "sensitivity_high_half = 3.889" in printed
    assert "ring_differences = 1" in printed


# -----------------------------------------------------------------------------
# Missing or garbled logs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("damage", [
    ("code_0v9 = 153\n", ""),
    ("code_0v9 = 153\n", "code_0v9 = x\n"),
    ("code_0v9 = 153\n", "code_0v9 = -153\n"),
    ("code_0v9 = 153\n", "code_0v9 = 153\ncode_0v9 = 153\n"),
    ("vdd = 1.8000\n", ""),
    ("vdd = 1.8000\n", "vdd = high\n"),
])
def test_garbled_log_fails(damage):
    text = case_text("controller_1.80.log")
    assert damage[0] in text
    with pytest.raises(supply_table.SupplyError):
        supply_table.read_run(text.replace(*damage), "damaged")


def test_missing_supply_fails():
    with pytest.raises(supply_table.SupplyError):
        supply_table.read_runs(logs("controller", (1.62, 1.98)))


def test_repeated_supply_fails():
    with pytest.raises(supply_table.SupplyError):
        supply_table.read_runs(logs("controller", (1.62, 1.80, 1.80, 1.98)))


def test_supply_outside_the_three_fails():
    text = case_text("controller_1.80.log").replace("vdd = 1.8000", "vdd = 1.7000")
    with pytest.raises(supply_table.SupplyError):
        supply_table.by_supply([supply_table.read_run(text, "shifted")])


def test_missing_file_fails(capsys):
    assert supply_table.main([os.path.join(CASES, "absent.log")] + logs("controller")[1:]) == 1


# -----------------------------------------------------------------------------
# Bench checks
# -----------------------------------------------------------------------------

def record(level, code, valid=True):
    return {"vin": level, "code": code, "valid": valid, "problems": [] if valid else ["counters disagree"]}


def test_skipped_conversion_is_dropped():
    levels = list(supply.SKIPPED) + list(supply.INPUTS)
    records = [record(1.3, 240), record(0.5, 88), record(0.9, 160), record(1.3, 235)]
    kept = supply.measured(records, levels)
    assert [entry["code"] for entry in kept] == [88, 160, 235]


@pytest.mark.parametrize("damage", ["count", "held", "invalid"])
def test_bad_conversions_fail(damage):
    levels = list(supply.SKIPPED) + list(supply.INPUTS)
    records = [record(1.3, 235), record(0.5, 88), record(0.9, 160), record(1.3, 235)]
    if damage == "count":
        records = records[:-1]
    elif damage == "held":
        records[2]["vin"] = 0.905
    else:
        records[3] = record(1.3, 235, valid=False)
    with pytest.raises(measure.MeasureError):
        supply.measured(records, levels)


def test_figure_names():
    assert [supply.figure_name(level) for level in supply.INPUTS] == ["code_0v5", "code_0v9", "code_1v3"]
    assert [supply_table.figure_name(level) for level in supply.INPUTS] == ["code_0v5", "code_0v9", "code_1v3"]


def test_deck_supply_must_match_the_bench():
    table = {"time": [0, 1e-9], "vdd_core": [1.62, 1.62]}
    assert supply.bench_supply(table, {"SIGNOFF_VDD": "1.62"}) == pytest.approx(1.62)
    for stated in ({"SIGNOFF_VDD": "1.8"}, {"SIGNOFF_VDD": "low"}, {}):
        with pytest.raises(measure.MeasureError):
            supply.bench_supply(table, stated)
