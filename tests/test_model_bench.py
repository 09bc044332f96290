# =============================================================================
# test_model_bench.py
# Printed figures and kit constants read by the model bench
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

ELEMENT = """.subckt delay_element in out vctrl vdd vss
xplain_p   out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436
xstarve    out vctrl src vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=3.8 ad=0.1218
.ends delay_element
"""


def test_figures_read_once_each():
    text = "fall_current = 2.97e-06\nnoise junk\nrise_current = 1.357e-04\n"
    figures = model.read_figures(text, ("fall_current", "rise_current"))
    assert figures == {"fall_current": pytest.approx(2.97e-6), "rise_current": pytest.approx(1.357e-4)}


def test_missing_figure_fails():
    with pytest.raises(model.BenchError):
        model.read_figures("fall_current = 2.97e-06\n", ("fall_current", "rise_current"))


def test_figure_printed_twice_fails():
    with pytest.raises(model.BenchError):
        model.read_figures("trip = 1.3\ntrip = 1.4\n", ("trip",))


def test_garbled_figure_fails():
    with pytest.raises(model.BenchError):
        model.read_figures("trip = 1.3.7\n", ("trip",))


def test_device_of_each_instance(tmp_path):
    path = tmp_path / "element.spice"
    path.write_text(ELEMENT)
    assert model.device(str(path), "xstarve") == ("sky130_fd_pr__nfet_05v0_nvt", 0.42, 3.8)
    assert model.device(str(path), "xplain_p") == ("sky130_fd_pr__pfet_01v8_lvt", 0.84, 0.35)


def test_device_of_a_missing_instance_fails(tmp_path):
    path = tmp_path / "element.spice"
    path.write_text(ELEMENT)
    with pytest.raises(model.BenchError):
        model.device(str(path), "xfloor9")


def kit(tmp_path, constants):
    (tmp_path / "models_global.spice").write_text(constants)
    header = tmp_path / "header.spice"
    header.write_text(f'.param mismatch_factor = 1.0\n.include "{tmp_path / "models_global.spice"}"\n')
    return str(header)


def test_kit_parameter_and_header_parameter(tmp_path):
    header = kit(tmp_path, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-3\n"
                           "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-2\n")
    constants = model.included_file(header, "models_global.spice")
    assert model.kit_parameter(constants, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat") == pytest.approx(6.0e-3)
    assert model.kit_parameter(constants, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt") == pytest.approx(1.089e-2)
    assert model.header_parameter(header, "mismatch_factor") == 1.0


def test_regular_pullup_takes_its_own_constant(tmp_path):
    header = kit(tmp_path, "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n"
                           "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-2\n")
    path = tmp_path / "element.spice"
    path.write_text(ELEMENT.replace("pfet_01v8_lvt", "pfet_01v8"))
    assert model.threshold_sigma(header, str(path), "xplain_p") == pytest.approx(5.856e-3 / (0.84 * 0.35) ** 0.5)


def test_threshold_sigmas_of_the_two_devices(tmp_path):
    header = kit(tmp_path, "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-3\n"
                           "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-2\n")
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "delay_element.spice").write_text(ELEMENT)
    starve, pullup = model.threshold_sigmas(header, str(tmp_path))
    assert starve == pytest.approx(6.0e-3 / (0.42 * 3.8) ** 0.5)
    assert pullup == pytest.approx(1.089e-2 / (0.84 * 0.35) ** 0.5)


def test_kit_parameter_missing_or_twice_fails(tmp_path):
    path = tmp_path / "constants.spice"
    path.write_text("+ sw_mm_vth0_a = 1e-3\n+ sw_mm_vth0_a = 2e-3\n")
    with pytest.raises(model.BenchError):
        model.kit_parameter(str(path), "sw_mm_vth0_a")
    with pytest.raises(model.BenchError):
        model.kit_parameter(str(path), "sw_mm_vth0_b")


def test_header_without_the_constants_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param mismatch_factor = 1.0\n")
    with pytest.raises(model.BenchError):
        model.included_file(str(header), "models_global.spice")


# -----------------------------------------------------------------------------
# Latches' decision
# -----------------------------------------------------------------------------

def decision_runs(fitting_share):
    """Two runs whose codes agree with one delay window only at one trip level.

    Run A's code 3 needs the capture 0.2 to 1.2 ns after the close, run B's
    code 5 needs 0.6 to 2.0 ns, so the common window is 0.6 to 1.2 ns. At
    every other level run B's crossings come 3 ns later and no delay fits.
    """
    runs = []
    for code, (before, after) in ((3, (0.2e-9, 1.2e-9)), (5, (0.6e-9, 2.0e-9))):
        close = 100e-9
        edges = {}
        for share in model.TRIP_SHARES:
            late = 0.0 if share == fitting_share or code == 3 else 3e-9
            times = [close - 10e-9 + index * 1e-9 for index in range(code - 1)]
            times += [close + before + late, close + after + late, close + 10e-9]
            edges[share] = np.array(sorted(times))
        runs.append({"input": 0.5 + code / 10, "code": code, "close": close, "edges": edges})
    return runs


def test_latch_decision_finds_the_level_and_the_middle_delay():
    share, delay, width = model.latch_decision(decision_runs(0.36))
    assert share == 0.36
    assert delay == pytest.approx(0.9e-9, abs=1e-12)
    assert width == pytest.approx(0.6e-9, abs=1e-12)


def test_latch_decision_in_either_order():
    forward = model.latch_decision(decision_runs(0.41))
    backward = model.latch_decision(list(reversed(decision_runs(0.41))))
    assert forward == backward and forward[0] == 0.41


def test_latch_decision_without_a_common_delay_fails():
    runs = decision_runs(0.36)
    runs[1]["edges"][0.36] = runs[1]["edges"][0.36] + 3e-9
    with pytest.raises(model.BenchError):
        model.latch_decision(runs)


def test_latch_decision_with_a_code_beyond_the_crossings_fails():
    runs = decision_runs(0.36)
    runs[0]["code"] = 40
    with pytest.raises(model.BenchError):
        model.latch_decision(runs)
