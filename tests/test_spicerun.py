import threading
import time

import pytest

from spicerun import SimulationError, deck_key, shared


def write_deck(folder, body="vdd VDD 0 1.2\n", netlist="r1 a b 1k\n", title="BADRO period at code 26"):
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text("* run at tt, 1.2 V, 27 C\n.temp 27\n.param vdd=1.2\n")
    deck = folder / "run.sp"
    deck.write_text(f'{title}\n.include "{folder / "header.spice"}"\n.include cells.spice\n{body}.end\n')
    return deck


# DECK KEY

def test_same_deck_same_key(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    assert deck_key(write_deck(one)) == deck_key(write_deck(two))


def test_comments_and_blank_lines_do_not_count(tmp_path):
    deck = write_deck(tmp_path)
    key = deck_key(deck)
    (tmp_path / "header.spice").write_text("* run at tt, 1.08 V, -20 C\n\n.temp 27\n.param vdd=1.2\n")
    assert deck_key(deck) == key


def test_an_included_file_counts(tmp_path):
    deck = write_deck(tmp_path)
    key = deck_key(deck)
    (tmp_path / "cells.spice").write_text("r1 a b 2k\n")
    assert deck_key(deck) != key


def test_the_temperature_in_the_header_counts(tmp_path):
    deck = write_deck(tmp_path)
    key = deck_key(deck)
    (tmp_path / "header.spice").write_text("* run at tt, 1.2 V, 27 C\n.temp 85\n.param vdd=1.2\n")
    assert deck_key(deck) != key


def test_the_order_of_lines_counts(tmp_path):
    first = deck_key(write_deck(tmp_path, body="a 1 0 1\nb 2 0 1\n"))
    assert deck_key(write_deck(tmp_path, body="b 2 0 1\na 1 0 1\n")) != first


def test_a_missing_include_fails(tmp_path):
    deck = write_deck(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SimulationError, match="cannot read"):
        deck_key(deck)


def test_an_include_loop_fails(tmp_path):
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(SimulationError, match="nested"):
        deck_key(tmp_path / "loop.spice")


# SHARED RUNS

def test_a_key_is_computed_once_and_read_after(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"t1": 1e-5, "t2": 4.05e-5}

    assert shared(tmp_path, "k", compute) == {"t1": 1e-5, "t2": 4.05e-5}
    assert shared(tmp_path, "k", compute) == {"t1": 1e-5, "t2": 4.05e-5}
    assert len(calls) == 1
    assert shared(tmp_path, "other", lambda: {"t1": 2.0}) == {"t1": 2.0}


def test_a_failed_compute_leaves_nothing(tmp_path):
    def fail():
        raise SimulationError("timestep too small")

    with pytest.raises(SimulationError):
        shared(tmp_path, "k", fail)
    assert shared(tmp_path, "k", lambda: {"t1": 3.0}) == {"t1": 3.0}


def test_runs_at_once_wait_for_the_first(tmp_path):
    calls, results = [], []

    def compute():
        calls.append(1)
        time.sleep(0.2)
        return {"t2": 5.0}

    threads = [threading.Thread(target=lambda: results.append(shared(tmp_path, "k", compute))) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert results == [{"t2": 5.0}] * 4
