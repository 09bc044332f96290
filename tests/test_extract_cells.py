# ============================================================================
# test_extract_cells.py
# Tests of the cell extraction and its use in the controller netlist
# ============================================================================

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import extract_cells  # noqa: E402
import netlist_to_spice  # noqa: E402

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

EXTRACTED_INVERTER = """\
* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR
+ Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.0468f
C1 VPWR VGND 0
.ends
"""

INVERTER_PINS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


# ----------------------------------------------------------------------------
# Renaming
# ----------------------------------------------------------------------------

def test_renamed_cell_keeps_devices_and_pins():
    text = extract_cells.renamed(EXTRACTED_INVERTER, "sky130_fd_sc_hd__inv_1", INVERTER_PINS)
    lines = text.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__inv_1_extracted A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends sky130_fd_sc_hd__inv_1_extracted"
    assert sum(line.startswith("X") for line in lines) == 2
    assert "C0 A Y 0.0468f" in lines
    assert not any(line.startswith("C1") for line in lines)


def test_couplings_come_out_in_one_order():
    swapped = EXTRACTED_INVERTER.replace("C0 A Y 0.0468f\n", "C7 VPB Y 0.011f\nC3 Y A 0.0468f\n")
    text = extract_cells.renamed(swapped, "sky130_fd_sc_hd__inv_1", INVERTER_PINS)
    reordered = swapped.replace("C7 VPB Y 0.011f\nC3 Y A 0.0468f\n", "C2 A Y 0.0468f\nC5 Y VPB 0.011f\n")
    assert extract_cells.renamed(reordered, "sky130_fd_sc_hd__inv_1", INVERTER_PINS) == text
    assert text.splitlines()[-3:] == ["C0 A Y 0.0468f", "C1 VPB Y 0.011f", ".ends sky130_fd_sc_hd__inv_1_extracted"]


def test_renamed_cell_with_other_pin_order_fails():
    with pytest.raises(extract_cells.ExtractError):
        extract_cells.renamed(EXTRACTED_INVERTER, "sky130_fd_sc_hd__inv_1", ["Y", *INVERTER_PINS[:-1]])


@pytest.mark.parametrize("garbled", [
    EXTRACTED_INVERTER.replace("inv_1 A", "inv_2 A"),
    "\n".join(line for line in EXTRACTED_INVERTER.splitlines() if not line.startswith("X")),
    "",
])
def test_garbled_extraction_fails(garbled):
    with pytest.raises(extract_cells.ExtractError):
        extract_cells.renamed(garbled, "sky130_fd_sc_hd__inv_1", INVERTER_PINS)


def test_magic_script_extracts_junctions_of_every_cell():
    script = extract_cells.magic_script(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"], "/pdk", "/work")
    assert script.count("extract all") == 2
    assert "load /pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__buf_2.mag" in script
    assert "ext2spice cthresh 0" in script and script.endswith("quit -noprompt\n")


# ----------------------------------------------------------------------------
# Controller netlist on extracted cells
# ----------------------------------------------------------------------------

MODULE = """\
module tiny(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(y)
  );
endmodule
"""


def test_controller_instances_extracted_cells(tmp_path):
    library = tmp_path / "cells_extracted.spice"
    library.write_text(extract_cells.renamed(EXTRACTED_INVERTER, "sky130_fd_sc_hd__inv_1", INVERTER_PINS) + "\n")
    pins, suffix, text = netlist_to_spice.read_extracted_cells(library)
    assert pins == {"sky130_fd_sc_hd__inv_1": INVERTER_PINS} and suffix == "_extracted"
    module = netlist_to_spice.Parser(netlist_to_spice.tokenize(MODULE)).parse()["tiny"]
    netlist = netlist_to_spice.convert(module, pins, cell_suffix=suffix) + text
    assert "x_1_ a vss vss vdd vdd y sky130_fd_sc_hd__inv_1_extracted" in netlist
    assert ".subckt sky130_fd_sc_hd__inv_1_extracted A VGND VNB VPB VPWR Y" in netlist


def test_library_without_suffix_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(EXTRACTED_INVERTER)
    with pytest.raises(netlist_to_spice.NetlistError):
        netlist_to_spice.read_extracted_cells(library)
