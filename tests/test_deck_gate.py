# =============================================================================
# test_deck_gate.py
# Known answers for the gate that starts command benches' decks
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import converter_deck  # noqa: E402


def fake_proc(folder, names):
    """A process table of numbered folders, each with its command name."""
    for pid, name in names.items():
        os.makedirs(folder / str(pid))
        (folder / str(pid) / "comm").write_text(name + "\n")
    os.makedirs(folder / "self")
    (folder / "self" / "comm").write_text("ngspice\n")


def test_running_decks_counts_ngspice_only(tmp_path):
    fake_proc(tmp_path, {101: "ngspice", 102: "python3", 103: "ngspice", 104: "vvp", 105: "ngspice-x"})
    assert converter_deck.running_decks(str(tmp_path)) == 2


def test_running_decks_skips_a_process_gone_while_read(tmp_path):
    fake_proc(tmp_path, {201: "ngspice"})
    os.makedirs(tmp_path / "202")
    assert converter_deck.running_decks(str(tmp_path)) == 1


def test_running_decks_of_this_machine_is_a_count():
    assert converter_deck.running_decks() >= 0


def test_missing_process_table_fails(tmp_path):
    with pytest.raises(OSError):
        converter_deck.running_decks(str(tmp_path / "none"))


def test_gate_waits_until_a_run_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(converter_deck, "GATE_FILE", str(tmp_path / "gate"))
    counts = iter([5, 4, 3, 2])
    waits = []
    started = converter_deck.start_when_free(lambda: "started", limit=3, count=lambda: next(counts),
                                             wait=waits.append)
    assert started == "started"
    assert waits == [converter_deck.GATE_POLL] * 3


def test_gate_starts_at_once_below_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(converter_deck, "GATE_FILE", str(tmp_path / "gate"))
    waits = []
    assert converter_deck.start_when_free(lambda: 7, limit=3, count=lambda: 2, wait=waits.append) == 7
    assert waits == []


def test_gate_is_released_when_the_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(converter_deck, "GATE_FILE", str(tmp_path / "gate"))

    def broken():
        raise OSError("no ngspice")

    with pytest.raises(OSError):
        converter_deck.start_when_free(broken, limit=3, count=lambda: 0, wait=lambda _: None)
    assert converter_deck.start_when_free(lambda: 1, limit=3, count=lambda: 0, wait=lambda _: None) == 1


def test_limit_is_the_cores_and_a_quarter():
    cores = os.cpu_count() or 1
    assert converter_deck.DECK_LIMIT == max(1, cores * 5 // 4)
