# ============================================================================
# test_layout.py
# Tests of the delay loop's layout script, layout/delay_loop.py
# ============================================================================

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import delay_loop  # noqa: E402

PORTS = ["start", "vctrl", *(f"n{i}" for i in range(17)), "vdd", "vss"]


def instances(path, subckt):
    """{instance: {w, l}} of one .subckt of a SPICE file."""
    found, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            found[words[0]] = {k: float(v) for k, v in re.findall(r"\b([wl])=([\d.]+)", " ".join(words))}
    return found


def test_sizes_are_the_schematics():
    element = instances(ROOT / "analog/delay_element.spice", "delay_element")
    loop = instances(ROOT / "analog/delay_loop.spice", "delay_loop")
    drawn = {
        "xplain_p": (delay_loop.PLAIN_P_W, delay_loop.PLAIN_P_L),
        "xstarve_p": (delay_loop.STARVE_P_W, delay_loop.STARVE_P_L),
        "xplain_n": (delay_loop.PLAIN_N_W, delay_loop.PLAIN_N_L),
        "xstarve": (delay_loop.STARVE_W, delay_loop.STARVE_L),
        "xdegen": (delay_loop.DEGEN_W, delay_loop.DEGEN_L),
        "xstarve_n": (delay_loop.STARVE_N_W, delay_loop.STARVE_N_L),
    }
    for name, (w, l) in drawn.items():
        assert (element[name]["w"], element[name]["l"]) == (w, l), name
        assert (loop[name]["w"], loop[name]["l"]) == (w, l), f"start gate {name}"
    for segment in range(1, delay_loop.FLOOR_SEGMENTS + 1):
        name = f"xfloor{segment}"
        assert (element[name]["w"], element[name]["l"]) == (delay_loop.FLOOR_W, delay_loop.FLOOR_L), name
        assert (loop[name]["w"], loop[name]["l"]) == (delay_loop.FLOOR_W, delay_loop.FLOOR_L), f"start gate {name}"
    assert f"xfloor{delay_loop.FLOOR_SEGMENTS + 1}" not in element
    assert (loop["xhold_p"]["w"], loop["xhold_p"]["l"]) == (delay_loop.HOLD_P_W, delay_loop.HOLD_P_L)
    assert (loop["xstart_n"]["w"], loop["xstart_n"]["l"]) == (delay_loop.START_N_W, delay_loop.START_N_L)
    assert delay_loop.DEGEN_PIECES % 2 == 1


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "delay_loop.gds"
    delay_loop.build(str(path))
    found = db.Layout()
    found.read(str(path))
    return found


def test_two_rows_of_eleven_tiles(layout):
    top = layout.top_cell()
    assert top.name == "delay_loop"
    names = sorted(layout.cell(i.cell_index).name for i in top.each_inst())
    assert names.count("delay_element") == 16
    assert names.count("delay_start") == 1
    assert names.count("delay_dummy") == 5
    width, height = delay_loop.tile_size()
    box = top.dbbox()
    assert box.width() == pytest.approx(11 * width, abs=0.5)
    assert box.height() == pytest.approx(2 * height + delay_loop.GAP, abs=0.5)


def test_every_port_is_labelled_on_metal_in_the_top_cell(layout):
    top = layout.top_cell()
    seen = []
    for name, (number, purpose) in delay_loop.LABEL.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 20)))
        for shape in top.shapes(layout.layer(number, purpose)).each(db.Shapes.STexts):
            seen.append(shape.text.string)
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, shape.text.string
    assert sorted(seen) == sorted(PORTS)
