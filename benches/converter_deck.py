#!/usr/bin/env python3
# =============================================================================
# converter_deck.py
# ngspice decks of the whole converter for command benches
# =============================================================================

import fcntl
import os
import subprocess
import sys
import tempfile
import time

import measure

RING_NODES = 17

FRAME = 10e-6
FIRST_EDGE_ZERO = 4.25e-6
INPUT_LEAD = 2e-6
CLOCK_PERIOD = 500e-9

PORTS = ("clk rst_n enable " + " ".join(f"phase{node}" for node in range(RING_NODES))
         + " sample run track ring_on " + " ".join(f"code{bit}" for bit in range(9))
         + " valid overflow " + " ".join(f"lap_a{bit}" for bit in range(5)) + " "
         + " ".join(f"lap_b{bit}" for bit in range(5)) + " vdd_ctrl 0")

PROBES = (["v(vdd_core)", "v(vin_source)", "v(xcore.vhold)", "v(sample)", "v(track)", "v(valid)", "v(overflow)"]
          + [f"v(code{bit})" for bit in range(9)]
          + [f"v(lap_a{bit})" for bit in range(5)] + [f"v(lap_b{bit})" for bit in range(5)]
          + [f"v(phase{node})" for node in range(RING_NODES)])

SUPPLY_PROBES = ["v(vdd_core)", "i(vcore)", "i(vctrl)", "v(sample)"]

ENABLE_ON = "venable enable 0 {vdd}"

# Frames on timed signals: the controller's edges 0 (sample), 5 (track and
# ring power), 6 (hold), 7 (run) and 8 (freeze), then run off and the next
# input, with the idle rest of the controller's frame left out. The latches
# stay powered, as they do while enable stays high.
RING_START = 100e-9
RING_FRAME = 5e-6
RING_EDGES = {
    "power":  2.5e-6,
    "hold":   3.0e-6,
    "run":    3.5e-6,
    "freeze": 4.0e-6,
    "stop":   4.3e-6,
    "input":  4.6e-6,
}
RING_EDGE_TIME = 100e-12

# Conversions as in use: a short first window from the operating point,
# long enough for every element's starved leg to have switched, then the
# ring stopped for as long as a frame stops it (edge 8 to edge 7 of the
# next frame) before the measured window
STOPPED_START = {
    "first_run":    1.0e-6,
    "first_window": 0.3e-6,
    "stopped":      9.5e-6,
}

NODE_PROBES = [f"v(xcore.n{node})" for node in range(RING_NODES)]

RING_PROBES = (["v(vdd_core)", "v(vin_source)", "v(xcore.vhold)", "v(sample)", "v(run)", "v(track)"]
               + [f"v(phase{node})" for node in range(RING_NODES)])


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


def ring_start(index):
    """Time of edge 0 of a frame on timed signals."""
    return RING_START + index * RING_FRAME


def pulses(name, node, spans, idle):
    """A source that leaves its idle level over each span, with controller-like edges.

    A span whose stop is None lasts to the end of the run.
    """
    busy = "0" if idle else "{vdd}"
    rest = "{vdd}" if idle else "0"
    points = [f"0 {rest}"]
    for start, stop in spans:
        if start <= 0:
            points = [f"0 {busy}"]
        else:
            points.append(f"{start:.9e} {rest} {start + RING_EDGE_TIME:.9e} {busy}")
        if stop is not None:
            points.append(f"{stop:.9e} {busy} {stop + RING_EDGE_TIME:.9e} {rest}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def ring_sources(inputs):
    """Input and frame sources of one conversion a frame, without the controller."""
    points = [f"0 {inputs[0]:.6f}"]
    for index in range(1, len(inputs)):
        change = ring_start(index - 1) + RING_EDGES["input"]
        points.append(f"{change:.9e} {inputs[index - 1]:.6f} {change + 10e-9:.9e} {inputs[index]:.6f}")
    frames = [ring_start(index) for index in range(len(inputs))]
    return [
        "vsource vin_source 0 pwl(" + " ".join(points) + ")",
        pulses("vsample", "sample_source", [(start, start + RING_EDGES["hold"]) for start in frames], False),
        pulses("vrun", "run_source", [(start + RING_EDGES["run"], start + RING_EDGES["stop"]) for start in frames],
               False),
        pulses("vtrack", "track_source", [(start + RING_EDGES["power"], start + RING_EDGES["freeze"])
                                          for start in frames], False),
        f"vring ring_on_source 0 {{vdd}}",
    ]


def stopped_start_sources(level):
    """Two frames at one input, the second started after a frame's stop.

    The first window runs the ring from its operating point and stops it. The
    second sample, run and freeze follow at the controller's edges, and track
    rises at edge 5, so the ring is unpowered from the first freeze to edge 5
    of the second frame as in a frame. The latches stay powered, as they do
    while enable stays high.
    """
    first_run = STOPPED_START["first_run"]
    first_freeze = first_run + STOPPED_START["first_window"]
    second_run = first_freeze + STOPPED_START["stopped"]
    edge_zero = second_run - 7 * CLOCK_PERIOD
    power = edge_zero + 5 * CLOCK_PERIOD
    sample = [(0.0, first_run - CLOCK_PERIOD), (edge_zero, edge_zero + 6 * CLOCK_PERIOD)]
    run = [(first_run, first_freeze + CLOCK_PERIOD), (second_run, None)]
    track = [(0.0, first_freeze), (power, second_run + CLOCK_PERIOD)]
    return [
        f"vsource vin_source 0 {level:.6f}",
        pulses("vsample", "sample_source", sample, False),
        pulses("vrun", "run_source", run, False),
        pulses("vtrack", "track_source", track, False),
        "vring ring_on_source 0 {vdd}",
    ]


def stopped_start_stop():
    """End of a stopped-start run: the second freeze and the latches' read delay."""
    return (STOPPED_START["first_run"] + STOPPED_START["first_window"] + STOPPED_START["stopped"]
            + CLOCK_PERIOD + measure.READ_DELAY + 20e-9)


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
    """The controller as Icarus RTL through d_cosim, or as its routed standard-cell netlist."""
    if kind == "icarus":
        text = open(os.path.join(root, "benches/controller_icarus.spice")).read().replace("$ROOT", root)
        return [text, f"xcontroller {PORTS} miyrin_ctrl_icarus"]
    if kind == "routed":
        # observed outputs carry one standard-cell input each
        loads = [f"c{name} {name} 0 2f" for name in [f"code{bit}" for bit in range(9)] + ["valid", "overflow"]]
        return [f"xcontroller {PORTS} miyrin_ctrl_routed"] + loads
    raise ValueError(f"no controller of kind {kind}")


def deck(title, inputs, environment, root, controller, stop, extra=(), supply_file=None, max_step=None,
         source=None, enable=ENABLE_ON):
    """A whole-converter run over the inputs, one a frame, writing converter.dat.

    A source line, when given, drives vin_source in place of the inputs.
    """
    limit = f" 0 {max_step:.9e}" if max_step else ""
    lines = [
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {root}/analog/miyrin_core.spice",
        f".include {root}/benches/frame.spice",
        *controller_lines(controller, root),
        enable,
        source or input_source(inputs),
        *extra,
        ".control",
        "save " + " ".join(dict.fromkeys(PROBES + (SUPPLY_PROBES if supply_file else []))),
        f"tran 20n {stop:.9e}{limit}",
        "rusage time totiter tranpoints accept rejected trantime",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # Supply currents keep every time point, so that the frame's charge is exact.
    if supply_file:
        lines.append(f"wrdata {supply_file} " + " ".join(SUPPLY_PROBES))
    lines += ["linearize", "wrdata converter.dat " + " ".join(PROBES), ".endc", ".end", ""]
    return "\n".join(lines)


def core_deck(title, includes, lines, control):
    """A deck around the converter core: its included files, its own lines and a control block."""
    return "\n".join([
        title,
        *(f".include {path}" for path in includes),
        *lines,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


# Device bypass skips the evaluation of devices whose terminal voltages have
# not moved, which most of the ring and its latches are at any instant. Run
# beside an equal deck, a mid run took a quarter to 30 percent less CPU time
# with it, and its fine code moved by 0.16 of a state at ff_cold. The
# conversions of the ramp, fine, mid and convert benches use it. The
# model's block runs and its mid conversion do not: with bypass the block
# runs at ff_cold agreed on one latch read only within 0.22 ns, against
# 0.42 ns without it, and the model's SNDR there moved from 34.18 to
# 33.26 dB (design notes, section 6.3).
BYPASS = ".option bypass=1"


def timed_deck(title, sources, previous, probes, stop, environment, root, options=()):
    """The converter core on timed frame signals, writing raw time points to converter.dat.

    The hold capacitor starts at the previous level, so the first sample
    phase settles it as the others do. options are further lines of the
    deck, such as BYPASS.
    """
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                f"{root}/analog/miyrin_core.spice", f"{root}/benches/ring_frame.spice"]
    control = [
        "save " + " ".join(probes),
        f"tran 20n {stop:.9e}",
        "rusage time totiter tranpoints accept rejected trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata converter.dat " + " ".join(probes),
    ]
    return core_deck(title, includes, [*sources, f".ic v(xcore.vhold)={previous:.6f}", *options], control)


def ring_deck(title, inputs, environment, root, previous):
    """Conversions on timed frame signals, one a frame, with device bypass."""
    stop = ring_start(len(inputs) - 1) + RING_EDGES["freeze"] + measure.READ_DELAY + 20e-9
    return timed_deck(title, ring_sources(inputs), previous, RING_PROBES, stop, environment, root, [BYPASS])


def stopped_start_deck(title, level, environment, root, probes=()):
    """One conversion started as in use, with the ring nodes and any further probes saved."""
    return timed_deck(title, stopped_start_sources(level), level, RING_PROBES + NODE_PROBES + list(probes),
                      stopped_start_stop(), environment, root)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Several benches run decks side by side, and the whole run starts several
# benches at once, so at times twenty runs shared eight cores. On the CI
# machine copies of one deck took about the same CPU time each with up to
# twelve at once on eight cores, and 40 percent more with sixteen (design
# notes, section 6.3). A bench's deck therefore starts only while fewer
# ngspice runs than the cores and a quarter are under way on the machine.
# signoff's own deck runs count too, though they never wait. The gate sets
# only when a deck starts, never what it computes.
DECK_LIMIT = max(1, (os.cpu_count() or 1) * 5 // 4)
GATE_FILE = os.path.join(tempfile.gettempdir(), "miyrin-deck-gate.lock")
GATE_POLL = 0.5


def running_decks(proc="/proc"):
    """Number of ngspice processes running on the machine."""
    count = 0
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            with open(os.path.join(proc, entry, "comm")) as handle:
                name = handle.read().strip()
        except OSError:
            continue
        if name == "ngspice":
            count += 1
    return count


def start_when_free(start, limit=None, count=running_decks, wait=time.sleep):
    """Call start() once fewer than limit decks run, one caller at a time.

    The gate is held until start() returns, so that the new run is counted
    before the next caller looks.
    """
    limit = DECK_LIMIT if limit is None else limit
    with open(GATE_FILE, "a") as gate:
        fcntl.flock(gate, fcntl.LOCK_EX)
        try:
            while count() >= limit:
                wait(GATE_POLL)
            return start()
        finally:
            fcntl.flock(gate, fcntl.LOCK_UN)


def run_ngspice(folder, deck, output):
    """Run ngspice on a deck in its folder, on one thread, once the gate lets it start."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    process = start_when_free(lambda: subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                                       stderr=subprocess.STDOUT, text=True))
    text, _ = process.communicate()
    return process.returncode, text


def simulate(folder, text):
    """Run one deck alone on one thread in its own folder, and read its waveforms."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        returncode, _ = run_ngspice(folder, "run.sp", log)
    waveform = os.path.join(folder, "converter.dat")
    if returncode != 0 or not os.path.exists(waveform):
        raise measure.MeasureError(f"ngspice failed in {folder}")
    return measure.read_table(waveform)
