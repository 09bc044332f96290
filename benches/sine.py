#!/usr/bin/env python3
# =============================================================================
# sine.py
# Coherent sine through the whole converter, one corner
# =============================================================================

import concurrent.futures
import os
import resource
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import converter_deck  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 64
CYCLES = 13
LEVEL_DBFS = -1.0
DECK_CONVERSIONS = 8
DECKS = SAMPLES // DECK_CONVERSIONS

FREQUENCY = CYCLES / (SAMPLES * converter_deck.FRAME)
MIDDLE = (spectrum.LOW + spectrum.HIGH) / 2
AMPLITUDE = spectrum.sine_amplitude(LEVEL_DBFS)

# sample falls at edge 6, which ends tracking and holds the input
HOLD_EDGE = 6

# The first conversion after reset starts from the operating point, which
# no later conversion does, so every deck converts one frame more and drops
# the first.
SKIPPED = 1

# As the convert deck: up to edge 9 of the last frame and the valid strobe
# after it, with the step free to grow to 100 ns between clock edges
STOP = converter_deck.frame_edge(SKIPPED + DECK_CONVERSIONS - 1, 9) + 450e-9
MAX_STEP = 100e-9

# Largest difference between the held source and its sample of the record
HOLD_TOLERANCE = 1e-3


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def hold_time(frame):
    return converter_deck.frame_edge(frame, HOLD_EDGE)


def deck_samples(deck):
    """Indices in the record of the samples that a deck measures."""
    return list(range(deck * DECK_CONVERSIONS, (deck + 1) * DECK_CONVERSIONS))


def deck_phase(deck):
    """Phase at time 0 (degrees) that holds the deck's first sample in frame SKIPPED."""
    held_at_zero = deck_samples(deck)[0] - SKIPPED
    cycles = CYCLES * held_at_zero / SAMPLES - FREQUENCY * hold_time(0)
    return 360 * (cycles % 1)


def sine_source(deck):
    return (f"vsource vin_source 0 sin({MIDDLE:.6f} {AMPLITUDE:.9f} {FREQUENCY:.6e} 0 0 "
            f"{deck_phase(deck):.9f})")


def record_inputs():
    return spectrum.coherent_inputs(SAMPLES, CYCLES, LEVEL_DBFS)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_deck(deck, environment, root):
    folder = os.path.join(environment["SIGNOFF_DIR"], f"deck{deck}")
    text = converter_deck.deck(f"Miyrin sine run, samples {deck_samples(deck)[0]} on", None, environment, root,
                               "icarus", STOP, max_step=MAX_STEP, source=sine_source(deck))
    records = measure.conversions(converter_deck.simulate(folder, text))
    if len(records) != SKIPPED + DECK_CONVERSIONS:
        raise measure.MeasureError(f"{folder}: {len(records)} conversions, expected {SKIPPED + DECK_CONVERSIONS}")
    return records


def assemble(results, inputs):
    """Codes of the whole record in order, from each deck's conversions after the skipped ones."""
    problems = []
    codes = [None] * (DECKS * DECK_CONVERSIONS)
    for deck in range(DECKS):
        if deck not in results:
            problems.append(f"deck {deck}: no conversions")
            continue
        measured = results[deck][SKIPPED:]
        if len(measured) != DECK_CONVERSIONS:
            problems.append(f"deck {deck}: {len(measured)} measured conversions, expected {DECK_CONVERSIONS}")
            continue
        for index, record in zip(deck_samples(deck), measured):
            if not record["valid"]:
                problems.append(f"sample {index}: " + ", ".join(record["problems"]))
            if abs(record["vin"] - inputs[index]) > HOLD_TOLERANCE:
                problems.append(f"sample {index}: held {record['vin']:.4f} V, not {inputs[index]:.4f} V")
            codes[index] = record["code"]
    extra = sorted(set(results) - set(range(DECKS)))
    if extra:
        problems.append(f"decks {extra} are not in the record")
    if problems:
        raise measure.MeasureError("; ".join(problems))
    return codes


def decks_at_once():
    text = os.environ.get("SINE_JOBS", str(DECKS))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"SINE_JOBS {text!r} is not a count of decks")
    return int(text)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(results, codes):
    for deck in range(DECKS):
        for index, record in enumerate(results[deck]):
            label = "skipped" if index < SKIPPED else f"sample {deck_samples(deck)[index - SKIPPED]:2d}"
            print(f"deck {deck} {label}  " + measure.describe(record))
    for deck in range(DECKS):
        print(f"codes {deck * DECK_CONVERSIONS:2d} to {(deck + 1) * DECK_CONVERSIONS - 1:2d}: "
              + " ".join(f"{code:3d}" for code in codes[deck * DECK_CONVERSIONS:(deck + 1) * DECK_CONVERSIONS]))
    result = spectrum.figures(codes, CYCLES)
    for name in ("sndr_db", "hd2_db", "hd3_db", "thd_db", "enob", "amplitude"):
        print(f"{name} = {result[name]:.2f}")


def main():
    environment = converter_deck.signoff_environment("sine")
    if environment is None:
        return 2
    try:
        jobs = decks_at_once()
    except ValueError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    start = time.monotonic()
    print(f"sine: {SAMPLES} samples, {CYCLES} cycles at {FREQUENCY:.1f} Hz, {LEVEL_DBFS} dBFS, "
          f"{DECKS} decks, {jobs} at once")
    try:
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            futures = {deck: pool.submit(run_deck, deck, environment, root) for deck in range(DECKS)}
            results = {deck: future.result() for deck, future in futures.items()}
        codes = assemble(results, record_inputs())
        report(results, codes)
    except (measure.MeasureError, spectrum.SpectrumError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
