#!/usr/bin/env python3
# ==============================================================================
# benches/margin.py    erase margin of one seeded cell
# ==============================================================================
"""One cell with its own mismatch draw, its RAIL and NWE driven by kick and
well waveforms through the drivers' source impedance.

The waveform shapes and the code-to-depth table come from the kick and well
driver bench at tt, 1.08 V (benches/blocks/erase_drv_108.sp): depth
53.0 mV + 33.5 mV a code, 10-90% kick in 0.56 ns, well drop 282 mV. They
are not yet the rail and well waveforms of the array at each corner.

A bisection of the depth finds the shallowest flipping kick at 27 C and
1.08 V; the trimmed code is the first code at least that deep, plus 4.
A second bisection at the row's temperature gives the shallowest flipping
kick there, and margin_mv is the trimmed depth minus it.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun  # noqa: E402
from meas import crossing  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27.0, 1.08
DEPTH_CODE0, DEPTH_LSB = 0.0530, 0.0335
WELL_DROP = 0.282
KICK_AT, RELEASE_AT, STOP = 2e-9, 25e-9, 45e-9
STEPS = 5
LOW, HIGH = 0.15, 0.60

DECK = """* margin: one seeded cell, kick {depth:.4f} V
{header}
{netlist}
vdd vdd 0 {{vdd}}
vrail srail 0 pwl(0 0 {k0} 0 {k1} {rail} {r0} {rail} {r1} 0)
rrail srail rail 20
vwell swell 0 pwl(0 {{vdd}} {k0} {{vdd}} {w1} {{vdd-{drop}}} {r1} {{vdd-{drop}}} {w2} {{vdd}})
rwell swell nwe 100
xcell bl blb 0 nwe rail vdd 0 bitcell
* floating bitlines of 16 cells and wire
cbl bl 0 20f
cblb blb 0 20f
.ic v(xcell.q)=0 v(xcell.qb)={{vdd}} v(bl)=0 v(blb)=0
.control
set num_threads=1
tran 0.02n {stop} 0 0.1n uic
wrdata {name}.txt v(xcell.q)
.endc
.end
"""


def flips(depth, temp, vdd, name):
    """True when the cell flips during the kick and holds 1 after release."""
    deck = DECK.format(depth=depth, header=spicerun.header(temp, vdd), netlist=spicerun.netlist(),
                       k0=KICK_AT, k1=KICK_AT + 0.7e-9, rail=-depth, r0=RELEASE_AT, r1=RELEASE_AT + 1e-9,
                       w1=KICK_AT + 1.5e-9, w2=RELEASE_AT + 8e-9, drop=WELL_DROP, stop=STOP, name=name)
    spicerun.run(deck, name)
    time, v = crossing.read_wrdata(os.path.join(spicerun.folder(), name + ".txt"), ["q"])
    q = v["q"]
    return float(np.interp(RELEASE_AT, time, q)) > 0.9 * vdd and q[-1] > 0.5 * vdd


def shallowest(temp, vdd, tag):
    """Upper end of the bracket of the shallowest flipping kick, or None."""
    if not flips(HIGH, temp, vdd, "{}_high".format(tag)):
        return None
    low, high = LOW, HIGH
    for step in range(STEPS):
        middle = 0.5 * (low + high)
        if flips(middle, temp, vdd, "{}_{}".format(tag, step)):
            high = middle
        else:
            low = middle
    return high


def depth(code):
    return DEPTH_CODE0 + DEPTH_LSB * code


def trimmed_code(warm):
    """First code at least as deep as the shallowest flipping kick, plus 4, at most 15."""
    return min(max(0, math.ceil((warm - DEPTH_CODE0) / DEPTH_LSB)) + 4, 15)


def main():
    temp, vdd = spicerun.corner_temp(), spicerun.corner_vdd()
    warm = shallowest(TRIM_TEMP, TRIM_VDD, "warm")
    if warm is None:
        print("holds_one = 0")
        print("no kick up to {} V flips the cell at 27 C: no margin".format(HIGH), file=sys.stderr)
        return
    trimmed = trimmed_code(warm)
    print("trim_code = {}".format(trimmed))
    print("flip_warm_mv = {:.1f}".format(warm * 1e3))
    holds = flips(depth(trimmed), temp, vdd, "trimmed")
    print("holds_one = {}".format(int(holds)))
    cold = shallowest(temp, vdd, "cold")
    if cold is None:
        print("no kick up to {} V flips the cell at {:g} C: no margin".format(HIGH, temp), file=sys.stderr)
        return
    print("flip_mv = {:.1f}".format(cold * 1e3))
    print("margin_mv = {:.1f}".format((depth(trimmed) - cold) * 1e3))


if __name__ == "__main__":
    spicerun.bench_main(main, "margin")
