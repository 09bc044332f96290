# =============================================================================
# test_gates.py
# Known answers for the gates bench and its decks
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import converter_deck  # noqa: E402
import gates  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def test_input_source_holds_then_steps():
    line = converter_deck.input_source([0.5, 0.7])
    assert line.startswith("vsource vin_source 0 pwl(0 0.500000")
    assert "1.225000000e-05 0.500000 1.226000000e-05 0.700000)" in line


def test_frame_edges():
    assert converter_deck.frame_edge(0, 7) == pytest.approx(7.75e-6)
    assert converter_deck.frame_edge(2, 8) == pytest.approx(28.25e-6)


def sine(words, when):
    """Value of an ngspice sin(offset amplitude frequency delay damping phase) source."""
    offset, amplitude, frequency, delay, _, phase = (float(word) for word in words)
    angle = math.radians(phase) + (2 * math.pi * frequency * (when - delay) if when > delay else 0)
    return offset + amplitude * math.sin(angle)


def ceiling_voltage(lines, when):
    """Voltage on the ceiling capacitor, the two sources in series."""
    total = 0.0
    for line in lines:
        if line.startswith("vceiling"):
            words = line.split("sin(")[1].rstrip(")").split()
            total += sine(words, when)
    return total


def test_step_ceiling_runs_only_inside_its_window():
    lines = converter_deck.step_ceiling([(1e-6, 1.2e-6)], 5e9)
    assert len(lines) == 3 and lines[2].startswith("cceiling0 ceiling0b 0")
    assert abs(ceiling_voltage(lines, 0.9e-6)) < 1e-9
    assert abs(ceiling_voltage(lines, 1e-6 + 0.05e-9)) == pytest.approx(1.0, abs=1e-6)
    for when in (1.2e-6 + 0.05e-9, 1.2e-6 + 0.13e-9, 3e-6 + 0.07e-9):
        assert abs(ceiling_voltage(lines, when)) < 1e-6


def test_step_ceiling_needs_whole_cycles():
    with pytest.raises(ValueError):
        converter_deck.step_ceiling([(1e-6, 1.2e-6 + 0.1e-9)], 5e9)
    with pytest.raises(ValueError):
        converter_deck.step_ceiling([(1.2e-6, 1e-6)], 5e9)


def test_gates_window_covers_run_to_freeze():
    start, stop = gates.CEILING_WINDOW
    assert start < converter_deck.frame_edge(0, 7) < converter_deck.frame_edge(0, 8) < stop
    assert stop < converter_deck.frame_edge(0, 9)
    assert gates.STOP > converter_deck.frame_edge(1, 0)
    assert len(converter_deck.step_ceiling([gates.CEILING_WINDOW], gates.CEILING_FREQUENCY)) == 3


def test_gates_deck_has_the_routed_controller():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = converter_deck.deck("title", [0.9], environment, "/root", "routed", gates.STOP,
                               extra=["* extra"], supply_file="supply.dat")
    assert text.startswith("title\n.include header.spice\n.include cells.spice\n")
    assert " miyrin_ctrl_routed\n" in text and "miyrin_ctrl_icarus" not in text
    assert "wrdata supply.dat v(vdd_core) i(vcore) i(vctrl) v(sample)\nlinearize" in text
    with pytest.raises(ValueError):
        converter_deck.controller_lines("nokit", "/root")


def test_gates_step_limit_is_set_only_where_asked():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    limited = converter_deck.deck("title", [0.9], environment, "/root", "routed", gates.STOP, max_step=gates.MAX_STEP)
    free = converter_deck.deck("title", [0.9], environment, "/root", "routed", gates.STOP)
    assert f"tran 20n {gates.STOP:.9e} 0 1.000000000e-07\n" in limited
    assert f"tran 20n {gates.STOP:.9e}\n" in free


# -----------------------------------------------------------------------------
# Frame power
# -----------------------------------------------------------------------------

def supply_table(core, controller, frame=10e-6, step=1e-9):
    """Two frames: sample rising at 1 us and 11 us, currents as functions of time."""
    count = int(2.5 * frame / step)
    times = [index * step for index in range(count)]
    sample = [VDD if (when - 1e-6) % frame < 3e-6 and when >= 1e-6 else 0.0 for when in times]
    return {"time": times, "vdd_core": [VDD] * count, "sample": sample,
            "i(vcore)": [core(when) for when in times], "i(vctrl)": [controller(when) for when in times]}


def test_frame_power_of_steady_currents():
    power = measure.frame_power(supply_table(lambda when: -1e-6, lambda when: -2e-6))
    assert power["core_uw"] == pytest.approx(1.8, rel=1e-6)
    assert power["controller_uw"] == pytest.approx(3.6, rel=1e-6)
    assert power["total_uw"] == pytest.approx(5.4, rel=1e-6)


def test_frame_power_counts_only_its_frame():
    # a 10 uA pulse for 1 us inside the frame, and a large one after it
    def core(when):
        if 3e-6 <= when < 4e-6:
            return -10e-6
        return -100e-6 if when > 11.5e-6 else 0.0
    power = measure.frame_power(supply_table(core, lambda when: -1e-6))
    assert power["core_uw"] == pytest.approx(1.8, rel=1e-3)


def test_frame_power_fails_on_a_swapped_sign():
    with pytest.raises(measure.MeasureError):
        measure.frame_power(supply_table(lambda when: 1e-6, lambda when: -1e-6))


def test_frame_power_needs_a_whole_frame():
    table = supply_table(lambda when: -1e-6, lambda when: -1e-6)
    cut = int(len(table["time"]) * 0.4)
    with pytest.raises(measure.MeasureError):
        measure.frame_power({name: values[:cut] for name, values in table.items()})
    del table["i(vctrl)"]
    with pytest.raises(measure.MeasureError):
        measure.frame_power(table)


def test_mean_between_interpolates_its_ends():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert measure.mean_between(times, values, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.mean_between(times, values, 0.0, 0.5) == pytest.approx(0.25)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def result(level, code, total, core):
    record = {"time": 0.0, "vin": level, "code": code, "count_a": 0, "count_b": 0, "phase": [0] * 17,
              "state": 0, "pairs": 1, "valid": True, "problems": [], "drift_mv": 0.5}
    return record, {"core_uw": core, "controller_uw": total - core, "total_uw": total}


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_report_picks_worst_power_in_both_orders(capsys):
    results = [result(0.5, 120, 2.5, 1.0), result(0.9, 210, 3.5, 1.5), result(1.3, 290, 3.0, 1.75)]
    gates.report(results)
    first = figures(capsys)
    assert (first["valid"], first["power_uw"], first["core_power_uw"]) == ("1", "3.5000", "1.7500")
    reordered = [result(0.5, 120, 3.5, 1.75), result(0.9, 210, 2.5, 1.0), result(1.3, 290, 3.0, 1.5)]
    gates.report(reordered)
    second = figures(capsys)
    assert (second["power_uw"], second["core_power_uw"]) == ("3.5000", "1.7500")
    assert second["controller_power_uw"] == "1.5833"


def test_report_unordered_codes_are_invalid(capsys):
    gates.report([result(0.5, 220, 3.0, 1.0), result(0.9, 210, 3.0, 1.0), result(1.3, 290, 3.0, 1.0)])
    assert figures(capsys)["valid"] == "0"


def test_gates_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert gates.main() == 2
