#!/usr/bin/env python3
# =============================================================================
# ramp.py
# Input ramp through the converter core, one corner
# =============================================================================

import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402

LOW, HIGH = 0.5, 1.3
EVEN_POINTS = 5

# Codes, within a lap, between which the decoder hands over between
# counters, and the lap boundary itself (between states 33 and 0)
BOUNDARIES = (5.5, 15.5, 22.5, 33.0)

# The straddles run as two decks side by side. One deck of all of them set
# the length of the whole CI run at ff_cold, and more decks starve the
# gates bench of cores.
STRADDLE_DECKS = 2


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def convert_all(inputs, stage, environment, root):
    """All conversions of one stage in one deck, each sampled from the level before it."""
    folder = os.path.join(environment["SIGNOFF_DIR"], stage)
    text = converter_deck.ring_deck(f"Miyrin ramp {stage} run", inputs, environment, root, previous=inputs[-1])
    records = measure.ring_conversions(converter_deck.simulate(folder, text))
    if len(records) != len(inputs):
        raise measure.MeasureError(f"{folder}: {len(records)} conversions for {len(inputs)} inputs")
    for record, level in zip(records, inputs):
        if abs(record["vin"] - level) > 1e-3:
            raise measure.MeasureError(f"{folder}: held {record['vin']:.4f} V for an input of {level} V")
        record["input"] = level
    return records


def deck_groups(levels, decks):
    """Levels in order, cut into at most this many runs of near-equal length."""
    if decks < 1:
        raise ValueError("at least one deck is needed")
    count = min(decks, len(levels))
    cuts = [round(index * len(levels) / count) for index in range(count + 1)]
    return [levels[start:stop] for start, stop in zip(cuts, cuts[1:])]


def convert_groups(levels, stage, environment, root, decks=STRADDLE_DECKS):
    """Conversions of a stage as decks that run side by side, one folder each."""
    groups = deck_groups(levels, decks)
    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        parts = pool.map(lambda item: convert_all(item[1], f"{stage}{item[0]}", environment, root),
                         enumerate(groups, start=1))
        return [record for part in parts for record in part]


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
    # A boundary that falls on a converted point is not converted again, so
    # no two conversions share an input.
    done = {round(record["input"], 6) for record in records}
    found = []
    for lap in range(min(known) // measure.STATES, max(known) // measure.STATES + 1):
        for offset in BOUNDARIES:
            level = interpolate_input(records, lap * measure.STATES + offset)
            if level is not None and LOW < level < HIGH and round(level, 6) not in done:
                found.append(round(level, 6))
    return sorted(set(found))


def figures(records):
    """Smallest step between rising inputs, span and top code."""
    ordered = sorted(records, key=lambda record: record["input"])
    invalid = [record for record in ordered if not record["valid"]]
    codes = [record["code"] for record in ordered]
    inputs = [record["input"] for record in ordered]
    if len(set(inputs)) != len(inputs):
        raise measure.MeasureError("two conversions share an input")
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
    environment = converter_deck.signoff_environment("ramp")
    if environment is None:
        return 2
    root = os.getcwd()
    try:
        even = [round(LOW + index * (HIGH - LOW) / (EVEN_POINTS - 1), 6) for index in range(EVEN_POINTS)]
        records = convert_all(even, "even", environment, root)
        straddle = boundary_inputs(records)
        if straddle:
            records += convert_groups(straddle, "straddle", environment, root)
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
