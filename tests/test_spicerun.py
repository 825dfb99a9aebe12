# ==============================================================================
# tests/test_spicerun.py  retries of a stopped transient run
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun  # noqa: E402

HEADER = ".option seed=1 method=gear reltol=1e-3 rshunt=1e12\n"


def test_header_gear_becomes_trap():
    method, deck = spicerun.other_method(HEADER + "tran 1n 10n\n")
    assert method == "trap"
    assert ".option seed=1 method=trap reltol=1e-3 rshunt=1e12" in deck


def test_own_line_after_header_is_the_one_in_force():
    method, deck = spicerun.other_method(HEADER + ".option method=trap\ntran 1n 10n\n")
    assert method == "gear"
    # the header's line is left as it was; the deck's own line is swapped
    assert deck.startswith(HEADER)
    assert ".option method=gear\n" in deck


def test_own_gear_line_after_trap_header():
    method, deck = spicerun.other_method(".option method=trap\n.option method=gear reltol=1e-4\ntran 1n\n")
    assert method == "trap"
    assert deck.splitlines()[:2] == [".option method=trap", ".option method=trap reltol=1e-4"]


def test_no_method_gives_none():
    assert spicerun.other_method(".option reltol=1e-3\ntran 1n 10n\n") is None
    assert spicerun.other_method("") is None


def test_finer_step_halves_the_largest_step():
    deck = spicerun.finer_step("* deck\ntran 0.05n 8.5e-08 0 0.1n uic\nwrdata x.txt v(a)\n")
    assert "tran 0.05n 8.5e-08 0 0.05n uic\n" in deck


def test_finer_step_keeps_the_print_step_and_stop():
    assert spicerun.finer_step("tran 0.02n 6e-08 0 0.2n\n") == "tran 0.02n 6e-08 0 0.1n\n"


def test_finer_step_without_a_largest_step_gives_none():
    assert spicerun.finer_step("tran 0.05n 8.5e-08\n") is None
    assert spicerun.finer_step(".op\n") is None


def stopping_runs(monkeypatch, passes_at):
    """A stand-in for ngspice whose runs stop until try passes_at; returns the tries."""
    tries = []

    def once(deck, name, minutes):
        tries.append((name, deck))
        return "done" if len(tries) == passes_at else None

    monkeypatch.setattr(spicerun, "_run_once", once)
    return tries


def test_a_run_stopped_twice_moves_its_time_points_then_halves_the_step(monkeypatch):
    tries = stopping_runs(monkeypatch, 4)
    assert spicerun.run(HEADER + "tran 0.05n 85n 0 0.1n uic\n", "erase") == "done"
    assert [name for name, _ in tries] == ["erase", "erase_trap", "erase_shift", "erase_fine"]
    assert "method=trap" in tries[1][1] and "tran 0.05n 85n 0 0.1n uic" in tries[1][1]
    assert "method=gear" in tries[2][1] and "tran 0.04n 85n 0 0.1n uic" in tries[2][1]
    assert "method=gear" in tries[3][1] and "tran 0.05n 85n 0 0.05n uic" in tries[3][1]


def test_a_run_stopped_every_time_fails(monkeypatch):
    monkeypatch.setattr(spicerun, "_run_once", lambda deck, name, minutes: None)
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(HEADER + "tran 0.05n 85n 0 0.1n uic\n", "erase")


def test_swap_off_raises_at_the_first_stop(monkeypatch):
    tries = []
    monkeypatch.setattr(spicerun, "_run_once", lambda deck, name, minutes: tries.append(name))
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(HEADER + "tran 0.01n 13n 0 0.1n\n", "read", swap=False)
    assert tries == ["read"]


def test_without_the_other_method_the_moved_time_points_come_second(monkeypatch):
    tries = stopping_runs(monkeypatch, 3)
    deck = HEADER + ".option method=trap\ntran 0.05n 586n 0 0.1n uic\n"
    assert spicerun.run(deck, "macro", other=False) == "done"
    assert [name for name, _ in tries] == ["macro", "macro_shift", "macro_fine"]
    assert ".option method=trap\ntran 0.04n 586n 0 0.1n uic" in tries[1][1]
    assert ".option method=trap\ntran 0.05n 586n 0 0.05n uic" in tries[2][1]


def test_shifted_step_scales_the_print_step_only():
    assert spicerun.shifted_step("tran 0.02n 6e-08 0 0.2n\n") == "tran 0.016n 6e-08 0 0.2n\n"
    assert spicerun.shifted_step(".op\n") is None
