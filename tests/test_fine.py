# =============================================================================
# test_fine.py
# Known answers for the fine-step bench
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fine  # noqa: E402
import measure  # noqa: E402


def record(level, code, pairs=1, valid=True):
    return {"input": level, "code": code, "pairs": pairs, "valid": valid, "problems": [] if valid else ["x"]}


def test_levels_span_the_bottom_in_steps():
    levels = fine.levels()
    assert len(levels) == 20
    assert levels[0] == 0.5 and levels[-1] == pytest.approx(0.5133, abs=1e-9)
    assert all(later - earlier == pytest.approx(0.7e-3, abs=1e-9) for earlier, later in zip(levels, levels[1:]))


def test_rising_codes_are_valid():
    result = fine.figures([record(0.5, 126), record(0.5007, 126), record(0.5014, 127, pairs=3), record(0.5021, 128)])
    assert (result["valid"], result["min_step"], result["pairs_max"]) == (1, 0, 3)
    assert (result["code_low"], result["code_high"], result["conversions"]) == (126, 128, 4)


def test_a_falling_code_is_caught_in_either_order():
    records = [record(0.5, 121, pairs=3), record(0.5007, 123, pairs=3), record(0.5014, 120, pairs=3),
               record(0.5021, 123, pairs=3)]
    for ordered in (records, list(reversed(records))):
        result = fine.figures(ordered)
        assert (result["valid"], result["min_step"]) == (0, -3)


def test_most_pairs_in_either_order():
    records = [record(0.5, 121, pairs=5, valid=False), record(0.5007, 122, pairs=1), record(0.5014, 123, pairs=3)]
    for ordered in (records, list(reversed(records))):
        result = fine.figures(ordered)
        assert (result["pairs_max"], result["invalid"], result["valid"]) == (5, 1, 0)


def test_an_invalid_conversion_voids_rising_codes():
    result = fine.figures([record(0.5, 121), record(0.5007, 122, pairs=5, valid=False), record(0.5014, 123)])
    assert (result["valid"], result["min_step"], result["invalid"]) == (0, 1, 1)


def test_an_unknown_code_fails_the_step():
    unknown = record(0.5007, None, pairs=None, valid=False)
    result = fine.figures([record(0.5, 121), unknown, record(0.5014, 123)])
    assert (result["valid"], result["min_step"], result["code_low"]) == (0, -1, -1)


def test_shared_or_missing_inputs_fail():
    with pytest.raises(measure.MeasureError):
        fine.figures([record(0.5, 121), record(0.5, 122)])
    with pytest.raises(measure.MeasureError):
        fine.figures([record(0.5, 121)])


def test_fine_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fine.main() == 2
