#!/usr/bin/env python3
# =============================================================================
# linearity.py
# DNL and INL of the converter core from a fine ramp
# =============================================================================

import concurrent.futures
import os
import resource
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402

LOW, HIGH = 0.5, 1.3

# About 150 codes span the range at tt. A conversion takes 12 to 19 s of
# CPU from the bottom of the range to the top, so 240 conversions (a step of
# 3.35 mV) keep the run near an hour of CPU. Near 0.5 V the codes decoded
# from one equal pair were about 1.8 mV wide, against 11 mV for the bubble
# codes between them, so some of them get no hit at this step and read as
# missing. INL rests on the counts below each edge and is known to half a
# step.
CONVERSIONS = 240
DECK_CONVERSIONS = 15
JOBS = 2

HOLD_TOLERANCE = 1e-3

# Inputs reach the deck to the microvolt, so evenly spaced inputs may
# differ from their mean step by that rounding
SPACING_TOLERANCE = 0.01


class LinearityError(Exception):
    pass


# -----------------------------------------------------------------------------
# DNL and INL
# -----------------------------------------------------------------------------

def linearity(inputs, codes):
    """DNL and end-point INL of a histogram over an evenly spaced rising ramp.

    The lowest and highest codes are cut by the ramp's ends, so only the
    codes between them have a width. A code's width is its number of hits
    times the input step, and the LSB is the mean width of those interior
    codes. INL at the lower edge of each code is the sum of the DNL of the
    interior codes below it, that is the edge's distance in LSB from the
    straight line through the first and last interior edges.
    """
    if len(inputs) != len(codes):
        raise LinearityError(f"{len(inputs)} inputs for {len(codes)} codes")
    if len(codes) < 3:
        raise LinearityError(f"{len(codes)} conversions, a histogram needs at least three")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or code < 0:
            raise LinearityError(f"code {code!r} is not a known count")
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if not step > 0 or any(abs(gap - step) > SPACING_TOLERANCE * step for gap in steps):
        raise LinearityError("inputs are not an evenly spaced rising ramp")

    lowest, highest = min(codes), max(codes)
    interior = list(range(lowest + 1, highest))
    if not interior:
        raise LinearityError(f"codes {lowest} to {highest} leave no interior code")
    hits = {code: codes.count(code) for code in range(lowest, highest + 1)}
    mean_hits = sum(hits[code] for code in interior) / len(interior)
    if mean_hits <= 0:
        raise LinearityError("no conversion fell on an interior code")

    dnl = {code: hits[code] / mean_hits - 1 for code in interior}
    inl = {lowest + 1: 0.0}
    for code in interior:
        inl[code + 1] = inl[code] + dnl[code]

    step_back = sum(1 for earlier, later in zip(codes, codes[1:]) if later < earlier)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": max(abs(value) for value in dnl.values()),
        "inl_lsb": max(abs(value) for value in inl.values()),
        "dnl_min": min(dnl.values()),
        "dnl_max": max(dnl.values()),
        "missing": [code for code in interior if hits[code] == 0],
        "lowest": lowest,
        "highest": highest,
        "lsb_mv": 1e3 * mean_hits * step,
        "hits_per_code": mean_hits,
        "steps_back": step_back,
    }


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def ramp(low, high, count):
    return [round(low + index * (high - low) / (count - 1), 6) for index in range(count)]


def deck_groups(levels, size):
    """Levels in order, cut into runs of near-equal length, at most size each."""
    count = -(-len(levels) // size)
    cuts = [round(index * len(levels) / count) for index in range(count + 1)]
    return [levels[start:stop] for start, stop in zip(cuts, cuts[1:])]


def convert_deck(index, levels, environment, root):
    """One deck of conversions, each sampled from the level before it."""
    folder = os.path.join(environment["SIGNOFF_DIR"], f"deck{index}")
    text = converter_deck.ring_deck(f"Miyrin linearity run, deck {index}", levels, environment, root,
                                    previous=levels[-1])
    records = measure.ring_conversions(converter_deck.simulate(folder, text))
    if len(records) != len(levels):
        raise measure.MeasureError(f"{folder}: {len(records)} conversions for {len(levels)} inputs")
    for record, level in zip(records, levels):
        if abs(record["vin"] - level) > HOLD_TOLERANCE:
            raise measure.MeasureError(f"{folder}: held {record['vin']:.4f} V for an input of {level} V")
        record["input"] = level
    return records


def setting(name, default, kind):
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = kind(text)
    except ValueError:
        raise LinearityError(f"{name} {text!r} is not a {kind.__name__}")
    if not value > 0:
        raise LinearityError(f"{name} must be positive")
    return value


def main():
    environment = converter_deck.signoff_environment("linearity")
    if environment is None:
        return 2
    root = os.getcwd()
    try:
        low = setting("LINEARITY_LOW", LOW, float)
        high = setting("LINEARITY_HIGH", HIGH, float)
        count = setting("LINEARITY_CONVERSIONS", CONVERSIONS, int)
        jobs = setting("LINEARITY_JOBS", JOBS, int)
        if not low < high or count < 3:
            raise LinearityError(f"no ramp from {low} to {high} V in {count} conversions")
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2

    levels = ramp(low, high, count)
    groups = deck_groups(levels, DECK_CONVERSIONS)
    start = time.monotonic()
    print(f"linearity: {count} conversions from {low} to {high} V, step {1e3 * (high - low) / (count - 1):.3f} mV,"
          f" {len(groups)} decks, {jobs} at once")
    try:
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            futures = [pool.submit(convert_deck, index, group, environment, root)
                       for index, group in enumerate(groups, start=1)]
            records = [record for future in futures for record in future.result()]
        for record in records:
            print(f"input {record['input']:.6f} V  " + measure.describe(record))
        invalid = [record for record in records if not record["valid"]]
        if invalid:
            raise LinearityError(f"{len(invalid)} invalid conversions")
        result = linearity([record["input"] for record in records], [record["code"] for record in records])
    except (measure.MeasureError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for code in sorted(result["dnl"]):
        print(f"code {code:3d}  dnl {result['dnl'][code]:+.3f}  inl at its lower edge {result['inl'][code]:+.3f}")
    print(f"codes {result['lowest']} to {result['highest']}, {result['hits_per_code']:.2f} conversions a code, "
          f"LSB {result['lsb_mv']:.3f} mV")
    print(f"missing codes: {' '.join(str(code) for code in result['missing']) or 'none'}")
    print(f"conversions = {len(records)}")
    print(f"dnl_lsb = {result['dnl_lsb']:.3f}")
    print(f"dnl_min = {result['dnl_min']:.3f}")
    print(f"dnl_max = {result['dnl_max']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")
    print(f"hits_per_code = {result['hits_per_code']:.3f}")
    print(f"missing_codes = {len(result['missing'])}")
    print(f"steps_back = {result['steps_back']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
