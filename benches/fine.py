#!/usr/bin/env python3
# =============================================================================
# fine.py
# Fine input steps at the bottom of the range through the converter core,
# one corner
# =============================================================================

# At the bottom of the range the ring's states are longest and a falling
# node spends most time between the supply and the latches' trip, so a
# latch that reads a falling node late shows there first. Twenty inputs
# 0.7 mV apart (about a sixth of a code) land the freeze at many places
# within a few states; each conversion must latch one equal pair or a
# one-bit bubble, and no code may fall as the input rises.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402
import ramp  # noqa: E402

LOW = 0.5
STEP = 0.7e-3
CONVERSIONS = 20

# Two decks of ten side by side; each conversion is sampled from the level
# before it.
DECKS = 2


def levels(low=LOW, step=STEP, count=CONVERSIONS):
    return [round(low + index * step, 6) for index in range(count)]


def figures(records):
    """Whether every conversion is valid with codes that never fall, the smallest step and the most pairs."""
    ordered = sorted(records, key=lambda record: record["input"])
    inputs = [record["input"] for record in ordered]
    if len(ordered) < 2 or len(set(inputs)) != len(inputs):
        raise measure.MeasureError("a fine ramp needs two or more conversions at distinct inputs")
    codes = [record["code"] for record in ordered]
    invalid = [record for record in ordered if not record["valid"]]
    known = None not in codes
    steps = [later - earlier for earlier, later in zip(codes, codes[1:])] if known else []
    pairs = [record["pairs"] for record in ordered if record["pairs"] is not None]
    return {
        "valid": int(not invalid and known and min(steps) >= 0),
        "min_step": min(steps) if known else -1,
        "pairs_max": max(pairs) if pairs else -1,
        "invalid": len(invalid),
        "conversions": len(ordered),
        "code_low": min(codes) if known else -1,
        "code_high": max(codes) if known else -1,
    }


def main():
    environment = converter_deck.signoff_environment("fine")
    if environment is None:
        return 2
    root = os.getcwd()
    try:
        records = ramp.convert_groups(levels(), "fine", environment, root, DECKS)
        for record in sorted(records, key=lambda record: record["input"]):
            print(f"input {record['input']:.6f} V  " + measure.describe(record))
        result = figures(records)
    except measure.MeasureError as error:
        print(f"fine: {error}", file=sys.stderr)
        return 1
    if result["min_step"] < 0:
        print("fine: a code fell as the input rose, or a code is unknown")
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
