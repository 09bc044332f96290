# =============================================================================
# test_linearity.py
# Known answers for the DNL and INL of a ramp histogram
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402

STEP = 0.002


def staircase(hits):
    """Inputs at an even step and their codes, from hits for each code in turn."""
    codes = [code for code, count in hits for _ in range(count)]
    inputs = [round(0.5 + index * STEP, 6) for index in range(len(codes))]
    return inputs, codes


# Codes 10 and 21 are cut by the ramp's ends. Among the interior codes 11 to
# 20, one is 7 hits wide, one is missing and one is 2 hits narrow, and the
# mean is 3 hits.
def hits_with(wide, missing):
    counts = {code: 3 for code in range(11, 21)}
    counts[wide], counts[missing], counts[19] = 7, 0, 2
    return [(10, 2)] + [(code, counts[code]) for code in range(11, 21)] + [(21, 1)]


# -----------------------------------------------------------------------------
# Known staircases
# -----------------------------------------------------------------------------

def test_wide_code_before_missing_code():
    result = linearity.linearity(*staircase(hits_with(wide=14, missing=17)))
    assert result["dnl"][14] == pytest.approx(4 / 3)
    assert result["dnl"][17] == pytest.approx(-1)
    assert result["dnl"][19] == pytest.approx(-1 / 3)
    assert result["dnl"][12] == pytest.approx(0)
    assert result["missing"] == [17]
    assert result["inl"][14] == pytest.approx(0)
    assert result["inl"][15] == pytest.approx(4 / 3)
    assert result["inl"][18] == pytest.approx(1 / 3)
    assert result["inl"][21] == pytest.approx(0)
    assert result["dnl_lsb"] == pytest.approx(4 / 3)
    assert result["inl_lsb"] == pytest.approx(4 / 3)
    assert (result["dnl_min"], result["dnl_max"]) == (pytest.approx(-1), pytest.approx(4 / 3))
    assert result["lsb_mv"] == pytest.approx(3 * STEP * 1e3)
    assert (result["lowest"], result["highest"]) == (10, 21)


def test_missing_code_before_wide_code():
    result = linearity.linearity(*staircase(hits_with(wide=17, missing=14)))
    assert result["dnl"][14] == pytest.approx(-1)
    assert result["dnl"][17] == pytest.approx(4 / 3)
    assert result["missing"] == [14]
    assert result["inl"][15] == pytest.approx(-1)
    assert result["inl"][17] == pytest.approx(-1)
    assert result["inl"][18] == pytest.approx(1 / 3)
    assert result["dnl_lsb"] == pytest.approx(4 / 3)
    assert result["inl_lsb"] == pytest.approx(1)


def test_even_staircase_is_ideal():
    result = linearity.linearity(*staircase([(code, 3) for code in range(40, 60)]))
    assert result["dnl_lsb"] == pytest.approx(0)
    assert result["inl_lsb"] == pytest.approx(0)
    assert result["hits_per_code"] == pytest.approx(3)
    assert result["missing"] == [] and result["steps_back"] == 0


def test_step_back_is_counted():
    inputs, codes = staircase([(code, 3) for code in range(40, 50)])
    codes[10], codes[11] = 44, 43
    assert linearity.linearity(inputs, codes)["steps_back"] == 1


def test_inputs_rounded_to_the_microvolt_are_even():
    levels = linearity.ramp(0.5, 1.3, 450)
    assert len(levels) == 450 and levels[0] == 0.5 and levels[-1] == 1.3
    codes = [80 + index // 3 for index in range(450)]
    assert linearity.linearity(levels, codes)["dnl_lsb"] == pytest.approx(0)


def test_deck_groups_keep_order_and_size():
    levels = linearity.ramp(0.5, 1.3, 450)
    groups = linearity.deck_groups(levels, 15)
    assert len(groups) == 30 and all(len(group) == 15 for group in groups)
    assert [level for group in groups for level in group] == levels
    assert [len(group) for group in linearity.deck_groups(levels[:29], 15)] == [14, 15]


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["unknown", "text", "negative", "flag", "short", "length"])
def test_garbled_codes_fail(damage):
    inputs, codes = staircase([(code, 3) for code in range(40, 50)])
    if damage == "unknown":
        codes[5] = None
    elif damage == "text":
        codes[5] = "41"
    elif damage == "negative":
        codes[5] = -1
    elif damage == "flag":
        codes[5] = True
    elif damage == "short":
        inputs, codes = inputs[:2], codes[:2]
    else:
        codes = codes[:-1]
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(inputs, codes)


@pytest.mark.parametrize("damage", ["falling", "gap", "repeat"])
def test_uneven_inputs_fail(damage):
    inputs, codes = staircase([(code, 3) for code in range(40, 50)])
    if damage == "falling":
        inputs = inputs[::-1]
    elif damage == "gap":
        inputs[7] += STEP / 2
    else:
        inputs[7] = inputs[6]
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(inputs, codes)


def test_no_interior_code_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(*staircase([(40, 3), (41, 3)]))


def test_empty_input_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.linearity([], [])
