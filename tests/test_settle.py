# ==============================================================================
# tests/test_settle.py    settled state of the kick block
# ==============================================================================
import os

import pytest

from benches import settle, spicerun

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_last_point_takes_the_last_row_by_name():
    nodes = settle.last_point(os.path.join(CASES, "kick_powerup_raw.txt"))
    assert nodes == {"vk": pytest.approx(0.705), "vref": pytest.approx(0.715)}


def test_last_point_rejects_a_cut_file(tmp_path):
    text = open(os.path.join(CASES, "kick_powerup_raw.txt")).read()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("7.15e-01")])
    with pytest.raises(spicerun.SimulationError):
        settle.last_point(str(cut))


def test_last_point_rejects_a_file_without_values(tmp_path):
    text = open(os.path.join(CASES, "kick_powerup_raw.txt")).read()
    bare = tmp_path / "bare.raw"
    bare.write_text(text[:text.index("Values:")])
    with pytest.raises(spicerun.SimulationError):
        settle.last_point(str(bare))


def test_settled_state():
    assert settle.settled({"vref": 0.710, "vk": 0.705})


def test_hot_regulator_error_is_settled():
    # ff, 125 C, code 11: VK 2.1 % under VREF
    assert settle.settled({"vref": 0.6267, "vk": 0.6133})


def test_second_operating_point_is_not_settled():
    assert not settle.settled({"vref": 0.37, "vk": 0.368})


def test_vk_off_vref_is_not_settled_either_way():
    assert not settle.settled({"vref": 0.70, "vk": 0.74})
    assert not settle.settled({"vref": 0.74, "vk": 0.70})


def test_missing_vk_fails():
    with pytest.raises(spicerun.SimulationError):
        settle.settled({"vref": 0.71})
