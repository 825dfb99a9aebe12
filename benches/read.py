#!/usr/bin/env python3
# ==============================================================================
# benches/read.py      read access on the critical column
# ==============================================================================
"""Control, replica and the critical column (benches/column.spice) through pins.

Cell (15, 14) holds 1 and cell (15, 15) holds 0; the other cells of both
columns hold the opposite data and the rest of row 15 holds 1. Reads of
address 31 and 30 move Q7 down and up; a third read of 30 runs with ERASE
raised, which must clear Q7 and keep SAE low. access_ns is the worst time
from WL15 at 50% to Q7 at 50%; rail_bounce_mv is the largest |RAIL| while
the sixteen cells of row 15 read.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import macro_pins, sequence, spicerun  # noqa: E402
from meas import crossing  # noqa: E402

INPUTS = ["CLK", "CEN", "WEN", "A0", "ERASE"]
EDGE = 100e-12
START = 0.5e-9
PERIOD = sequence.PERIOD
SETTLE = 3.5e-9
UNUSED_MODELS = ("cornerMOShv.lib", "cornerHBT.lib", "sg13g2_bondpad.lib")
ERASE_DELAY = 0.3e-9
ERASE_HOLD = 2.5e-9
VECTORS = ["clk", "erase", "pre_n", "wl15", "q7", "sae", "xcol.dl7", "xcol.dlb7", "rbl", "rail",
           "xcol.bl14", "xcol.blb14", "xcol.bl15", "xcol.blb15"]
PRECHARGED = ("xcol.dl7", "xcol.dlb7", "rbl", "xcol.bl14", "xcol.blb14", "xcol.bl15", "xcol.blb15")


def pwl(events, initial):
    """PWL text from (time, level) events, levels in units of vdd; events before 0 set the start."""
    events = sorted(events)
    level = initial
    for time, new in events:
        if time <= 0:
            level = new
    points = ["0 {}".format("{vdd}" if level else "0")]
    for time, new in events:
        if time <= 0 or new == level:
            continue
        points.append("{:.4g} {}".format(time, "{vdd}" if level else "0"))
        points.append("{:.4g} {}".format(time + EDGE, "{vdd}" if new else "0"))
        level = new
    return "pwl({})".format(" ".join(points))


def build():
    """Pin sequence: read 31 (Q7 falls), read 30 (Q7 rises), read 30 under ERASE."""
    seq = sequence.Sequence(start=START, period=PERIOD)
    seq.read(31, 0x00)
    seq.read(30, 0xFF)
    seq.read(30, 0x00)
    erase_at = seq.edges[2] + ERASE_DELAY
    seq.waves["ERASE"] = [(erase_at, 1), (erase_at + ERASE_HOLD, 0)]
    seq.initial["ERASE"] = 0
    return seq, erase_at


def cell_states():
    """(instance, stored bit) of every cell in the critical column and row."""
    states = []
    for row in range(16):
        states.append(("xr{}c14".format(row), 1 if row == 15 else 0))
        states.append(("xr{}c15".format(row), 0 if row == 15 else 1))
    for column in range(14):
        states.append(("xr15c{}".format(column), 1))
    return states


def header():
    """signoff's header without the model libraries of devices the deck does not hold."""
    lines = spicerun.header().splitlines()
    kept = [line for line in lines if not any(model in line for model in UNUSED_MODELS)]
    if len(lines) - len(kept) != len(UNUSED_MODELS):
        raise spicerun.SimulationError("the header's model lines are not the expected ones")
    return "\n".join(kept)


def deck(seq, stop, name, uic=False):
    probes = " ".join("v({})".format(v) for v in VECTORS)
    lines = [
        "* {}".format(name),
        header(),
        spicerun.netlist(),
        ".include {}/spice/ctrl.spice".format(spicerun.ROOT),
        ".include {}/benches/column.spice".format(spicerun.ROOT),
        ".include {}/benches/pindrv.inc".format(spicerun.ROOT),
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
    ]

    # pins of the control through the bench's drivers
    for pin in INPUTS:
        lines.append("v{p} s{p} 0 {w}".format(p=pin.lower(), w=pwl(seq.waves.get(pin, []), seq.initial.get(pin, 0))))
        lines.append("xd{p} s{p} {p} vdrv 0 pindrv".format(p=pin.lower()))

    # control, replica and critical column
    # The row and data registers are not simulated: the column carries their
    # clock and clear loads, and the write data of bit 7 is held low.
    lines.append("xctrl clk cen wen a0 erase rbl gck eb sel0 sel1 pre_n wlen sae we vdd 0 ctrl")
    lines.append("xrep wlen pre_n rbl vdd 0 replica")
    lines.append("xcol wlen pre_n sel0 sel1 we 0 sae erase gck eb q7 wl15 rail nwe vdd 0 column")
    lines.append("cq7 q7 0 10f")

    # stored data, an idle cycle flop and Q7 at 1
    for cell, bit in cell_states():
        lines.append(".ic v(xcol.{c}.q)={q} v(xcol.{c}.qb)={qb}".format(
            c=cell, q="{vdd}" if bit else "0", qb="0" if bit else "{vdd}"))
    lines.append(".ic v(xctrl.cyq)=0 v(q7)={vdd} v(xcol.xsa7.qb)=0")
    if uic:
        # the pins and their drivers start at their sources' levels, as in the
        # whole-macro runs (benches/macro_pins.py)
        lines.append(macro_pins.pin_ic(seq.initial, INPUTS))

    lines += [
        ".control",
        "set num_threads=1",
        "save " + probes,
        "tran 0.01n {:g} 0 0.1n{}".format(stop, " uic" if uic else ""),
        "wrdata {}.txt {}".format(name, probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def simulate(seq, stop, name):
    try:
        spicerun.run(deck(seq, stop, name), name, minutes=4, swap=False)
    except spicerun.SimulationError:
        # Some seeded .op runs fail (sf, -40 C: seed 20 NaN at every node from
        # its first iteration under both methods, seed 8 past 10 minutes under
        # the other method). The run then starts from the stored states (uic)
        # at once: the supply is up at t = 0 and the first clock edge comes
        # 0.5 ns later.
        name += "_uic"
        spicerun.run(deck(seq, stop, name, uic=True), name, minutes=5)
        print("started_from_ic = 1")
    return crossing.read_wrdata(os.path.join(spicerun.folder(), name + ".txt"), VECTORS)


def access(seq, time, v, supply):
    """Worst WL15 50% to Q7 50% over the two reads, and the split at SAE 50%.

    Every bitline of the read must be within 5% of VDD as the precharge
    window ends (PRE_N rising).
    """
    half = 0.5 * supply
    worst, split = 0.0, None
    for k, rising in ((0, False), (1, True)):
        edge = seq.edges[k]
        window_end = crossing.first_crossing(time, v["pre_n"], half, rising=True, after=edge)
        for line in PRECHARGED:
            if float(np.interp(window_end, time, v[line])) < 0.95 * supply:
                raise crossing.WaveformError("{} not precharged at the end of the window of read {}".format(line, k + 1))
        wordline = crossing.first_crossing(time, v["wl15"], half, rising=True, after=edge)
        output = crossing.first_crossing(time, v["q7"], half, rising=rising, after=wordline)
        if output > edge + seq.period:
            raise crossing.WaveformError("Q7 did not change within the cycle")
        sense = crossing.first_crossing(time, v["sae"], half, rising=True, after=edge)
        if sense < wordline:
            raise crossing.WaveformError("SAE rose before the wordline")
        difference = abs(float(np.interp(sense, time, v["xcol.dl7"] - v["xcol.dlb7"])))
        split = difference if split is None else min(split, difference)
        worst = max(worst, output - wordline)
    return worst, split


def erase_check(time, v, erase_at, supply):
    """Q7 after ERASE and the highest SAE while ERASE is high; raises when ERASE fails."""
    end = erase_at + ERASE_HOLD
    if time[-1] < end:
        raise crossing.WaveformError("the run ended before ERASE fell")
    window = (time > erase_at + 0.2e-9) & (time < end)
    sae = float(np.max(v["sae"][window]))
    q = float(np.interp(end, time, v["q7"]))
    if sae > 0.2 * supply or q > 0.2 * supply:
        raise crossing.WaveformError("ERASE did not hold SAE low and clear Q7 (SAE {:.3f} V, Q7 {:.3f} V)".format(sae, q))
    return sae, q


def clock_to_output(seq, time, v, supply):
    """Worst CLK 50% to Q7 50% over the two reads."""
    half = 0.5 * supply
    worst = 0.0
    for k, rising in ((0, False), (1, True)):
        clock = crossing.first_crossing(time, v["clk"], half, rising=True, after=seq.edges[k] - 0.2e-9)
        output = crossing.first_crossing(time, v["q7"], half, rising=rising, after=clock)
        worst = max(worst, output - clock)
    return worst


def bounce(time, v, seq):
    """Largest |RAIL| over the two reads."""
    window = (time > seq.edges[0]) & (time < min(seq.edges[2], time[-1]))
    return float(np.max(np.abs(v["rail"][window])))


def main():
    seq, erase_at = build()
    supply = spicerun.corner_vdd()
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    # seeded runs stop after the two reads: the erase cycle draws no mismatch figure
    stop = seq.edges[1] + SETTLE if seeded else erase_at + ERASE_HOLD + 0.2e-9
    time, v = simulate(seq, stop, "read")
    worst, split = access(seq, time, v, supply)
    print("access_ns = {:.4f}".format(worst * 1e9))
    print("split_mv = {:.1f}".format(split * 1e3))
    print("rail_bounce_mv = {:.2f}".format(bounce(time, v, seq) * 1e3))
    print("clk_to_q_ns = {:.4f}".format(clock_to_output(seq, time, v, supply) * 1e9))
    if not seeded:
        sae, q = erase_check(time, v, erase_at, supply)
        print("erase_sae_mv = {:.1f}".format(sae * 1e3))
        print("erase_q_mv = {:.1f}".format(q * 1e3))


if __name__ == "__main__":
    spicerun.bench_main(main, "read")
