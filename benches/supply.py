#!/usr/bin/env python3
# =============================================================================
# supply.py
# Codes at three inputs at the bench's supply
# =============================================================================

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402

INPUTS = (0.5, 0.9, 1.3)

# The first conversion of a deck follows the operating point and reset,
# unlike every later one, so it is made at 1.3 V and dropped. The 0.5 V
# sample then settles from the far end of the range.
SKIPPED = (1.3,)

# Largest difference between the held source and its input, and between
# the deck's supply and the bench's
HOLD_TOLERANCE = 1e-3
SUPPLY_TOLERANCE = 1e-3

KINDS = ("icarus", "ring")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def icarus_run(levels, environment, root, folder):
    stop = converter_deck.frame_edge(len(levels) - 1, 9) + 450e-9
    # KLU and the 100 ns step bound between clock edges, as in the convert
    # bench
    text = converter_deck.deck("Miyrin supply run, controller in Icarus", levels, environment, root, "icarus",
                               stop, extra=[".option klu"], max_step=100e-9)
    table = converter_deck.simulate(folder, text)
    return table, measure.conversions(table)


def ring_run(levels, environment, root, folder):
    text = converter_deck.ring_deck("Miyrin supply run, timed frame signals", levels, environment, root,
                                    previous=levels[-1])
    table = converter_deck.simulate(folder, text)
    return table, measure.ring_conversions(table)


def measured(records, levels):
    """Records of the measured inputs, after the skipped ones, checked against their inputs."""
    if len(records) != len(levels):
        raise measure.MeasureError(f"{len(records)} conversions for {len(levels)} inputs")
    kept = records[len(SKIPPED):]
    problems = []
    for record, level in zip(kept, INPUTS):
        if abs(record["vin"] - level) > HOLD_TOLERANCE:
            problems.append(f"held {record['vin']:.4f} V for an input of {level} V")
        if not record["valid"]:
            problems.append(f"{level} V: " + ", ".join(record["problems"]))
    if problems:
        raise measure.MeasureError("; ".join(problems))
    return kept


def figure_name(level):
    """Name of a code figure, such as code_0v9 for 0.9 V."""
    return "code_" + f"{level:.1f}".replace(".", "v")


def bench_supply(table, environment):
    """The deck's supply, which must be the one that signoff set for the run."""
    vdd = measure.supply(table)
    stated = environment.get("SIGNOFF_VDD")
    if stated is None:
        raise measure.MeasureError("SIGNOFF_VDD not set")
    try:
        expected = float(stated)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VDD {stated!r} is not a voltage")
    if abs(vdd - expected) > SUPPLY_TOLERANCE:
        raise measure.MeasureError(f"deck ran at {vdd:.4f} V, SIGNOFF_VDD is {expected} V")
    return vdd


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in KINDS:
        print("usage: supply.py icarus|ring", file=sys.stderr)
        return 2
    environment = converter_deck.signoff_environment("supply")
    if environment is None:
        return 2
    root = os.getcwd()
    levels = list(SKIPPED) + list(INPUTS)
    run = icarus_run if arguments[0] == "icarus" else ring_run
    try:
        table, records = run(levels, environment, root, os.path.join(environment["SIGNOFF_DIR"], arguments[0]))
        for level, record in zip(levels, records):
            print(f"input {level:.3f} V  " + measure.describe(record))
        kept = measured(records, levels)
        vdd = bench_supply(table, environment)
    except measure.MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"vdd = {vdd:.4f}")
    for level, record in zip(INPUTS, kept):
        print(f"{figure_name(level)} = {record['code']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
