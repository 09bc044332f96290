#!/usr/bin/env python3
# =============================================================================
# model.py
# Block runs of the converter and its model figures
# =============================================================================

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import converter_deck  # noqa: E402
import measure  # noqa: E402
import miyrin_model  # noqa: E402
import spectrum  # noqa: E402

CURVE_INPUTS = tuple(round(0.5 + 0.1 * index, 2) for index in range(9))
MID_INPUT = 0.9
RECORD = "model.json"

# Decks run four at a time, the longest first. The whole run gives each
# bench and corner one core slot, and on the CI machine a deck's CPU time
# grew from about 20 s with four decks at once to 28 s with six and 48 s
# with eight (design notes, section 6.3), so the bench does not take more.
JOBS = 4

# The latches' storage inverters trip near 0.8 of the supply. Their level
# and delay are read from the block runs over this range.
TRIP_SHARES = tuple(round(0.20 + 0.01 * index, 2) for index in range(76))
LATCH_CLOCK = "xcore.xlatches.clk"
LATCH_CLOCK_PROBE = f"v({LATCH_CLOCK})"

# The mid-scale conversion runs two frames under the controller and keeps
# the second, which starts after a frame's stop as in use. It keeps the
# block runs' step control (trtol 1, default largest step) and, like them,
# solves with KLU.
MID_STOP = converter_deck.frame_edge(1, 9) + 450e-9

# Element bias of the noise estimate: mid-scale held voltage, output held
# at the element's own trip point through a noiseless 1 ohm sense resistor
NOISE_CONTROL = 0.9
NOISE_FREQUENCY = 100e6
HOLD_FREQUENCY = 1e6

# The native takes the matching constant of the kit's native family.
MISMATCH_FAMILY = {"sky130_fd_pr__nfet_05v0_nvt": "sky130_fd_pr__nfet_01v8_nat"}

BLOCK_FIGURES = ("trip", "fall_current", "rise_current", "pullup_vth", "hold_capacitance",
                 "fall_noise", "rise_noise")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def curve_run(folder, level, environment, root):
    """One conversion started after a frame's stop: its code and its ring's crossings."""
    text = converter_deck.stopped_start_deck(f"Miyrin model curve run at {level} V", level, environment, root,
                                             [LATCH_CLOCK_PROBE])
    table = converter_deck.simulate(folder, text)
    records = measure.ring_conversions(table)
    if len(records) != 2:
        raise measure.MeasureError(f"{folder}: {len(records)} conversions, expected two")
    record = records[1]
    if not record["valid"]:
        raise measure.MeasureError(f"{folder}: conversion invalid: " + ", ".join(record["problems"]))
    window = measure.window_edges(table, 1, TRIP_SHARES, LATCH_CLOCK)
    return {"input": level, "code": record["code"], **window}


def latch_decision(runs):
    """Trip level and delay after the latch clock's fall at which the ring's count is each run's code.

    Each run bounds the delay between the crossing that brought its code
    and the next. The level whose bounds leave the widest common delay is
    taken, and the delay in the middle of it.
    """
    best = None
    for share in TRIP_SHARES:
        low, high = -math.inf, math.inf
        for run in runs:
            edges, code = run["edges"][share], run["code"]
            # a level that the ring's count never reaches reads no such code
            if not 1 <= code <= len(edges):
                low, high = math.inf, -math.inf
                break
            low = max(low, edges[code - 1] - run["close"])
            if code < len(edges):
                high = min(high, edges[code] - run["close"])
        if high > low and (best is None or high - low > best[2]):
            best = (share, (low + high) / 2, high - low)
    if best is None:
        raise BenchError("no one trip level and delay of the latches gives every block run its code")
    return best


def model_runs(runs, share, delay):
    """Block runs as the model reads them: held voltage, phase and the lap's boundaries at the capture."""
    records = []
    for run in runs:
        lap = measure.lap_timing(run["edges"][share], run["close"] + delay)
        if lap["transitions"] != run["code"]:
            raise BenchError(f"{run['input']} V: {lap['transitions']} states by the capture, code {run['code']}")
        records.append({
            "input": run["input"],
            "held": run["vhold_mean"],
            "phase": lap["phase"],
            "code": run["code"],
            "lap_ns": lap["lap_ns"],
            "window_ns": (run["close"] + delay - run["start"]) * 1e9,
            "boundaries": lap["boundaries"],
            "pedestal_mv": (run["vhold_held"] - run["input"]) * 1e3,
            "kickback_mv": (run["vhold_mean"] - run["vhold_held"]) * 1e3,
        })
    return records


def mid_conversion(folder, environment, root):
    """Code of the second of two mid-scale conversions under the controller in Icarus."""
    text = converter_deck.deck(f"Miyrin model mid-scale conversion at {MID_INPUT} V", [MID_INPUT, MID_INPUT],
                               environment, root, "icarus", MID_STOP, extra=[".option klu"])
    records = measure.conversions(converter_deck.simulate(folder, text))
    if len(records) != 2:
        raise measure.MeasureError(f"{folder}: {len(records)} conversions, expected two")
    if not records[1]["valid"]:
        raise measure.MeasureError(f"{folder}: conversion invalid: " + ", ".join(records[1]["problems"]))
    return records[1]


# -----------------------------------------------------------------------------
# Element noise and hold capacitance
# -----------------------------------------------------------------------------

def blocks_deck(environment, root, vdd):
    """.noise of one element at its trip point, and the hold node's capacitance.

    The element is the schematic's, because the drawn loop is extracted
    flat. ngspice has no periodic noise analysis, so the noise is taken at a
    fixed bias and is an estimate.
    """
    pullup = device(os.path.join(root, "analog", "delay_element.spice"), "xplain_p")[0]
    lines = [
        f"vsupply  vdd        0 {vdd}",
        f"vctrl    vctrl      0 dc {NOISE_CONTROL} ac 1",
        "",
        "* trip point of an element loaded by the next",
        "vtrip_in trip_in    0 0",
        "xtrip    trip_in    trip_out  vctrl vdd 0 delay_element",
        "xload    trip_out   trip_load vctrl vdd 0 delay_element",
        "",
        "* falling and rising states, output held at the trip point",
        "xfall    vdd        fall_out  vctrl vdd 0 delay_element",
        "rfall    fall_out   fall_force 1 noisy=0",
        "vfall    fall_force 0 0",
        "xrise    0          rise_out  vctrl vdd 0 delay_element",
        "rrise    rise_out   rise_force 1 noisy=0",
        "vrise    rise_force 0 0",
        "",
        "* hold node with the switch open",
        f"vhold_in hold_in    0 {NOISE_CONTROL}",
        "xhold    hold_in    0 hold vdd 0 sample_hold",
        "ihold    0          hold dc 0 ac 1",
    ]
    control = [
        f"dc vtrip_in 0 {vdd:.4f} 1m",
        "meas dc trip find v(trip_in) when v(trip_out)=v(trip_in)",
        "alter vfall dc = $&trip",
        "alter vrise dc = $&trip",
        "op",
        "let fall_current = -i(vfall)",
        "let rise_current = i(vrise)",
        f"let pullup_vth = abs(@m.xrise.xplain_p.m{pullup}[vth])",
        "print fall_current rise_current pullup_vth",
        f"ac lin 1 {HOLD_FREQUENCY:.4e} {HOLD_FREQUENCY:.4e}",
        f"let hold_capacitance = 1 / (2 * pi * {HOLD_FREQUENCY:.4e} * mag(v(hold)))",
        "print hold_capacitance",
        f"noise v(fall_out) vctrl lin 1 {NOISE_FREQUENCY:.4e} {NOISE_FREQUENCY:.4e}",
        "let fall_noise = onoise_spectrum",
        "print fall_noise",
        f"noise v(rise_out) vctrl lin 1 {NOISE_FREQUENCY:.4e} {NOISE_FREQUENCY:.4e}",
        "let rise_noise = onoise_spectrum",
        "print rise_noise",
    ]
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                os.path.join(root, "analog", "delay_element.spice")]
    return converter_deck.core_deck("Miyrin model element noise and hold capacitance", includes, lines, control)


def read_figures(text, names):
    """Figures printed as 'name = number', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, expected once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]}")
    return figures


def block_figures(folder, environment, root, vdd):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "blocks.sp"), "w") as handle:
        handle.write(blocks_deck(environment, root, vdd))
    returncode, text = converter_deck.run_ngspice(folder, "blocks.sp", subprocess.PIPE)
    with open(os.path.join(folder, "blocks.log"), "w") as handle:
        handle.write(text)
    if returncode != 0 or "error" in text.lower():
        raise BenchError(f"ngspice failed in {folder}")
    return read_figures(text, BLOCK_FIGURES)


# -----------------------------------------------------------------------------
# Mismatch constants of the kit
# -----------------------------------------------------------------------------

def included_file(header, name):
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line)
            if match and os.path.basename(match.group(1)) == name:
                return match.group(1)
    raise BenchError(f"the header includes no {name}")


def kit_parameter(path, name):
    with open(path) as handle:
        found = re.findall(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} found {len(found)} times in {path}")
    return float(found[0])


def header_parameter(header, name):
    with open(header) as handle:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} set {len(found)} times in the header")
    return float(found[0])


def device(path, instance):
    """Kit model, width and length in um of one device of a schematic."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 5 and words[0] == instance:
                width = re.search(r"\bw=([0-9.]+)", line)
                length = re.search(r"\bl=([0-9.]+)", line)
                if width and length:
                    return words[5], float(width.group(1)), float(length.group(1))
    raise BenchError(f"no sized {instance} in {path}")


def threshold_sigma(header, path, instance):
    """Threshold spread of one device: the kit's matching constant over its root area."""
    constants = included_file(header, "models_global.spice")
    model, width, length = device(path, instance)
    constant = kit_parameter(constants, "sw_mm_vth0_" + MISMATCH_FAMILY.get(model, model))
    return header_parameter(header, "mismatch_factor") * constant / (width * length) ** 0.5


def threshold_sigmas(header, root):
    """Threshold spread of the starving native and of one pull-up."""
    element = os.path.join(root, "analog", "delay_element.spice")
    return threshold_sigma(header, element, "xstarve"), threshold_sigma(header, element, "xplain_p")


# -----------------------------------------------------------------------------
# Own and free-running curves
# -----------------------------------------------------------------------------

def free_running_phase(run):
    """States that a ring running freely at the capture's lap would pass in the run's window."""
    window, lap = run.get("window_ns"), run.get("lap_ns")
    for name, value in (("window", window), ("lap", lap)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"block run {run.get('input')} V: {name} is not a positive number")
    return measure.STATES * window / lap


def curve_comparison(runs):
    """Own and free-running phase of each block run, and the sine's harmonics through each curve."""
    inputs = [run["input"] for run in runs]
    own = [run["phase"] for run in runs]
    free = [free_running_phase(run) for run in runs]
    return {
        "points": [{"input": level, "own": mine, "free_running": theirs, "start_offset": mine - theirs}
                   for level, mine, theirs in zip(inputs, own, free)],
        "own": miyrin_model.curve_distortion(inputs, own),
        "free_running": miyrin_model.curve_distortion(inputs, free),
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

# Judged figures in the order and format printed
FIGURE_FORMATS = (("sndr_db", ".2f"), ("mid_error_lsb", ".2f"), ("enob", ".2f"), ("thd_db", ".2f"),
                  ("hd2_db", ".2f"), ("hd3_db", ".2f"), ("dnl_lsb", ".3f"), ("inl_lsb", ".3f"))


def model_figures(model, transistor):
    """Judged figures of the model and its mid-scale code."""
    sine = model.sine_figures()
    linearity = model.linearity()
    mid = model.mid_code(MID_INPUT)
    figures = {name: sine[name] for name in ("sndr_db", "enob", "thd_db", "hd2_db", "hd3_db")}
    figures.update(mid_error_lsb=abs(mid - transistor["code"]), dnl_lsb=linearity["dnl_lsb"],
                   inl_lsb=linearity["inl_lsb"])
    return figures, mid


def describe_harmonics(harmonics):
    return f"{harmonics['thd_db']:.2f} dBc (HD2 {harmonics['hd2_db']:.2f}, HD3 {harmonics['hd3_db']:.2f} dBc)"


def report_runs(runs, decision):
    share, delay, width = decision
    print(f"latches read at {share:.2f} vdd, {delay * 1e9:.3f} ns after their clock falls "
          f"(common to every block run within {width * 1e9:.3f} ns)")
    for run in runs:
        widths = np.diff(np.append(run["boundaries"], measure.STATES))
        print(f"block run {run['input']:.2f} V: code {run['code']}, phase {run['phase']:.3f} states, "
              f"lap {run['lap_ns']:.2f} ns, states {widths.min():.2f} to {widths.max():.2f} of the mean, "
              f"pedestal {run['pedestal_mv']:+.3f} mV, kickback {run['kickback_mv']:+.3f} mV")


def report_curves(runs, curves):
    for run, point in zip(runs, curves["points"]):
        print(f"block run {point['input']:.2f} V: own curve {point['own']:.3f} states, free-running "
              f"{point['free_running']:.3f} states ({measure.STATES} x {run['window_ns']:.3f} ns window "
              f"/ {run['lap_ns']:.2f} ns lap), start offset {point['start_offset']:+.3f} states")
    sine = (f"{miyrin_model.LEVEL_DBFS:g} dBFS {miyrin_model.SINE_FREQUENCY / 1e3:g} kHz sine at "
            f"{miyrin_model.SAMPLE_RATE / 1e3:g} kS/s through a degree-{miyrin_model.CURVE_DEGREE} fit "
            f"against input, unquantised")
    print(f"THD through the own curve {describe_harmonics(curves['own'])}, {sine}")
    print(f"THD through the free-running curve {describe_harmonics(curves['free_running'])}, {sine}")


def report_model(blocks, model, transistor):
    print(f"block runs that the model decodes to their own code: {model.reproduced()} of {len(model.runs)}")
    print(f"hold capacitance {blocks['hold_capacitance_f'] * 1e12:.3f} pF, "
          f"kT/C {model.kt_c_sigma() * 1e6:.1f} uV rms")
    print(f"element trip {blocks['trip']:.3f} V, falling {blocks['fall_current_a'] * 1e6:.3f} uA, "
          f"rising {blocks['rise_current_a'] * 1e6:.2f} uA, noise "
          f"{blocks['fall_noise_a2_hz'] ** 0.5 * 1e12:.3f} and {blocks['rise_noise_a2_hz'] ** 0.5 * 1e12:.3f} "
          f"pA/rtHz (estimate, fixed bias)")
    for level in (0.5, MID_INPUT, 1.3):
        starved, pulled_up = model.state_width_sigmas(model.held(level))
        print(f"at {level} V: jitter {float(model.jitter_sigma(model.held(level))[0]):.4f} states rms, "
              f"state width spread {float(starved) * 100:.2f} % starved, {float(pulled_up) * 100:.2f} % pulled up")
    print("transistor mid-scale conversion: " + measure.describe(transistor))


def report_figures(figures, mid, transistor):
    print(f"model mid-scale code {mid}, transistors {transistor['code']}")
    for name, form in FIGURE_FORMATS:
        print(f"{name} = {figures[name]:{form}}")


# -----------------------------------------------------------------------------
# Record for plots
# -----------------------------------------------------------------------------

def plain(value):
    """JSON-ready copy: numpy scalars and arrays as Python numbers and lists."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def write_record(path, corner, vdd, decision, runs, blocks, figures, curves, mid, transistor):
    """The model's inputs and figures, so that the model can be rebuilt without simulating."""
    record = {
        "generator": "benches/model.py",
        "corner": corner,
        "vdd": vdd,
        "latches": {"trip_share": decision[0], "delay_ns": decision[1] * 1e9, "margin_ns": decision[2] * 1e9},
        "runs": runs,
        "blocks": blocks,
        "figures": figures,
        "mid": {"input": MID_INPUT, "model": mid, "transistor": transistor["code"]},
        "curves": curves,
    }
    try:
        text = json.dumps(plain(record), indent=1, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise BenchError(f"the model record cannot be written: {error}")
    with open(path, "w") as handle:
        handle.write(text + "\n")


def main():
    environment = converter_deck.signoff_environment("model")
    if environment is None:
        return 2
    root = os.getcwd()
    folder = environment["SIGNOFF_DIR"]
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temperature = float(environment["SIGNOFF_TEMP"])
        corner = environment["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        print("model: SIGNOFF_VDD, SIGNOFF_TEMP or SIGNOFF_CORNER missing", file=sys.stderr)
        return 2
    try:
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            # The conversion and the curve runs at the highest inputs take
            # longest, so they start first.
            mid = pool.submit(mid_conversion, os.path.join(folder, "mid"), environment, root)
            started = {level: pool.submit(curve_run, os.path.join(folder, f"curve_{level:.2f}"), level,
                                          environment, root)
                       for level in sorted(CURVE_INPUTS, reverse=True)}
            curves = [started[level] for level in CURVE_INPUTS]
            printed = pool.submit(block_figures, os.path.join(folder, "blocks"), environment, root, vdd)
            crossings = [future.result() for future in curves]
            printed = printed.result()
            transistor = mid.result()
        decision = latch_decision(crossings)
        runs = model_runs(crossings, decision[0], decision[1])
        starve_sigma, pullup_sigma = threshold_sigmas(environment["SIGNOFF_HEADER"], root)
        blocks = {
            "temperature_c": temperature,
            "hold_capacitance_f": printed["hold_capacitance"],
            "fall_noise_a2_hz": printed["fall_noise"] ** 2,
            "fall_current_a": printed["fall_current"],
            "rise_noise_a2_hz": printed["rise_noise"] ** 2,
            "rise_current_a": printed["rise_current"],
            "starve_vth_sigma_v": starve_sigma,
            "pullup_vth_sigma_v": pullup_sigma,
            "pullup_overdrive_v": vdd - printed["pullup_vth"],
            "trip": printed["trip"],
        }
        report_runs(runs, decision)
        comparison = curve_comparison(runs)
        report_curves(runs, comparison)
        model = miyrin_model.Model(runs, blocks)
        report_model(blocks, model, transistor)
        figures, mid_code = model_figures(model, transistor)
        report_figures(figures, mid_code, transistor)
        write_record(os.path.join(folder, RECORD), corner, vdd, decision, runs, blocks, figures, comparison,
                     mid_code, transistor)
    except (measure.MeasureError, miyrin_model.ModelError, spectrum.SpectrumError, BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
