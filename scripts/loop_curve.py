#!/usr/bin/env python3
# =============================================================================
# loop_curve.py
# Ring lap curve, node and hold capacitance runs
# =============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

import numpy as np

# -----------------------------------------------------------------------------
# Converter and corners
# -----------------------------------------------------------------------------

RING_NODES = 17
STATES = 2 * RING_NODES
WINDOW = 500e-9

LOW, HIGH = 0.5, 1.3
INPUTS = [round(LOW + 0.1 * index, 2) for index in range(9)]
FIT_DEGREE = 5
SINE_POINTS = 4096
SINE_LEVEL_DBFS = -1.0
HARMONIC_FLOOR_DBC = -300.0

ANALOG_FILES = ["delay_element.spice", "delay_loop.spice", "phase_latches.spice",
                "sample_hold.spice", "miyrin_core.spice"]


LIMITS_FILE = os.path.join("signoff", "miyrin.limits.toml")
LIBRARY = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temperature: float
    resistor: str
    capacitor: str


def read_corners(path):
    """Corners of the specification, with their passive corners, from its limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoopCurveError(f"cannot read corners from {path}: {error}")
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise LoopCurveError(f"{path}: corner {entry.get('name', '?')} is incomplete: {error}")
    if not corners:
        raise LoopCurveError(f"{path}: no corners")
    return corners


def library_section(path, name):
    """The cards of one section of the kit's model library, with the sections it calls written out."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise LoopCurveError(f"cannot read {path}: {error.strerror}")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise LoopCurveError(f"{path} has no section {name}")
    folder = os.path.dirname(path)
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += library_section(os.path.join(folder, words[1]), words[2])
        elif line.startswith(".include "):
            lines.append(f".include {os.path.join(folder, words[1])}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def model_lines(setting, pdk):
    """The kit's transistor section with the corner's resistor and capacitor corner put in."""
    lines = library_section(os.path.join(pdk, LIBRARY), setting.process)
    for part, chosen in (("res", setting.resistor), ("cap", setting.capacitor)):
        if chosen == "nom":
            continue
        wanted = f"parameters_{part}_nom.spice"
        if sum(wanted in line for line in lines) != 1:
            raise LoopCurveError(f"section {setting.process} does not include {wanted} once")
        lines = [line.replace(wanted, f"parameters_{part}_{chosen}.spice") for line in lines]
    if (setting.resistor, setting.capacitor) != ("nom", "nom"):
        # The kit pairs its passive corners with typical transistors only, so
        # the resistor and capacitor corner files of the section are swapped.
        named = f"res_{setting.resistor}__cap_{setting.capacitor}".replace("nom", "typical")
        lines = [line.replace("res_typical__cap_typical", named) for line in lines]
    return lines


CORNERS = read_corners(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), LIMITS_FILE))

# First guess of the lap period at tt, from earlier runs of this script, and
# how much slower each corner is. A run too short for the laps needed is
# repeated with a stop time taken from the laps it did show.
TT_LAP_GUESS = ([0.5, 0.9, 1.3], [175e-9, 94e-9, 64e-9])
CORNER_SLOWDOWN = {"tt": 1.0, "ss_cold": 1.7, "ss_hot": 1.35, "ff_cold": 0.69}

# -----------------------------------------------------------------------------
# Simulation settings
# -----------------------------------------------------------------------------

MAX_JOBS = 4
LAUNCH = 1e-9
CURVE_STEP = 100e-12
SKIPPED_CROSSINGS = 1
MINIMUM_PERIODS = 3
TARGET_LAPS = 6.0
PERIOD_SPREAD = 0.01
RETRIES = 2

# Part of each node's load sits behind series resistance (the latch pass gate,
# the conducting switch of a low element, the long starving channel), so
# Im(Y)/omega falls from about 100 MHz up and moves by 15 to 40 % between 5
# and 20 GHz. The figure is taken on the flat low-frequency plateau, which
# holds every charge a slow change moves, and the 5 to 20 GHz figure is shown
# beside it.
AC_SWEEP = "ac dec 10 1meg 20g"
AC_BAND = (1e6, 10e6)
AC_HIGH_BAND = (5e9, 20e9)
AC_FLATNESS = 0.02

LOCK_FREQUENCY = 0.2e9
LOCK_CURRENT = 2e-6
LOCK_STEP = 25e-12
LOCK_LAPS = 2
LOCK_STATIC_START = 20e-9
LOCK_STATIC_SPAN = 100e-9
LOCK_GRID = 2e-12
HOLD_INPUTS = [0.5, 0.9, 1.3]

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class LoopCurveError(Exception):
    pass


# -----------------------------------------------------------------------------
# Tables from ngspice
# -----------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise LoopCurveError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise LoopCurveError(f"{path}: no data rows")
    if len(lines[0]) != columns:
        raise LoopCurveError(f"{path}: header has {len(lines[0])} columns, expected {columns}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != columns:
            raise LoopCurveError(f"{path}:{number}: {len(words)} values for {columns} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopCurveError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise LoopCurveError(f"{path}:{number}: value not finite")
        rows.append(values)
    return np.array(rows)


def read_echo(path, name):
    """Value of an `echo "name value"` line in an ngspice log."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise LoopCurveError(f"cannot read {path}: {error.strerror}")
    found = re.findall(rf"^{re.escape(name)}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise LoopCurveError(f"{path}: {len(found)} lines for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise LoopCurveError(f"{path}: {name} is not a number")
    if not math.isfinite(value):
        raise LoopCurveError(f"{path}: {name} is not finite")
    return value


# -----------------------------------------------------------------------------
# Lap period and code
# -----------------------------------------------------------------------------

def rising_crossings(times, values, level):
    times, values = np.asarray(times, float), np.asarray(values, float)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def lap_period(times, values, vdd):
    """Mean lap from n8 rising at vdd/2, with the launch lap left out."""
    values = np.asarray(values, float)
    if values.min() > 0.1 * vdd or values.max() < 0.9 * vdd:
        raise LoopCurveError("ring node does not swing rail to rail")
    crossings = rising_crossings(times, values, vdd / 2)[SKIPPED_CROSSINGS:]
    if len(crossings) < MINIMUM_PERIODS + 1:
        raise LoopCurveError(f"{len(crossings)} rising crossings after the first lap, "
                             f"{MINIMUM_PERIODS + 1} needed")
    laps = np.diff(crossings)
    mean = (crossings[-1] - crossings[0]) / len(laps)
    if np.max(np.abs(laps - mean)) > PERIOD_SPREAD * mean:
        raise LoopCurveError(f"laps spread by more than {PERIOD_SPREAD:.0%} of their mean")
    return mean


def code_from_period(period):
    if not period > 0:
        raise LoopCurveError(f"lap period {period} is not positive")
    return STATES * WINDOW / period


# -----------------------------------------------------------------------------
# Curve figures
# -----------------------------------------------------------------------------

def fit_curve(inputs, codes):
    if len(inputs) != len(codes) or len(inputs) <= FIT_DEGREE:
        raise LoopCurveError(f"{len(codes)} points cannot carry a degree {FIT_DEGREE} fit")
    return np.polynomial.Polynomial.fit(inputs, codes, FIT_DEGREE)


def sine_amplitude():
    return (HIGH - LOW) / 2 * 10 ** (SINE_LEVEL_DBFS / 20)


def sine_harmonics(curve, points=SINE_POINTS):
    """Second and third harmonics and THD in dBc of a sine through the curve."""
    centre = (LOW + HIGH) / 2
    phase = 2 * np.pi * np.arange(points) / points
    codes = curve(centre + sine_amplitude() * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(codes))
    fundamental = spectrum[1]
    if not fundamental > 0:
        raise LoopCurveError("the curve has no fundamental")
    relative = spectrum[2:-1] / fundamental

    def dbc(power):
        return max(10 * math.log10(power) if power > 0 else -math.inf, HARMONIC_FLOOR_DBC)

    return {
        "second": dbc(relative[0] ** 2),
        "third": dbc(relative[1] ** 2),
        "thd": dbc(float(np.sum(relative ** 2))),
    }


def endpoint_deviation(inputs, codes):
    """Largest signed departure from the line through the end points."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    line = codes[0] + (codes[-1] - codes[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    deviation = codes - line
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), float(inputs[worst])


# -----------------------------------------------------------------------------
# Capacitance figures
# -----------------------------------------------------------------------------

def capacitance(frequency, real, imaginary):
    """C = Im(Y)/omega for a 1 A AC current into the node."""
    voltage = np.asarray(real, float) + 1j * np.asarray(imaginary, float)
    if np.any(voltage == 0):
        raise LoopCurveError("node voltage is zero, the probe is not connected")
    return (1 / voltage).imag / (2 * np.pi * np.asarray(frequency, float))


def band_value(frequency, values, band, flatness=None):
    """Mean over a band, and its spread as a fraction of the mean."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 2:
        raise LoopCurveError(f"fewer than two points between {band[0]:.3g} and {band[1]:.3g} Hz")
    chosen = values[inside]
    mean = float(np.mean(chosen))
    if not mean > 0:
        raise LoopCurveError("admittance is not capacitive in the band")
    spread = float((np.max(chosen) - np.min(chosen)) / mean)
    if flatness is not None and spread > flatness:
        raise LoopCurveError(f"capacitance moves by {spread:.1%} between {band[0]:.3g} and {band[1]:.3g} Hz")
    return mean, spread


def lock_in(times, response, frequency):
    """Phasor of a response to a sine current, referred to that sine."""
    times, response = np.asarray(times, float), np.asarray(response, float)
    span = times[-1] - times[0]
    cycles = span * frequency
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise LoopCurveError(f"lock-in window holds {cycles:.4f} cycles, not a whole number")
    angle = 2 * np.pi * frequency * times
    in_phase = 2 / span * np.trapezoid(response * np.sin(angle), times)
    quadrature = 2 / span * np.trapezoid(response * np.cos(angle), times)
    return in_phase + 1j * quadrature


def lock_in_capacitance(times, response, frequency, current):
    voltage = lock_in(times, response, frequency)
    if voltage == 0:
        raise LoopCurveError("no response at the lock-in frequency")
    return (current / voltage).imag / (2 * np.pi * frequency)


# -----------------------------------------------------------------------------
# Scratch netlists
# -----------------------------------------------------------------------------

def edit(text, pattern, replacement, expected=1):
    result, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
    if count != expected:
        raise LoopCurveError(f"netlist edit /{pattern}/ matched {count} times, expected {expected}")
    return result


# The drawn loop's extraction, when given, stands in for the element and
# loop schematics. It is flat, so edits inside the loop cannot apply to it.
extracted_loop = None


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise LoopCurveError(f"cannot read {path}: {error.strerror}")


def write_netlists(root, folder, edits=()):
    """Copies of the analog netlists, edited, in a run folder."""
    target = os.path.join(folder, "analog")
    os.makedirs(target, exist_ok=True)
    texts = {name: read_text(os.path.join(root, "analog", name)) for name in ANALOG_FILES}
    if extracted_loop:
        texts["delay_loop.spice"] = read_text(extracted_loop)
        texts["delay_element.spice"] = "* delay_element is flattened into the extracted loop\n"
    for name, pattern, replacement, expected in edits:
        texts[name] = edit(texts[name], pattern, replacement, expected)
    for name, text in texts.items():
        with open(os.path.join(target, name), "w", encoding="utf-8") as handle:
            handle.write(text)
    return [os.path.join(target, name) for name in ANALOG_FILES]


def level_net(node):
    return "vdd" if node % 2 == 0 else "vss"


def remove_gates(node):
    return ("delay_loop.spice", rf"^(xelement{node + 1}\s+)n{node}\b", rf"\g<1>{level_net(node)}", 1)


def remove_latch(node):
    return ("phase_latches.spice", rf"^(XL{node}\s+)n{node}\b", rf"\g<1>{level_net(node)}", 1)


def remove_wire(net):
    return ("miyrin_core.spice", rf"^c{net}\s.*$", "* load removed", 1)


REMOVE_HOLD = ("sample_hold.spice", r"^XCH[12]\s.*$", "* hold unit removed", 2)
REMOVE_LOOP = ("miyrin_core.spice", r"^(xloop\s+start\s+)vhold\b", r"\g<1>vin", 1)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def deck(title, corner, netlists, vin, run, body, control):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    setting = CORNERS[corner]
    lines = [title, *model_lines(setting, pdk)]
    lines += [f".include {path}" for path in netlists]
    phases = " ".join(f"phase{node}" for node in range(RING_NODES))
    if run:
        run_source = f"pwl(0 0 {LAUNCH:.3e} 0 {LAUNCH + 0.1e-9:.3e} {setting.vdd})"
    else:
        run_source = "0"
    lines += [
        f".temp {setting.temperature}",
        "",
        "* supplies and controls",
        f"vdd     vdd    0 {setting.vdd}",
        f"vin     vin    0 {vin}",
        f"vsample sample 0 {setting.vdd}",
        f"vtrack  track  0 {setting.vdd}",
        f"vrun    run    0 {run_source}",
        "",
        "* converter core",
        f"xcore vin sample run track {phases} vdd 0 miyrin_core",
        *body,
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def curve_deck(corner, netlists, vin, stop):
    control = [
        "save v(xcore.n8)",
        f"tran {CURVE_STEP:.3e} {stop:.4e} 0 {CURVE_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ring.dat v(xcore.n8)",
    ]
    return deck(f"Miyrin free-running ring at {vin} V, {corner}", corner, netlists, vin, True, [], control)


def ac_deck(corner, netlists, vin, node):
    body = ["", "* AC probe", f"iprobe 0 {node} dc 0 ac 1"]
    control = [
        "op",
        f"let level = v({node})",
        'echo "level $&level"',
        AC_SWEEP,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata admittance.dat v({node})",
    ]
    return deck(f"Miyrin admittance of {node}", corner, netlists, vin, False, body, control)


def lock_deck(corner, netlists, vin, run, sign, stop):
    current = sign * LOCK_CURRENT
    body = ["", "* lock-in probe", f"iprobe 0 xcore.vhold sin(0 {current:.3e} {LOCK_FREQUENCY:.4e})"]
    control = [
        "save v(xcore.vhold) v(xcore.n8)",
        f"tran {LOCK_STEP:.3e} {stop:.4e} 0 {LOCK_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lock.dat v(xcore.vhold) v(xcore.n8)",
    ]
    mode = "running" if run else "static"
    return deck(f"Miyrin hold node lock-in at {vin} V, {mode}", corner, netlists, vin, run, body, control)


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def simulate(folder, text, output):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w", encoding="utf-8") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    result_path = os.path.join(folder, output)
    if os.path.exists(result_path):
        os.remove(result_path)
    with open(os.path.join(folder, "deck.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise LoopCurveError(f"ngspice returned {result.returncode} in {folder}")
    if not os.path.exists(result_path):
        raise LoopCurveError(f"ngspice wrote no {output} in {folder}")
    return result_path


def parallel(tasks, jobs):
    with concurrent.futures.ThreadPoolExecutor(min(jobs, MAX_JOBS)) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def lap_guess(corner, vin):
    return float(np.interp(vin, *TT_LAP_GUESS)) * CORNER_SLOWDOWN.get(corner, 1.0)


def stop_for(laps, lap):
    return LAUNCH + laps * lap


# -----------------------------------------------------------------------------
# Lap curve
# -----------------------------------------------------------------------------

def measure_lap(folder, corner, netlists, vin):
    vdd = CORNERS[corner].vdd
    lap = lap_guess(corner, vin)
    for attempt in range(RETRIES + 1):
        stop = stop_for(TARGET_LAPS, lap)
        path = simulate(folder, curve_deck(corner, netlists, vin, stop), "ring.dat")
        table = read_table(path, 2)
        try:
            return lap_period(table[:, 0], table[:, 1], vdd), stop
        except LoopCurveError:
            if attempt == RETRIES:
                raise
        crossings = rising_crossings(table[:, 0], table[:, 1], vdd / 2)
        lap = float(np.mean(np.diff(crossings))) if len(crossings) >= 2 else 2 * lap
    raise LoopCurveError(f"{folder}: no lap period")


TABLE_HEADER = ("# Generated by scripts/loop_curve.py --table (make loop-curve), {source}, "
                "free-running; code = 34 * 500 ns / lap period")


def read_curve_table(path):
    """Codes by corner from a curve table, empty if the file is not there."""
    if not os.path.exists(path):
        return {}
    with open(path, encoding="utf-8") as handle:
        rows = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",")[0] != "input_v":
        raise LoopCurveError(f"{path}: no header row starting with input_v")
    names = rows[0].split(",")[1:]
    table = {name: [] for name in names}
    inputs = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split(",")
        if len(words) != len(names) + 1:
            raise LoopCurveError(f"{path}: row {number} has {len(words)} values for {len(names) + 1} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopCurveError(f"{path}: row {number} is not numbers")
        inputs.append(values[0])
        for name, value in zip(names, values[1:]):
            table[name].append(value)
    if inputs != INPUTS:
        raise LoopCurveError(f"{path}: inputs {inputs} are not {INPUTS}")
    return table


def write_curve_column(path, corner, codes, source):
    """Puts one corner's codes into the curve table, keeping the other corners."""
    if len(codes) != len(INPUTS):
        raise LoopCurveError(f"{len(codes)} codes for {len(INPUTS)} inputs")
    table = read_curve_table(path)
    table[corner] = list(codes)
    names = [name for name in CORNERS if name in table] + sorted(name for name in table if name not in CORNERS)
    lines = [TABLE_HEADER.format(source=source), ",".join(["input_v"] + names)]
    for index, vin in enumerate(INPUTS):
        lines.append(",".join([f"{vin:g}"] + [f"{table[name][index]:.2f}" for name in names]))
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def lap_curve(run_folder, corner, root, jobs, table=None):
    base = os.path.join(run_folder, f"curve_{corner}")
    netlists = write_netlists(root, base)
    tasks = [lambda vin=vin: measure_lap(os.path.join(base, f"vin_{vin:.2f}"), corner, netlists, vin)
             for vin in INPUTS]
    results = parallel(tasks, jobs)
    periods = [period for period, _ in results]
    codes = [code_from_period(period) for period in periods]

    print(f"Lap curve, {corner}")
    print(f"  {'input (V)':>9}  {'lap (ns)':>9}  {'code':>8}  {'fit error':>9}")
    curve = fit_curve(INPUTS, codes)
    for vin, period, code in zip(INPUTS, periods, codes):
        print(f"  {vin:9.2f}  {period * 1e9:9.3f}  {code:8.2f}  {curve(vin) - code:9.3f}")

    if table:
        source = "extracted delay loop" if extracted_loop else "schematic delay loop"
        write_curve_column(table, corner, codes, source)

    harmonics = sine_harmonics(curve)
    deviation, at_input = endpoint_deviation(INPUTS, codes)
    dense = np.linspace(LOW, HIGH, 801)
    fit_deviation, fit_input = endpoint_deviation(dense, curve(dense))
    gain = (codes[-1] - codes[0]) / (HIGH - LOW)
    print(f"  gain                  {gain:8.2f} codes/V")
    print(f"  second harmonic       {harmonics['second']:8.2f} dBc")
    print(f"  third harmonic        {harmonics['third']:8.2f} dBc")
    print(f"  THD                   {harmonics['thd']:8.2f} dBc")
    print(f"  end-point deviation   {deviation:8.2f} codes at {at_input:.2f} V (simulated points)")
    print(f"  end-point deviation   {fit_deviation:8.2f} codes at {fit_input:.3f} V (fitted curve)")
    print()


# -----------------------------------------------------------------------------
# Node capacitance
# -----------------------------------------------------------------------------

def measure_admittance(folder, corner, netlists, vin, node, expected_level=None):
    path = simulate(folder, ac_deck(corner, netlists, vin, node), "admittance.dat")
    if expected_level is not None:
        level = read_echo(os.path.join(folder, "deck.log"), "level")
        vdd = CORNERS[corner].vdd
        if abs(level - expected_level * vdd) > 0.1 * vdd:
            raise LoopCurveError(f"{node} sits at {level:.3f} V in the static state, not {expected_level * vdd} V")
    table = read_table(path, 3)
    frequency = table[:, 0]
    values = capacitance(frequency, table[:, 1], table[:, 2])
    low, _ = band_value(frequency, values, AC_BAND, AC_FLATNESS)
    high, high_spread = band_value(frequency, values, AC_HIGH_BAND)
    at_lock = float(np.interp(np.log(LOCK_FREQUENCY), np.log(frequency), values))
    return {"low": low, "high": high, "high_spread": high_spread, "at_lock": at_lock}


def band_text():
    return f"{AC_BAND[0] / 1e6:g} to {AC_BAND[1] / 1e6:g} MHz"


def node_capacitance(run_folder, corner, root, jobs):
    base = os.path.join(run_folder, f"node_cap_{corner}")
    vin = (LOW + HIGH) / 2
    cases = {}
    for node in (8, 7):
        pieces = {"full": []}
        if not extracted_loop:
            pieces.update({
                "no_gates": [remove_gates(node)],
                "no_latch": [remove_latch(node)],
                "own_only": [remove_gates(node), remove_latch(node)],
            })
        for name, edits in pieces.items():
            cases[(node, name)] = edits

    def task(key):
        node, name = key
        folder = os.path.join(base, f"n{node}_{name}")
        netlists = write_netlists(root, folder, cases[key])
        return measure_admittance(folder, corner, netlists, vin, f"xcore.n{node}", 1 - node % 2)

    keys = list(cases)
    results = dict(zip(keys, parallel([lambda key=key: task(key) for key in keys], jobs)))

    source = "extracted loop" if extracted_loop else "schematic"
    print(f"Ring node capacitance (fF), {corner}, {source}, loop static, vin {vin:.1f} V, {band_text()}")
    if extracted_loop:
        print(f"  {'node':<7}  {'total':>7}  {'5-20 GHz':>8}  {'spread':>6}")
    else:
        print(f"  {'node':<7}  {'total':>7}  {'gates':>7}  {'latch':>7}  {'own':>7}  {'rest':>7}"
              f"  {'5-20 GHz':>8}  {'spread':>6}")
    for node in (8, 7):
        full = results[(node, "full")]
        total = full["low"]
        state = "high" if node % 2 == 0 else "low"
        if extracted_loop:
            values = f"{total * 1e15:7.2f}"
        else:
            gates = total - results[(node, "no_gates")]["low"]
            latch = total - results[(node, "no_latch")]["low"]
            own = results[(node, "own_only")]["low"]
            rest = total - gates - latch - own
            values = "  ".join(f"{value * 1e15:7.2f}" for value in (total, gates, latch, own, rest))
        print(f"  n{node} {state:<4}  {values}  {full['high'] * 1e15:8.2f}  {full['high_spread']:6.1%}")
    print()


# -----------------------------------------------------------------------------
# Hold ratio
# -----------------------------------------------------------------------------

def lock_window(times, ring, vdd):
    """Whole lock-in cycles from the second n8 rise over LOCK_LAPS laps."""
    crossings = rising_crossings(times, ring, vdd / 2)[SKIPPED_CROSSINGS:]
    if len(crossings) < LOCK_LAPS + 1:
        raise LoopCurveError(f"{len(crossings)} rising crossings for a {LOCK_LAPS} lap window")
    start = crossings[0]
    cycles = math.floor((crossings[LOCK_LAPS] - start) * LOCK_FREQUENCY)
    return start, start + cycles / LOCK_FREQUENCY


def lock_waves(base, corner, root, vin, run):
    mode = "running" if run else "static"
    lap = lap_guess(corner, vin)
    stop = stop_for(LOCK_LAPS + 2.2, lap) if run else LOCK_STATIC_START + LOCK_STATIC_SPAN
    waves = []
    for sign in (1, -1):
        folder = os.path.join(base, f"lock_{vin:.2f}_{mode}_{'plus' if sign > 0 else 'minus'}")
        netlists = write_netlists(root, folder, [REMOVE_HOLD])
        waves.append((folder, corner, netlists, vin, run, sign, stop))
    return waves


def lock_result(corner, vin, run, tables):
    vdd = CORNERS[corner].vdd
    plus, minus = tables
    if run:
        start, end = lock_window(plus[:, 0], plus[:, 2], vdd)
    else:
        start = LOCK_STATIC_START
        end = start + math.floor(LOCK_STATIC_SPAN * LOCK_FREQUENCY) / LOCK_FREQUENCY
    grid = np.linspace(start, end, int(round((end - start) / LOCK_GRID)) + 1)
    difference = np.interp(grid, plus[:, 0], plus[:, 1]) - np.interp(grid, minus[:, 0], minus[:, 1])
    # The two runs carry opposite probe currents, so half their difference is
    # the probe response with the ring's own kick on vhold taken out.
    return lock_in_capacitance(grid, difference / 2, LOCK_FREQUENCY, LOCK_CURRENT)


def hold_ratio(run_folder, corner, root, jobs):
    base = os.path.join(run_folder, f"hold_ratio_{corner}")
    pieces = {
        "no_hold": [REMOVE_HOLD],
        "with_hold": [],
        "no_loop": [REMOVE_HOLD, REMOVE_LOOP],
        "no_wire": [REMOVE_HOLD, remove_wire("vhold")],
    }
    keys = [(vin, name) for vin in HOLD_INPUTS for name in pieces]

    def ac_task(key):
        vin, name = key
        folder = os.path.join(base, f"vin_{vin:.2f}_{name}")
        netlists = write_netlists(root, folder, pieces[name])
        return measure_admittance(folder, corner, netlists, vin, "xcore.vhold")

    lock_runs = []
    for vin in HOLD_INPUTS:
        for run in (False, True):
            lock_runs.append((vin, run, lock_waves(base, corner, root, vin, run)))

    def lock_task(wave):
        folder, corner_name, netlists, vin, run, sign, stop = wave
        path = simulate(folder, lock_deck(corner_name, netlists, vin, run, sign, stop), "lock.dat")
        return read_table(path, 3)

    ac_tasks = [lambda key=key: ac_task(key) for key in keys]
    lock_tasks = [lambda wave=wave: lock_task(wave) for _, _, waves in lock_runs for wave in waves]
    outcome = parallel(ac_tasks + lock_tasks, jobs)
    ac_results = dict(zip(keys, outcome[:len(keys)]))
    tables = outcome[len(keys):]

    locked = {}
    for index, (vin, run, _) in enumerate(lock_runs):
        locked[(vin, run)] = lock_result(corner, vin, run, tables[2 * index:2 * index + 2])

    print(f"Hold node capacitance (fF), {corner}, hold units removed, loop static, {band_text()}")
    print(f"  {'input (V)':>9}  {'total':>7}  {'starving':>8}  {'wire':>7}  {'switch':>7}"
          f"  {'hold (pF)':>9}  {'hold/total':>10}  {'hold/starving':>13}")
    for vin in HOLD_INPUTS:
        total = ac_results[(vin, "no_hold")]["low"]
        gates = total - ac_results[(vin, "no_loop")]["low"]
        wire = total - ac_results[(vin, "no_wire")]["low"]
        rest = total - gates - wire
        hold = ac_results[(vin, "with_hold")]["low"] - total
        print(f"  {vin:9.2f}  {total * 1e15:7.1f}  {gates * 1e15:8.1f}  {wire * 1e15:7.1f}  {rest * 1e15:7.1f}"
              f"  {hold * 1e12:9.3f}  {hold / total:10.1f}  {hold / gates:13.1f}")
    print()

    print(f"Hold node total against frequency and ring activity (fF), lock-in at {LOCK_FREQUENCY / 1e9:g} GHz")
    print(f"  {'input (V)':>9}  {'AC':>7}  {'static':>7}  {'running':>7}  {'running/static':>14}"
          f"  {'5-20 GHz':>8}  {'spread':>6}")
    for vin in HOLD_INPUTS:
        full = ac_results[(vin, "no_hold")]
        static, running = locked[(vin, False)], locked[(vin, True)]
        print(f"  {vin:9.2f}  {full['at_lock'] * 1e15:7.1f}  {static * 1e15:7.1f}  {running * 1e15:7.1f}"
              f"  {running / static:14.3f}  {full['high'] * 1e15:8.1f}  {full['high_spread']:6.1%}")
    print()


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Lap period and code against input through the free-running ring, "
                    "with the harmonics of a -1 dBFS sine through the fitted curve. "
                    "--node-cap and --hold-ratio run the AC capacitance measurements "
                    "instead, and --all runs all three.")
    parser.add_argument("run_folder", help="folder for decks, logs and waveforms")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--node-cap", action="store_true", help="capacitance of ring node n8 and n7, and its split")
    parser.add_argument("--hold-ratio", action="store_true",
                        help="capacitance on vhold without the hold units, and the hold ratio")
    parser.add_argument("--all", action="store_true", help="lap curve, node capacitance and hold ratio")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="extracted delay_loop netlist to run in place of the schematic")
    parser.add_argument("--table", metavar="CSV",
                        help="curve table to put this corner's codes into, for the datasheet plot")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"ngspice processes at once, at most {MAX_JOBS}")
    options = parser.parse_args(arguments)

    global extracted_loop
    extracted_loop = os.path.abspath(options.extracted) if options.extracted else None
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    run_folder = os.path.abspath(options.run_folder)
    os.makedirs(run_folder, exist_ok=True)
    curve = options.all or not (options.node_cap or options.hold_ratio)
    started = time.monotonic()
    try:
        if curve:
            lap_curve(run_folder, options.corner, root, options.jobs, options.table)
        if options.all or options.node_cap:
            node_capacitance(run_folder, options.corner, root, options.jobs)
        if options.all or options.hold_ratio:
            hold_ratio(run_folder, options.corner, root, options.jobs)
    except LoopCurveError as error:
        print(f"loop_curve: {error}", file=sys.stderr)
        return 1
    print(f"run time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
