#!/usr/bin/env python3
# ==============================================================================
# benches/read.py      read access, wordline to sense output
# ==============================================================================
"""Whole macro holding the checkerboard; reads of row 15 alternate the data.

Word 30 holds 0xFF and word 31 holds 0x00 (columns 2b and 2b+1 of each bit),
so reads 30, 31, 30 move every Q both ways. access_ns is the worst time from
WL15 at 50% to a Q pin at 50%, over bits, both data and both columns.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun, macro_pins, sequence  # noqa: E402
from meas import crossing  # noqa: E402


def main():
    seq = sequence.Sequence()
    # the first cycles after power-up settle the control's state
    seq.idle(3)
    for address in (30, 31, 30):
        seq.read(address, sequence.checker_byte(address))
    seq.idle(1)
    supply = spicerun.corner_vdd()
    vectors = ["clk", "xtop.wl15"] + ["q{}".format(k) for k in range(8)]
    time, v = macro_pins.simulate(seq.waves, seq.initial, vectors, seq.time + 1e-9, "read",
                                  pattern="checker", step="0.01n", largest="0.1n")
    half = 0.5 * supply
    worst = 0.0
    for edge, (_, address, expected) in list(zip(seq.edges[3:], seq.reads))[1:]:
        wordline = crossing.first_crossing(time, v["xtop.wl15"], half, rising=True, after=edge)
        for bit in range(8):
            rising = bool((expected >> bit) & 1)
            output = crossing.first_crossing(time, v["q{}".format(bit)], half, rising=rising, after=wordline)
            if output > edge + seq.period:
                raise crossing.WaveformError("Q{} did not change within the cycle".format(bit))
            worst = max(worst, output - wordline)
    print("access_ns = {:.4f}".format(worst * 1e9))


if __name__ == "__main__":
    spicerun.bench_main(main, "read")
