# ==============================================================================
# tests/test_read.py   read bench figures from known waveforms
# ==============================================================================
import numpy as np
import pytest

from benches import read, spicerun
from meas import crossing

VDD = 1.08


def ramp(time, start, width, low, high):
    """A linear edge from low to high between start and start + width."""
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def waves(seq, access=(0.5e-9, 0.7e-9), sense_delay=0.2e-9, split=0.3):
    """Critical-column waveforms with the given access time of each read."""
    time = np.linspace(0, seq.edges[2] + 3e-9, 20001)
    v = {name: np.zeros_like(time) for name in read.VECTORS}
    v["xcol.dl7"][:] = VDD
    v["xcol.dlb7"][:] = VDD
    for line in read.PRECHARGED:
        v[line][:] = VDD
    v["q7"][:] = VDD
    for k, delay in enumerate(access):
        edge = seq.edges[k]
        wordline = edge + 1.5e-9
        v["pre_n"] += ramp(time, edge + 0.5e-9, 0.1e-9, 0, VDD) - ramp(time, wordline + 2.5e-9, 0.1e-9, 0, VDD)
        v["clk"] += ramp(time, edge, 0.1e-9, 0, VDD) - ramp(time, edge + 2.5e-9, 0.1e-9, 0, VDD)
        v["wl15"] += ramp(time, wordline - 0.05e-9, 0.1e-9, 0, VDD) - ramp(time, wordline + 2e-9, 0.1e-9, 0, VDD)
        v["sae"] += (ramp(time, wordline + sense_delay - 0.05e-9, 0.1e-9, 0, VDD)
                     - ramp(time, wordline + 1.5e-9, 0.1e-9, 0, VDD))
        line = "xcol.dl7" if k == 0 else "xcol.dlb7"
        v[line] -= (ramp(time, wordline, sense_delay, 0, split)
                    - ramp(time, wordline + 2.5e-9, 0.1e-9, 0, split))
        level = 0.0 if k == 0 else VDD
        output = wordline + delay
        after = time >= output
        v["q7"][after] = level
    return time, v


def test_access_is_the_worst_of_both_reads():
    seq, _ = read.build()
    time, v = waves(seq, access=(0.5e-9, 0.7e-9))
    worst, split = read.access(seq, time, v, VDD)
    assert worst == pytest.approx(0.7e-9, abs=0.01e-9)
    assert split == pytest.approx(0.3, abs=0.02)


def test_access_fails_when_q_does_not_follow():
    seq, _ = read.build()
    time, v = waves(seq)
    v["q7"][:] = VDD
    with pytest.raises(crossing.WaveformError):
        read.access(seq, time, v, VDD)


def test_access_fails_on_a_bitline_left_low():
    seq, _ = read.build()
    time, v = waves(seq)
    v["xcol.blb15"][time < seq.edges[1] + 1e-9] = 0.2
    with pytest.raises(crossing.WaveformError):
        read.access(seq, time, v, VDD)


def test_erase_check_passes_a_cleared_output_and_fails_a_sense_enable():
    seq, erase_at = read.build()
    time = np.linspace(0, erase_at + 3e-9, 5001)
    v = {name: np.zeros_like(time) for name in read.VECTORS}
    v["q7"] = VDD - ramp(time, erase_at, 0.1e-9, 0, VDD)
    sae, q = read.erase_check(time, v, erase_at, VDD)
    assert sae == 0.0 and q == pytest.approx(0.0)
    v["sae"][(time > erase_at + 1e-9) & (time < erase_at + 1.5e-9)] = VDD
    with pytest.raises(crossing.WaveformError):
        read.erase_check(time, v, erase_at, VDD)


def test_bounce_takes_the_largest_magnitude():
    seq, _ = read.build()
    time = np.linspace(0, seq.edges[2] + 1e-9, 5001)
    v = {"rail": np.zeros_like(time)}
    v["rail"][np.argmin(np.abs(time - seq.edges[1] - 2e-9))] = -0.012
    v["rail"][np.argmin(np.abs(time - seq.edges[0] - 2e-9))] = 0.005
    assert read.bounce(time, v, seq) == pytest.approx(0.012)


def test_pwl_moves_early_events_to_the_start():
    assert read.pwl([(-1e-9, 1), (2e-9, 0)], 0) == "pwl(0 {vdd} 2e-09 {vdd} 2.1e-09 0)"


def test_header_refuses_an_unexpected_model_list(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib x/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spicerun.SimulationError):
        read.header()


def test_clock_to_output_counts_from_the_clock_edge():
    seq, _ = read.build()
    time, v = waves(seq, access=(0.5e-9, 0.7e-9))
    assert read.clock_to_output(seq, time, v, VDD) == pytest.approx(1.5e-9 + 0.7e-9 - 0.05e-9, abs=0.01e-9)
