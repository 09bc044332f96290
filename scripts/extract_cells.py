#!/usr/bin/env python3
# ============================================================================
# extract_cells.py
# sky130_fd_sc_hd cells extracted from the kit's layouts
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

import netlist_to_spice

SUFFIX = netlist_to_spice.EXTRACTED_SUFFIX
LAYOUTS = "sky130A/libs.ref/sky130_fd_sc_hd/mag"
MAGIC_START = "sky130A/libs.tech/magic/sky130A.magicrc"


class ExtractError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def used_cells(module):
    return sorted({instance.cell for instance in module.instances})


def magic_script(cells, pdk_root, folder):
    # Junction areas and perimeters and every coupling capacitor, however small
    lines = ["drc off", f"extract path {folder}", "ext2spice lvs", "ext2spice format ngspice",
             "ext2spice scale off", "ext2spice cthresh 0"]
    for cell in cells:
        lines += [f"load {pdk_root}/{LAYOUTS}/{cell}.mag", "select top cell", "extract all",
                  f"ext2spice -p {folder} -o {folder}/{cell}.spice"]
    return "\n".join(lines + ["quit -noprompt", ""])


def renamed(text, cell, kit_pins):
    """One extracted cell under its new name, checked against the kit's pin order."""
    body = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?m)^\.subckt {re.escape(cell)} (.*)$", body)
    if not match:
        raise ExtractError(f"no .subckt {cell} in its extraction")
    if match.group(1).split() != kit_pins:
        raise ExtractError(f"{cell} extracted with pins {match.group(1)}, the kit has {' '.join(kit_pins)}")
    devices = re.findall(r"(?m)^X\S+ .*\bsky130_fd_pr__\w+", body)
    if not devices:
        raise ExtractError(f"{cell} extracted with no transistor")
    # magic lists couplings it found empty as 0 farad
    lines = [line for line in body.splitlines()
             if line and not line.startswith("*") and not re.match(r"C\S+ \S+ \S+ 0$", line)]
    lines = [f".subckt {cell}{SUFFIX} {' '.join(kit_pins)}" if line.startswith(f".subckt {cell} ") else line
             for line in lines]

    # magic lists the couplings in no fixed order, so they are sorted and
    # renumbered to keep the netlist, and every figure, the same from build
    # to build
    couplings = sorted((sorted(line.split()[1:3]), line.split()[3]) for line in lines if re.match(r"C\S+ ", line))
    others = [line for line in lines if not re.match(r"C\S+ ", line)]
    couplings = [f"C{index} {first} {second} {value}" for index, ((first, second), value) in enumerate(couplings)]
    lines = others[:-1] + couplings + others[-1:]
    lines = [f".ends {cell}{SUFFIX}" if line.split() and line.split()[0] == ".ends" else line for line in lines]
    return "\n".join(lines)


def extract(cells, kit_pins, pdk_root, folder):
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(magic_script(cells, pdk_root, os.path.abspath(folder)))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk_root}/{MAGIC_START}", script],
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise ExtractError(f"magic exited with {done.returncode}, see {folder}/magic.log")
    parts = []
    for cell in cells:
        if cell not in kit_pins:
            raise ExtractError(f"{cell} is not in the kit's cell library")
        try:
            with open(os.path.join(folder, f"{cell}.spice")) as handle:
                parts.append(renamed(handle.read(), cell, kit_pins[cell]))
        except OSError:
            raise ExtractError(f"magic wrote no netlist for {cell}, see {folder}/magic.log")
    return parts


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the cells of a gate-level netlist from the kit's layouts.")
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE library to write")
    parser.add_argument("--work", required=True, help="folder for magic's files")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        cells = used_cells(netlist_to_spice.read_netlist(arguments.netlist))
        kit_pins = netlist_to_spice.read_cell_pins(os.path.join(pdk_root, netlist_to_spice.CELL_LIBRARY))
        parts = extract(cells, kit_pins, pdk_root, arguments.work)
    except (ExtractError, netlist_to_spice.NetlistError) as error:
        print(f"extract_cells: {error}", file=sys.stderr)
        return 1

    header = [f"* Generated by scripts/extract_cells.py from the kit's layouts of the cells of {arguments.netlist}.",
              "* Do not edit. Each cell is renamed with the suffix " + SUFFIX + " so that the kit's own",
              "* netlist, which has no junction areas, is not taken in its place.", ""]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(header) + "\n\n".join(parts) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
