# ==============================================================================
# tests/test_bench_figures.py   macro figures from known inputs
# ==============================================================================
import numpy as np
import pytest

from benches import macro, sequence
from meas import crossing

VDD = 1.2


def pins_for(seq, bytes_at_reads, time):
    """Q waveforms that hold each read's byte from its sample time back 1 ns."""
    v = {"q{}".format(k): np.zeros_like(time) for k in range(8)}
    for (sample, _, _), byte in zip(seq.reads, bytes_at_reads):
        window = (time > sample - 1e-9) & (time <= sample + 0.1e-9)
        for k in range(8):
            v["q{}".format(k)][window] = VDD if (byte >> k) & 1 else 0.0
    return v


def small_sequence():
    seq = sequence.Sequence()
    seq.read(0, 0x00)
    seq.read(1, 0xFF)
    seq.read(2, 0xA5)
    return seq


def test_score_counts_every_bit():
    seq = small_sequence()
    time = np.linspace(0, seq.time + 1e-9, 5001)
    v = pins_for(seq, [0x00, 0xFF, 0xA5], time)
    assert macro.score(seq, time, v, VDD)[0] == 24


def test_score_misses_a_swapped_bit_and_an_inverted_byte():
    seq = small_sequence()
    time = np.linspace(0, seq.time + 1e-9, 5001)
    v = pins_for(seq, [0x01, 0x00, 0xA5], time)
    correct, misses = macro.score(seq, time, v, VDD)
    assert correct == 24 - 1 - 8
    assert misses


def test_score_refuses_a_level_near_half_supply():
    seq = small_sequence()
    time = np.linspace(0, seq.time + 1e-9, 5001)
    v = pins_for(seq, [0x00, 0xFF, 0xA5], time)
    v["q0"][:] = 0.55
    assert macro.score(seq, time, v, VDD)[0] < 24


def test_score_fails_on_a_truncated_run():
    seq = small_sequence()
    time = np.linspace(0, seq.time - 6e-9, 500)
    v = pins_for(seq, [0x00, 0xFF, 0xA5], time)
    with pytest.raises(crossing.WaveformError):
        macro.score(seq, time, v, VDD)


def test_checker_bytes():
    # row 0: column pair 0 holds 0, pair 1 holds 1; row 1 the other way
    assert [sequence.checker_byte(a) for a in range(4)] == [0x00, 0xFF, 0xFF, 0x00]
    assert sequence.checker_byte(0, inverse=True) == 0xFF


