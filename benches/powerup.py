#!/usr/bin/env python3
# ==============================================================================
# benches/powerup.py   rail depth of a tamper edge soon after power-up
# ==============================================================================
"""Kick block and sequencer powered up from 0 V, then erased at the peak of V_K.

VDD ramps from 0 V over 10 us and over 1 ms with no initial condition, every
cell holding 1 (the array's RAIL load with every cell at 1), TRIM held at the
code. A first run records V_K up to 1 ms after the ramp and finds its peak; a
second run, the same power-up, drives TAMPER at that instant, and the lowest
RAIL of the kick is the figure. The codes are 15 and the trimmed code of the
margin bench's nominal trim at 27 C, 1.08 V.
"""

import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import margin, spicerun  # noqa: E402
from meas import crossing  # noqa: E402

RAMPS = (10e-6, 1e-3)
RAMP_START = 1e-6
# V_K peaked 0.06 to 0.53 ms after the ramp at the five corners and falls from
# there for milliseconds; a later peak is not seen
AFTER_RAMP = 1e-3
# RAIL is at its lowest a few ns after KICK, which the sequencer sets 2.6 ns
# after HOLDOFF
KICK_WINDOW = 20e-9
TAMPER_WIDTH = 3e-9
EDGE = 100e-12
# supply ramp points: a breakpoint every 20 ns of the fast ramp keeps the step
# short where the boost chain and the timer switch inside it (design notes,
# section 22); a bare 10 us ramp stopped on a too small timestep at fs_cold.
# The slow ramp is a straight line, stepped at 0.5 us at most.
RAMP_POINTS = 500
FAST_RAMP = 100e-6
# RAIL of the 16 x 16 array with its wordline drivers, every cell at 1
# (design notes, section 16): the smallest rail load, so the deepest kick
RAIL_LOAD = "0.97p"

DECK = """* powerup: {title}
{header}
{netlist}
.include {root}/spice/kick.spice
.include {root}/spice/tamper.spice
.include {root}/benches/pindrv.inc
.option reltol=1e-4 abstol=1e-13 chgtol=1e-16
* supply with the macro's own decoupling
vsup sup 0 pwl({supply})
rsup sup vdd 10
csup vdd 0 100p
* host pins on the same supply
vtamper stamper 0 pwl({tamper})
xdt stamper tamper vdd 0 pindrv
{trims}
* interlock inputs (far-end wordlines, column 15's bitlines) tied low: no wait
xtamper tamper trim0 trim1 trim2 trim3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 erase busy blclr kick holdoff t0 t1 t2 t3 rdy vdd 0 tamper
xkick kick holdoff t0 t1 t2 t3 rail rdy vdd 0 kick
crail rail 0 {rail_load}
cerase erase 0 10f
cbusy busy 0 10f
cblclr blclr 0 10f
.control
set num_threads=1
save v(xkick.vk) v(rail) v(tamper)
tran {step} {stop} {start} 0.5u
wrdata {name}.txt v(xkick.vk) v(rail) v(tamper)
.endc
.end
"""


def supply_pwl(ramp, vdd):
    points = ["0 0", "{:.6g} 0".format(RAMP_START)]
    count = RAMP_POINTS if ramp <= FAST_RAMP else 1
    for k in range(1, count + 1):
        points.append("{:.6g} {:.6g}".format(RAMP_START + ramp * k / count, vdd * k / count))
    return " ".join(points)


def tamper_pwl(at):
    if at is None:
        return "0 0"
    return "0 0 {:.9g} 0 {:.9g} {{vdd}} {:.9g} {{vdd}} {:.9g} 0".format(
        at, at + EDGE, at + TAMPER_WIDTH, at + TAMPER_WIDTH + EDGE)


def trims(code, supply):
    """TRIM pins through host drivers; a 1 follows the supply, as a host holds the code."""
    lines = []
    for bit in range(4):
        level = "pwl({})".format(supply) if (code >> bit) & 1 else "0"
        lines.append("vtrim{b} strim{b} 0 {l}\nxdtr{b} strim{b} trim{b} vdd 0 pindrv".format(b=bit, l=level))
    return "\n".join(lines)


def deck(name, ramp, code, tamper_at=None, start=0.0, stop=None):
    vdd = spicerun.corner_vdd()
    supply = supply_pwl(ramp, vdd)
    return DECK.format(title="ramp {:g} us, code {}".format(ramp * 1e6, code),
                       header=spicerun.header(), netlist=spicerun.netlist(), root=spicerun.ROOT,
                       supply=supply, tamper=tamper_pwl(tamper_at),
                       trims=trims(code, supply),
                       rail_load=RAIL_LOAD, name=name,
                       step="1n" if tamper_at is not None else "100n",
                       start="{:.9g}".format(start), stop="{:.9g}".format(stop))


def peak(time, vk, after):
    """(time, value) of the highest V_K after `after` seconds."""
    time, vk = np.asarray(time, dtype=float), np.asarray(vk, dtype=float)
    if time.size < 2 or time.shape != vk.shape or not np.all(np.isfinite(vk)):
        raise crossing.WaveformError("no usable V_K waveform")
    # wrdata prints nine digits, so steps of a few ps late in a run repeat a time
    if np.any(np.diff(time) < 0):
        raise crossing.WaveformError("time runs backwards")
    if time[-1] <= after:
        raise crossing.WaveformError("the run ends before {:g} s".format(after))
    window = time > after
    k = int(np.argmax(vk[window]))
    return float(time[window][k]), float(vk[window][k])


def kick_rail(time, rail, tamper, vdd):
    """Lowest RAIL from the tamper edge (50 %) to the end of the run."""
    time = np.asarray(time, dtype=float)
    edge = crossing.first_crossing(time, np.asarray(tamper, dtype=float), 0.5 * vdd)
    after = time >= edge
    if np.count_nonzero(after) < 2:
        raise crossing.WaveformError("no RAIL samples after the tamper edge")
    return float(np.min(np.asarray(rail, dtype=float)[after]))


def case(args):
    """Peak of V_K after the ramp and the lowest RAIL of a kick there."""
    ramp, code = args
    tag = "powerup_{:g}us_c{}".format(ramp * 1e6, code)
    ramp_end = RAMP_START + ramp
    spicerun.run(deck(tag, ramp, code, stop=ramp_end + AFTER_RAMP), tag)
    time, v = crossing.read_wrdata(os.path.join(spicerun.folder(), tag + ".txt"), ["vk", "rail", "tamper"])
    at, vk_peak = peak(time, v["vk"], ramp_end)

    kicked = tag + "_kick"
    spicerun.run(deck(kicked, ramp, code, tamper_at=at, start=max(0.0, at - 1e-6),
                      stop=at + KICK_WINDOW), kicked)
    time, v = crossing.read_wrdata(os.path.join(spicerun.folder(), kicked + ".txt"), ["vk", "rail", "tamper"])
    return {"ramp": ramp, "code": code, "at": at - ramp_end, "vk": vk_peak,
            "rail": kick_rail(time, v["rail"], v["tamper"], spicerun.corner_vdd())}


def nominal_trim():
    """Trimmed code of the margin bench's trim on nominal devices, or 15 when rejected."""
    trim = margin.Point(margin.TRIM_TEMP, margin.TRIM_VDD, "trim", (0, 15))
    depth0, step = margin.depth_line(*trim.depths)
    warm = trim.shallowest("bitcell_nominal", "warm")
    code = None if warm is None else margin.trimmed_code(warm, depth0, step)
    return 15 if code is None else code


def main():
    code = nominal_trim()
    print("trim_code = {}".format(code))
    codes = sorted({code, 15})
    cases = [(ramp, c) for ramp in RAMPS for c in codes]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        results = list(pool.map(case, cases))
    for result in results:
        label = "{:g}us_c{}".format(result["ramp"] * 1e6, result["code"])
        print("vk_peak_{}_v = {:.4f}".format(label, result["vk"]))
        print("vk_peak_{}_us = {:.1f}".format(label, result["at"] * 1e6))
        print("rail_{}_v = {:.4f}".format(label, result["rail"]))
    print("rail_min_v = {:.4f}".format(min(result["rail"] for result in results)))


if __name__ == "__main__":
    spicerun.bench_main(main, "powerup")
