#!/usr/bin/env python3
# ==============================================================================
# benches/erase.py     whole-macro erase: trim search, patterns, code 15
# ==============================================================================
"""Erase bench of the macro, run once per corner by signoff.

1. Trim: bisection for the lowest code that erases the checkerboard at 27 C
   and 1.08 V, at the corner's process; the trimmed code is that plus 4.
2. At the corner, from the checkerboard, its inverse, all zeros and one zero
   among ones, at the trimmed code: erase time, cells holding 1 after
   release, well bias, energy and device stress (worst of the patterns).
3. All ones at code 15: the deepest rail.
4. On slow-n parts at -40 C, the four patterns again at 1.32 V with the code
   held: cells_one_high_supply.
"""

import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun, macro_pins  # noqa: E402
from meas import crossing  # noqa: E402

TAMPER_AT = 20e-9
STOP = 85e-9
# plates are back at V_K about 250 ns after release: the energy run lasts longer
ENERGY_STOP = 420e-9
ROWS = COLUMNS = 16
CELLS = ["xtop.xarray.xr{}c{}".format(r, c) for r in range(ROWS) for c in range(COLUMNS)]
PATTERNS = ["checker", "inverse", "zeros", "onezero"]
WORDLINES = ["xtop.wl{}".format(r) for r in range(ROWS)]
# each wordline driver's inverter input: MPO and MNO (source on RAIL) take it as gate
DRIVER_INPUTS = ["xtop.xdec.xwl{}.wln".format(r) for r in range(ROWS)]
HOLDER = "xtop.xkick.xbank.xhold"
HOLDER_NODES = ["{}.{}".format(HOLDER, node) for node in ("gh", "gn", "gp", "hd")]
TRIM_TEMP, TRIM_VDD = 27.0, 1.08
HIGH_SUPPLY = 1.32


def simulate(pattern, code, temp=None, vdd=None, stop=STOP):
    tag = "erase_{}_{}_{:g}_{:.0f}".format(pattern, code, 0 if temp is None else temp, stop * 1e9)
    if vdd is not None:
        tag += "_{:g}v".format(vdd)
    waves = {"TAMPER": [(TAMPER_AT, 1), (TAMPER_AT + 3e-9, 0)]}
    initial = {"CEN": 1, "WEN": 1}
    initial.update(macro_pins.code_levels(code))
    vectors = ["i(vdd)", "tamper", "busy", "xtop.holdoff", "xtop.rail", "xtop.nwe"]
    vectors += ["{}.q".format(c) for c in CELLS] + ["{}.qb".format(c) for c in CELLS]
    vectors += WORDLINES + DRIVER_INPUTS + HOLDER_NODES
    return macro_pins.simulate(waves, initial, vectors, stop, tag,
                               pattern=pattern, temp=temp, vdd=vdd)


def stress(v, supply, window=None):
    """Largest |Vds| and |Vgs| over every device that sees RAIL or a wordline on it.

    Cells (NR's source on RAIL, the pass gates' gate on a wordline that follows
    RAIL, against Q and QB; the bitline side is not saved),
    the wordline drivers' output stage (MNO's source on RAIL, MPO from VDD) and
    the holder (MH from RAIL to VSS, its gate stack MGP1, MGP2, MGN1, MGN2 down
    to RAIL). The other devices of the macro sit between VDD and VSS.
    window (a mask of the time points) leaves out the run's uic start, where
    the holder's gate stack starts past VDD for a few picoseconds.
    """
    missing = [name for name in WORDLINES + DRIVER_INPUTS + HOLDER_NODES + ["xtop.rail"] if name not in v]
    if missing:
        raise crossing.WaveformError("no waveform for {}".format(", ".join(missing[:3])))
    rail = v["xtop.rail"]
    drain_source, gate_source = [], []
    wordline_of = {cell: v[WORDLINES[int(cell.split("xr")[1].split("c")[0])]] for cell in CELLS}
    for c in CELLS:
        q, qb, wl = v["{}.q".format(c)], v["{}.qb".format(c)], wordline_of[c]
        # NR (QB to RAIL, gate Q), NL, PL and PR, PGL and PGR (gate WL)
        drain_source += [qb - rail, supply - q, supply - qb, q]
        gate_source += [q - rail, supply - qb, supply - q, qb, q - wl, qb - wl]
    for wl, wln in zip(WORDLINES, DRIVER_INPUTS):
        wl, wln = v[wl], v[wln]
        drain_source += [wl - rail, supply - wl]
        gate_source += [wln - rail, supply - wln]
    gh, gn, gp, hd = (v[node] for node in HOLDER_NODES)
    drain_source += [rail, gh - gn, gn - rail, supply - gp, gp - gh]
    gate_source += [gh, hd - gn, hd - rail, supply - hd, hd - gp]
    if window is None:
        window = np.ones_like(rail, dtype=bool)
    return (max(float(np.max(np.abs(x[window]))) for x in drain_source),
            max(float(np.max(np.abs(x[window]))) for x in gate_source))


def judge(time, v, supply):
    """Figures of one erase run."""
    release = crossing.first_crossing(time, v["xtop.holdoff"], 0.5 * supply, rising=False, after=TAMPER_AT)
    cells = {c: v["{}.q".format(c)] for c in CELLS}
    failing = 256 - crossing.cells_holding([q[-1] for q in cells.values()], supply)
    try:
        seconds, last = crossing.erase_time(time, v["tamper"], cells, supply, release)
    except crossing.WaveformError:
        seconds, last = float("inf"), None
    rail, well = v["xtop.rail"], v["xtop.nwe"]
    # droop seen by the last cell: the rail's lowest point up to its flip against the rail then
    droop = float("nan")
    if last is not None:
        flipped = crossing.first_crossing(time, v["tamper"], 0.5 * supply) + seconds
        before = time <= flipped
        droop = float(np.interp(flipped, time, rail)) - float(np.min(rail[before]))
    edge = crossing.first_crossing(time, v["tamper"], 0.5 * supply)
    idle = (time > edge - 6e-9) & (time < edge - 0.5e-9)
    current = -v["i(vdd)"]
    window = time >= edge
    energy = supply * (np.trapezoid(current[window], time[window])
                       - np.mean(current[idle]) * (time[-1] - edge))
    stress_ds, stress_gs = stress(v, supply, time > edge - 6e-9)
    return {
        "failing": failing,
        "seconds": seconds,
        "last": last,
        "well_fbb": supply - float(np.min(well[time >= edge])),
        "rail_min": float(np.min(rail)),
        "droop": droop,
        "rail_after": float(np.max(rail[time > release])),
        "energy": energy,
        "vds": stress_ds,
        "vgs": stress_gs,
    }


def erases(args):
    pattern, code, temp, vdd = args
    time, v = simulate(pattern, code, temp, vdd)
    return judge(time, v, vdd)["failing"] == 0


def lowest_code(erases_at, codes=16):
    """Lowest code that erases, by bisection over 0..codes-1, or None.

    A deeper code never erases less (the kick only grows with the code), so
    four runs pin the code down; the top code is run only when nothing below
    it erased.
    """
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if erases_at(middle):
            high = middle
        else:
            low = middle + 1
    if low == codes - 1 and not erases_at(low):
        return None
    return low


def trim_search():
    """Lowest code that erases the checkerboard at 27 C and 1.08 V.

    The runs follow one another: in a whole sign-off run every core is busy,
    so four runs in a row cost less than the seven of two rounds side by side.
    """
    return lowest_code(lambda code: erases(("checker", code, TRIM_TEMP, TRIM_VDD)))


def cells_one(failing):
    """512 (full marks for two patterns) less every cell, in any pattern, not holding 1."""
    if not failing or any(count < 0 or count > 256 for count in failing):
        raise crossing.WaveformError("failing counts out of range: {}".format(failing))
    return 512 - sum(failing)


def one_run(args):
    pattern, code, stop, vdd = args
    time, v = simulate(pattern, code, vdd=vdd, stop=stop)
    return judge(time, v, spicerun.corner_vdd() if vdd is None else vdd)


def high_supply_too(temp, vdd):
    """Slow-n parts at -40 C erase again at the top of the supply range.

    The code is trimmed at 1.08 V and held over supply; at 1.32 V the right
    pull-up is strongest (project row erase_holds_one_high_supply). The same
    trim serves both supplies.
    """
    return temp <= -40 and vdd < HIGH_SUPPLY and os.environ.get("SIGNOFF_PROCESS") in ("ss", "sf")


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=9) as pool:
        lowest = trim_search()
        if lowest is None:
            print("trim_rejected = 1")
            code = 15
        else:
            print("trim_rejected = {}".format(int(lowest > 11)))
            print("trim_lowest_code = {}".format(lowest))
            code = min(lowest + 4, 15)
        print("trim_code = {}".format(code))
        runs = [(pattern, code, STOP, None) for pattern in PATTERNS] + [("ones", 15, STOP, None)]
        high = high_supply_too(spicerun.corner_temp(), spicerun.corner_vdd())
        if high:
            runs += [(pattern, code, STOP, HIGH_SUPPLY) for pattern in PATTERNS]
        # the energy row is stated at typical only
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            runs.append(("checker", code, ENERGY_STOP, None))
        results = list(pool.map(one_run, runs))

    worst = {"seconds": 0.0, "well_fbb": 0.0, "vds": 0.0, "vgs": 0.0}
    for pattern, figures in zip(PATTERNS, results):
        print("time_{}_ns = {:.3f}".format(pattern, figures["seconds"] * 1e9))
        print("failing_{} = {}".format(pattern, figures["failing"]))
        if figures["droop"] == figures["droop"]:
            print("droop_{}_mv = {:.1f}".format(pattern, figures["droop"] * 1e3))
        for key in worst:
            worst[key] = max(worst[key], figures[key])
    deepest = results[len(PATTERNS)]

    print("cells_one = {}".format(cells_one([figures["failing"] for figures in results[:len(PATTERNS)]])))
    print("time_ns = {:.3f}".format(worst["seconds"] * 1e9))
    print("well_fbb_mv = {:.1f}".format(worst["well_fbb"] * 1e3))
    if high:
        raised = results[len(PATTERNS) + 1:2 * len(PATTERNS) + 1]
        for pattern, figures in zip(PATTERNS, raised):
            print("time_{}_high_supply_ns = {:.3f}".format(pattern, figures["seconds"] * 1e9))
            print("failing_{}_high_supply = {}".format(pattern, figures["failing"]))
        print("cells_one_high_supply = {}".format(cells_one([figures["failing"] for figures in raised])))
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        print("energy_pj = {:.3f}".format(results[-1]["energy"] * 1e12))
    print("rail_min_v = {:.4f}".format(deepest["rail_min"]))
    print("rail_release_max_v = {:.4f}".format(deepest["rail_after"]))
    # every run, the raised supply's too
    print("stress_vds_v = {:.3f}".format(max(figures["vds"] for figures in results)))
    print("stress_vgs_v = {:.3f}".format(max(figures["vgs"] for figures in results)))


if __name__ == "__main__":
    spicerun.bench_main(main, "erase")
