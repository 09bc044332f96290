# =============================================================================
# test_latch_dip.py
# Known answers for the latch dip bench's stimulus and figures
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import converter_deck  # noqa: E402
import latch_dip  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def levels_at(events, when):
    """Node levels of the stand-in once every event started before a time has finished."""
    levels = list(measure.STATIC)
    for node, changes in enumerate(events):
        for start, level, _ in changes:
            if start < when:
                levels[node] = level
    return levels


def tap_rises(events, node, start, stop):
    changes = [change for change in events[node] if start < change[0] < stop]
    return sum(1 for _, level, _ in changes if level == 1)


@pytest.mark.parametrize("tap", sorted(measure.TAPS))
def test_stand_in_freezes_before_the_tap_falls(tap):
    cases = latch_dip.tap_cases(tap)
    events = latch_dip.node_events(cases)
    node, rise, fall = measure.TAPS[tap]
    for frame, case in enumerate(cases):
        dip = latch_dip.dip_start(frame, case)
        frozen = levels_at(events, dip)
        assert measure.decode_phase(frozen) == (fall - 1, 1)
        assert frozen[node] == 1
        assert case.transitions == measure.STATES + fall - 1
        for other, (other_node, _, _) in measure.TAPS.items():
            assert tap_rises(events, other_node, converter_deck.frame_edge(frame, 7), dip) == 2
            assert case.counts()[other] == 2


def test_dip_leaves_and_regains_the_tap_node():
    cases = latch_dip.tap_cases("a")
    events = latch_dip.node_events(cases)
    start = latch_dip.dip_start(0, cases[0])
    inside = [change for change in events[1] if start <= change[0] < start + latch_dip.DIP_LENGTH]
    assert [(level, ramp) for _, level, ramp in inside] == [(0, 3e-9), (1, 1.5e-9)]
    assert inside[1][0] - inside[0][0] == pytest.approx(4e-9)


def test_source_ramps_between_levels():
    line = latch_dip.pwl("vtest", "drive", 1, [(1e-6, 0, 3e-9), (2e-6, 1, 0.5e-9)])
    assert line.startswith("vtest drive 0 pwl(0 {vdd} ")
    assert "1.000000000000e-06 {vdd} 1.003000000000e-06 0" in line
    assert "2.000000000000e-06 0 2.000500000000e-06 {vdd}" in line


def test_dip_outside_the_frozen_span_is_refused(monkeypatch):
    monkeypatch.setattr(latch_dip, "OFFSETS", (-30e-9,))
    with pytest.raises(ValueError):
        latch_dip.node_events(latch_dip.tap_cases("a"))


# -----------------------------------------------------------------------------
# Latch close
# -----------------------------------------------------------------------------

def clock_table(falls, frames):
    """A latch clock that falls in 100 ps at each given time and rises again at edge 11."""
    points = [(0.0, VDD)]
    for frame in range(frames):
        if frame in falls:
            points += [(falls[frame], VDD), (falls[frame] + 100e-12, 0.0)]
        rise = converter_deck.frame_edge(frame, 11)
        points += [(rise, 0.0), (rise + 100e-12, VDD)]
    times, values = zip(*points)
    return {"time": list(times), "xcore.xlatches.clk": list(values)}


def test_close_is_the_clock_fall_at_half_supply():
    falls = {0: converter_deck.frame_edge(0, 8) + 0.8e-9, 1: converter_deck.frame_edge(1, 8) + 1.3e-9}
    closes = latch_dip.close_times(clock_table(falls, 2), 2, VDD)
    assert closes[0] == pytest.approx(falls[0] + 50e-12, abs=1e-13)
    assert closes[1] == pytest.approx(falls[1] + 50e-12, abs=1e-13)


def test_frame_without_a_close_fails():
    falls = {0: converter_deck.frame_edge(0, 8) + 0.8e-9}
    with pytest.raises(measure.MeasureError):
        latch_dip.close_times(clock_table(falls, 2), 2, VDD)


def test_missing_clock_fails():
    with pytest.raises(measure.MeasureError):
        latch_dip.close_times({"time": [0.0, 1e-6]}, 1, VDD)


def test_garbled_close_file_fails(tmp_path):
    path = tmp_path / latch_dip.CLOSE_FILE
    path.write_text("time v(xcore.xlatches.clk) v(xcore.n1)\n0 1.8 1.8\n1e-9 1.8 high\n2e-9 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def conversion(code, count_a, count_b):
    return {"code": code, "count_a": count_a, "count_b": count_b, "overflow": 0}


def dip_table(case, frame, close):
    """The tap node of one frame: a linear fall from vdd to 0 over the dip's fall."""
    start = latch_dip.dip_start(frame, case)
    times = [0.0, start, start + latch_dip.DIP_FALL, close + 1e-6]
    return {"time": times, f"xcore.n{case.node}": [VDD, VDD, 0.0, 0.0]}


def test_judge_known_answer():
    case = latch_dip.Case("a", -2e-9)
    close = latch_dip.estimated_close(0) + 0.25e-9
    result = latch_dip.judge([case], [conversion(53, 3, 2)], [close], dip_table(case, 0, close), VDD)[0]
    assert result["offset"] == pytest.approx(-2.25e-9)
    assert result["placement"] == "across"
    assert (result["expected"], result["error"], result["extra_edges"]) == (52, 1, 1)
    assert result["level"] == pytest.approx(0.25, abs=1e-9)


def test_judge_error_is_taken_either_way():
    case = latch_dip.Case("b", 1e-9)
    close = latch_dip.estimated_close(0)
    results = latch_dip.judge([case, case], [conversion(58, 2, 2), conversion(60, 2, 2)], [close, close],
                              dip_table(case, 0, close), VDD)
    assert [result["error"] for result in results] == [2, 0]
    assert results[0]["expected"] == 60 and results[0]["placement"] == "after"


def test_judge_needs_every_frame_and_known_codes():
    case = latch_dip.Case("a", -9e-9)
    close = latch_dip.estimated_close(0)
    table = dip_table(case, 0, close)
    with pytest.raises(measure.MeasureError):
        latch_dip.judge([case, case], [conversion(52, 2, 2)], [close, close], table, VDD)
    with pytest.raises(measure.MeasureError):
        latch_dip.judge([case], [conversion(None, 2, 2)], [close], table, VDD)


def test_placement_against_the_close():
    assert latch_dip.placement(-latch_dip.DIP_LENGTH - 1e-12) == "before"
    assert latch_dip.placement(-1e-9) == "across"
    assert latch_dip.placement(1e-12) == "after"


def result(tap, placement, error, extra=0):
    return {"tap": tap, "placement": placement, "error": error, "extra_edges": extra}


def covered(errors):
    """Every tap with a dip before, across and after, in that order, with the given errors."""
    return [result(tap, placement, error, extra=int(placement == "before"))
            for tap in ("a", "b") for placement, error in zip(("before", "across", "after"), errors[tap])]


def test_figures_pick_the_worst_in_both_orders():
    results = covered({"a": (0, 1, 0), "b": (0, 0, 0)})
    for ordered in (results, list(reversed(results))):
        values = latch_dip.figures(ordered)
        assert (values["error"], values["error_clear"], values["second_edges"], values["frames"]) == (1, 0, 2, 6)
    results = covered({"a": (0, 0, 0), "b": (0, 1, 3)})
    for ordered in (results, list(reversed(results))):
        values = latch_dip.figures(ordered)
        assert (values["error"], values["error_clear"]) == (3, 3)


def test_worst_keeps_the_first_of_equals():
    first, second = result("a", "across", 1), result("b", "across", 1)
    assert latch_dip.worst([first, second]) is first
    with pytest.raises(measure.MeasureError):
        latch_dip.worst([])


def test_figures_need_every_placement_and_a_second_edge():
    results = [item for item in covered({"a": (0, 1, 0), "b": (0, 1, 0)})
               if not (item["tap"] == "b" and item["placement"] == "after")]
    with pytest.raises(measure.MeasureError):
        latch_dip.figures(results)
    results = covered({"a": (0, 1, 0), "b": (0, 1, 0)})
    for item in results:
        item["extra_edges"] = 0
    with pytest.raises(measure.MeasureError):
        latch_dip.figures(results)


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch_dip.main() == 2
