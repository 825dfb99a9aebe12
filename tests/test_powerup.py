# ==============================================================================
# tests/test_powerup.py  power-up bench measurements on known answers
# ==============================================================================
import numpy as np
import pytest

from benches import powerup
from meas import crossing


# ---- peak of V_K after the ramp -----------------------------------------------------
def overshoot(time, at, height):
    """A settling V_K of 0.76 V with a bump of `height` V centred at `at` s."""
    return 0.76 * (1 - np.exp(-time / 20e-6)) + height * np.exp(-((time - at) / 30e-6) ** 2)


def test_peak_of_a_known_bump():
    time = np.linspace(0, 3e-3, 30001)
    at, value = powerup.peak(time, overshoot(time, 0.23e-3, 0.40), 11e-6)
    assert at == pytest.approx(0.23e-3, abs=2e-6)
    assert value == pytest.approx(1.16, abs=2e-3)


def test_the_larger_of_two_bumps_in_either_order():
    time = np.linspace(0, 3e-3, 30001)
    early_high = overshoot(time, 0.2e-3, 0.40) + 0.20 * np.exp(-((time - 1.5e-3) / 30e-6) ** 2)
    late_high = overshoot(time, 0.2e-3, 0.20) + 0.40 * np.exp(-((time - 1.5e-3) / 30e-6) ** 2)
    assert powerup.peak(time, early_high, 11e-6)[0] == pytest.approx(0.2e-3, abs=2e-6)
    assert powerup.peak(time, late_high, 11e-6)[0] == pytest.approx(1.5e-3, abs=2e-6)


def test_the_ramp_itself_is_left_out():
    # V_K passes 1.3 V inside the ramp and settles at 0.76 V after it
    time = np.linspace(0, 3e-3, 3001)
    vk = np.where(time < 10e-6, 1.3, 0.76 - 0.1 * np.exp(-time / 1e-3))
    at, value = powerup.peak(time, vk, 11e-6)
    assert value < 0.77
    assert at == pytest.approx(3e-3)


def test_a_monotonic_rise_peaks_at_the_end():
    time = np.linspace(0, 3e-3, 301)
    at, value = powerup.peak(time, 0.76 * (1 - np.exp(-time / 0.5e-3)), 11e-6)
    assert at == pytest.approx(3e-3)
    assert value == pytest.approx(0.76 * (1 - np.exp(-6)), rel=1e-6)


def test_a_run_that_ends_in_the_ramp_fails():
    time = np.linspace(0, 5e-6, 51)
    with pytest.raises(crossing.WaveformError):
        powerup.peak(time, time * 1e5, 11e-6)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 3e-3, 301)
    vk = 0.76 * np.ones_like(time)
    vk[100] = np.nan
    with pytest.raises(crossing.WaveformError):
        powerup.peak(time, vk, 11e-6)
    with pytest.raises(crossing.WaveformError):
        powerup.peak(time[::-1], vk, 11e-6)
    with pytest.raises(crossing.WaveformError):
        powerup.peak(time, vk[:-1], 11e-6)


# ---- lowest RAIL of the kick -----------------------------------------------------------
def kick(time, edge, depth):
    """TAMPER rising at `edge` s and RAIL falling to -depth V 2 ns after it."""
    tamper = np.where(time > edge, 1.32, 0.0)
    rail = np.where(time > edge + 2e-9, -depth, 0.0)
    return tamper, rail


def test_rail_of_a_known_kick():
    time = np.linspace(0, 100e-9, 2001)
    tamper, rail = kick(time, 20e-9, 0.75)
    assert powerup.kick_rail(time, rail, tamper, 1.32) == pytest.approx(-0.75)


def test_a_dip_before_the_edge_is_not_the_kick():
    time = np.linspace(0, 100e-9, 2001)
    tamper, rail = kick(time, 50e-9, 0.30)
    rail[(time > 10e-9) & (time < 12e-9)] = -0.9
    assert powerup.kick_rail(time, rail, tamper, 1.32) == pytest.approx(-0.30)


def test_no_tamper_edge_fails():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(crossing.WaveformError):
        powerup.kick_rail(time, -0.5 * np.ones_like(time), np.zeros_like(time), 1.32)


# ---- supply ramp ---------------------------------------------------------------------
def test_supply_ramp_reaches_the_corner_supply_at_its_end():
    points = [float(x) for x in powerup.supply_pwl(10e-6, 1.32).split()]
    times, levels = points[0::2], points[1::2]
    assert times[-1] == pytest.approx(powerup.RAMP_START + 10e-6)
    assert levels[-1] == pytest.approx(1.32)
    assert np.all(np.diff(times) > 0)
    assert np.all(np.diff(levels) >= 0)


def test_slow_ramp_is_a_straight_line():
    points = [float(x) for x in powerup.supply_pwl(1e-3, 1.08).split()]
    assert points == pytest.approx([0, 0, powerup.RAMP_START, 0, powerup.RAMP_START + 1e-3, 1.08])


def test_a_repeated_time_point_is_read():
    time = np.linspace(0, 3e-3, 301)
    time = np.insert(time, 150, time[150])
    vk = 0.76 * (1 - np.exp(-time / 0.5e-3))
    assert powerup.peak(time, vk, 11e-6)[0] == pytest.approx(3e-3)
