#!/usr/bin/env python3
# ==============================================================================
# benches/margin.py    erase margin of one seeded cell
# ==============================================================================
"""One cell with its own mismatch draw, its RAIL and NWE driven by the kick
and well drivers' waveforms at the corner, scaled for a bisection.

The kick block and the well driver run on the array's RAIL and NWE load at
the trim point (27 C, 1.08 V) at codes 0 and 15; depth is linear in the code
between them. The trimmed code is found as the production trim finds it, on
nominal devices: the shallowest kick that flips a cell without mismatch at
the trim point, the first code at least that deep, plus four. It is
therefore the same in every seed of a corner unless the seed's own drivers
move the depth line. The drivers then run once more at the row's
temperature and supply at the trimmed code itself: margin_mv is that
code's depth there less the shallowest kick that flips the seeded cell.
On ss and sf parts at -40 C the same is done once more at 1.32 V, the code
held (margin_high_supply_mv).
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import settle, spicerun  # noqa: E402
from meas import crossing  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27.0, 1.08
ERASE_AT, KICK_AT, HOLD_END, KICK_END, STOP = 1e-9, 4e-9, 30e-9, 32e-9, 60e-9
LOW, HIGH = 0.15, 0.65
RESOLUTION = 0.002
LAST_TRIM_CODE = 11
HIGH_SUPPLY = 1.32

# ---- array load ---------------------------------------------------------------
# RAIL and NWE of the 16 x 16 array with every cell at 1, from a 0.5 V ramp at
# tt (schematic): 1.22 pF and 0.175 pF. The all-zero flip charge is not in it.
RAIL_LOAD, WELL_LOAD = "1.22p", "0.175p"

DRIVERS = """* margin: kick and well drivers, codes {codes}
{header}
{netlist}
.include {root}/spice/kick.spice
{options}
{params}
vdd vdd 0 {{vdd}}
vera ee 0 pwl(0 0 {erase} 0 {erase_up} {{vdd}})
vhold hh 0 pwl(0 0 {erase} 0 {erase_up} {{vdd}} {hold_end} {{vdd}} {hold_down} 0)
vkick kk 0 pwl(0 0 {kick} 0 {kick_up} {{vdd}} {kick_end} {{vdd}} {kick_down} 0)
rera ee erase 200
rhold hh holdoff 200
rkick kk kick 200
{trims}
xkick kick holdoff t0 t1 t2 t3 rail rdy vdd 0 kick
.ic v(xkick.xready.q)={{vdd}} v(xkick.xready.qb)=0 v(xkick.xready.tm)={{vdd}}
{nodeset}
xwell kick erase nwe vdd 0 welldrv
crail rail 0 {rail_load}
cwell nwe 0 {well_load}
.control
set num_threads=1
save v(rail) v(nwe) v(xkick.vk) v(xkick.vref)
{runs}
.endc
.end
"""

# the trim code's four bits, each a bench source through 200 ohm
TRIMS = "\n".join("vt{b} st{b} 0 {{b{b}*vdd}}\nrt{b} st{b} t{b} 200".format(b=b) for b in range(4))
RUN = "tran 0.05n {stop} 0 0.2n\nwrdata {name}_c{code}.txt v(rail) v(nwe) v(xkick.vk) v(xkick.vref)"
# gmin stepping fails on the kick block's .op and costs about 3 s a run
# before source stepping finds the point; the first try goes straight to it.
# Source stepping alone lands on the reference's false point more often (19
# of 60 grid points against 8, design notes section 22); those runs go on to
# the led run below.
SOURCE_STEPPING = ".option gminsteps=0"

CELL = """* margin: one cell, kick {depth:.4f} V
{header}
{netlist}
{nominal}
vdd vdd 0 {{vdd}}
vrail srail 0 pwl({rail})
rrail srail rail 20
vwell swell 0 pwl({well})
rwell swell nwe 100
xcell bl blb 0 nwe rail vdd 0 {cell}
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


def nominal_cell():
    """The bitcell with its mismatch switched off (mm_ok=0 on every device)."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    found = re.search(r"(?ims)^\.subckt\s+bitcell\b.*?^\.ends", text)
    if not found:
        raise spicerun.SimulationError("no bitcell in the netlist")
    body = re.sub(r"(?im)^\.subckt\s+bitcell\b", ".subckt bitcell_nominal", found.group(0))
    body = re.sub(r"(?im)^(x\S+\s.*\bsg13_lv_[np]mos\b.*)$", r"\1 mm_ok=0", body)
    if "mm_ok=0" not in body:
        raise spicerun.SimulationError("no lv device found in the bitcell")
    return body


def bits(code):
    return {"b{}".format(b): (code >> b) & 1 for b in range(4)}


def drivers(temp, vdd, tag, codes):
    """RAIL and NWE of the kick and well drivers at each code: a list of (time, rail, nwe)."""
    name = "drivers_{}".format(tag)
    # most .ops of the drivers land on the settled plate level by themselves;
    # where one stops on the reference's false point, the run is made again
    # led by the kick block's settled state (benches/settle.py)
    try:
        runs = _drivers_run(temp, vdd, name, codes, SOURCE_STEPPING, "")
    except spicerun.SimulationError:
        # an unled .op can stop in ngspice as well (ff, -40 C, 1.32 V, a seeded run)
        runs = None
    if runs is None:
        nodeset = settle.kick_nodeset("xkick", codes[-1], temp, vdd, name=name + "_settle")
        nodeset = "\n".join(line for line in nodeset.splitlines() if ".xready." not in line)
        runs = _drivers_run(temp, vdd, name + "_led", codes, "", nodeset)
    if runs is None:
        # the led .op can still fall to the false point near VREF 1.0 V (ff, 27 C,
        # a seeded run with the core's EA capacitor): each code then runs from
        # its own settled state, held as .ic through the .op
        runs = []
        for code in codes:
            held = settle.kick_ic("xkick", code, temp, vdd, name="{}_settle{}".format(name, code))
            held = "\n".join(line for line in held.splitlines() if ".xready." not in line)
            run = _drivers_run(temp, vdd, "{}_held".format(name), [code], "", held)
            if run is None:
                raise spicerun.SimulationError("{}: the plate level did not start settled".format(name))
            runs += run
    return runs


def _drivers_run(temp, vdd, name, codes, options, nodeset):
    """The drivers' runs, or None where a code's run did not start with VREF and VK settled."""
    steps = []
    for k, code in enumerate(codes):
        if k:
            steps += ["alterparam {}={}".format(key, value) for key, value in bits(code).items()]
            steps.append("reset")
        steps.append(RUN.format(stop=STOP, name=name, code=code))
    params = ".param " + " ".join("{}={}".format(key, value) for key, value in bits(codes[0]).items())
    deck = DRIVERS.format(header=spicerun.header(temp, vdd), netlist=spicerun.netlist(), nodeset=nodeset,
                          root=spicerun.ROOT, options=options, params=params, trims=TRIMS,
                          codes=" ".join(str(code) for code in codes), runs="\n".join(steps),
                          erase=ERASE_AT, erase_up=ERASE_AT + 0.1e-9,
                          kick=KICK_AT, kick_up=KICK_AT + 0.1e-9, hold_end=HOLD_END,
                          hold_down=HOLD_END + 0.1e-9, kick_end=KICK_END, kick_down=KICK_END + 0.1e-9,
                          rail_load=RAIL_LOAD, well_load=WELL_LOAD)
    spicerun.run(deck, name)
    runs = []
    for code in codes:
        path = os.path.join(spicerun.folder(), "{}_c{}.txt".format(name, code))
        time, v = crossing.read_wrdata(path, ["rail", "nwe", "vk", "vref"])
        if not settle.settled({"vk": v["vk"][0], "vref": v["vref"][0]}, temp):
            return None
        runs.append((time, v["rail"], v["nwe"]))
    return runs


def kick_depth(time, rail):
    """Depth of the kick: RAIL before the kick less its lowest point during it."""
    before = float(np.interp(KICK_AT - 0.5e-9, time, rail))
    during = rail[(time > KICK_AT) & (time < HOLD_END)]
    if during.size == 0:
        raise crossing.WaveformError("no samples during the kick")
    return before - float(np.min(during))


def depth_line(depth0, depth15):
    """Depth per code, linear between codes 0 and 15: (depth at 0, step)."""
    if not depth15 > depth0 > -0.05:
        raise crossing.WaveformError("kick depths out of order: {:.4f} {:.4f}".format(depth0, depth15))
    return depth0, (depth15 - depth0) / 15.0


def trimmed_code(flip, depth0, step):
    """First code at least as deep as the flip kick plus four, or None when no code up to 11 is."""
    lowest = max(0, math.ceil((flip - depth0) / step - 1e-9))
    if lowest > LAST_TRIM_CODE:
        return None
    return lowest + 4


def pwl(time, values, scale=1.0, offset=0.0):
    """PWL text of a waveform, thinned to the points that matter."""
    keep = [0]
    for k in range(1, len(time) - 1):
        if abs(values[k] - values[keep[-1]]) > 2e-3 or time[k] - time[keep[-1]] > 2e-9:
            keep.append(k)
    keep.append(len(time) - 1)
    return " ".join("{:.4g} {:.5g}".format(time[k], offset + scale * (values[k] - offset)) for k in keep)


class Point:
    """The drivers' waveforms at one temperature and supply, at the given codes.

    The cell is driven by the last code's waveforms, scaled to each kick.
    """

    def __init__(self, temp, vdd, tag, codes):
        self.temp, self.vdd = temp, vdd
        runs = drivers(temp, vdd, tag, codes)
        self.depths = [kick_depth(time, rail) for time, rail, _ in runs]
        self.time, self.rail, self.well = runs[-1]
        self.recorded = self.depths[-1]

    def flips(self, depth, cell, name):
        """True when the cell flips during the kick and holds 1 after release."""
        rest = float(self.rail[0])
        deck = CELL.format(depth=depth, header=spicerun.header(self.temp, self.vdd),
                           netlist=spicerun.netlist(), nominal=nominal_cell(),
                           rail=pwl(self.time, self.rail, depth / self.recorded, rest),
                           well=pwl(self.time, self.well), cell=cell, stop=STOP, name=name)
        spicerun.run(deck, name)
        time, v = crossing.read_wrdata(os.path.join(spicerun.folder(), name + ".txt"), ["q"])
        q = v["q"]
        return float(np.interp(HOLD_END, time, q)) > 0.9 * self.vdd and q[-1] > 0.5 * self.vdd

    def shallowest(self, cell, tag):
        """Upper end of the bracket of the shallowest flipping kick, or None."""
        if not self.flips(HIGH, cell, "{}_high".format(tag)):
            return None
        low, high = LOW, HIGH
        step = 0
        while high - low > RESOLUTION:
            middle = 0.5 * (low + high)
            if self.flips(middle, cell, "{}_{}".format(tag, step)):
                high = middle
            else:
                low = middle
            step += 1
        return high


def main():
    temp, vdd = spicerun.corner_temp(), spicerun.corner_vdd()
    trim = Point(TRIM_TEMP, TRIM_VDD, "trim", (0, 15))
    depth0, step = depth_line(*trim.depths)
    print("depth_code0_trim_mv = {:.1f}".format(depth0 * 1e3))
    print("depth_lsb_trim_mv = {:.2f}".format(step * 1e3))

    warm = trim.shallowest("bitcell_nominal", "warm")
    if warm is None:
        print("holds_one = 0")
        print("no kick up to {} V flips the nominal cell at 27 C: no trim".format(HIGH), file=sys.stderr)
        return
    code = trimmed_code(warm, depth0, step)
    print("flip_warm_nominal_mv = {:.1f}".format(warm * 1e3))
    if code is None:
        print("trim_rejected = 1")
        print("holds_one = 0")
        print("the nominal cell needs a code past {}: the part is rejected".format(LAST_TRIM_CODE),
              file=sys.stderr)
        return
    print("trim_rejected = 0")
    print("trim_code = {}".format(code))

    row_margin(temp, vdd, code, "row", "")
    if high_supply_too(temp, vdd):
        row_margin(temp, HIGH_SUPPLY, code, "hv", "_high_supply")


def high_supply_too(temp, vdd):
    """Slow-n parts at -40 C run the row again at the top of the supply range.

    The code is trimmed at 1.08 V and held over supply; at 1.32 V the right
    pull-up is strongest (project row erase_margin_high_supply). The same
    seed, trim and code serve both supplies.
    """
    return temp <= -40 and vdd < HIGH_SUPPLY and os.environ.get("SIGNOFF_PROCESS") in ("ss", "sf")


def row_margin(temp, vdd, code, tag, suffix):
    """The trimmed code's kick at (temp, vdd) less the shallowest that flips the seeded cell."""
    point = Point(temp, vdd, tag, (code,))
    depth = point.recorded
    print("trimmed_depth{}_mv = {:.1f}".format(suffix, depth * 1e3))
    holds = point.flips(depth, "bitcell", tag + "_trimmed")
    print("holds_one{} = {}".format(suffix, int(holds)))
    cold = point.shallowest("bitcell", tag + "_cold")
    if cold is None:
        print("no kick up to {} V flips the cell at {:g} C, {:g} V: no margin".format(HIGH, temp, vdd),
              file=sys.stderr)
        return
    print("flip{}_mv = {:.1f}".format(suffix, cold * 1e3))
    print("margin{}_mv = {:.1f}".format(suffix, (depth - cold) * 1e3))

if __name__ == "__main__":
    spicerun.bench_main(main, "margin")
