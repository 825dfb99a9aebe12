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
    assert settle.settled({"vref": 0.710, "vk": 0.705}, 27)


def test_hot_regulator_error_is_settled():
    # ff, 125 C, code 11: VK 2.1 % under VREF
    assert settle.settled({"vref": 0.6267, "vk": 0.6133}, 125)


def test_cold_seeded_state_is_settled():
    # a seeded run at -40 C, 1.32 V, led by the settled state
    assert settle.settled({"vref": 0.7589, "vk": 0.7600}, -40)


def test_second_operating_point_is_not_settled():
    assert not settle.settled({"vref": 0.37, "vk": 0.368}, 27)


def test_false_points_above_half_a_volt_are_not_settled():
    # seeded drivers' .ops of a whole run: low at -40 C, high at 27 C
    assert not settle.settled({"vref": 0.6258, "vk": 0.6151}, -40)
    assert not settle.settled({"vref": 0.8427, "vk": 0.8390}, 27)


def test_the_band_follows_temperature():
    # 0.62 V is the settled level at 125 C and a false point at -40 C
    assert settle.settled({"vref": 0.620, "vk": 0.615}, 125)
    assert not settle.settled({"vref": 0.620, "vk": 0.615}, -40)
    assert settle.expected_vref(-40) == pytest.approx(0.758)
    assert settle.expected_vref(125) == pytest.approx(0.615, abs=1e-3)


def test_vk_off_vref_is_not_settled_either_way():
    assert not settle.settled({"vref": 0.70, "vk": 0.74}, 27)
    assert not settle.settled({"vref": 0.74, "vk": 0.70}, 27)


def test_missing_vk_fails():
    with pytest.raises(spicerun.SimulationError):
        settle.settled({"vref": 0.71}, 27)


# end of a 3 ms run-on at tt, code 15 (figures rounded from the run)
RUN_ON_END = {"vref": 0.7126, "vk": 0.7178, "xbank.xu0_0.p": 0.71780, "xready.r": 0.71779,
              "xvref.z": 1.1989, "xvref.y": 1.1223, "xvref.yc": 0.8812, "xvref.yz": 0.4937,
              "xvref.xcz.1": 1.1223, "xvref.ea": 0.5906}


def test_led_nodesets_put_vk_net_on_vref():
    nodes = settle.led(RUN_ON_END)
    assert nodes["vk"] == nodes["xbank.xu0_0.p"] == nodes["xready.r"] == pytest.approx(0.7126)
    assert nodes["vref"] == pytest.approx(0.7126)
    assert nodes["xvref.z"] == pytest.approx(1.1989)
    assert nodes["xvref.ea"] == pytest.approx(0.5906)


def test_led_nodesets_leave_the_ota_output_free():
    nodes = settle.led(RUN_ON_END)
    assert not {"xvref.y", "xvref.yc", "xvref.yz", "xvref.xcz.1"} & set(nodes)


def test_led_nodesets_keep_a_node_off_vk():
    # a node 1 mV from VK is not on VK's net
    nodes = settle.led(dict(RUN_ON_END, **{"xready.tl": 0.7168}))
    assert nodes["xready.tl"] == pytest.approx(0.7168)


def test_led_nodesets_without_vk_fail():
    with pytest.raises(spicerun.SimulationError):
        settle.led({"vref": 0.7126, "xvref.z": 1.2})
