# =============================================================================
# test_standby.py
# Known answers for the standby bench
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import standby  # noqa: E402

VDD = 1.98


def supply_table(core_idle, core_frame_busy, core_between, controller):
    """Supply currents as ngspice gives them: negative while delivering, in steps.

    The core draws core_idle before the frame, core_frame_busy from the
    frame's start to its edge 10, and core_between from there on.
    """
    edges = [standby.FRAME_START, standby.BETWEEN_START]
    times = np.unique(np.concatenate([np.linspace(0, standby.STOP, 20001),
                                      [edge + offset for edge in edges for offset in (-1e-15, 1e-15)]]))
    core = np.where(times < standby.FRAME_START, core_idle,
                    np.where(times < standby.BETWEEN_START, core_frame_busy, core_between))
    return {
        "time": times,
        "vdd_core": np.full_like(times, VDD),
        "i(vcore)": -core,
        "i(vctrl)": -np.full_like(times, controller),
    }


def test_supply_figures_known_currents():
    figures = standby.supply_figures(supply_table(20e-9, 3e-6, 10e-9, 1e-6))
    # the frame is half busy (edges 0 to 10) and half between windows
    assert figures["core_frame_power_uw"] == pytest.approx(VDD * (3e-6 + 10e-9) / 2 * 1e6, rel=2e-3)
    assert figures["core_between_windows_na"] == pytest.approx(10, rel=2e-3)
    assert figures["core_enable_low_na"] == pytest.approx(20, rel=2e-3)
    assert figures["controller_frame_power_uw"] == pytest.approx(VDD * 1.0, rel=1e-3)
    assert figures["controller_enable_low_na"] == pytest.approx(1000, rel=1e-3)


def test_supply_figures_keep_idle_and_between_apart():
    first = standby.supply_figures(supply_table(5e-9, 3e-6, 40e-9, 1e-6))
    second = standby.supply_figures(supply_table(40e-9, 3e-6, 5e-9, 1e-6))
    assert first["core_enable_low_na"] == pytest.approx(5, rel=2e-3)
    assert first["core_between_windows_na"] == pytest.approx(40, rel=2e-3)
    assert second["core_enable_low_na"] == pytest.approx(40, rel=2e-3)
    assert second["core_between_windows_na"] == pytest.approx(5, rel=2e-3)


def test_supply_taking_power_fails():
    table = supply_table(20e-9, 3e-6, 10e-9, 1e-6)
    table["i(vcore)"] = -table["i(vcore)"]
    with pytest.raises(standby.StandbyError):
        standby.supply_figures(table)


def test_short_run_fails():
    table = supply_table(20e-9, 3e-6, 10e-9, 1e-6)
    keep = table["time"] < standby.FRAME_STOP - 1e-6
    with pytest.raises(standby.StandbyError):
        standby.supply_figures({name: values[keep] for name, values in table.items()})


def test_missing_current_fails():
    table = supply_table(20e-9, 3e-6, 10e-9, 1e-6)
    del table["i(vctrl)"]
    with pytest.raises(Exception):
        standby.supply_figures(table)


def test_enable_rises_two_microseconds_before_the_first_frame():
    line = standby.enable_source()
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(when), word) for when, word in zip(words[::2], words[1::2])]
    assert points[0] == (0.0, "0")
    assert points[-1][1] == "{vdd}"
    assert points[-1][0] == pytest.approx(standby.FRAME_START - 2e-6, abs=1e-9)
    assert standby.IDLE_START < standby.IDLE_STOP <= standby.FRAME_START < standby.BETWEEN_START


def test_step_ceiling_fits_the_window():
    lines = standby.converter_deck.step_ceiling([standby.CEILING_WINDOW], standby.CEILING_FREQUENCY)
    assert len(lines) == 3
    assert f"{standby.CEILING_FREQUENCY:.6e}" in lines[0]


def test_icarus_run_reads_the_core_only():
    figures = standby.supply_figures(supply_table(20e-9, 3e-6, 10e-9, 1e-6), controller=False)
    assert sorted(figures) == ["core_between_windows_na", "core_enable_low_na", "core_frame_power_uw"]
    assert figures["core_enable_low_na"] == pytest.approx(20, rel=2e-3)


def test_run_options_pick_the_controller():
    controller, extra = standby.run_options([])
    assert controller == "icarus"
    assert extra == [".option klu"]
    controller, extra = standby.run_options(["--routed"])
    assert controller == "routed"
    assert len(extra) == 5


def test_unknown_arguments_fail():
    with pytest.raises(standby.StandbyError):
        standby.run_options(["--route"])
    with pytest.raises(standby.StandbyError):
        standby.run_options(["--routed", "extra"])
