#!/usr/bin/env python3
# ==============================================================================
# benches/macro.py     whole macro through its pins: write, read, erase, read
# ==============================================================================
"""Checkerboard and its inverse: 32 writes, 32 reads, tamper, 32 reads each.

The two patterns run as two ngspice processes side by side, each from power-up
with all cells at 0. Prints bits_correct (1024 is every bit of the four read
passes).
"""

import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun, macro_pins, sequence  # noqa: E402
from meas import crossing  # noqa: E402

ERASE_WAIT = 70e-9
# Trapezoidal integration: one checkerboard run at tt took 1,227 s of CPU
# against 1,506 s under gear and read the same bits. A run that stops (at the
# kick, more than half way through) is run again under the same method with
# its time points moved, then at half the step, not under gear first
# (benches/spicerun.py). The erase bench
# keeps gear: its rail and time figures moved by up to 1.4 mV and 0.09 ns
# between the two methods at tt (design notes, sections 22 and 25).
METHOD = "trap"
VECTORS = ["q{}".format(k) for k in range(8)] + ["busy", "tamper"]


def build(inverse):
    seq = sequence.Sequence()
    # the first cycles after power-up settle the control's state
    seq.idle(3)
    for address in range(32):
        seq.write(address, sequence.checker_byte(address, inverse))
    for address in range(32):
        seq.read(address, sequence.checker_byte(address, inverse))
    seq.idle(1)
    seq.tamper(seq.time)
    seq.wait(ERASE_WAIT)
    seq.idle(1)
    for address in range(32):
        seq.read(address, 0xFF)
    seq.idle(1)
    return seq


def run(inverse):
    seq = build(inverse)
    name = "macro_inverse" if inverse else "macro_checker"
    time, v = macro_pins.simulate(seq.waves, seq.initial, VECTORS, seq.time + 1e-9, name, minutes=90,
                                  method=METHOD, other=False)
    return seq, time, v


def score(seq, time, v, supply):
    """Bits read back as expected, and a few of the misses."""
    correct, misses = 0, []
    for sample, address, expected in seq.reads:
        if sample > time[-1]:
            raise crossing.WaveformError("the run ended before the last read")
        for bit in range(8):
            level = float(np.interp(sample, time, v["q{}".format(bit)]))
            got = None if abs(level - 0.5 * supply) < 0.2 * supply else int(level > 0.5 * supply)
            if got == (expected >> bit) & 1:
                correct += 1
            elif len(misses) < 8:
                misses.append("{:.1f} ns A={} bit {}: {:.3f} V".format(sample * 1e9, address, bit, level))
    return correct, misses


def main():
    supply = spicerun.corner_vdd()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, (False, True)))
    total = 0
    for (seq, time, v), name in zip(results, ("checker", "inverse")):
        correct, misses = score(seq, time, v, supply)
        total += correct
        print("bits_correct_{} = {}".format(name, correct))
        for line in misses:
            print("miss ({}): {}".format(name, line), file=sys.stderr)
    print("bits_correct = {}".format(total))


if __name__ == "__main__":
    spicerun.bench_main(main, "macro")
