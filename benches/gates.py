#!/usr/bin/env python3
# =============================================================================
# gates.py
# Whole converter with the routed standard-cell controller, typical corner
# =============================================================================

import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402

INPUTS = (0.5, 0.9, 1.3)

# One frame after reset, then up to the next edge 0 for the power of a whole
# frame
STOP = converter_deck.frame_edge(1, 0) + 50e-9

# While the ring runs, ngspice's own step control takes steps of 1 to 4 ns,
# and the lap counter flops then gain or lose counts with no edge on their
# clock. From 5 ns before edge 7 until the counters have stopped, 12.5 ns
# after edge 8, the step is held under about 500 ps, the 80 ps bound of a
# 2.5 GHz pair scaled to 0.4 GHz. The counters were checked at this bound
# and at 250 ps against the 80 ps one (design notes, section 6.4). Outside
# that window the step is left free.
CEILING_WINDOW = (converter_deck.frame_edge(0, 7) - 5e-9, converter_deck.frame_edge(0, 8) + 12.5e-9)
CEILING_FREQUENCY = 0.4e9

# Outside the window the step may grow to 100 ns between clock edges, in
# place of the 20 ns that the output grid would set. The supplies and the
# idle controller change little there, and steps that long were a third of
# the time points outside the window.
MAX_STEP = 100e-9


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(job):
    folder, level, environment, root = job
    # KLU solves the controller's few thousand transistors several times
    # faster. Bypass skips the idle controller's devices while the ring
    # runs; with it and the step bound above, the codes, counters and frame
    # power matched the 80 ps runs (design notes, section 6.4).
    extra = [".option klu", ".option bypass=1"] + converter_deck.step_ceiling([CEILING_WINDOW], CEILING_FREQUENCY)
    text = converter_deck.deck("Miyrin gates run", [level], environment, root, "routed", STOP,
                               extra=extra, supply_file="supply.dat", max_step=MAX_STEP)
    records = measure.conversions(converter_deck.simulate(folder, text))
    if len(records) != 1:
        raise measure.MeasureError(f"{folder}: {len(records)} conversions, expected one")
    power = measure.frame_power(measure.read_table(os.path.join(folder, "supply.dat")))
    return records[0], power


def report(results):
    """Figures of the three conversions: validity, codes and the worst frame power."""
    records = [record for record, _ in results]
    measure.report_sequence(records, list(INPUTS), "gates")
    powers = [power for _, power in results]
    for level, power in zip(INPUTS, powers):
        print(f"frame at {level} V: core {power['core_uw']:.3f} uW, controller {power['controller_uw']:.3f} uW")
    print(f"power_uw = {max(power['total_uw'] for power in powers):.4f}")
    print(f"core_power_uw = {max(power['core_uw'] for power in powers):.4f}")
    print(f"controller_power_uw = {sum(power['controller_uw'] for power in powers) / len(powers):.4f}")
    print(f"hold_drift_mv = {max(abs(record['drift_mv']) for record in records):.4f}")


def main():
    environment = converter_deck.signoff_environment("gates")
    if environment is None:
        return 2
    root = os.getcwd()
    jobs = [(os.path.join(environment["SIGNOFF_DIR"], f"input{index}"), level, environment, root)
            for index, level in enumerate(INPUTS)]
    try:
        with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
            results = list(pool.map(simulate, jobs))
        report(results)
    except measure.MeasureError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
