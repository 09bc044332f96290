#!/usr/bin/env python3
# =============================================================================
# loop_curve.py
# Ring node and hold capacitance runs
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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import converter_deck  # noqa: E402

# -----------------------------------------------------------------------------
# Converter and corners
# -----------------------------------------------------------------------------

RING_NODES = converter_deck.RING_NODES
LOW, HIGH = 0.5, 1.3

ANALOG_FILES = ["delay_element.spice", "delay_loop.spice", "phase_latches.spice",
                "sample_hold.spice", "miyrin_core.spice"]


class LoopCurveError(Exception):
    pass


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


CORNERS = read_corners(os.path.join(ROOT, LIMITS_FILE))

# Rough lap period at tt, and how much slower each corner is, to size the
# running lock-in runs. A run that shows too few laps fails in lock_window.
TT_LAP_GUESS = ([0.5, 0.9, 1.3], [175e-9, 94e-9, 64e-9])
CORNER_SLOWDOWN = {"tt": 1.0, "ss_cold": 1.7, "ss_hot": 1.35, "ff_cold": 0.69}

# -----------------------------------------------------------------------------
# Simulation settings
# -----------------------------------------------------------------------------

MAX_JOBS = 4
LAUNCH = 1e-9
SKIPPED_CROSSINGS = 1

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
# Ring crossings
# -----------------------------------------------------------------------------

def rising_crossings(times, values, level):
    times, values = np.asarray(times, float), np.asarray(values, float)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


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


def write_netlists(root, folder, corner, edits=()):
    """The corner's model cards and copies of the analog netlists, edited, in a run folder."""
    target = os.path.join(folder, "analog")
    os.makedirs(target, exist_ok=True)
    # The model cards go in a file of their own, so that the shared deck
    # writer includes them ahead of the netlists as it does a bench's header.
    models = os.path.join(target, "models.spice")
    with open(models, "w", encoding="utf-8") as handle:
        handle.write("\n".join(model_lines(CORNERS[corner], os.environ.get("PDK_ROOT", "/opt/pdk"))) + "\n")

    texts = {name: read_text(os.path.join(root, "analog", name)) for name in ANALOG_FILES}
    if extracted_loop:
        texts["delay_loop.spice"] = read_text(extracted_loop)
        texts["delay_element.spice"] = "* delay_element is flattened into the extracted loop\n"
    for name, pattern, replacement, expected in edits:
        texts[name] = edit(texts[name], pattern, replacement, expected)
    for name, text in texts.items():
        with open(os.path.join(target, name), "w", encoding="utf-8") as handle:
            handle.write(text)
    return [models] + [os.path.join(target, name) for name in ANALOG_FILES]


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

CONTROL_START = ["set num_threads=1", "set rndseed=1"]


def core_lines(corner, vin, run, probe):
    """Supplies, controls and the converter core with a probe, the ring launched when run is set."""
    setting = CORNERS[corner]
    phases = " ".join(f"phase{node}" for node in range(RING_NODES))
    if run:
        run_source = f"pwl(0 0 {LAUNCH:.3e} 0 {LAUNCH + 0.1e-9:.3e} {setting.vdd})"
    else:
        run_source = "0"
    return [
        f".temp {setting.temperature}",
        "",
        "* supplies and controls",
        f"vdd     vdd    0 {setting.vdd}",
        f"vin     vin    0 {vin}",
        f"vsample sample 0 {setting.vdd}",
        f"vtrack  track  0 {setting.vdd}",
        f"vring   ring_on 0 {setting.vdd}",
        f"vrun    run    0 {run_source}",
        "",
        "* converter core",
        f"xcore vin sample run track ring_on {phases} vdd 0 miyrin_core",
        *probe,
        "",
    ]


def ac_deck(corner, includes, vin, node):
    probe = ["", "* AC probe", f"iprobe 0 {node} dc 0 ac 1"]
    control = [
        *CONTROL_START,
        "op",
        f"let level = v({node})",
        'echo "level $&level"',
        AC_SWEEP,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata admittance.dat v({node})",
    ]
    return converter_deck.core_deck(f"Miyrin admittance of {node}", includes,
                                    core_lines(corner, vin, False, probe), control)


def lock_deck(corner, includes, vin, run, sign, stop):
    current = sign * LOCK_CURRENT
    probe = ["", "* lock-in probe", f"iprobe 0 xcore.vhold sin(0 {current:.3e} {LOCK_FREQUENCY:.4e})"]
    control = [
        *CONTROL_START,
        "save v(xcore.vhold) v(xcore.n8)",
        f"tran {LOCK_STEP:.3e} {stop:.4e} 0 {LOCK_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lock.dat v(xcore.vhold) v(xcore.n8)",
    ]
    mode = "running" if run else "static"
    return converter_deck.core_deck(f"Miyrin hold node lock-in at {vin} V, {mode}", includes,
                                    core_lines(corner, vin, run, probe), control)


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
# Node capacitance
# -----------------------------------------------------------------------------

def measure_admittance(folder, corner, includes, vin, node, expected_level=None):
    path = simulate(folder, ac_deck(corner, includes, vin, node), "admittance.dat")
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
        includes = write_netlists(root, folder, corner, cases[key])
        return measure_admittance(folder, corner, includes, vin, f"xcore.n{node}", 1 - node % 2)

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
        includes = write_netlists(root, folder, corner, [REMOVE_HOLD])
        waves.append((folder, corner, includes, vin, run, sign, stop))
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
        includes = write_netlists(root, folder, corner, pieces[name])
        return measure_admittance(folder, corner, includes, vin, "xcore.vhold")

    lock_runs = []
    for vin in HOLD_INPUTS:
        for run in (False, True):
            lock_runs.append((vin, run, lock_waves(base, corner, root, vin, run)))

    def lock_task(wave):
        folder, corner_name, includes, vin, run, sign, stop = wave
        path = simulate(folder, lock_deck(corner_name, includes, vin, run, sign, stop), "lock.dat")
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
        description="Capacitance of the ring nodes and of the hold node, from AC and lock-in runs "
                    "of the converter core.")
    parser.add_argument("run_folder", help="folder for decks, logs and waveforms")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--node-cap", action="store_true", help="capacitance of ring node n8 and n7, and its split")
    parser.add_argument("--hold-ratio", action="store_true",
                        help="capacitance on vhold without the hold units, and the hold ratio")
    parser.add_argument("--all", action="store_true", help="node capacitance and hold ratio")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="extracted delay_loop netlist to run in place of the schematic")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"ngspice processes at once, at most {MAX_JOBS}")
    options = parser.parse_args(arguments)
    if not (options.all or options.node_cap or options.hold_ratio):
        parser.error("choose --node-cap, --hold-ratio or --all")

    global extracted_loop
    extracted_loop = os.path.abspath(options.extracted) if options.extracted else None
    run_folder = os.path.abspath(options.run_folder)
    os.makedirs(run_folder, exist_ok=True)
    started = time.monotonic()
    try:
        if options.all or options.node_cap:
            node_capacitance(run_folder, options.corner, ROOT, options.jobs)
        if options.all or options.hold_ratio:
            hold_ratio(run_folder, options.corner, ROOT, options.jobs)
    except LoopCurveError as error:
        print(f"loop_curve: {error}", file=sys.stderr)
        return 1
    print(f"run time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
