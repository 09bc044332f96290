#!/usr/bin/env python3
# =============================================================================
# converter_deck.py
# ngspice decks of the whole converter for command benches
# =============================================================================

import os
import subprocess
import sys

import measure

RING_NODES = 17

FRAME = 10e-6
FIRST_EDGE_ZERO = 4.25e-6
INPUT_LEAD = 2e-6
CLOCK_PERIOD = 500e-9

PORTS = ("clk rst_n enable " + " ".join(f"phase{node}" for node in range(RING_NODES))
         + " sample run track " + " ".join(f"code{bit}" for bit in range(9))
         + " valid overflow " + " ".join(f"lap_a{bit}" for bit in range(5)) + " "
         + " ".join(f"lap_b{bit}" for bit in range(5)) + " vdd_ctrl 0")

PROBES = (["v(vdd_core)", "v(vin_source)", "v(xcore.vhold)", "v(sample)", "v(track)", "v(valid)", "v(overflow)"]
          + [f"v(code{bit})" for bit in range(9)]
          + [f"v(lap_a{bit})" for bit in range(5)] + [f"v(lap_b{bit})" for bit in range(5)]
          + [f"v(phase{node})" for node in range(RING_NODES)])

SUPPLY_PROBES = ["v(vdd_core)", "i(vcore)", "i(vctrl)", "v(sample)"]


def signoff_environment(program):
    """The environment of a signoff command bench, or None with a message if it is not one."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"{program}: {name} not set", file=sys.stderr)
            return None
    return os.environ


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def frame_edge(frame, edge):
    """Time of a numbered clock edge of a frame, counted from the first frame."""
    return FIRST_EDGE_ZERO + frame * FRAME + edge * CLOCK_PERIOD


def input_source(inputs):
    """Input held at each level from two microseconds before its frame."""
    points = [f"0 {inputs[0]:.6f}"]
    for index in range(1, len(inputs)):
        change = frame_edge(index, 0) - INPUT_LEAD
        points.append(f"{change:.9e} {inputs[index - 1]:.6f} {change + 10e-9:.9e} {inputs[index]:.6f}")
    return "vsource vin_source 0 pwl(" + " ".join(points) + ")"


def step_ceiling(windows, frequency):
    """Lines of an unconnected sine pair that bounds ngspice's step inside each window.

    The second sine starts at the window's end in antiphase, so the pair
    cancels from then on and leaves the step free outside the windows.
    """
    lines = []
    for index, (start, stop) in enumerate(windows):
        cycles = (stop - start) * frequency
        if stop <= start or abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"window {start:g} to {stop:g} s is not a whole number of {frequency:g} Hz cycles")
        lines += [
            f"vceiling{index}a ceiling{index}a 0 sin(0 1 {frequency:.6e} {start:.9e} 0 0)",
            f"vceiling{index}b ceiling{index}b ceiling{index}a sin(0 1 {frequency:.6e} {stop:.9e} 0 180)",
            f"cceiling{index} ceiling{index}b 0 1p",
        ]
    return lines


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def controller_lines(kind, root):
    """The controller as Icarus RTL through d_cosim, or as its standard-cell netlist."""
    if kind == "icarus":
        text = open(os.path.join(root, "benches/controller_icarus.spice")).read().replace("$ROOT", root)
        return [text, f"xcontroller {PORTS} miyrin_ctrl_icarus"]
    if kind == "gates":
        # observed outputs carry one standard-cell input each
        loads = [f"c{name} {name} 0 2f" for name in [f"code{bit}" for bit in range(9)] + ["valid", "overflow"]]
        return [f"xcontroller {PORTS} miyrin_ctrl_gates"] + loads
    raise ValueError(f"no controller of kind {kind}")


def deck(title, inputs, environment, root, controller, stop, extra=(), supply_file=None):
    """A whole-converter run over the inputs, one a frame, writing converter.dat."""
    lines = [
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {root}/analog/miyrin_core.spice",
        f".include {root}/benches/frame.spice",
        *controller_lines(controller, root),
        input_source(inputs),
        *extra,
        ".control",
        "save " + " ".join(dict.fromkeys(PROBES + (SUPPLY_PROBES if supply_file else []))),
        f"tran 20n {stop:.9e}",
        "rusage time totiter tranpoints accept rejected trantime",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # Supply currents keep every time point, so that the frame's charge is exact.
    if supply_file:
        lines.append(f"wrdata {supply_file} " + " ".join(SUPPLY_PROBES))
    lines += ["linearize", "wrdata converter.dat " + " ".join(PROBES), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    """Run one deck alone on one thread in its own folder, and read its waveforms."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    waveform = os.path.join(folder, "converter.dat")
    if result.returncode != 0 or not os.path.exists(waveform):
        raise measure.MeasureError(f"ngspice failed in {folder}")
    return measure.read_table(waveform)
