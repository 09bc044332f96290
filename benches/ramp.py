#!/usr/bin/env python3
# =============================================================================
# ramp.py
# Input ramp through the whole converter, one corner
# =============================================================================

import concurrent.futures
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LOW, HIGH = 0.5, 1.3
EVEN_POINTS = 17
CONVERSIONS_PER_RUN = 5
PARALLEL_RUNS = 4

FRAME = 10e-6
FIRST_EDGE_ZERO = 4.25e-6
INPUT_LEAD = 2e-6

# Codes, within a lap, between which the decoder hands over between
# counters, and the lap boundary itself (between states 33 and 0)
BOUNDARIES = (5.5, 15.5, 22.5, 33.0)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def input_source(inputs):
    points = [f"0 {inputs[0]:.6f}"]
    for index in range(1, len(inputs)):
        change = FIRST_EDGE_ZERO + index * FRAME - INPUT_LEAD
        points.append(f"{change:.9e} {inputs[index - 1]:.6f} {change + 10e-9:.9e} {inputs[index]:.6f}")
    return "vsource vin_source 0 pwl(" + " ".join(points) + ")"


def deck(inputs, environment, root):
    stop = FIRST_EDGE_ZERO + (len(inputs) - 1) * FRAME + 5.5e-6
    probes = ["v(vdd_core)", "v(vin_source)", "v(xcore.vhold)", "v(sample)", "v(track)", "v(valid)", "v(overflow)"]
    probes += [f"v(code{bit})" for bit in range(9)]
    probes += [f"v(lap_a{bit})" for bit in range(5)] + [f"v(lap_b{bit})" for bit in range(5)]
    probes += [f"v(phase{node})" for node in range(17)]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    controller = open(os.path.join(root, "benches/controller_icarus.spice")).read()
    controller = controller.replace("$ROOT", root)
    return "\n".join([
        "Miyrin ramp run",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {root}/analog/phase_latches.spice",
        f".include {root}/analog/sample_hold.spice",
        f".include {root}/analog/miyrin_core.spice",
        f".include {root}/benches/frame.spice",
        controller,
        input_source(inputs),
        "xcontroller clk rst_n enable " + " ".join(f"phase{node}" for node in range(17))
        + " sample run track " + " ".join(f"code{bit}" for bit in range(9))
        + " valid overflow " + " ".join(f"lap_a{bit}" for bit in range(5)) + " "
        + " ".join(f"lap_b{bit}" for bit in range(5)) + " vdd_ctrl 0 miyrin_ctrl_icarus",
        ".control",
        "save " + " ".join(probes),
        f"tran 20n {stop:.9e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "linearize",
        "wrdata ramp.dat " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])


def simulate(job):
    folder, inputs, environment, root = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(inputs, environment, root))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    waveform = os.path.join(folder, "ramp.dat")
    if result.returncode != 0 or not os.path.exists(waveform):
        raise measure.MeasureError(f"ngspice failed in {folder}")
    records = measure.conversions(measure.read_table(waveform))
    if len(records) != len(inputs):
        raise measure.MeasureError(f"{folder}: {len(records)} conversions for {len(inputs)} inputs")
    for record, level in zip(records, inputs):
        record["input"] = level
    return records


def convert_all(inputs, stage, environment, root):
    chunks = [inputs[start:start + CONVERSIONS_PER_RUN] for start in range(0, len(inputs), CONVERSIONS_PER_RUN)]
    base = environment["SIGNOFF_DIR"]
    jobs = [(os.path.join(base, f"{stage}{index}"), chunk, environment, root) for index, chunk in enumerate(chunks)]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(simulate, jobs))
    return [record for records in results for record in records]


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

def interpolate_input(records, code):
    """Input at which the curve through known codes passes a code, None outside."""
    points = sorted((record["input"], record["code"]) for record in records if record["code"] is not None)
    for (low_input, low_code), (high_input, high_code) in zip(points, points[1:]):
        if low_code <= code < high_code:
            return low_input + (code - low_code) / (high_code - low_code) * (high_input - low_input)
    return None


def boundary_inputs(records):
    """Inputs that straddle each lap boundary and each counter hand-over."""
    known = [record["code"] for record in records if record["code"] is not None]
    if not known:
        return []
    found = []
    for lap in range(min(known) // measure.STATES, max(known) // measure.STATES + 1):
        for offset in BOUNDARIES:
            level = interpolate_input(records, lap * measure.STATES + offset)
            if level is not None and LOW < level < HIGH:
                found.append(round(level, 6))
    return sorted(set(found))


def figures(records):
    """Smallest step between rising inputs, span and top code."""
    ordered = sorted(records, key=lambda record: record["input"])
    invalid = [record for record in ordered if not record["valid"]]
    codes = [record["code"] for record in ordered]
    steps = [later - earlier for earlier, later in zip(codes, codes[1:])] if None not in codes else []
    at_low = [record["code"] for record in ordered if record["input"] == LOW]
    at_high = [record["code"] for record in ordered if record["input"] == HIGH]
    if len(at_low) != 1 or len(at_high) != 1 or None in at_low + at_high:
        raise measure.MeasureError("no single known code at both ends of the range")
    return {
        "min_step": min(steps) if steps and not invalid else -1,
        "span": at_high[0] - at_low[0],
        "top_code": at_high[0],
        "invalid": len(invalid),
        "conversions": len(ordered),
    }


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            print(f"ramp: {name} not set", file=sys.stderr)
            return 2
    root = os.getcwd()
    try:
        even = [round(LOW + index * (HIGH - LOW) / (EVEN_POINTS - 1), 6) for index in range(EVEN_POINTS)]
        records = convert_all(even, "even", environment, root)
        straddle = boundary_inputs(records)
        if straddle:
            records += convert_all(straddle, "straddle", environment, root)
        for record in sorted(records, key=lambda record: record["input"]):
            print(f"input {record['input']:.6f} V  " + measure.describe(record))
        result = figures(records)
    except measure.MeasureError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    if result["min_step"] < 0:
        print("ramp: min_step is printed as -1 because a conversion was invalid or unknown")
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
