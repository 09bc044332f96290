#!/usr/bin/env python3
# =============================================================================
# measure.py
# Conversion records from converter bench waveforms
# =============================================================================

import math
import sys

import numpy as np

RING_NODES = 17
STATES = 2 * RING_NODES
STATIC = [1 if node % 2 == 0 else 0 for node in range(RING_NODES)]

# Counter taps: node, rising state, falling state
TAPS = {"a": (1, 2, 19), "b": (9, 10, 27)}

# Least distance from the wavefront at which a counter is trusted
TRUSTED_DISTANCE = 4

# Both counting edges this far from the wavefront: both counters must agree
QUARTER_LAP = STATES / 4

LOGIC_MARGIN = 0.1
FULL_COUNT = 511

# The controller's 5-bit lap counters stop once their top bit is set
COUNTER_LIMIT = 16

# Delay from the freeze to the reading of the phase lines in benches
# without the controller, well after the slave stages have settled
READ_DELAY = 40e-9

# After the sample edge, time for the switch to have shut and its charge
# to have settled on the hold node
HOLD_SETTLE = 50e-9


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform table
# -----------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform rows")

    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    for name in list(columns):
        if name.startswith("v(") and name.endswith(")"):
            columns[name[2:-1]] = columns.pop(name)
    if "time" not in columns:
        raise MeasureError(f"{path}: no time column")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"waveform {name} missing")
    return table[name]


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:.4g} s outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising):
    """Times at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def logic_level(voltage, vdd):
    """1 or 0 for a clean level, None for one between the rails' margins."""
    if voltage >= (1 - LOGIC_MARGIN) * vdd:
        return 1
    if voltage <= LOGIC_MARGIN * vdd:
        return 0
    return None


def word(levels):
    """Unsigned value of a little-endian list of levels, None if any is unknown."""
    if any(level is None for level in levels):
        return None
    return sum(level << index for index, level in enumerate(levels))


# -----------------------------------------------------------------------------
# Phase decode
# -----------------------------------------------------------------------------

def equal_pairs(phase):
    """Nodes k whose latched level equals that of node k-1, around the ring."""
    return [node for node in range(RING_NODES) if phase[node] == phase[node - 1]]


def bubble_middle(pairs):
    """Middle of three consecutive pairs (a one-bit bubble), else None."""
    if len(pairs) != 3:
        return None
    for node in pairs:
        if {(node + 1) % RING_NODES, (node + 2) % RING_NODES} <= set(pairs):
            return (node + 1) % RING_NODES
    return None


def decode_phase(phase):
    """Phase state 0..33 and the number of equal-neighbour pairs."""
    if len(phase) != RING_NODES or any(level not in (0, 1) for level in phase):
        raise MeasureError("phase needs 17 known levels")
    pairs = equal_pairs(phase)
    if not pairs:
        return None, 0
    # The middle pair of a bubble sits on the bubble bit, whose level reads
    # the other half of the lap, so its polarity is taken inverted.
    node = bubble_middle(pairs)
    inverted = node is not None
    if node is None:
        node = pairs[0]
    state = node if (phase[node] == STATIC[node]) != inverted else RING_NODES + node
    return state, len(pairs)


def ring_distance(first, second):
    gap = abs(first - second) % STATES
    return min(gap, STATES - gap)


def laps_from(count, state, rising_state):
    return count - 1 if state >= rising_state else count


def trusted_tap(state):
    """The counter whose tap lies far from the wavefront."""
    _, rise_a, fall_a = TAPS["a"]
    if min(ring_distance(state, rise_a), ring_distance(state, fall_a)) >= TRUSTED_DISTANCE:
        return "a"
    return "b"


def expected_code(state, count_a, count_b):
    """Code from the phase and the counter that lies far from the wavefront."""
    tap = trusted_tap(state)
    count = count_a if tap == "a" else count_b
    return STATES * laps_from(count, state, TAPS[tap][1]) + state


def controller_code(state, count_a, count_b):
    """Code and overflow as the controller forms them from the phase and both counters."""
    tap = trusted_tap(state)
    count = count_a if tap == "a" else count_b
    laps = laps_from(count, state, TAPS[tap][1])
    full = STATES * max(laps, 0) + state
    saturated = count >= COUNTER_LIMIT or full > FULL_COUNT
    return (FULL_COUNT if saturated else full), int(saturated or laps < 0)


def counters_agree(state, count_a, count_b):
    """Lap agreement where both counting edges lie over a quarter lap away."""
    _, rise_a, _ = TAPS["a"]
    _, rise_b, _ = TAPS["b"]
    if ring_distance(state, rise_a) <= QUARTER_LAP or ring_distance(state, rise_b) <= QUARTER_LAP:
        return True
    return laps_from(count_a, state, rise_a) == laps_from(count_b, state, rise_b)


# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------

def supply(table, vdd=None):
    """The supply of a bench run, from its core supply column unless given."""
    if vdd is None:
        vdd = max(column(table, "vdd_core"))
    if not vdd > 0:
        raise MeasureError("supply not found")
    return vdd


def conversions(table, vdd=None):
    """One record for each valid strobe in a bench run."""
    times = column(table, "time")
    vdd = supply(table, vdd)
    half = vdd / 2

    valid = column(table, "valid")
    sample = column(table, "sample")
    track = column(table, "track")
    strobes = crossings(times, valid, half, rising=True)
    sample_falls = crossings(times, sample, half, rising=False)
    freezes = crossings(times, track, half, rising=False)

    records = []
    for strobe in strobes:
        when = strobe + 250e-9
        levels = lambda name, width: [
            logic_level(value_at(times, column(table, f"{name}{bit}"), when), vdd) for bit in range(width)
        ]
        record = {
            "time": strobe,
            "code": word(levels("code", 9)),
            "overflow": logic_level(value_at(times, column(table, "overflow"), when), vdd),
            "count_a": word(levels("lap_a", 5)),
            "count_b": word(levels("lap_b", 5)),
            "phase": levels("phase", RING_NODES),
        }

        held = [fall for fall in sample_falls if fall < strobe]
        frozen = [freeze for freeze in freezes if freeze < strobe]
        if not held or not frozen:
            raise MeasureError(f"strobe at {strobe:.4g} s has no sample or freeze before it")
        add_hold(table, record, held[-1], frozen[-1])
        records.append(judge(record))
    return records


def add_hold(table, record, hold_start, freeze):
    """Held input, its settling error at the hold and its drift up to the freeze."""
    times = column(table, "time")
    vhold = column(table, "xcore.vhold")
    record["vin"] = value_at(times, column(table, "vin_source"), hold_start)
    record["settle_mv"] = 1e3 * (value_at(times, vhold, hold_start) - record["vin"])
    record["drift_mv"] = 1e3 * (value_at(times, vhold, freeze) - value_at(times, vhold, hold_start + 50e-9))


def tap_count(times, values, half, start, stop):
    """Rising edges of a tap line inside a window, as a lap counter holds them."""
    edges = [when for when in crossings(times, values, half, rising=True) if start < when <= stop]
    return min(len(edges), COUNTER_LIMIT)


def ring_conversions(table, vdd=None):
    """One record for each freeze in a run whose frame signals come from the bench.

    The lap counters and the decoder are those of the controller, taken on
    the tap lines and the latched phases at their logic threshold.
    """
    times = column(table, "time")
    vdd = supply(table, vdd)
    half = vdd / 2

    starts = crossings(times, column(table, "run"), half, rising=True)
    sample_falls = crossings(times, column(table, "sample"), half, rising=False)
    freezes = crossings(times, column(table, "track"), half, rising=False)

    records = []
    for freeze in freezes:
        begun = [start for start in starts if start < freeze]
        held = [fall for fall in sample_falls if fall < freeze]
        if not begun or not held or held[-1] > begun[-1]:
            raise MeasureError(f"freeze at {freeze:.4g} s has no sample and run before it")
        start, read = begun[-1], freeze + READ_DELAY
        phase = [logic_level(value_at(times, column(table, f"phase{node}"), read), vdd)
                 for node in range(RING_NODES)]
        record = {
            "time": read,
            "code": None,
            "overflow": None,
            "count_a": tap_count(times, column(table, f"phase{TAPS['a'][0]}"), half, start, read),
            "count_b": tap_count(times, column(table, f"phase{TAPS['b'][0]}"), half, start, read),
            "phase": phase,
        }
        if None not in phase:
            state, _ = decode_phase(phase)
            if state is not None:
                record["code"], record["overflow"] = controller_code(state, record["count_a"], record["count_b"])
        add_hold(table, record, held[-1], freeze)
        records.append(judge(record))
    return records


def judge(record):
    """Adds the phase, the pair count and whether the conversion is valid."""
    record["state"], record["pairs"] = None, None
    problems = []
    if any(level is None for level in record["phase"]):
        problems.append("phase unknown")
    else:
        record["state"], record["pairs"] = decode_phase(record["phase"])
        if record["pairs"] != 1 and bubble_middle(equal_pairs(record["phase"])) is None:
            problems.append(f"{record['pairs']} equal pairs")
    for name in ("code", "count_a", "count_b", "overflow"):
        if record[name] is None:
            problems.append(f"{name} unknown")
    if not problems:
        if record["overflow"] or record["code"] >= FULL_COUNT:
            problems.append("saturated")
        if not counters_agree(record["state"], record["count_a"], record["count_b"]):
            problems.append("counters disagree")
        if record["code"] != expected_code(record["state"], record["count_a"], record["count_b"]):
            problems.append("code differs from counters and phase")
    record["problems"] = problems
    record["valid"] = not problems
    return record


def sequence_valid(records, inputs):
    """A step sequence: every conversion valid, codes ordered, repeats within one code."""
    problems = []
    if len(records) != len(inputs):
        return [f"{len(records)} conversions for {len(inputs)} inputs"]
    for index, record in enumerate(records):
        if abs(record["vin"] - inputs[index]) > 1e-3:
            problems.append(f"conversion {index + 1} held {record['vin']:.3f} V, not {inputs[index]} V")
        if not record["valid"]:
            problems.append(f"conversion {index + 1}: " + ", ".join(record["problems"]))
    if problems:
        return problems
    for first in range(len(inputs)):
        for second in range(len(inputs)):
            low, high = records[first]["code"], records[second]["code"]
            if inputs[first] < inputs[second] and not low < high:
                problems.append(f"codes not ordered: {low} at {inputs[first]} V, {high} at {inputs[second]} V")
            if inputs[first] == inputs[second] and abs(low - high) > 1:
                problems.append(f"repeat at {inputs[first]} V differs: {low} and {high}")
    return problems


def describe(record):
    phase = "".join("x" if level is None else str(level) for level in record["phase"])
    verdict = "valid" if record["valid"] else "INVALID: " + ", ".join(record["problems"])
    return (f"conversion at {record['time'] * 1e6:8.3f} us  vin {record['vin']:.3f} V  code {record['code']}"
            f"  counters {record['count_a']} {record['count_b']}  phase {phase} state {record['state']}"
            f"  pairs {record['pairs']}  {verdict}")


# -----------------------------------------------------------------------------
# Bench reports
# -----------------------------------------------------------------------------

CONVERT_INPUTS = [0.5, 1.3, 0.9, 0.5, 0.9]


def report_sequence(records, inputs, bench):
    """Prints each conversion, what spoils the sequence, valid and the codes."""
    for record in records:
        print(describe(record))
    problems = sequence_valid(records, inputs)
    for problem in problems:
        print(f"{bench} problem: {problem}")
    print(f"valid = {0 if problems else 1}")
    for index, record in enumerate(records, start=1):
        if record["code"] is not None:
            print(f"code_{index} = {record['code']}")


def report_steps(path, inputs, bench):
    records = conversions(read_table(path))
    report_sequence(records, inputs, bench)
    if not records:
        raise MeasureError("no conversion found")
    known = [record["pairs"] for record in records if record["pairs"] is not None]
    if known:
        print(f"pairs_max = {max(known)}")
    print(f"settle_mv = {max(abs(record['settle_mv']) for record in records):.4f}")
    print(f"hold_drift_mv = {max(abs(record['drift_mv']) for record in records):.4f}")
    return records


def mean_between(times, values, start, stop):
    """Time average of a waveform by the trapezoid rule, ends interpolated."""
    if not start < stop:
        raise MeasureError("empty averaging window")
    inside = [(start, value_at(times, values, start))]
    inside += [(when, value) for when, value in zip(times, values) if start < when < stop]
    inside.append((stop, value_at(times, values, stop)))
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(inside, inside[1:]))
    return area / (stop - start)


def frame_power(table):
    """Supply power in microwatts over one whole frame, sample rise to sample rise."""
    times = column(table, "time")
    vdd = max(column(table, "vdd_core"))
    if not vdd > 0:
        raise MeasureError("supply not found")
    starts = crossings(times, column(table, "sample"), vdd / 2, rising=True)
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} frame starts, a whole frame needs two")
    start, stop = starts[0], starts[1]
    # ngspice gives a source's current into its positive terminal, so a
    # supply that delivers power reads negative
    core = -vdd * mean_between(times, column(table, "i(vcore)"), start, stop) * 1e6
    controller = -vdd * mean_between(times, column(table, "i(vctrl)"), start, stop) * 1e6
    if core <= 0 or controller <= 0:
        raise MeasureError(f"supplies take power: core {core:.4g} uW, controller {controller:.4g} uW")
    return {"core_uw": core, "controller_uw": controller, "total_uw": core + controller}


def fine_code(table, vdd=None):
    """Ring transitions from start to freeze, plus the elapsed share of the last state."""
    times = column(table, "time")
    if vdd is None:
        vdd = max(column(table, "vdd_core"))
    half = vdd / 2
    starts = crossings(times, column(table, "run"), half, rising=True)
    freezes = crossings(times, column(table, "track"), half, rising=False)
    if not starts or not freezes or freezes[0] <= starts[0]:
        raise MeasureError("no run window found")
    start, freeze = starts[0], freezes[0]

    edges = []
    for node in range(RING_NODES):
        values = column(table, f"xcore.n{node}")
        for rising in (True, False):
            edges += [when for when in crossings(times, values, half, rising) if start < when <= freeze]
    edges.sort()
    if len(edges) <= STATES:
        raise MeasureError(f"only {len(edges)} ring transitions in the window")
    state_time = (edges[-1] - edges[-1 - STATES]) / STATES
    share = min((freeze - edges[-1]) / state_time, 0.999)
    return len(edges) + share, len(edges)


def nth_window(table, window, half):
    """Run rise and freeze of the window-th conversion of a run, counted from 0."""
    times = column(table, "time")
    starts = crossings(times, column(table, "run"), half, rising=True)
    freezes = crossings(times, column(table, "track"), half, rising=False)
    if len(starts) <= window or len(freezes) <= window or not starts[window] < freezes[window]:
        raise MeasureError(f"no run window {window} found")
    return starts[window], freezes[window]


def node_crossings(times, values, level, after):
    """Times after a moment at which one waveform crosses a level, either way."""
    times, values = np.asarray(times), np.asarray(values) - level
    index = np.nonzero((values[:-1] < 0) != (values[1:] < 0))[0]
    share = values[index] / (values[index] - values[index + 1])
    found = times[index] + share * (times[index + 1] - times[index])
    return found[found > after]


def window_edges(table, window, shares, clock, vdd=None):
    """Ring crossings of one conversion at several levels, and the latches' closing.

    Levels are shares of the supply. The latches shut at the first fall of
    their clock after the run rises.
    """
    vdd = supply(table, vdd)
    times = column(table, "time")
    start, freeze = nth_window(table, window, vdd / 2)
    closes = [when for when in crossings(times, column(table, clock), vdd / 2, rising=False) if when > start]
    if not closes or closes[0] < freeze:
        raise MeasureError("the latches do not shut after the freeze")
    nodes = [column(table, f"xcore.n{node}") for node in range(RING_NODES)]
    edges = {share: np.sort(np.concatenate([node_crossings(times, values, share * vdd, start)
                                            for values in nodes]))
             for share in shares}
    sample_falls = [when for when in crossings(times, column(table, "sample"), vdd / 2, rising=False)
                    if when < start]
    if not sample_falls:
        raise MeasureError("no hold before the window")
    vhold = column(table, "xcore.vhold")
    return {
        "start": start,
        "close": closes[0],
        "edges": edges,
        "vhold_mean": mean_between(times, vhold, start, closes[0]),
        "vhold_held": value_at(times, vhold, sample_falls[-1] + HOLD_SETTLE),
    }


def lap_timing(edges, capture):
    """States passed by a capture time, the lap's state boundaries and a smooth phase.

    Transition k (from 1) is edges[k - 1] and begins state k, whose place
    in the lap is k mod 34. Boundaries are the starts of the 34 places in
    lap units, from the last 34 states before the capture. The phase runs
    at 34 a lap from the start of the lap that holds the capture, so it is
    smooth in the input while the code steps at the boundaries.
    """
    count = int(np.searchsorted(edges, capture, side="right"))
    if count <= STATES:
        raise MeasureError(f"only {count} ring transitions by the capture")
    widths = np.zeros(STATES)
    for state in range(count - STATES, count):
        widths[state % STATES] = edges[state] - edges[state - 1]
    lap = widths.sum()
    boundaries = STATES * np.concatenate([[0.0], np.cumsum(widths)[:-1]]) / lap
    first = STATES * (count // STATES)
    phase = first + boundaries[count - first] + STATES * (capture - edges[count - 1]) / lap
    return {"transitions": count, "phase": float(phase), "boundaries": boundaries.tolist(),
            "lap_ns": lap * 1e9}


def report_mid(path):
    table = read_table(path)
    records = ring_conversions(table)
    for record in records:
        print(describe(record))
    if len(records) != 1:
        raise MeasureError(f"{len(records)} conversions, expected one")
    record = records[0]
    fine, transitions = fine_code(table)
    print(f"ring transitions in the window {transitions}, decoded code {record['code']}")
    if not record["valid"]:
        raise MeasureError("conversion invalid: " + ", ".join(record["problems"]))
    if abs(transitions - record["code"]) > 1:
        raise MeasureError(f"decoded code {record['code']} and {transitions} ring transitions differ")
    print(f"code = {record['code']}")
    print(f"code_fine = {record['code'] + fine - transitions:.4f}")
    print(f"settle_mv = {abs(record['settle_mv']):.4f}")
    print(f"hold_drift_mv = {abs(record['drift_mv']):.4f}")


RAILS_CONVERSIONS = 4


def report_rails(path):
    """Conversions at the supply, mid-scale, 0 V and mid-scale, with overflow."""
    records = conversions(read_table(path))
    for record in records:
        print(describe(record) + f"  overflow {record['overflow']}")
    if len(records) != RAILS_CONVERSIONS:
        raise MeasureError(f"{len(records)} conversions, expected {RAILS_CONVERSIONS}")
    for index, record in enumerate(records, start=1):
        if record["code"] is None or record["overflow"] is None:
            raise MeasureError(f"conversion {index} has an unknown code or overflow")
        print(f"code_{index} = {record['code']}")
        print(f"overflow_{index} = {record['overflow']}")


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("convert", "mid", "rails"):
        print("usage: measure.py convert|mid|rails WAVEFORM_FILE", file=sys.stderr)
        return 2
    try:
        if arguments[0] == "mid":
            report_mid(arguments[1])
        elif arguments[0] == "rails":
            report_rails(arguments[1])
        else:
            report_steps(arguments[1], CONVERT_INPUTS, "convert")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
