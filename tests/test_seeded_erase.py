# ==============================================================================
# tests/test_seeded_erase.py  the seeded header of study/seeded_erase.py
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun  # noqa: E402
from study import seeded_erase  # noqa: E402


def test_kit_header_gets_mismatch_sections_and_seed():
    text = spicerun.kit_header("ff", 1.08, -40.0, "res_bcs", "cap_bcs", "dio_ff")
    seeded = seeded_erase.seeded_header(text, 7)
    assert "cornerMOSlv.lib mos_ff_mismatch\n" in seeded
    assert "cornerCAP.lib cap_bcs_mismatch\n" in seeded
    assert "cornerRES.lib res_bcs_mismatch\n" in seeded
    # the kit has no _mismatch section for diodes; that line stays as it was
    assert seeded.count("_mismatch") == 3
    assert "cornerDIO.lib dio_ff\n" in seeded
    assert ".option seed=7 method=gear" in seeded
    assert seeded.count("seed=") == 1


def test_extra_option_follows_the_header():
    text = spicerun.kit_header("tt", 1.2, 27.0)
    seeded = seeded_erase.seeded_header(text, 3, "trtol=1")
    assert seeded.rstrip().endswith(".option trtol=1")
    assert ".option seed=3 " in seeded


def test_header_without_option_line_fails():
    text = spicerun.kit_header("tt", 1.2, 27.0).replace(".option", "* option")
    with pytest.raises(spicerun.SimulationError):
        seeded_erase.seeded_header(text, 1)


def test_header_missing_a_model_section_fails():
    text = "\n".join(line for line in spicerun.kit_header("ss", 1.08, -40.0).splitlines()
                     if "cornerCAP" not in line)
    with pytest.raises(spicerun.SimulationError):
        seeded_erase.seeded_header(text, 1)
