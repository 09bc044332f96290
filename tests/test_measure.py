# =============================================================================
# test_measure.py
# Known answers for the conversion measurements
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import ramp  # noqa: E402

VDD = 1.8


# -----------------------------------------------------------------------------
# Ring model
# -----------------------------------------------------------------------------

def ring_after(transitions):
    """Node levels after a number of transitions from the static state."""
    levels = list(measure.STATIC)
    for step in range(transitions):
        node = step % measure.RING_NODES
        levels[node] ^= 1
    return levels


def rising_edges(tap, transitions):
    node = measure.TAPS[tap][0]
    levels, count = list(measure.STATIC), 0
    for step in range(transitions):
        moved = step % measure.RING_NODES
        levels[moved] ^= 1
        if moved == node and levels[node] == 1:
            count += 1
    return count


def test_static_state_is_phase_zero():
    assert measure.decode_phase(measure.STATIC) == (0, 1)


@pytest.mark.parametrize("transitions", range(0, 3 * measure.STATES))
def test_phase_follows_transitions(transitions):
    state, pairs = measure.decode_phase(ring_after(transitions))
    assert (state, pairs) == (transitions % measure.STATES, 1)


def test_tap_states_match_ring():
    for tap, (node, rise, fall) in measure.TAPS.items():
        assert rising_edges(tap, rise) == 1 and rising_edges(tap, rise - 1) == 0
        assert ring_after(fall)[node] == 0 and ring_after(fall - 1)[node] == 1


@pytest.mark.parametrize("transitions", range(0, 520))
def test_code_from_ideal_counters(transitions):
    state, _ = measure.decode_phase(ring_after(transitions))
    code = measure.expected_code(state, rising_edges("a", transitions), rising_edges("b", transitions))
    assert code == transitions


@pytest.mark.parametrize("transitions", range(1, 2 * measure.STATES + 1))
def test_bubble_moves_phase_one_state_at_most(transitions):
    levels = ring_after(transitions)
    wavefront = transitions % measure.RING_NODES
    levels[wavefront] ^= 1
    levels[(wavefront - 1) % measure.RING_NODES] ^= 1
    bubbled, pairs = measure.decode_phase(levels)
    assert pairs == 3
    assert measure.ring_distance(bubbled, transitions % measure.STATES) <= 1


def test_counter_slip_is_caught_where_both_are_far():
    transitions = 34 * 4 + 23
    state, _ = measure.decode_phase(ring_after(transitions))
    count_a, count_b = rising_edges("a", transitions), rising_edges("b", transitions)
    assert measure.counters_agree(state, count_a, count_b)
    assert not measure.counters_agree(state, count_a + 1, count_b)
    assert not measure.counters_agree(state, count_a, count_b + 1)


def test_trusted_counter_ignores_slip_near_its_edge():
    transitions = 34 * 3 + 19
    state, _ = measure.decode_phase(ring_after(transitions))
    good = measure.expected_code(state, rising_edges("a", transitions), rising_edges("b", transitions))
    slipped = measure.expected_code(state, rising_edges("a", transitions) + 1, rising_edges("b", transitions))
    assert good == slipped == transitions


def test_phase_rejects_unknown_level():
    with pytest.raises(measure.MeasureError):
        measure.decode_phase([None] + measure.STATIC[1:])


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def test_crossings_of_a_ramp_pair():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert measure.crossings(times, values, 0.9, rising=True) == [0.5]
    assert measure.crossings(times, values, 0.9, rising=False) == [2.5]


def test_value_at_interpolates_and_bounds():
    assert measure.value_at([0.0, 2.0], [0.0, 4.0], 0.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 2.0], [0.0, 4.0], 3.0)


def test_logic_levels_and_word():
    assert measure.logic_level(1.75, VDD) == 1
    assert measure.logic_level(0.05, VDD) == 0
    assert measure.logic_level(0.9, VDD) is None
    assert measure.word([1, 0, 1]) == 5
    assert measure.word([1, None]) is None


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(valid)\n0 0\n1e-9 zero\n2e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(valid)\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert measure.main(["convert", str(tmp_path / "absent.dat")]) == 1
    assert measure.main(["nothing", "x"]) == 2


# -----------------------------------------------------------------------------
# Synthetic conversions
# -----------------------------------------------------------------------------

def step_wave(times, edges, start=0):
    """0 or VDD waveform that toggles at each edge time, with 1 ns ramps."""
    values = []
    for when in times:
        level = start
        for edge in edges:
            if when >= edge + 1e-9:
                level ^= 1
            elif when > edge:
                share = (when - edge) / 1e-9
                return_level = level + (1 - 2 * level) * share
                level = return_level
                break
        values.append(level * VDD)
    return values


def synthetic_table(transitions_list, inputs, hold_error=0.0):
    """One conversion a frame: strobes, frame signals and held levels."""
    frame, step = 10e-6, 10e-9
    count = int((len(inputs) * frame + 1e-6) / step)
    times = [index * step for index in range(count)]
    table = {"time": times, "vdd_core": [VDD] * count}
    sample_edges, track_edges, valid_edges, starts = [], [], [], []
    for index in range(len(inputs)):
        base = index * frame
        sample_edges += [base + 0.5e-6, base + 3.5e-6]
        starts += [base + 4.0e-6]
        track_edges += [base + 4.5e-6, base + 6.0e-6]
        valid_edges += [base + 5.0e-6, base + 5.5e-6]
    table["sample"] = step_wave(times, sample_edges)
    table["track"] = step_wave(times, track_edges, start=1)
    table["run"] = step_wave(times, [edge for start in starts for edge in (start, start + 1e-6)])
    table["valid"] = step_wave(times, valid_edges)
    table["overflow"] = [0.0] * count

    def held(levels_of):
        series = []
        for when in times:
            index = min(int(when // frame), len(inputs) - 1)
            series.append(levels_of(index) * VDD)
        return series

    for bit in range(9):
        table[f"code{bit}"] = held(lambda index: (transitions_list[index] >> bit) & 1)
    for bit in range(5):
        table[f"lap_a{bit}"] = held(lambda index: (rising_edges("a", transitions_list[index]) >> bit) & 1)
        table[f"lap_b{bit}"] = held(lambda index: (rising_edges("b", transitions_list[index]) >> bit) & 1)
    for node in range(measure.RING_NODES):
        table[f"phase{node}"] = held(lambda index: ring_after(transitions_list[index])[node])
    table["vin_source"] = held(lambda index: inputs[index] / VDD)
    table["xcore.vhold"] = [value + hold_error for value in table["vin_source"]]
    return table


def test_conversions_read_back_known_codes():
    codes = [123, 301, 34 * 5 + 19]
    records = measure.conversions(synthetic_table(codes, [0.5, 1.3, 0.9]))
    assert [record["code"] for record in records] == codes
    assert all(record["valid"] for record in records)
    assert [round(record["vin"], 6) for record in records] == [0.5, 1.3, 0.9]


def test_settle_error_has_its_sign():
    records = measure.conversions(synthetic_table([100, 200], [0.5, 1.3], hold_error=-0.002))
    assert [round(record["settle_mv"], 6) for record in records] == [-2.0, -2.0]


def test_code_that_disagrees_with_counters_is_invalid():
    table = synthetic_table([150], [0.9])
    table["code0"] = [VDD - value for value in table["code0"]]
    record = measure.conversions(table)[0]
    assert not record["valid"]
    assert "code differs from counters and phase" in record["problems"]


def record(code, level):
    return {"code": code, "vin": level, "valid": True, "problems": []}


def test_sequence_ordering_in_both_orders():
    inputs = [0.5, 1.3]
    assert measure.sequence_valid([record(100, 0.5), record(200, 1.3)], inputs) == []
    assert measure.sequence_valid([record(200, 0.5), record(100, 1.3)], inputs) != []
    assert measure.sequence_valid([record(100, 1.3), record(200, 0.5)], [1.3, 0.5]) != []


def test_sequence_repeat_within_one_code():
    inputs = [0.9, 0.9]
    assert measure.sequence_valid([record(180, 0.9), record(181, 0.9)], inputs) == []
    assert measure.sequence_valid([record(180, 0.9), record(182, 0.9)], inputs) != []
    assert measure.sequence_valid([record(182, 0.9), record(180, 0.9)], inputs) != []


def test_sequence_needs_every_conversion():
    assert measure.sequence_valid([record(100, 0.5)], [0.5, 0.9]) != []


# -----------------------------------------------------------------------------
# Fine code
# -----------------------------------------------------------------------------

def ring_table(state_time, transitions, share):
    """Ring nodes that toggle once a state time from the start, frozen part way."""
    step = state_time / 20
    start, freeze = 1e-6, 1e-6 + (transitions + share) * state_time
    count = int((freeze + 20 * state_time) / step)
    times = [index * step for index in range(count)]
    table = {"time": times, "vdd_core": [VDD] * count}
    table["run"] = step_wave(times, [start - 1e-9])
    table["track"] = step_wave(times, [freeze - 0.5e-9], start=1)
    for node in range(measure.RING_NODES):
        edges = [start + (step_number + 1) * state_time - 0.5e-9
                 for step_number in range(transitions + 10) if step_number % measure.RING_NODES == node]
        table[f"xcore.n{node}"] = step_wave(times, edges, start=measure.STATIC[node])
    return table


def test_fine_code_known_answer():
    fine, transitions = measure.fine_code(ring_table(2e-9, 100, 0.75))
    assert transitions == 100
    assert fine == pytest.approx(100.75, abs=0.02)


def test_fine_code_needs_a_window():
    table = ring_table(2e-9, 100, 0.5)
    table["run"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.fine_code(table)


def alternating_ring(even, odd, transitions, into, first=2e-9):
    """Ring whose even and odd states last unequal times, frozen part way into a state.

    Transition k (from 1) ends state k - 1; state 0 runs from the start.
    """
    step = 0.1e-9
    start = 200e-9
    widths = [first] + [even if state % 2 == 0 else odd for state in range(1, transitions + 12)]
    edges = [start + sum(widths[:count]) for count in range(1, len(widths))]
    freeze = edges[transitions - 1] + into
    count = int((edges[-1] + 5e-9) / step)
    times = [index * step for index in range(count)]
    table = {"time": times, "vdd_core": [VDD] * count}
    table["sample"] = step_wave(times, [10e-9, 100e-9])
    table["run"] = step_wave(times, [start - 0.5e-9])
    table["track"] = step_wave(times, [freeze - 0.5e-9], start=1)
    table["xcore.vhold"] = [0.9 if when < start else 0.902 for when in times]
    for node in range(measure.RING_NODES):
        moves = [edge - 0.5e-9 for number, edge in enumerate(edges) if number % measure.RING_NODES == node]
        table[f"xcore.n{node}"] = step_wave(times, moves, start=measure.STATIC[node])
    return table


def with_latch_clock(table, delay):
    """A latch clock that falls a delay after track."""
    freeze = measure.crossings(table["time"], table["track"], VDD / 2, rising=False)[0]
    table["clk"] = step_wave(table["time"], [freeze + delay - 0.5e-9], start=1)
    return table


def test_window_edges_finds_the_crossings_and_the_close():
    table = alternating_ring(3e-9, 1.5e-9, 60, 1.5e-9)
    window = measure.window_edges(with_latch_clock(table, 0.4e-9), 0, [0.5], "clk")
    edges = window["edges"][0.5]
    assert window["start"] == pytest.approx(200e-9, abs=1e-12)
    freeze = measure.crossings(table["time"], table["track"], VDD / 2, rising=False)[0]
    assert window["close"] - freeze == pytest.approx(0.4e-9, abs=1e-12)
    assert edges[0] - window["start"] == pytest.approx(2e-9, abs=1e-12)
    assert edges[2] - edges[1] == pytest.approx(3e-9, abs=1e-12)
    assert edges[3] - edges[2] == pytest.approx(1.5e-9, abs=1e-12)


def test_window_edges_hold_levels():
    table = alternating_ring(3e-9, 1.5e-9, 60, 1.5e-9)
    window = measure.window_edges(with_latch_clock(table, 0.4e-9), 0, [0.5], "clk")
    assert window["vhold_held"] == pytest.approx(0.9, abs=1e-6)
    assert window["vhold_mean"] == pytest.approx(0.902, abs=1e-5)


def test_window_edges_need_every_node():
    table = with_latch_clock(alternating_ring(3e-9, 1.5e-9, 60, 1.5e-9), 0.4e-9)
    del table["xcore.n7"]
    with pytest.raises(measure.MeasureError):
        measure.window_edges(table, 0, [0.5], "clk")


def test_window_edges_need_the_latches_to_shut():
    table = alternating_ring(3e-9, 1.5e-9, 60, 1.5e-9)
    table["clk"] = [VDD] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.window_edges(table, 0, [0.5], "clk")


def test_window_edges_need_a_second_window_when_asked():
    table = with_latch_clock(alternating_ring(3e-9, 1.5e-9, 60, 1.5e-9), 0.4e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_edges(table, 1, [0.5], "clk")


def lap_edges(widths, laps):
    """Crossing times of a ring whose places last the given times, from a start at 0."""
    times, when = [], 0.0
    for state in range(1, laps * measure.STATES + 1):
        when += widths[(state - 1) % measure.STATES]
        times.append(when)
    return times


def place_widths(even, odd, wide_place=None):
    widths = [even if place % 2 == 0 else odd for place in range(measure.STATES)]
    if wide_place is not None:
        widths[wide_place] *= 2
    return widths


def test_lap_timing_counts_and_places():
    # state k lasts widths[k mod 34], so edges[k] - edges[k - 1] is the width of place k
    widths = place_widths(3e-9, 1.5e-9)
    edges = lap_edges(widths, 4)
    capture = edges[79] + 1.0e-9     # in state 80, place 12, an even place of 3 ns
    timing = measure.lap_timing(edges, capture)
    assert timing["transitions"] == 80
    assert timing["lap_ns"] == pytest.approx(17 * 4.5, abs=1e-6)
    assert timing["boundaries"][12] == pytest.approx(12.0, abs=1e-9)
    assert timing["boundaries"][13] == pytest.approx(12 + 34 * 3 / 76.5, abs=1e-9)
    assert timing["phase"] == pytest.approx(68 + 12 + 34 * 1.0 / 76.5, abs=1e-9)


def test_lap_timing_keeps_a_wide_place_where_it_is():
    for wide in (6, 7):
        widths = place_widths(3e-9, 1.5e-9, wide)
        timing = measure.lap_timing(lap_edges(widths, 3), lap_edges(widths, 3)[90] + 0.1e-9)
        steps = [later - earlier for earlier, later in zip(timing["boundaries"], timing["boundaries"][1:])]
        normal = steps[wide - 2]
        assert steps[wide] / normal == pytest.approx(2.0, rel=1e-6)


def test_lap_timing_phase_is_smooth_across_a_boundary():
    widths = place_widths(3e-9, 1.5e-9)
    edges = lap_edges(widths, 4)
    before = measure.lap_timing(edges, edges[80] - 1e-12)
    after = measure.lap_timing(edges, edges[80] + 1e-12)
    assert after["transitions"] == before["transitions"] + 1
    assert after["phase"] - before["phase"] == pytest.approx(0.0, abs=1e-3)


def test_lap_timing_needs_a_lap_of_transitions():
    edges = lap_edges(place_widths(3e-9, 1.5e-9), 1)
    with pytest.raises(measure.MeasureError):
        measure.lap_timing(edges, edges[20])


# -----------------------------------------------------------------------------
# Ramp figures
# -----------------------------------------------------------------------------

def ramp_record(level, code, valid=True):
    return {"input": level, "code": code, "valid": valid, "problems": [] if valid else ["x"]}


def test_ramp_figures_pick_smallest_step_in_both_orders():
    rising = [ramp_record(0.5, 100), ramp_record(0.9, 150), ramp_record(1.1, 149), ramp_record(1.3, 300)]
    assert ramp.figures(rising)["min_step"] == -1
    assert ramp.figures(list(reversed(rising)))["min_step"] == -1
    monotonic = [ramp_record(0.5, 100), ramp_record(0.9, 150), ramp_record(1.1, 152), ramp_record(1.3, 300)]
    result = ramp.figures(list(reversed(monotonic)))
    assert (result["min_step"], result["span"], result["top_code"]) == (2, 200, 300)


def test_ramp_invalid_conversion_voids_monotonic():
    records = [ramp_record(0.5, 100), ramp_record(0.9, 150, valid=False), ramp_record(1.3, 300)]
    assert ramp.figures(records)["min_step"] == -1


def test_ramp_needs_both_ends():
    with pytest.raises(measure.MeasureError):
        ramp.figures([ramp_record(0.5, 100), ramp_record(0.9, 150)])


def test_ramp_boundaries_interpolate():
    records = [ramp_record(0.5, 100), ramp_record(1.3, 180)]
    assert ramp.interpolate_input(records, 140) == pytest.approx(0.9)
    levels = ramp.boundary_inputs(records)
    codes = [100 + (level - 0.5) / 0.8 * 80 for level in levels]
    assert len(codes) == 10 and 100 <= min(codes) and max(codes) < 180
    assert all(round(code % measure.STATES, 3) in (5.5, 15.5, 22.5, 33.0) for code in codes)


def test_ramp_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main() == 2


# -----------------------------------------------------------------------------
# Rails report
# -----------------------------------------------------------------------------

def test_rails_report_prints_codes_and_overflow(monkeypatch, capsys):
    table = synthetic_table([34 * 15 + 1, 233, 93, 234], [1.8, 0.9, 0.0, 0.9])
    table["overflow"] = [VDD if when < 10e-6 else 0.0 for when in table["time"]]
    monkeypatch.setattr(measure, "read_table", lambda path: table)
    measure.report_rails("rails.dat")
    printed = capsys.readouterr().out
    for line in ("code_1 = 511", "overflow_1 = 1", "code_2 = 233", "code_3 = 93", "overflow_3 = 0", "code_4 = 234"):
        assert line in printed


def test_rails_report_needs_four_conversions(monkeypatch):
    table = synthetic_table([300, 233, 93], [1.8, 0.9, 0.0])
    monkeypatch.setattr(measure, "read_table", lambda path: table)
    with pytest.raises(measure.MeasureError):
        measure.report_rails("rails.dat")


def test_rails_main_fails_on_missing_file(tmp_path, capsys):
    assert measure.main(["rails", str(tmp_path / "none.dat")]) == 1


def test_ramp_boundary_on_a_converted_point_is_not_repeated():
    # code 169 is 4 laps and 33 states, a boundary, and falls on the point at 0.9 V
    records = [ramp_record(0.5, 100), ramp_record(0.9, 169), ramp_record(1.3, 240)]
    levels = ramp.boundary_inputs(records)
    assert 0.9 not in levels
    assert levels and all(0.5 < level < 1.3 for level in levels)


def test_ramp_shared_input_fails():
    records = [ramp_record(0.5, 100), ramp_record(0.9, 150), ramp_record(0.9, 149), ramp_record(1.3, 180)]
    with pytest.raises(measure.MeasureError):
        ramp.figures(records)
