# ==============================================================================
# tests/test_cell_study.py   netlist edits and parsing of the cell study
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study"))
import cell_mismatch  # noqa: E402

CELL = """.subckt bitcell BL BLB WL NWE RAIL VDD VSS
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPL Q QB VDD NWE sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XNL1 Q QB NL_MID VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XNL2 NL_MID QB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=8.0u ng=1 m=1
XNR QB Q RAIL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
"""


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / "bitcell.spice"
    path.write_text(CELL)
    return str(path)


def devices(path):
    return {line.split()[0]: line.split()[1:5] for line in open(path) if line.startswith("X")}


def test_stack_puts_devices_in_series(cell):
    cell_mismatch.stacked_copy(cell, {"nr": 3})
    found = devices(cell)
    assert "XNR" not in found
    assert found["XNR1"] == ["QB", "Q", "nr_1", "VSS"]
    assert found["XNR2"] == ["nr_1", "Q", "nr_2", "VSS"]
    assert found["XNR3"] == ["nr_2", "Q", "RAIL", "VSS"]
    assert len(found) == 9


def test_stack_of_a_missing_device_fails(cell):
    with pytest.raises(cell_mismatch.StudyError):
        cell_mismatch.stacked_copy(cell, {"nx": 2})


def test_bias_port_moves_only_the_grounded_pull_down(cell):
    biased = cell_mismatch.biased_copy(cell)
    text = open(biased).read()
    assert text.splitlines()[0].split()[-1] == "NLS"
    found = devices(biased)
    assert found["XNL2"][2] == "NLS"
    assert found["XNL1"][2] == "NL_MID"
    assert found["XNR"][2] == "RAIL"
    assert found["XPGL"][2] == "Q"


def test_bias_port_without_pull_down_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt bitcell A B\nXPR A B VDD VDD sg13_lv_pmos w=1u l=1u\n.ends\n")
    with pytest.raises(cell_mismatch.StudyError):
        cell_mismatch.biased_copy(str(path))


def test_figure_reads_value_and_rejects_missing():
    out = "kick_m40c132             =  -4.890000e-01\nother = 3\n"
    assert cell_mismatch.figure(out, "kick_m40c132") == pytest.approx(-0.489)
    with pytest.raises(cell_mismatch.StudyError):
        cell_mismatch.figure(out, "kick_27c108")


def test_kick_tags_are_distinct():
    tags = {cell_mismatch.kick_tag(t, v) for t, v in cell_mismatch.KICK_POINTS}
    assert tags == {"m40c108", "m40c132", "27c108"}


def test_low_three_sigma_known_answer():
    assert cell_mismatch.low_three_sigma([1, 2, 3, 4, 5]) == pytest.approx(3 - 3 * 1.5811388, abs=1e-6)
    with pytest.raises(cell_mismatch.StudyError):
        cell_mismatch.low_three_sigma([1.0])
    with pytest.raises(cell_mismatch.StudyError):
        cell_mismatch.low_three_sigma([1.0, float("nan"), 2.0])
