#!/usr/bin/env python3
# =============================================================================
# latch_dip.py
# Tap line dips across the phase latches' close
# =============================================================================

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_deck  # noqa: E402
import measure  # noqa: E402

# held input, which the ideal ring ignores
INPUT = 0.9

# Ideal ring, driven as in the block's own runs of the design notes
LAPS             = 1
STATE_TIME       = 2e-9
RING_RISE        = 0.5e-9
RING_FALL        = 3e-9
DRIVE_RESISTANCE = "5k"
NODE_CAPACITANCE = "12f"

# The ring reaches its frozen state this long before clock edge 8, and goes
# back to the static state once the lap counters are cleared at edge 10.
RING_LEAD     = 20e-9
RELEASE_DELAY = 100e-9

# Dip on the tap node, falling as slowly as a ring node does
DIP_FALL   = 3e-9
DIP_LOW    = 1e-9
DIP_RISE   = 1.5e-9
DIP_LENGTH = DIP_FALL + DIP_LOW + DIP_RISE

# The latch clock falls about this long after edge 8 of the clock source,
# through the controller's output, the track buffer and the clock driver.
# Dips are placed from it, and each offset is taken again from the run.
CLOSE_DELAY = 0.8e-9

# Dip starts against the estimated close, all with the frozen state just
# before the tap's falling edge, where the tap node is high and the decoder
# trusts the other counter: recovered before the close, rising through the
# latch trip (about 0.8 of the supply) at the close, at 0 V, falling
# through the trip, and starting after the close
OFFSETS = (-9.0e-9, -5.2e-9, -3.5e-9, -0.6e-9, 1.0e-9)

MAX_STEP   = 100e-9
CLOSE_FILE = "close.dat"


class Case:
    """One frame: a tap, the frozen state before its falling edge, and a dip offset."""

    def __init__(self, tap, offset):
        node, _, fall = measure.TAPS[tap]
        self.tap = tap
        self.node = node
        self.state = fall - 1
        self.offset = offset
        self.transitions = measure.STATES * LAPS + self.state

    def counts(self):
        """Rising edges of each tap line up to the frozen state."""
        return {tap: (self.transitions - rise) // measure.STATES + 1 if self.transitions >= rise else 0
                for tap, (_, rise, _) in measure.TAPS.items()}


def tap_cases(tap):
    return [Case(tap, offset) for offset in OFFSETS]


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def estimated_close(frame):
    return converter_deck.frame_edge(frame, 8) + CLOSE_DELAY


def dip_start(frame, case):
    return estimated_close(frame) + case.offset


def node_events(cases):
    """Level changes of every ring node, as (start, level, ramp) in time order."""
    events = [[] for _ in range(measure.RING_NODES)]
    for frame, case in enumerate(cases):
        levels = list(measure.STATIC)
        last = converter_deck.frame_edge(frame, 8) - RING_LEAD
        first = last - (case.transitions - 1) * STATE_TIME
        if first < converter_deck.frame_edge(frame, 7) + STATE_TIME:
            raise ValueError(f"frame {frame}: the ring would start before run rises")
        for transition in range(case.transitions):
            node = transition % measure.RING_NODES
            levels[node] ^= 1
            ramp = RING_RISE if levels[node] else RING_FALL
            events[node].append((first + transition * STATE_TIME, levels[node], ramp))

        if levels[case.node] != 1:
            raise ValueError(f"frame {frame}: tap node {case.node} is low in the frozen state")
        start = dip_start(frame, case)
        if start < last + RING_FALL or start + DIP_LENGTH > converter_deck.frame_edge(frame, 9):
            raise ValueError(f"frame {frame}: dip outside the frozen span")
        events[case.node] += [(start, 0, DIP_FALL), (start + DIP_FALL + DIP_LOW, 1, DIP_RISE)]

        release = converter_deck.frame_edge(frame, 10) + RELEASE_DELAY
        for node in range(measure.RING_NODES):
            if levels[node] != measure.STATIC[node]:
                events[node].append((release, measure.STATIC[node], RING_RISE))
    return events


def pwl(name, node, start_level, events):
    """A source that ramps between 0 and vdd at each event."""
    level = "{vdd}" if start_level else "0"
    points = [f"0 {level}"]
    for start, new, ramp in events:
        after = "{vdd}" if new else "0"
        points.append(f"{start:.12e} {level} {start + ramp:.12e} {after}")
        level = after
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def ring_stand_in(cases):
    """A delay_loop of ideal sources with the loop's ports; start and vctrl are left open."""
    nodes = " ".join(f"n{node}" for node in range(measure.RING_NODES))
    lines = [f".subckt delay_loop start vctrl {nodes} vdd vss"]
    for node, events in enumerate(node_events(cases)):
        lines += [
            pwl(f"vring{node}", f"drive{node}", measure.STATIC[node], events),
            f"rring{node} drive{node} n{node} {DRIVE_RESISTANCE}",
            f"cring{node} n{node} vss {NODE_CAPACITANCE}",
        ]
    lines.append(".ends delay_loop")
    return lines


def close_probes(tap):
    return ["v(xcore.xlatches.clk)", f"v(xcore.n{measure.TAPS[tap][0]})"]


def dip_deck(tap, cases, environment, root):
    """The converter with the ring as ideal sources and the controller in Icarus, one case a frame.

    The latch clock and the dipped node keep every time point, so that the
    close and the dip are timed exactly.
    """
    stop = converter_deck.frame_edge(len(cases) - 1, 9) + 450e-9
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                f"{root}/analog/miyrin_core.spice", f"{root}/benches/frame.spice"]
    # KLU, as in the timed-frame decks, takes about a fifth off the run.
    lines = [".option klu",
             *converter_deck.controller_lines("icarus", root),
             converter_deck.ENABLE_ON,
             converter_deck.input_source([INPUT] * len(cases)),
             *ring_stand_in(cases)]
    fine = close_probes(tap)
    control = [
        "save " + " ".join(dict.fromkeys(converter_deck.PROBES + fine)),
        f"tran 20n {stop:.9e} 0 {MAX_STEP:.9e}",
        "rusage time totiter tranpoints accept rejected trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {CLOSE_FILE} " + " ".join(fine),
        "linearize",
        "wrdata converter.dat " + " ".join(converter_deck.PROBES),
    ]
    return converter_deck.core_deck(f"Miyrin latch dip run, tap {tap}", includes, lines, control)


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def close_times(table, frames, vdd):
    """Latch clock fall of each frame, between its clock edges 8 and 9."""
    times = measure.column(table, "time")
    falls = measure.crossings(times, measure.column(table, "xcore.xlatches.clk"), vdd / 2, rising=False)
    found = []
    for frame in range(frames):
        inside = [when for when in falls
                  if converter_deck.frame_edge(frame, 8) < when < converter_deck.frame_edge(frame, 9)]
        if len(inside) != 1:
            raise measure.MeasureError(f"frame {frame}: {len(inside)} latch clock falls after edge 8")
        found.append(inside[0])
    return found


def placement(offset):
    """Where a dip lies against the close: before, across or after."""
    if offset + DIP_LENGTH < 0:
        return "before"
    if offset > 0:
        return "after"
    return "across"


def judge(cases, records, closes, table, vdd):
    """A result for each frame: code, its error, the dipped counter's extra edges and the tap node at the close.

    The reference is the code of the ideal frozen pattern. The ring is
    frozen long before the close, so that pattern is what the latches must
    read whenever the dip leaves the close clear.
    """
    if len(records) != len(cases) or len(closes) != len(cases):
        raise measure.MeasureError(f"{len(records)} conversions and {len(closes)} closes for {len(cases)} frames")
    times = measure.column(table, "time")
    results = []
    for frame, (case, record, close) in enumerate(zip(cases, records, closes)):
        if None in (record["code"], record["count_a"], record["count_b"]):
            raise measure.MeasureError(f"frame {frame}: code or counters unknown")
        offset = dip_start(frame, case) - close
        count = record["count_a"] if case.tap == "a" else record["count_b"]
        node = measure.column(table, f"xcore.n{case.node}")
        results.append({
            "tap": case.tap,
            "state": case.state,
            "offset": offset,
            "placement": placement(offset),
            "code": record["code"],
            "expected": case.transitions,
            "error": abs(record["code"] - case.transitions),
            "extra_edges": count - case.counts()[case.tap],
            "level": measure.value_at(times, node, close) / vdd,
            "overflow": record["overflow"],
        })
    return results


def coverage(results):
    """What the frames leave untried, by tap.

    Each tap needs dips before, across and after the close, and one dip
    that reached its counter, or the decoder's guard was never tried.
    """
    problems = []
    for tap in sorted({result["tap"] for result in results}):
        own = [result for result in results if result["tap"] == tap]
        missing = {"before", "across", "after"} - {result["placement"] for result in own}
        if missing:
            problems.append(f"tap {tap}: no frame " + ", ".join(sorted(missing)))
        if not any(result["extra_edges"] > 0 for result in own):
            problems.append(f"tap {tap}: no dip gave its counter a second edge")
    return problems


def worst(results):
    """The result of the largest code error, the first of equals."""
    if not results:
        raise measure.MeasureError("no frames")
    return max(results, key=lambda result: result["error"])


def figures(results):
    problems = coverage(results)
    if problems:
        raise measure.MeasureError("; ".join(problems))
    clear = [result for result in results if result["placement"] != "across"]
    return {
        "frames": len(results),
        "second_edges": sum(1 for result in results if result["extra_edges"] > 0),
        "error_clear": worst(clear)["error"],
        "error": worst(results)["error"],
    }


def describe(result):
    return (f"tap {result['tap']} state {result['state']:2d}  dip {result['offset'] * 1e9:+6.2f} ns"
            f" {result['placement']:6s}  node at close {result['level']:.2f} vdd"
            f"  code {result['code']:3d} for {result['expected']:3d}  extra edges {result['extra_edges']:+d}"
            f"  overflow {result['overflow']}")


def report(results):
    values = figures(results)
    for result in results:
        print(describe(result))
    print(f"worst: {describe(worst(results))}")
    for name, value in values.items():
        print(f"{name} = {value}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_tap(tap, environment, root):
    cases = tap_cases(tap)
    folder = os.path.join(environment["SIGNOFF_DIR"], f"tap_{tap}")
    table = converter_deck.simulate(folder, dip_deck(tap, cases, environment, root))
    vdd = measure.supply(table)
    records = measure.conversions(table, vdd)
    fine = measure.read_table(os.path.join(folder, CLOSE_FILE))
    return judge(cases, records, close_times(fine, len(cases), vdd), fine, vdd)


def main():
    environment = converter_deck.signoff_environment("latch_dip")
    if environment is None:
        return 2
    root = os.getcwd()
    try:
        # The two taps run one after the other: the whole run gives this
        # bench one core slot a corner (design notes, section 6.3).
        parts = [run_tap(tap, environment, root) for tap in sorted(measure.TAPS)]
        report([result for part in parts for result in part])
    except (measure.MeasureError, ValueError) as error:
        print(f"latch_dip: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"latch_dip: {usage.ru_utime + usage.ru_stime:.1f} s of simulation CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
