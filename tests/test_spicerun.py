# ==============================================================================
# tests/test_spicerun.py  integration-method swap of a stopped transient run
# ==============================================================================
import os
import sys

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
