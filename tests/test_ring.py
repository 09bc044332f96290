# =============================================================================
# test_ring.py
# Known answers for benches on timed frame signals
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import converter_deck  # noqa: E402
import measure  # noqa: E402
import ramp  # noqa: E402
from test_measure import rising_edges as tap_edges  # noqa: E402

VDD = 1.8
STEP = 0.1e-9
EDGE = 0.4e-9


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def level_wave(times, edges, start):
    """0 or VDD waveform that toggles with a linear edge centred on each edge time."""
    values, level, index = [], start, 0
    for when in times:
        while index < len(edges) and when >= edges[index] + EDGE / 2:
            level ^= 1
            index += 1
        if index < len(edges) and when > edges[index] - EDGE / 2:
            share = (when - edges[index] + EDGE / 2) / EDGE
            values.append(VDD * (level + (1 - 2 * level) * share))
        else:
            values.append(VDD * level)
    return values


def ring_run(transitions_list, inputs, state_time=2e-9, share=0.5):
    """Frames on timed signals: each ring moves one state a state time, then freezes."""
    frame = 1.2e-6
    stop = len(inputs) * frame
    times = [index * STEP for index in range(int(stop / STEP))]
    table = {"time": times, "vdd_core": [VDD] * len(times)}
    sample, run, track, node_edges, changes = [], [], [], [[] for _ in range(17)], []
    for index, transitions in enumerate(transitions_list):
        base = index * frame
        sample += [base + 0.02e-6, base + 0.1e-6]
        start = base + 0.15e-6
        freeze = start + (transitions + share) * state_time
        run += [start, freeze + 0.1e-6]
        track += [freeze, freeze + 0.2e-6]
        for step in range(transitions):
            node_edges[step % 17].append(start + (step + 1) * state_time)
        changes.append(base)
    table["sample"] = level_wave(times, sample, 0)
    table["run"] = level_wave(times, run, 0)
    table["track"] = level_wave(times, track, 1)

    # Each frame leaves the ring where it froze, and the next one starts
    # from the static state again, so every node steps back in between.
    for node in range(17):
        edges = []
        for index, transitions in enumerate(transitions_list):
            own = [when for when in node_edges[node]
                   if index * frame <= when < (index + 1) * frame]
            edges += own
            if len(own) % 2:
                edges.append(index * frame + frame - 0.1e-6)
        wave = level_wave(times, edges, measure.STATIC[node])
        table[f"xcore.n{node}"] = wave
        table[f"phase{node}"] = list(wave)
    levels = [inputs[min(int(when // frame), len(inputs) - 1)] for when in times]
    table["vin_source"] = levels
    table["xcore.vhold"] = [level + 0.0002 for level in levels]
    return table


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# -----------------------------------------------------------------------------
# Decoding as the controller does
# -----------------------------------------------------------------------------

def test_controller_code_matches_expected_code():
    for transitions in (0, 1, 33, 34, 35, 34 * 5 + 19, 34 * 7 + 3, 34 * 9 + 12):
        levels = list(measure.STATIC)
        for step in range(transitions):
            levels[step % 17] ^= 1
        state, _ = measure.decode_phase(levels)
        counts = (tap_edges("a", transitions), tap_edges("b", transitions))
        assert measure.controller_code(state, *counts) == (transitions, 0)


def test_controller_code_saturates_on_the_trusted_counter_only():
    # state 10 trusts counter A; a full count B is the untrusted one's
    assert measure.controller_code(10, 16, 15) == (511, 1)
    assert measure.controller_code(10, 15, 16) == (34 * 14 + 10, 0)
    assert measure.controller_code(2, 15, 16) == (511, 1)


def test_controller_code_flags_a_missing_lap():
    assert measure.controller_code(10, 0, 0)[1] == 1
    assert measure.controller_code(1, 0, 0) == (1, 0)


def test_tap_count_takes_rising_edges_inside_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    values = [0.0, 1.8, 0.0, 1.8, 0.0, 1.8, 0.0, 1.8]
    assert measure.tap_count(times, values, 0.9, 0.0, 5.5) == 3
    assert measure.tap_count(times, values, 0.9, 1.0, 5.5) == 2
    long_times = [float(index) for index in range(60)]
    long_values = [1.8 * (index % 2) for index in range(60)]
    assert measure.tap_count(long_times, long_values, 0.9, -1.0, 100.0) == measure.COUNTER_LIMIT


# -----------------------------------------------------------------------------
# Conversions on timed signals
# -----------------------------------------------------------------------------

def test_ring_conversion_reads_a_known_code():
    transitions = 34 * 5 + 19
    record = measure.ring_conversions(ring_run([transitions], [0.9]))[0]
    assert record["valid"], record["problems"]
    assert record["code"] == transitions
    assert (record["count_a"], record["count_b"]) == (tap_edges("a", transitions), tap_edges("b", transitions))
    assert record["vin"] == pytest.approx(0.9)
    assert record["settle_mv"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("codes", [[150, 290], [290, 150]])
def test_ring_conversions_keep_their_order(codes):
    records = measure.ring_conversions(ring_run(codes, [0.6, 1.2]))
    assert [record["code"] for record in records] == codes
    assert [round(record["vin"], 6) for record in records] == [0.6, 1.2]
    assert all(record["valid"] for record in records)


def test_ring_conversion_with_a_lost_tap_edge_is_invalid():
    transitions = 34 * 6 + 27
    table = ring_run([transitions], [0.9])
    start = measure.crossings(table["time"], table["run"], VDD / 2, rising=True)[0]
    rise = [when for when in measure.crossings(table["time"], table["phase1"], VDD / 2, rising=True)
            if when > start][0]
    fall = [when for when in measure.crossings(table["time"], table["phase1"], VDD / 2, rising=False)
            if when > rise][0]
    table["phase1"] = [0.0 if rise - 1e-9 < when < fall + 1e-9 else value
                       for when, value in zip(table["time"], table["phase1"])]
    record = measure.ring_conversions(table)[0]
    assert not record["valid"]
    assert "counters disagree" in record["problems"]


def test_ring_conversion_needs_its_tap_lines():
    table = ring_run([200], [0.9])
    del table["phase9"]
    with pytest.raises(measure.MeasureError):
        measure.ring_conversions(table)


def test_ring_conversion_needs_a_run_before_the_freeze():
    table = ring_run([200], [0.9])
    table["run"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.ring_conversions(table)


def test_ring_conversion_needs_the_read_inside_the_run():
    table = ring_run([200], [0.9])
    freeze = measure.crossings(table["time"], table["track"], VDD / 2, rising=False)[0]
    cut = next(index for index, when in enumerate(table["time"]) if when > freeze + 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.ring_conversions({name: values[:cut] for name, values in table.items()})


def test_mid_report_adds_the_share_of_the_last_state(tmp_path, capsys):
    path = tmp_path / "mid.dat"
    write_table(path, ring_run([238], [0.9], share=0.25))
    assert measure.main(["mid", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["code"] == "238"
    assert float(figures["code_fine"]) == pytest.approx(238.25, abs=0.02)


def test_mid_report_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "mid.dat"
    path.write_text("time v(run) v(track)\n0 0 1.8\n1e-9 x 1.8\n2e-9 1.8 0\n")
    assert measure.main(["mid", str(path)]) == 1
    assert measure.main(["mid", str(tmp_path / "absent.dat")]) == 1


# -----------------------------------------------------------------------------
# Decks on timed signals
# -----------------------------------------------------------------------------

def pwl_points(line):
    words = line.split("pwl(")[1].rstrip(")").replace("{vdd}", str(VDD)).split()
    return [(float(when), float(value)) for when, value in zip(words[::2], words[1::2])]


def pwl_value(points, when):
    for (first_time, first), (second_time, second) in zip(points, points[1:]):
        if first_time <= when <= second_time:
            if second_time == first_time:
                return second
            return first + (when - first_time) / (second_time - first_time) * (second - first)
    return points[-1][1]


def test_ring_sources_follow_the_controller_edges():
    lines = converter_deck.ring_sources([0.5, 0.7, 1.1])
    assert lines[-1] == "vring ring_on_source 0 {vdd}"
    source, sample, run, track = (pwl_points(line) for line in lines[:-1])
    for index, level in enumerate([0.5, 0.7, 1.1]):
        start = converter_deck.ring_start(index)
        assert pwl_value(sample, start - 1e-9) == 0 and pwl_value(sample, start + 1e-9) == VDD
        assert pwl_value(sample, start + 2.99e-6) == VDD and pwl_value(sample, start + 3.01e-6) == 0
        assert pwl_value(track, start + 2.49e-6) == 0 and pwl_value(track, start + 2.51e-6) == VDD
        assert pwl_value(run, start + 3.49e-6) == 0 and pwl_value(run, start + 3.51e-6) == VDD
        assert pwl_value(track, start + 3.99e-6) == VDD and pwl_value(track, start + 4.01e-6) == 0
        assert pwl_value(run, start + 4.4e-6) == 0 and pwl_value(track, start + 4.4e-6) == 0
        assert pwl_value(track, start + 4.9e-6) == 0
        assert pwl_value(source, start - 1e-9) == pytest.approx(level)
        assert pwl_value(source, start + 3e-6) == pytest.approx(level)


def test_ring_deck_stops_after_the_last_read():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = converter_deck.ring_deck("title", [0.5, 0.9], environment, "/root", previous=0.9)
    assert text.startswith("title\n.include header.spice\n.include cells.spice\n")
    assert ".include /root/benches/ring_frame.spice" in text and "d_cosim" not in text
    assert ".ic v(xcore.vhold)=0.900000" in text
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    read = converter_deck.ring_start(1) + converter_deck.RING_EDGES["freeze"] + measure.READ_DELAY
    assert read < stop < read + 100e-9


def test_ring_decks_bypass_and_the_model_block_runs_do_not():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    ring = converter_deck.ring_deck("title", [0.5, 0.9], environment, "/root", previous=0.9).splitlines()
    block = converter_deck.stopped_start_deck("title", 0.9, environment, "/root").splitlines()
    assert ring.count(".option bypass=1") == 1
    assert ring.index(".option bypass=1") < ring.index(".control")
    assert not any("bypass" in line for line in block)


def bowed_code(level):
    """A transfer curve 9 codes above the line through its ends at mid-range."""
    share = (level - ramp.LOW) / (ramp.HIGH - ramp.LOW)
    return 150 + 170 * share + 36 * share * (1 - share)


def test_ramp_even_points_place_straddles_next_to_boundaries():
    step = (ramp.HIGH - ramp.LOW) / (ramp.EVEN_POINTS - 1)
    even = [ramp.LOW + index * step for index in range(ramp.EVEN_POINTS)]
    records = [{"input": level, "code": round(bowed_code(level))} for level in even]
    levels = ramp.boundary_inputs(records)
    assert len(levels) == 20
    for level in levels:
        within = bowed_code(level) % measure.STATES
        assert min(measure.ring_distance(within, offset) for offset in ramp.BOUNDARIES) < 1


def test_straddle_decks_keep_every_level_once_in_order():
    for count in (1, 2, 3, 7, 20, 23):
        levels = [0.5 + index / 100 for index in range(count)]
        groups = ramp.deck_groups(levels, ramp.STRADDLE_DECKS)
        assert [level for group in groups for level in group] == levels
        assert len(groups) == min(count, ramp.STRADDLE_DECKS)
        assert max(map(len, groups)) - min(map(len, groups)) <= 1


def test_straddle_decks_split_a_known_list():
    assert ramp.deck_groups([1, 2, 3, 4, 5], 2) == [[1, 2], [3, 4, 5]]
    assert ramp.deck_groups([1, 2, 3, 4, 5], 3) == [[1, 2], [3], [4, 5]]


def test_straddle_decks_need_a_deck():
    with pytest.raises(ValueError):
        ramp.deck_groups([0.5, 0.6], 0)


def test_stopped_start_powers_the_ring_as_a_frame_does():
    level = 0.7
    source, sample, run, track, ring_on = converter_deck.stopped_start_sources(level)
    assert source == "vsource vin_source 0 0.700000"
    assert ring_on == "vring ring_on_source 0 {vdd}"
    sample, run, track = (pwl_points(line) for line in (sample, run, track))
    stopped = converter_deck.STOPPED_START
    first_freeze = stopped["first_run"] + stopped["first_window"]
    second_run = first_freeze + stopped["stopped"]
    power = second_run - 2 * converter_deck.CLOCK_PERIOD
    # the first window runs from the operating point, the latches tracking
    assert pwl_value(track, 0) == VDD
    assert pwl_value(run, stopped["first_run"] + 1e-9) == VDD
    # track, and with it the ring's supply, is low from the first freeze to edge 5
    assert pwl_value(track, first_freeze - 1e-9) == VDD and pwl_value(track, first_freeze + 1e-9) == 0
    assert pwl_value(track, power - 1e-9) == 0 and pwl_value(track, power + 1e-9) == VDD
    # the second sample ends at edge 6, the run starts at edge 7 and track falls at edge 8
    assert pwl_value(sample, power + converter_deck.CLOCK_PERIOD - 1e-9) == VDD
    assert pwl_value(sample, power + converter_deck.CLOCK_PERIOD + 1e-9) == 0
    assert pwl_value(run, second_run - 1e-9) == 0 and pwl_value(run, second_run + 1e-9) == VDD
    freeze = second_run + converter_deck.CLOCK_PERIOD
    assert pwl_value(track, freeze - 1e-9) == VDD and pwl_value(track, freeze + 1e-9) == 0
