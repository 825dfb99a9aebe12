# ==============================================================================
# tests/test_margin.py  margin bench arithmetic on known answers
# ==============================================================================
import numpy as np
import pytest

from benches import margin
from meas import crossing


# ---- trimmed code ---------------------------------------------------------------
def test_first_deep_enough_code_plus_four():
    # 30 mV + 34 mV a code: code 10 is 370 mV, code 11 is 404 mV
    assert margin.trimmed_code(0.380, 0.030, 0.034) == 15
    assert margin.trimmed_code(0.370, 0.030, 0.034) == 14


def test_a_code_exactly_at_the_flip_kick_is_taken():
    assert margin.trimmed_code(0.030 + 5 * 0.034, 0.030, 0.034) == 9


def test_no_code_up_to_eleven_rejects_the_part():
    assert margin.trimmed_code(0.420, 0.030, 0.034) is None


def test_shallow_flip_kick_trims_to_four():
    assert margin.trimmed_code(0.010, 0.030, 0.034) == 4


# ---- depth per code ---------------------------------------------------------------
def test_depth_line_known_answer():
    depth0, step = margin.depth_line(0.050, 0.560)
    assert depth0 == pytest.approx(0.050)
    assert step == pytest.approx(0.034)


def test_swapped_depths_fail():
    with pytest.raises(crossing.WaveformError):
        margin.depth_line(0.560, 0.050)


def test_kick_depth_of_a_known_kick():
    time = np.linspace(0, margin.STOP, 1201)
    rail = np.where((time > margin.KICK_AT + 0.5e-9) & (time < margin.HOLD_END), -0.45, 0.0)
    rail = rail + 0.002
    assert margin.kick_depth(time, rail) == pytest.approx(0.45, abs=1e-6)


def test_kick_depth_needs_the_kick():
    time = np.linspace(0, 3e-9, 11)
    with pytest.raises(crossing.WaveformError):
        margin.kick_depth(time, np.zeros_like(time))


# ---- scaled waveform ---------------------------------------------------------------
def test_pwl_scales_about_the_resting_level():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.01, -0.49, 0.01])
    points = [float(x) for x in margin.pwl(time, values, 0.5, 0.01).split()]
    assert points[1::2] == pytest.approx([0.01, -0.24, 0.01])
