# ==============================================================================
# tests/test_crossing.py   erase crossing-time measurement
# ==============================================================================
import os

import numpy as np
import pytest

from meas import crossing

VDD = 1.2
CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(time, start, rise, low=0.0, high=VDD):
    return np.clip(low + (high - low) * (time - start) / rise, min(low, high), max(low, high))


def test_first_crossing_known_edge():
    time = np.linspace(0, 10e-9, 1001)
    value = ramp(time, 2e-9, 1e-9)
    assert crossing.first_crossing(time, value, 0.6) == pytest.approx(2.5e-9, abs=1e-12)


def test_first_crossing_sense():
    time = np.linspace(0, 10e-9, 1001)
    falling = ramp(time, 2e-9, 1e-9, low=VDD, high=0.0)
    assert crossing.first_crossing(time, falling, 0.6, rising=False) == pytest.approx(2.5e-9, abs=1e-12)
    with pytest.raises(crossing.WaveformError):
        crossing.first_crossing(time, falling, 0.6, rising=True)


def test_erase_time_known_answer_both_orders():
    time = np.linspace(0, 40e-9, 4001)
    tamper = ramp(time, 1e-9, 0.1e-9)
    fast = ramp(time, 3e-9, 1e-9)          # 90% at 3.9 ns
    slow = ramp(time, 6e-9, 2e-9)          # 90% at 7.8 ns
    edge = 1.05e-9
    for cells in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
        seconds, name = crossing.erase_time(time, tamper, cells, VDD, end=30e-9)
        assert name == "b"
        assert seconds == pytest.approx(7.8e-9 - edge, abs=2e-12)


def test_erase_time_counts_a_cell_that_falls_back():
    time = np.linspace(0, 40e-9, 4001)
    tamper = ramp(time, 1e-9, 0.1e-9)
    glitch = ramp(time, 2e-9, 0.5e-9) - ramp(time, 5e-9, 0.5e-9, low=0, high=0.6) + ramp(time, 9e-9, 0.5e-9, low=0, high=0.6)
    seconds, _ = crossing.erase_time(time, tamper, {"g": glitch}, VDD, end=30e-9)
    assert seconds > 8e-9 - 1.05e-9


def test_erase_time_swapped_tamper_edge_fails():
    time = np.linspace(0, 40e-9, 4001)
    falling = ramp(time, 1e-9, 0.1e-9, low=VDD, high=0.0)
    with pytest.raises(crossing.WaveformError):
        crossing.erase_time(time, falling, {"a": ramp(time, 3e-9, 1e-9)}, VDD, end=30e-9)


def test_cell_that_never_flips_fails():
    time = np.linspace(0, 40e-9, 4001)
    tamper = ramp(time, 1e-9, 0.1e-9)
    with pytest.raises(crossing.WaveformError):
        crossing.erase_time(time, tamper, {"stuck": np.zeros_like(time)}, VDD, end=30e-9)


def test_truncated_waveform_fails():
    time = np.linspace(0, 10e-9, 1001)
    tamper = ramp(time, 1e-9, 0.1e-9)
    with pytest.raises(crossing.WaveformError):
        crossing.erase_time(time, tamper, {"a": ramp(time, 3e-9, 1e-9)}, VDD, end=30e-9)


def test_truncated_file_fails():
    with pytest.raises(crossing.WaveformError):
        crossing.read_wrdata(os.path.join(CASES, "wrdata_truncated.txt"), ["tamper", "q0"])


def test_garbled_file_fails():
    with pytest.raises(crossing.WaveformError):
        crossing.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["tamper", "q0"])


def test_missing_file_fails():
    with pytest.raises(crossing.WaveformError):
        crossing.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["tamper"])


def test_good_file_reads():
    time, vectors = crossing.read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["tamper", "q0"])
    assert time.size == 4 and vectors["q0"][-1] == pytest.approx(1.2)


def test_cells_holding_counts_ones():
    assert crossing.cells_holding([1.2, 0.0, 1.1, 0.59, 0.61], VDD) == 3
    with pytest.raises(crossing.WaveformError):
        crossing.cells_holding([], VDD)
